#!/usr/bin/env bash
# Logic layout flow on asap7
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/asap7/novrlm/base
reports=$work/reports/asap7/novrlm/base
# Use one thread unless told otherwise
# Placement, clock tree and global routing took 17 to 38% more CPU time on two threads
# than on one, and the whole CI run is budgeted in CPU time. FLOW_CORES=2 about halves
# the wall time.
cores=${FLOW_CORES:-1}
(( cores >= 1 && cores <= 4 )) || cores=1
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=$cores)
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

liberty() {
  local key
  key=$(echo "$1" | tr a-z A-Z)_LIB_FILES
  "${orfs[@]}" "print-$key" | sed -n "s/^$key: //p"
}

# Run the stock flow to the clock tree
echo "flow: ORFS asap7 in $work, threads $cores"
if ! "${orfs[@]}" cts > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed before routing, see $work/flow.log"
fi

# Gate routing on the clock tree's setup slack at the slow corner
# Detailed routing is three quarters of the flow's CPU time. After the repairs of
# post_cts.tcl the slack on placement parasitics lies within about 2 ps of the routed
# figure on this logic (9.8 against 11.6 ps), so a layout that misses setup by more than
# route_gate_ns here is not routed. The flow then prints the clock tree's figures of the
# slow corner instead of the routed ones, and the routing and fast-corner rows read as
# not measured.
route_gate_ns=-0.030
slow_libs=$(liberty slow)
[[ -n $slow_libs ]] || fail "no Liberty list for slow"
rc=$("${orfs[@]}" print-SET_RC_TCL | sed -n "s/^SET_RC_TCL: //p")
[[ -f $rc ]] || fail "no wire RC script of the platform"
TIMING_STAGE=cts TIMING_RC=$rc TIMING_CORNER=slow TIMING_LIBS=$slow_libs TIMING_RESULTS=$results \
  NOVRLM_SDC=$root/flow/constraint.sdc \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_cts_slow.log" 2>&1 \
  || fail "clock tree timing failed, see $work/timing_cts_slow.log"
cts_setup=$(sed -n 's/^setup_slack_slow_ns = //p' "$work/timing_cts_slow.log")
[[ $cts_setup =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no setup slack in $work/timing_cts_slow.log"
echo "flow: setup slack at the slow corner after the clock tree, placement parasitics: $cts_setup ns"
if awk -v slack="$cts_setup" -v gate="$route_gate_ns" 'BEGIN { exit !(slack < gate) }'; then
  echo "flow: below the gate of $route_gate_ns ns, so the layout is not routed, and the figures below are the clock tree's at the slow corner"
  grep -E '^[a-z_0-9]+ = -?[0-9]+(\.[0-9]+)?$' "$work/timing_cts_slow.log"
  exit 0
fi

# Route and finish
if ! "${orfs[@]}" >> "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done
echo "flow: ORFS done"

# Count routing violations
# The router leaves an empty report when no violation remains, so the count is read from
# its log and must agree with the report.
drc=$reports/5_route_drc.rpt
[[ -f $drc ]] || fail "missing $drc"
count=$(grep -o 'Number of violations = [0-9]*' "$work/logs/asap7/novrlm/base/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') \
  || fail "no violation count in the detailed routing log"
listed=$(grep -c '^ *violation type' "$drc" || true)
[[ $listed -eq $count ]] || fail "$drc lists $listed violations, the log $count"
echo "route_violations = $count"

# Time each corner in its own session
for corner in slow fast; do
  libs=$(liberty "$corner")
  [[ -n $libs ]] || fail "no Liberty list for $corner"
  echo "flow: timing $corner"
  TIMING_CORNER=$corner TIMING_LIBS=$libs TIMING_RESULTS=$results NOVRLM_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 &
done
wait %1 || fail "slow timing failed, see $work/timing_slow.log"
wait %2 || fail "fast timing failed, see $work/timing_fast.log"

# Print the figures
expected=(derate_pct symbol_window_early_ps symbol_window_late_ps ck2_uncertainty_ps
          setup_slack_slow_ns hold_slack_slow_ns output_change_latest_slow_ps core_area_um2
          setup_slack_fast_ns hold_slack_fast_ns output_change_earliest_fast_ps)
figures=$(cat "$work/timing_slow.log" "$work/timing_fast.log" | grep -E '^[a-z_0-9]+ = -?[0-9]+(\.[0-9]+)?$' || true)
for name in "${expected[@]}"; do
  line=$(grep "^$name = " <<< "$figures" | sort -u) || fail "no $name in the timing logs"
  [[ $(wc -l <<< "$line") -eq 1 ]] || fail "the corners disagree on $name"
  echo "$line"
done

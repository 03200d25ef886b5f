StrongARM comparator testbench

* Select the checks
* Part 1 searches codes 0, 31, 32, 33 and 63 and measures resolution and noise.
* Part 2 searches every code and adds memory, equal inputs and power-down.
.param part = 2
.csparam run_part = {part}

* Limit the time step
* From 3.5 ps up, a Newton iterate at the latch's decision or a clock edge can turn
* to NaN in the BSIM-CMG devices, and the transient then aborts however far the step
* is cut. Such aborts are most frequent at ff, so the step is kept at 2 ps.
.param max_step = 2p
.csparam step_limit = {max_step}

* Set the input network's impedance and common mode
* rsource is the Thevenin resistance of two 200 kohm averaging arms.
.param rsource = 100k
.param vcm = {vdd/2}
.csparam supply = {vdd}
.csparam common = {vcm}

* Supply the comparator apart from the bench, for the energy figures
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}

* Drive the inputs through the averaging network
* Each input is the mean of a replica node and a ladder tap through two
* resistors of 2*rsource, so the replica sources carry the test differential.
* A step at 4.6 ns, in the first reset phase, moves from the previous input.
vrep_p rep_p_dc 0 dc {vcm}
vstep_p rep_p_src rep_p_dc pwl(0 0 4.6n 0 4.615n 0)
rrep_p rep_p_src rep_p 50
ravg_rep_p rep_p inp {2*rsource*rscale} noisy=0
vtap_p tap_p_src 0 dc {vcm}
rtap_p tap_p_src tap_p 50
ravg_tap_p tap_p inp {2*rsource*rscale} noisy=0

vrep_n rep_n_dc 0 dc {vcm}
vstep_n rep_n_src rep_n_dc pwl(0 0 4.6n 0 4.615n 0)
rrep_n rep_n_src rep_n 50
ravg_rep_n rep_n inn {2*rsource*rscale} noisy=0
vtap_n tap_n_src 0 dc {vcm}
rtap_n tap_n_src tap_n 50
ravg_tap_n tap_n inn {2*rsource*rscale} noisy=0

* Drive the clock at 125 MHz through 50 ohm, rising at 0.1 ns and 8.1 ns
vclock clock_src 0 dc 0 pulse(0 {vdd} 0.1n 15p 15p 3.985n 8n)
rclock clock_src clock 50

* Drive enable and the trim bits through 50 ohm, code 32
venable enable_src 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
renable enable_src enable 50
vtrim0 trim0_src 0 dc 0
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 dc 0
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 dc 0
rtrim2 trim2_src trim2 50
vtrim3 trim3_src 0 dc 0
rtrim3 trim3_src trim3 50
vtrim4 trim4_src 0 dc 0
rtrim4 trim4_src trim4 50
vtrim5 trim5_src 0 dc {vdd}
rtrim5 trim5_src trim5 50

xdut inp inn clock enable trim0 trim1 trim2 trim3 trim4 trim5 decision valid vdd vss
+ strongarm_comparator

* Load the outputs with the logic's synchroniser inputs and 10 fF of route
Nsync_dp decision_b decision vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nsync_dn decision_b decision 0 0 nmos_lvt l=20n nfin=2
croute_d decision 0 {10f*cscale}
Nsync_vp valid_b valid vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nsync_vn valid_b valid 0 0 nmos_lvt l=20n nfin=2
croute_v valid 0 {10f*cscale}

* Copy one input device for the noise estimate
* The copy of MIP is biased as at the start of the integration, with its gate at
* the common mode and its drain at the supply.
vnoise_gate noise_gate 0 dc {vcm} ac 1
vnoise_supply noise_supply 0 {vdd}
rnoise noise_supply noise_drain 100 noisy=0
Nnoise noise_drain noise_gate 0 0 nmos_slvt l=20n nfin=16

.control
set num_threads=1
let half = supply/2
let edge = 0.1n + 7.5p

* Find the readout time
* The latch difference is read when it reaches 20 mV in a first decision at
* code 32 with 1 mV at the inputs, early in the regeneration, where it is
* still linear in the input over a few mV.
let up = common + 0.001
let down = common - 0.001
alter vrep_p dc = $&up
alter vrep_n dc = $&down
tran 2p 1.2n 0 $&step_limit
let difference = abs(v(xdut.ln) - v(xdut.lp))
meas tran t_readout when difference=20m rise=1
meas tran t_first_valid when v(valid)=$&half rise=1
set value = "$&t_readout"
set value_valid = "$&t_first_valid"
setplot const
destroy all
alter vrep_p dc = $&common
alter vrep_n dc = $&common
let read_time = $value
let settled_time = $value_valid + 150p
let settled_stop = settled_time + 10p
let stop_time = read_time + 10p
let second_edge = edge + 8n
let second_read = read_time + 8n
let second_stop = second_read + 10p
let readout_ps = 1e12*(read_time - edge)
print readout_ps

* Search the trip points
* Each run takes one decision from the reset state. The latch difference
* v(ln) - v(lp) at the readout time is linear in the input near the trip
* point, so a secant search on it needs about four short runs a code. An end
* of the bracket that has saturated is halved instead.
* Every run's figure is copied to the const plot and the run is destroyed,
* because a later run hides the vectors of the one before.
* The readout's trip then guides a search on the final decision, read 150 ps
* after valid, which gives the trip figures. An offset between the latch devices
* keeps acting after the readout, so the two trips can be millivolts apart.
if run_part gt 1
  let order = vector(64)
else
  compose order values 32 31 33 0 63
end
let trip = vector(64)*0
let early = vector(64)*0
let correction = 0
let resolution = 10u
let failed = 0
let guess = 0.06
if run_part lt 2
  let guess = 0
end
let width = 0.002
let index = 0
let runs = 0
while index < length(order)
  let code = order[$&index]
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vtrim0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vtrim4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vtrim5 dc = $&level

  * Walk from the guess until the latch difference changes sign
  let x_a = guess
  let up = common + x_a
  let down = common - x_a
  alter vrep_p dc = $&up
  alter vrep_n dc = $&down
  tran 2p $&stop_time 0 $&step_limit
  let difference = v(xdut.ln) - v(xdut.lp)
  meas tran latch find difference at=$&read_time
  set value = "$&latch"
  setplot const
  destroy all
  let d_a = $value
  let runs = runs + 1
  let x_b = x_a - width*(2*(d_a gt 0) - 1)
  let found = 0
  let tries = 0
  while found = 0
    let up = common + x_b
    let down = common - x_b
    alter vrep_p dc = $&up
    alter vrep_n dc = $&down
    tran 2p $&stop_time 0 $&step_limit
    let difference = v(xdut.ln) - v(xdut.lp)
    meas tran latch find difference at=$&read_time
    set value = "$&latch"
    setplot const
    destroy all
    let d_b = $value
    let runs = runs + 1
    let tries = tries + 1
    if (d_b gt 0) ne (d_a gt 0)
      let found = 1
    else
      let x_a = x_b
      let d_a = d_b
      let width = 2*width
      let x_b = x_a - width*(2*(d_a gt 0) - 1)
    end
    if tries gt 7
      echo "comparator: the latch never changed sign at code $&code"
      let found = 1
      let failed = 1
    end
  end

  * Refine inside the bracket
  * An end kept twice in a row has its readout halved (Illinois), because the
  * growth of the latch bends the readout and plain regula falsi then creeps.
  let pass = 0
  let kept = 0
  let x_last = x_b
  while pass < 12
    if abs(d_a) gt 0.05 or abs(d_b) gt 0.05
      let x_c = (x_a + x_b)/2
    else
      let x_c = x_a - d_a*(x_b - x_a)/(d_b - d_a)
    end
    let up = common + x_c
    let down = common - x_c
    alter vrep_p dc = $&up
    alter vrep_n dc = $&down
    tran 2p $&stop_time 0 $&step_limit
    let difference = v(xdut.ln) - v(xdut.lp)
    meas tran latch find difference at=$&read_time
    set value = "$&latch"
    setplot const
    destroy all
    let d_c = $value
    let runs = runs + 1
    if (d_c gt 0) eq (d_a gt 0)
      let x_a = x_c
      let d_a = d_c
      if kept eq 1
        let d_b = d_b/2
      end
      let kept = 1
    else
      let x_b = x_c
      let d_b = d_c
      if kept eq 2
        let d_a = d_a/2
      end
      let kept = 2
    end
    let pass = pass + 1
    if abs(x_c - x_last) lt 10u or abs(x_b - x_a) lt 20u
      let pass = 12
    end
    let x_last = x_c
  end
  let early[$&code] = x_a - d_a*(x_b - x_a)/(d_b - d_a)
  if code eq 32
    let slope = (d_b - d_a)/(x_b - x_a)
  end

  * Bracket the final decision's trip within twice the resolution
  * The first pair of runs sits on either side of the readout's trip, moved by
  * the last code's correction. A pair that decides alike walks outwards in
  * doubling steps, and the bracket is then halved.
  let x_next = early[$&code] + correction - resolution
  let step = 2*resolution
  let have_low = 0
  let have_high = 0
  let bracketed = 0
  let tries = 0
  while bracketed = 0
    let up = common + x_next
    let down = common - x_next
    alter vrep_p dc = $&up
    alter vrep_n dc = $&down
    tran 2p $&settled_stop 0 $&step_limit
    meas tran answer find v(decision) at=$&settled_time
    set value = "$&answer"
    setplot const
    destroy all
    let runs = runs + 1
    let tries = tries + 1
    if $value gt half
      let x_high = x_next
      let have_high = 1
    else
      let x_low = x_next
      let have_low = 1
    end
    if have_low and have_high
      if x_high - x_low lt 2.001*resolution
        let bracketed = 1
      else
        let x_next = (x_low + x_high)/2
      end
    else
      if have_high
        let x_next = x_high - step
      else
        let x_next = x_low + step
      end
      if tries gt 1
        let step = 2*step
      end
    end
    if tries gt 24
      echo "comparator: the final decision never changed at code $&code"
      let bracketed = 1
      let failed = 1
      let x_low = x_next
      let x_high = x_next
    end
  end
  let trip[$&code] = (x_low + x_high)/2
  let correction = trip[$&code] - early[$&code]
  let trip_mv = 1000*trip[$&code]
  let readout_mv = 1000*early[$&code]
  echo "code $&code trip $&trip_mv mV, readout trip $&readout_mv mV"

  * Guess the next code
  * Part 2 extrapolates from the last step. Part 1 steps out from code 32 at the
  * mean step of codes 31 and 33 once both are found.
  let index = index + 1
  if index < length(order)
    let next = order[$&index]
    let anchor = code
    let step_guess = 0.0015
    if run_part gt 1
      if code gt 0
        let previous = code - 1
        let step_guess = early[$&previous] - early[$&code]
      end
    else
      let anchor = 32
      if index gt 2
        let step_guess = (early[31] - early[33])/2
      end
    end
    let guess = early[$&anchor] - step_guess*(next - anchor)
    let width = 0.0003
    if abs(next - anchor) gt 1
      let width = 0.001
    end
  end
end

* Compute the trim figures
* Code 63 acts as a positive input offset. Only part 2 steps through every code, so
* only it gives the largest and smallest steps.
let offset = -1000*trip
let trim_neg_mv = offset[32] - offset[0]
let trim_pos_mv = offset[63] - offset[32]
let trim_step_mean_mv = (offset[63] - offset[0])/63
let trim_step_mid_mv = (offset[33] - offset[31])/2
let offset_mid_mv = offset[32]
let trim_runs = runs
let readout_error_mv = 1000*(early[32] - trip[32])
if failed gt 0
  echo "comparator: a trim search failed, so no trim figure is printed"
else
  if run_part gt 1
    let steps = offset[1,63] - offset[0,62]
    let trim_step_mv = vecmax(steps)
    let trim_step_min_mv = vecmin(steps)
    print trim_step_mv trim_step_min_mv
  end
  print trim_neg_mv trim_pos_mv trim_step_mean_mv trim_step_mid_mv offset_mid_mv trim_runs readout_error_mv
end

* Return to code 32
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&supply
let centre = trip[32]
let readout_centre = early[32]

* Measure the memory of the previous decision
* The first decision is taken 20 mV to either side and the second at the
* readout's trip point of code 32. The difference of the latch readouts, over the
* slope of the search at code 32, is the shift that the first decision leaves.
if run_part gt 1
  let shift = 0.02
  let up = common + readout_centre
  let down = common - readout_centre
  alter vrep_p dc = $&up
  alter vrep_n dc = $&down
  alter @vstep_p[pwl] = [ 0 $&shift 4.6n $&shift 4.615n 0 ]
  let shift_n = -shift
  alter @vstep_n[pwl] = [ 0 $&shift_n 4.6n $&shift_n 4.615n 0 ]
  tran 2p $&second_stop 0 $&step_limit
  let difference = v(xdut.ln) - v(xdut.lp)
  meas tran latch find difference at=$&second_read
  set value = "$&latch"
  setplot const
  destroy all
  let after_high = $value
  alter @vstep_p[pwl] = [ 0 $&shift_n 4.6n $&shift_n 4.615n 0 ]
  alter @vstep_n[pwl] = [ 0 $&shift 4.6n $&shift 4.615n 0 ]
  tran 2p $&second_stop 0 $&step_limit
  let difference = v(xdut.ln) - v(xdut.lp)
  meas tran latch find difference at=$&second_read
  set value = "$&latch"
  setplot const
  destroy all
  let after_low = $value
  let memory_uv = 1e6*abs(after_high - after_low)/slope
  print memory_uv
end

* Resolve 1 mV beyond the trip point of code 32
* The first decision is taken 20 mV on the other side, so the SR latch flips.
* Delays run from the clock pin to valid and from decision to valid, all at
* half the supply. The same runs give the energy of one clock period with the
* second decision in it, the input error just before the second edge
* (kickback and the step, settled through the averaging network), and
* whether decision holds and valid is low late in the reset phase.
let sign = 1
let resolve_ps = 0
let energy_fj = 0
let kickback_uv = 0
let wrong = 0
let reset_errors = 0
let t_int = 0
let valid_after_decision_ps = 1000
while sign gt -2
  let target = centre + sign*0.001
  let up = common + target
  let down = common - target
  alter vrep_p dc = $&up
  alter vrep_n dc = $&down
  let jump = -sign*0.021
  let jump_n = -jump
  alter @vstep_p[pwl] = [ 0 $&jump 4.6n $&jump 4.615n 0 ]
  alter @vstep_n[pwl] = [ 0 $&jump_n 4.6n $&jump_n 4.615n 0 ]
  let period_end = second_edge + 8n - 0.1n
  let stop = period_end + 50p
  let start = second_edge - 0.1n
  let before = second_edge - 20p
  let late = second_edge + 3.8n
  let held = period_end - 0.1n
  tran 2p $&stop 0 $&step_limit
  meas tran t_clock when v(clock)=$&half rise=2
  meas tran t_valid when v(valid)=$&half rise=1 td=$&second_edge
  meas tran t_decision when v(decision)=$&half cross=1 td=$&second_edge
  let middle = (v(xdut.dp) + v(xdut.dn))/2
  meas tran t_middle when middle=$&half fall=1 td=$&second_edge
  meas tran answer find v(decision) at=$&late
  meas tran answer_reset find v(decision) at=$&held
  meas tran valid_reset find v(valid) at=$&held
  meas tran charge integ i(vsupply) from=$&start to=$&period_end
  let input_error = v(inp) - v(inn) - target
  meas tran error_before find input_error at=$&before
  set value = "$&t_valid"
  set value_clock = "$&t_clock"
  set value_decision = "$&t_decision"
  set value_middle = "$&t_middle"
  set value_answer = "$&answer"
  set value_held = "$&answer_reset"
  set value_valid_reset = "$&valid_reset"
  set value_charge = "$&charge"
  set value_error = "$&error_before"
  setplot const
  destroy all
  let delay = 1e12*($value - $value_clock)
  let resolve_ps = max(resolve_ps, delay)
  let lead = 1e12*($value - $value_decision)
  let valid_after_decision_ps = min(valid_after_decision_ps, lead)
  let t_int = max(t_int, $value_middle - $value_clock)
  let energy_fj = energy_fj + 0.5e15*abs($value_charge)*supply
  let kickback_uv = max(kickback_uv, 1e6*abs($value_error))
  if (($value_answer gt half) ne (sign gt 0))
    let wrong = wrong + 1
  end
  if (($value_held gt half) ne (sign gt 0)) or ($value_valid_reset gt half)
    let reset_errors = reset_errors + 1
  end
  let sign = sign - 2
end
let resolve_errors = wrong
let integration_ps = 1e12*t_int
print resolve_errors reset_errors energy_fj kickback_uv integration_ps
if wrong gt 0
  echo "comparator: a 1 mV decision was wrong, so no resolution time is printed"
else
  print resolve_ps valid_after_decision_ps
end

* Decide equal inputs at codes 0 and 63, from the second decision
if run_part gt 1
  alter @vstep_p[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
  alter @vstep_n[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
  alter vrep_p dc = $&common
  alter vrep_n dc = $&common
  alter vtrim5 dc = 0
  let late = second_edge + 3.8n
  let stop = late + 10p
  tran 2p $&stop 0 $&step_limit
  meas tran answer find v(decision) at=$&late
  set value = "$&answer"
  setplot const
  destroy all
  let equal_code0_decision = $value gt half
  alter vtrim0 dc = $&supply
  alter vtrim1 dc = $&supply
  alter vtrim2 dc = $&supply
  alter vtrim3 dc = $&supply
  alter vtrim4 dc = $&supply
  alter vtrim5 dc = $&supply
  tran 2p $&stop 0 $&step_limit
  meas tran answer find v(decision) at=$&late
  set value = "$&answer"
  setplot const
  destroy all
  let equal_code63_decision = $value gt half
  print equal_code0_decision equal_code63_decision

  * Disable after one decision, with the clock running
  * Enable falls in the first reset phase, so the SR latch holds a decision.
  * The current is averaged over the next clock period, edge included.
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = 0
  alter vtrim4 dc = 0
  alter @venable[pwl] = [ 0 $&supply 4.6n $&supply 4.615n 0 ]
  let stop = second_edge + 4.6n
  let start = 4.7n
  let period_end = start + 8n
  tran 2p $&stop 0 $&step_limit
  meas tran supply_mean avg i(vsupply) from=$&start to=$&period_end
  meas tran valid_peak max v(valid) from=$&start to=$&stop
  meas tran strobe_peak max v(xdut.strobe) from=$&start to=$&stop
  set value = "$&supply_mean"
  set value_valid = "$&valid_peak"
  set value_strobe = "$&strobe_peak"
  setplot const
  destroy all
  let off_current_na = 1e9*abs($value)
  let disabled_valid_mv = 1000*$value_valid
  let disabled_strobe_mv = 1000*$value_strobe
  print off_current_na disabled_valid_mv disabled_strobe_mv
end

* Estimate the input-referred noise
* The input pair's noise is taken from a copy of one input device biased as
* at the start of the integration, doubled in power for the pair, and
* integrated from 1 MHz to 1/(2 t_int), the noise bandwidth of an integration
* over t_int. t_int runs from the clock edge until the mean of dp and dn has
* fallen to half the supply in the 1 mV runs. The latch's own noise, divided
* by the gain of the integration, is left out. The balanced operating point
* of the whole cell with the clock held high does not converge.
let bandwidth = 0.5/t_int
noise v(noise_drain) vnoise_gate dec 50 1meg $&bandwidth
setplot noise1
let input_power = integ(inoise_spectrum^2)
let noise_uv_rms = 1e6*sqrt(2*input_power[length(input_power) - 1])
let noise_bandwidth_ghz = bandwidth/1e9
set value = "$&noise_uv_rms"
set value_bandwidth = "$&noise_bandwidth_ghz"
setplot const
destroy all
let noise_uv_rms = $value
let noise_bandwidth_ghz = $value_bandwidth
print noise_uv_rms noise_bandwidth_ghz
.endc

.end

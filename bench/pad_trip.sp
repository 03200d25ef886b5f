Pad pass trip points through the pad arms

* Trained codes and trim
.param zq_up_code = 14
.param zq_down_code = 13
.param dac_msb_code = 40
.param dac_lsb_code = 40
.param scale_code = 43
.param trim_code = 32

* Codes of each search to decide: count codes from low
* Searches 0 and 1 move the ladder scale at level 3 (state 11), 2 and 3 move dac_lsb at
* level 2 (state 10) on the trained scale, and 1 and 3 run with the inputs swapped. With
* bracket set, the search's first code also finds the move of the pads' level that
* turns its decision over.
.param low_0 = 42
.param count_0 = 1
.param bracket_0 = 1
.param low_1 = 43
.param count_1 = 1
.param bracket_1 = 1
.param low_2 = 39
.param count_2 = 1
.param bracket_2 = 1
.param low_3 = 41
.param count_3 = 1
.param bracket_3 = 1
.csparam lows_0 = {low_0}
.csparam lows_1 = {low_1}
.csparam lows_2 = {low_2}
.csparam lows_3 = {low_3}
.csparam counts_0 = {count_0}
.csparam counts_1 = {count_1}
.csparam counts_2 = {count_2}
.csparam counts_3 = {count_3}
.csparam brackets_0 = {bracket_0}
.csparam brackets_1 = {bracket_1}
.csparam brackets_2 = {bracket_2}
.csparam brackets_3 = {bracket_3}

* Finding the pads' level that turns a decision over
* The latch's difference is read when it reaches latch_read in the decision at the code,
* early in the regeneration, where it is still nearly linear in the input. Secant steps
* on it start with a move of the pads' level by bracket_step and stop below
* bracket_resolution or after read_limit runs.
.param bracket_resolution = 100u
.param bracket_step = 2.5m
.param latch_reads = 6
.param latch_level = 20m
.csparam resolution = {bracket_resolution}
.csparam first_step = {bracket_step}
.csparam read_limit = {latch_reads}
.csparam latch_read = {latch_level}
.csparam trained_scale = {scale_code}
.csparam trained_lsb = {dac_lsb_code}

* Shunt from every node to ground for the operating points, as in bench/pad_network.sp
.param op_shunt = 1e10
.csparam op_shunt_ohm = {op_shunt}
.csparam supply = {vdd}

* Limit the time step
* From 3.5 ps up, a Newton iterate at the latch's decision or a clock edge can turn
* to NaN in the BSIM-CMG devices (bench/comparator.sp).
.param max_step = 2p
.csparam step_limit = {max_step}

* Each run stops when valid rises after the clock edge, or at read_time
.param read_time = 2n
.csparam stop_time = {read_time}

* Stage of the run: 1 the pad network with the comparator's clock low, 2 the input
* network and comparator on the node voltages of stage 1
.param stage = 1

* Name cwire, so that a row can run the deck at the doubled wire load
.param wire_load = {cwire}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

.include $ROOT/spice/driver.sp
.include $ROOT/spice/replica.sp
* KLU, because Sparse fails gmin and source stepping on the driver's operating point
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0
vsupply_replica vdd_replica 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 50

* Replica setting, mode 11 with the level source on the pads, state 11 to start
vstate1 state1_source 0 {vdd}
vstate0 state0_source 0 {vdd}
rstate1 state1_source state1 50
rstate0 state0_source state0 50
vmode mode_source 0 {vdd}
rmode0 mode_source mode0 50
rmode1 mode_source mode1 50
vswap swap_source 0 0
rswap swap_source swap 50
vsource source_source 0 {vdd}
rsource source_source level_source 50

* Trim bits through 50 ohm
vtr0 tr0_source 0 {bit(trim_code, 0)*vdd}
vtr1 tr1_source 0 {bit(trim_code, 1)*vdd}
vtr2 tr2_source 0 {bit(trim_code, 2)*vdd}
vtr3 tr3_source 0 {bit(trim_code, 3)*vdd}
vtr4 tr4_source 0 {bit(trim_code, 4)*vdd}
vtr5 tr5_source 0 {bit(trim_code, 5)*vdd}
rtr0 tr0_source trim0 50
rtr1 tr1_source trim1 50
rtr2 tr2_source trim2 50
rtr3 tr3_source trim3 50
rtr4 tr4_source trim4 50
rtr5 tr5_source trim5 50

.if (stage == 1)

* Static data at level 3, post data at level 0, each through 50 ohm
vmsb msb_source 0 {vdd}
vmsbb msbb_source 0 0
vlsb lsb_source 0 {vdd}
vlsbb lsbb_source 0 0
rmm msb_source mm 50
rmmb msbb_source mmb 50
rlm lsb_source lm 50
rlmb lsbb_source lmb 50
vpost_msb mp_source 0 0
vpost_msbb mpb_source 0 {vdd}
vpost_lsb lp_source 0 0
vpost_lsbb lpb_source 0 {vdd}
vpost2_msb mq_source 0 0
vpost2_msbb mqb_source 0 {vdd}
vpost2_lsb lq_source 0 0
vpost2_lsbb lqb_source 0 {vdd}
rpost_msb mp_source mp 50
rpost_msbb mpb_source mpb 50
rpost_lsb lp_source lp 50
rpost_lsbb lpb_source lpb 50
rpost2_msb mq_source mq 50
rpost2_msbb mqb_source mqb 50
rpost2_lsb lq_source lq 50
rpost2_lsbb lqb_source lqb 50
vtaps taps 0 0

* Codes, one source a bit through 50 ohm
vzu0 zu0_source 0 {bit(zq_up_code, 0)*vdd}
vzu1 zu1_source 0 {bit(zq_up_code, 1)*vdd}
vzu2 zu2_source 0 {bit(zq_up_code, 2)*vdd}
vzu3 zu3_source 0 {bit(zq_up_code, 3)*vdd}
vzu4 zu4_source 0 {bit(zq_up_code, 4)*vdd}
vzd0 zd0_source 0 {bit(zq_down_code, 0)*vdd}
vzd1 zd1_source 0 {bit(zq_down_code, 1)*vdd}
vzd2 zd2_source 0 {bit(zq_down_code, 2)*vdd}
vzd3 zd3_source 0 {bit(zq_down_code, 3)*vdd}
vzd4 zd4_source 0 {bit(zq_down_code, 4)*vdd}
vdm0 dm0_source 0 {bit(dac_msb_code, 0)*vdd}
vdm1 dm1_source 0 {bit(dac_msb_code, 1)*vdd}
vdm2 dm2_source 0 {bit(dac_msb_code, 2)*vdd}
vdm3 dm3_source 0 {bit(dac_msb_code, 3)*vdd}
vdm4 dm4_source 0 {bit(dac_msb_code, 4)*vdd}
vdm5 dm5_source 0 {bit(dac_msb_code, 5)*vdd}
vdl0 dl0_source 0 {bit(dac_lsb_code, 0)*vdd}
vdl1 dl1_source 0 {bit(dac_lsb_code, 1)*vdd}
vdl2 dl2_source 0 {bit(dac_lsb_code, 2)*vdd}
vdl3 dl3_source 0 {bit(dac_lsb_code, 3)*vdd}
vdl4 dl4_source 0 {bit(dac_lsb_code, 4)*vdd}
vdl5 dl5_source 0 {bit(dac_lsb_code, 5)*vdd}
vsc0 sc0_source 0 {bit(scale_code, 0)*vdd}
vsc1 sc1_source 0 {bit(scale_code, 1)*vdd}
vsc2 sc2_source 0 {bit(scale_code, 2)*vdd}
vsc3 sc3_source 0 {bit(scale_code, 3)*vdd}
vsc4 sc4_source 0 {bit(scale_code, 4)*vdd}
vsc5 sc5_source 0 {bit(scale_code, 5)*vdd}
rzu0 zu0_source zu0 50
rzu1 zu1_source zu1 50
rzu2 zu2_source zu2 50
rzu3 zu3_source zu3 50
rzu4 zu4_source zu4 50
rzd0 zd0_source zd0 50
rzd1 zd1_source zd1 50
rzd2 zd2_source zd2 50
rzd3 zd3_source zd3 50
rzd4 zd4_source zd4 50
rdm0 dm0_source dm0 50
rdm1 dm1_source dm1 50
rdm2 dm2_source dm2 50
rdm3 dm3_source dm3 50
rdm4 dm4_source dm4 50
rdm5 dm5_source dm5 50
rdl0 dl0_source dl0 50
rdl1 dl1_source dl1 50
rdl2 dl2_source dl2 50
rdl3 dl3_source dl3 50
rdl4 dl4_source dl4 50
rdl5 dl5_source dl5 50
rsc0 sc0_source scale0 50
rsc1 sc1_source scale1 50
rsc2 sc2_source scale2 50
rsc3 sc3_source scale3 50
rsc4 sc4_source scale4 50
rsc5 sc5_source scale5 50
iref_sink iref 0 50u

* Main driver, every tap input and quarter select line on one node
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss driver static_post=6

* Pads, the channel at DC and the far-end termination, as in bench/pad_network.sp
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
.param line_ohm = 1.7
.param receiver_ohm = 100
rline_p txp far_p {line_ohm}
rline_n txn far_n {line_ohm}
rterm far_p far_n {receiver_ohm}

* Replica in mode 11 with the level source on the pads
xreplica zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ state0 state1 swap mode0 mode1 enable level_source scale0 scale1 scale2 scale3 scale4 scale5
+ iref rext txp txn comparator_p comparator_n vdd_replica vss replica_driver
rprecision rext 0 400
cpad_rext rext 0 {200f*cscale}

* Comparator clock held low
vclock_low clock_source 0 0
rclock clock_source clock 50
.endif

* Input network and comparator, clocked once at 20 ps through 50 ohm
* The far ends of the arms (pads, ladder taps, replica outputs, rext and the pull-down
* node) take their voltages from stage 1 at each code. Each sits at a few kohm or less
* behind 200 kohm arms, so the comparator's kick at the clock edge reaches them hardly at
* all, while the averaging nodes, selects and swap between them stay as drawn.
.if (stage == 2)
vtxp txp 0 0
vtxn txn 0 0
vouter_high outer_high 0 0
vouter_low outer_low 0 0
vinner_high inner_high 0 0
vinner_low inner_low 0 0
vmiddle middle 0 0
vrext rext 0 0
vdown down_node 0 0
vreplica_p replica_p 0 0
vreplica_n replica_n 0 0
xcontrol enable mode0 mode1 state0 state1 swap level_source
+ gate_rext gate_copy gate_p_msb gate_n_msb gate_p_lsb gate_n_lsb
+ select_null select_null_n select_up select_up_n select_down select_down_n
+ select_outer select_outer_n select_inner select_inner_n select_middle select_middle_n
+ select_pad_outer select_pad_outer_n select_pad_inner select_pad_inner_n
+ swap_on swap_on_n enable_n levels vdd_replica vss replica_control
xinput replica_p replica_n outer_high outer_low inner_high inner_low middle rext down_node
+ select_null select_null_n select_up select_up_n select_down select_down_n
+ select_outer select_outer_n select_inner select_inner_n select_middle select_middle_n
+ swap_on swap_on_n enable_n txp txn select_pad_outer select_pad_outer_n select_pad_inner select_pad_inner_n
+ comparator_p comparator_n vdd_replica vss comparator_input
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 3.985n 8n)
rclock clock_source clock 50
.endif

xcomparator comparator_p comparator_n clock enable trim0 trim1 trim2 trim3 trim4 trim5
+ decision valid vdd_replica vss strongarm_comparator

* Load the outputs with the logic's synchroniser inputs and 10 fF of route
Nsync_dp decision_b decision vdd vdd pmos_lvt l=20n nfin=2
Nsync_dn decision_b decision 0 0 nmos_lvt l=20n nfin=2
croute_d decision 0 {10f*cscale}
Nsync_vp valid_b valid vdd vdd pmos_lvt l=20n nfin=2
Nsync_vn valid_b valid 0 0 nmos_lvt l=20n nfin=2
croute_v valid 0 {10f*cscale}

.control
set num_threads=1
let half = supply/2
compose weights values 1 2 4 8 16 32
compose lows values 0 0 0 0
compose counts values 0 0 0 0
compose brackets values 0 0 0 0
let lows[0] = lows_0
let lows[1] = lows_1
let lows[2] = lows_2
let lows[3] = lows_3
let counts[0] = counts_0
let counts[1] = counts_1
let counts[2] = counts_2
let counts[3] = counts_3
let brackets[0] = brackets_0
let brackets[1] = brackets_1
let brackets[2] = brackets_2
let brackets[3] = brackets_3
let points = counts[0] + counts[1] + counts[2] + counts[3]
let point_search = vector(points + 1)*0
let point_code = vector(points + 1)*0
let point_first = vector(points + 1)*0
let point_input_mv = vector(points + 1)*0
let nodes = vector(11*points + 1)*0

* Pad network at each code
* One operating point from source stepping at each code, the comparator's clock low.
* It keeps the voltages at the far ends of the arms for stage 2.
echo pad_trip: pad network at $&points codes
option noopiter gminsteps=0 noinit rshunt=$&op_shunt_ohm
let point = 0
let search = 0
while search lt 4
  let swapped = search - 2*floor(search/2)
  let level = 3 - floor(search/2)
  let swap_v = supply*swapped
  let lsb_v = supply*(level - 2)
  let lsbb_v = supply - lsb_v
  alter vswap dc = $&swap_v
  alter vlsb dc = $&lsb_v
  alter vlsbb dc = $&lsbb_v
  alter vstate0 dc = $&lsb_v
  let step = 0
  while step lt counts[search]
    let code = lows[search] + step
    let scale_now = trained_scale
    let lsb_now = trained_lsb
    if search lt 2
      let scale_now = code
    else
      let lsb_now = code
    end
    let bit = 0
    foreach name sc0 sc1 sc2 sc3 sc4 sc5
      let bit_v = supply*(floor(scale_now/weights[bit]) - 2*floor(scale_now/(2*weights[bit])))
      alter @v{$name}[dc] = $&bit_v
      let bit = bit + 1
    end
    let bit = 0
    foreach name dl0 dl1 dl2 dl3 dl4 dl5
      let bit_v = supply*(floor(lsb_now/weights[bit]) - 2*floor(lsb_now/(2*weights[bit])))
      alter @v{$name}[dc] = $&bit_v
      let bit = bit + 1
    end
    op
    let point_search[point] = search
    let point_code[point] = code
    let point_first[point] = step eq 0
    let point_input_mv[point] = 1000*(v(comparator_p) - v(comparator_n))
    let base = 11*point
    let nodes[base] = v(txp)
    let nodes[base + 1] = v(txn)
    let nodes[base + 2] = v(xreplica.outer_high)
    let nodes[base + 3] = v(xreplica.outer_low)
    let nodes[base + 4] = v(xreplica.inner_high)
    let nodes[base + 5] = v(xreplica.inner_low)
    let nodes[base + 6] = v(xreplica.middle)
    let nodes[base + 7] = v(rext)
    let nodes[base + 8] = v(xreplica.down_node)
    let nodes[base + 9] = v(xreplica.replica_p)
    let nodes[base + 10] = v(xreplica.replica_n)
    destroy all
    let point = point + 1
    let step = step + 1
  end
  let search = search + 1
end

* Clocked decisions through the input network at each code
* At a search's first code with bracket set, the pads' level is then moved until the
* latch's early difference crosses zero.
echo pad_trip: decisions through the input network
alterparam stage = 2
reset
option noopiter gminsteps=0 noinit rshunt=$&op_shunt_ohm
let point = 0
while point lt points
  let search = point_search[point]
  let code = point_code[point]
  let swapped = search - 2*floor(search/2)
  let level = 3 - floor(search/2)
  let swap_v = supply*swapped
  let state0_v = supply*(level - 2)
  alter vswap dc = $&swap_v
  alter vstate0 dc = $&state0_v
  let base = 11*point
  let node_now = nodes[base + 2]
  alter vouter_high dc = $&node_now
  let node_now = nodes[base + 3]
  alter vouter_low dc = $&node_now
  let node_now = nodes[base + 4]
  alter vinner_high dc = $&node_now
  let node_now = nodes[base + 5]
  alter vinner_low dc = $&node_now
  let node_now = nodes[base + 6]
  alter vmiddle dc = $&node_now
  let node_now = nodes[base + 7]
  alter vrext dc = $&node_now
  let node_now = nodes[base + 8]
  alter vdown dc = $&node_now
  let node_now = nodes[base + 9]
  alter vreplica_p dc = $&node_now
  let node_now = nodes[base + 10]
  alter vreplica_n dc = $&node_now
  set search_tag = "$&search"
  set code_tag = "$&code"

  let finding = brackets[search] gt 0 & point_first[point] gt 0
  let phase = 0
  let delta = 0
  let last_delta = 0
  let last_latch = 0
  let read_time = 0
  let reads = 0
  let busy = 1
  while busy gt 0
    let pad_p = nodes[base] + delta/2
    let pad_n = nodes[base + 1] - delta/2
    alter vtxp dc = $&pad_p
    alter vtxn dc = $&pad_n

    * The decision at the code itself, read when valid rises
    if phase eq 0
      stop when v(valid) > $&half
      tran 2p $&stop_time 0 $&step_limit
      delete all
      let last = length(time) - 1
      let valid_last = v(valid)[last]
      let decision_last = v(decision)[last]
      let time_last = time[last]
      let latch = v(xcomparator.ln) - v(xcomparator.lp)
      let latch_size = abs(latch)
      meas tran latch_time when latch_size=$&latch_read rise=1
      meas tran latch_value find latch at=$&latch_time
      set valid_value = "$&valid_last"
      set decision_value = "$&decision_last"
      set end_value = "$&time_last"
      set read_value = "$&latch_time"
      set latch_read_value = "$&latch_value"
      setplot const
      destroy all
      let valid_end = $valid_value
      let decision_end = $decision_value
      let end_time = $end_value
      let decided = decision_end gt half
      if valid_end lt half
        echo pad_trip: no valid decision in search $&search at code $&code by $&end_time s
        let busy = 0
      else
        echo pad_trip_decision_{$search_tag}_{$code_tag} = $&decided
        let busy = finding
        let phase = 1
        let read_time = $read_value
        let last_latch = $latch_read_value
        let read_stop = read_time + 1e-11
        let delta = (1 - 2*decided)*(1 - 2*swapped)*first_step
      end
    else

      * The latch's difference at the same time, and a secant step on it
      tran 2p $&read_stop 0 $&step_limit
      let latch = v(xcomparator.ln) - v(xcomparator.lp)
      meas tran latch_value find latch at=$&read_time
      set latch_read_value = "$&latch_value"
      setplot const
      destroy all
      let latch_now = $latch_read_value
      let reads = reads + 1
      let next_delta = delta
      if latch_now ne last_latch
        let next_delta = delta - latch_now*(delta - last_delta)/(latch_now - last_latch)
      end
      if abs(next_delta - delta) lt resolution | reads ge read_limit
        let turn_mv = 1000*next_delta
        echo pad_trip_turn_mv_{$search_tag} = $&turn_mv
        let busy = 0
      end
      let last_delta = delta
      let last_latch = latch_now
      let delta = next_delta
    end
  end
  let input_now = point_input_mv[point]
  echo pad_trip_input_mv_{$search_tag}_{$code_tag} = $&input_now
  let point = point + 1
end
.endc

.end

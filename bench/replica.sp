Replica, comparator and main driver on one set of codes

* Codes, the logic's reset values
.param zq_up_code = 13
.param zq_down_code = 13
.param dac_msb_code = 40
.param dac_lsb_code = 43
.param trim_code = 32
.param scale_code = 32

* Parts to run
* Part 1 gives the levels of the main driver and the replica, part 2 adds the node
* tables against rext and the pull-up copy, and part 3 adds the averaging error, the
* disabled current and the decisions of the clocked comparator.
.param part = 3
.csparam run_part = {part}
.csparam supply = {vdd}
.csparam resistor_scale = {rscale}
.csparam dac_msb_start = {dac_msb_code}
.csparam dac_lsb_start = {dac_lsb_code}
.csparam trim_start = {trim_code}

* Shunt from every node to ground for the main driver's levels, 0 for none (see the
* levels below)
.param op_shunt = 0
.csparam op_shunt_ohm = {op_shunt}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
.func code_ramp(x, i) {bit(floor(x), i) + (bit(floor(x) + 1, i) - bit(floor(x), i))*(x - floor(x))}

.include $ROOT/spice/driver.sp
.include $ROOT/spice/replica.sp
* KLU, because Sparse fails gmin and source stepping on the driver's operating point
.options klu

* Stage of the run and source of the impedance codes, set again by the control section
.param stage = 1
.param zq_sweep = 0

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Level of the main driver and of the replica state
* The data follow the level linearly between integers and sit on the rails at each
* integer.
vlevel level 0 pwl(0 0)
.func data_ramp(x) {min(max(x + 0.5, 0), 1)}
bmsb msb_source 0 v=v(vdd)*data_ramp(v(level) - 1.5)
bmsbb msbb_source 0 v=v(vdd)*(1 - data_ramp(v(level) - 1.5))
blsb lsb_source 0 v=v(vdd)*(data_ramp(v(level) - 0.5) - data_ramp(v(level) - 1.5) + data_ramp(v(level) - 2.5))
blsbb lsbb_source 0 v=v(vdd)*(1 - data_ramp(v(level) - 0.5) + data_ramp(v(level) - 1.5) - data_ramp(v(level) - 2.5))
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

* Main driver, pads and termination as in the lane
* The main driver takes its codes from sources of its own, so the sweeps and
* searches move only the replica. The deck runs in three stages, selected
* by the parameter stage: the main driver alone for its levels, the replica alone for
* its levels and the DC sweeps, and the replica with the comparator for the searches.
* The driver's operating point needs KLU and fails to converge with the replica beside
* it, the replica's and comparator's need Sparse, and a transient with the driver
* costs about 0.15 s a step at the comparator's 4 ps. Without the driver, its two
* injection cells stay in place to hold the shared bias on iref that the replica's
* injection copy mirrors.
iref_sink iref 0 50u
vmain_zu0 main_zu0_source 0 {bit(zq_up_code, 0)*vdd}
vmain_zu1 main_zu1_source 0 {bit(zq_up_code, 1)*vdd}
vmain_zu2 main_zu2_source 0 {bit(zq_up_code, 2)*vdd}
vmain_zu3 main_zu3_source 0 {bit(zq_up_code, 3)*vdd}
vmain_zu4 main_zu4_source 0 {bit(zq_up_code, 4)*vdd}
vmain_zd0 main_zd0_source 0 {bit(zq_down_code, 0)*vdd}
vmain_zd1 main_zd1_source 0 {bit(zq_down_code, 1)*vdd}
vmain_zd2 main_zd2_source 0 {bit(zq_down_code, 2)*vdd}
vmain_zd3 main_zd3_source 0 {bit(zq_down_code, 3)*vdd}
vmain_zd4 main_zd4_source 0 {bit(zq_down_code, 4)*vdd}
vmain_dm0 main_dm0_source 0 {bit(dac_msb_code, 0)*vdd}
vmain_dm1 main_dm1_source 0 {bit(dac_msb_code, 1)*vdd}
vmain_dm2 main_dm2_source 0 {bit(dac_msb_code, 2)*vdd}
vmain_dm3 main_dm3_source 0 {bit(dac_msb_code, 3)*vdd}
vmain_dm4 main_dm4_source 0 {bit(dac_msb_code, 4)*vdd}
vmain_dm5 main_dm5_source 0 {bit(dac_msb_code, 5)*vdd}
vmain_dl0 main_dl0_source 0 {bit(dac_lsb_code, 0)*vdd}
vmain_dl1 main_dl1_source 0 {bit(dac_lsb_code, 1)*vdd}
vmain_dl2 main_dl2_source 0 {bit(dac_lsb_code, 2)*vdd}
vmain_dl3 main_dl3_source 0 {bit(dac_lsb_code, 3)*vdd}
vmain_dl4 main_dl4_source 0 {bit(dac_lsb_code, 4)*vdd}
vmain_dl5 main_dl5_source 0 {bit(dac_lsb_code, 5)*vdd}
rmain_zu0 main_zu0_source main_zu0 50
rmain_zu1 main_zu1_source main_zu1 50
rmain_zu2 main_zu2_source main_zu2 50
rmain_zu3 main_zu3_source main_zu3 50
rmain_zu4 main_zu4_source main_zu4 50
rmain_zd0 main_zd0_source main_zd0 50
rmain_zd1 main_zd1_source main_zd1 50
rmain_zd2 main_zd2_source main_zd2 50
rmain_zd3 main_zd3_source main_zd3 50
rmain_zd4 main_zd4_source main_zd4 50
rmain_dm0 main_dm0_source main_dm0 50
rmain_dm1 main_dm1_source main_dm1 50
rmain_dm2 main_dm2_source main_dm2 50
rmain_dm3 main_dm3_source main_dm3 50
rmain_dm4 main_dm4_source main_dm4 50
rmain_dm5 main_dm5_source main_dm5 50
rmain_dl0 main_dl0_source main_dl0 50
rmain_dl1 main_dl1_source main_dl1 50
rmain_dl2 main_dl2_source main_dl2 50
rmain_dl3 main_dl3_source main_dl3 50
rmain_dl4 main_dl4_source main_dl4 50
rmain_dl5 main_dl5_source main_dl5 50
.if (stage == 1)
* Every tap input and quarter select line on one node, so the six selectable slices are
* one instance and the eight quarter segments another
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ main_zu0 main_zu1 main_zu2 main_zu3 main_zu4 main_zd0 main_zd1 main_zd2 main_zd3 main_zd4
+ main_dm0 main_dm1 main_dm2 main_dm3 main_dm4 main_dm5 main_dl0 main_dl1 main_dl2 main_dl3 main_dl4 main_dl5
+ iref txp txn vdd vss driver static_post=6

* Start the DACs' code inverters and switch gates at their code levels
* With the gates of bits 3 to 5 behind their resistors, source stepping failed on a
* mismatch seed with singular pivots on those gates. A nodeset only seeds the first
* iterations and is released before the solution, and every node here is static at
* the level it is set to.
.nodeset v(xdriver.xdac_msb.d0_b)={vdd*(1 - bit(dac_msb_code, 0))} v(xdriver.xdac_msb.d1_b)={vdd*(1 - bit(dac_msb_code, 1))}
+ v(xdriver.xdac_msb.d2_b)={vdd*(1 - bit(dac_msb_code, 2))} v(xdriver.xdac_msb.d3_b)={vdd*(1 - bit(dac_msb_code, 3))}
+ v(xdriver.xdac_msb.d4_b)={vdd*(1 - bit(dac_msb_code, 4))} v(xdriver.xdac_msb.d5_b)={vdd*(1 - bit(dac_msb_code, 5))}
+ v(xdriver.xdac_msb.gate3)={vdd*(1 - bit(dac_msb_code, 3))} v(xdriver.xdac_msb.gate4)={vdd*(1 - bit(dac_msb_code, 4))}
+ v(xdriver.xdac_msb.gate5)={vdd*(1 - bit(dac_msb_code, 5))}
.nodeset v(xdriver.xdac_lsb.d0_b)={vdd*(1 - bit(dac_lsb_code, 0))} v(xdriver.xdac_lsb.d1_b)={vdd*(1 - bit(dac_lsb_code, 1))}
+ v(xdriver.xdac_lsb.d2_b)={vdd*(1 - bit(dac_lsb_code, 2))} v(xdriver.xdac_lsb.d3_b)={vdd*(1 - bit(dac_lsb_code, 3))}
+ v(xdriver.xdac_lsb.d4_b)={vdd*(1 - bit(dac_lsb_code, 4))} v(xdriver.xdac_lsb.d5_b)={vdd*(1 - bit(dac_lsb_code, 5))}
+ v(xdriver.xdac_lsb.gate3)={vdd*(1 - bit(dac_lsb_code, 3))} v(xdriver.xdac_lsb.gate4)={vdd*(1 - bit(dac_lsb_code, 4))}
+ v(xdriver.xdac_lsb.gate5)={vdd*(1 - bit(dac_lsb_code, 5))}
.endif
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
rterm txp txn 100

* Replica side, left out of the first stage so that the driver's circuit stays as
* in its own deck
.if (stage > 1)

* Supplies of replica and comparator, one source each
vsupply_replica vdd_replica 0 {vdd}
vsupply_comparator vdd_comparator 0 {vdd}

* Replica impedance codes
* The node tables sweep a code source in DC. Each bit then moves linearly from one
* integer code to the next, so a sweep in steps of a twentieth of a code converges
* point by point. Source stepping scales the code sources with the supply, so the code
* is read against vdd and stays fixed while it ramps. Every other operating point and
* the transient keep plain sources on the bits.
.if (zq_sweep == 1)
vzq_up zq_up_value 0 {zq_up_code}
vzq_down zq_down_value 0 {zq_down_code}
bsrc_zu0 zu0_source 0 v=v(vdd)*code_ramp(v(zq_up_value)*{vdd}/max(v(vdd), 1e-3), 0)
bsrc_zu1 zu1_source 0 v=v(vdd)*code_ramp(v(zq_up_value)*{vdd}/max(v(vdd), 1e-3), 1)
bsrc_zu2 zu2_source 0 v=v(vdd)*code_ramp(v(zq_up_value)*{vdd}/max(v(vdd), 1e-3), 2)
bsrc_zu3 zu3_source 0 v=v(vdd)*code_ramp(v(zq_up_value)*{vdd}/max(v(vdd), 1e-3), 3)
bsrc_zu4 zu4_source 0 v=v(vdd)*code_ramp(v(zq_up_value)*{vdd}/max(v(vdd), 1e-3), 4)
bsrc_zd0 zd0_source 0 v=v(vdd)*code_ramp(v(zq_down_value)*{vdd}/max(v(vdd), 1e-3), 0)
bsrc_zd1 zd1_source 0 v=v(vdd)*code_ramp(v(zq_down_value)*{vdd}/max(v(vdd), 1e-3), 1)
bsrc_zd2 zd2_source 0 v=v(vdd)*code_ramp(v(zq_down_value)*{vdd}/max(v(vdd), 1e-3), 2)
bsrc_zd3 zd3_source 0 v=v(vdd)*code_ramp(v(zq_down_value)*{vdd}/max(v(vdd), 1e-3), 3)
bsrc_zd4 zd4_source 0 v=v(vdd)*code_ramp(v(zq_down_value)*{vdd}/max(v(vdd), 1e-3), 4)
.else
vsrc_zu0 zu0_source 0 pwl(0 {bit(zq_up_code, 0)*vdd})
vsrc_zu1 zu1_source 0 pwl(0 {bit(zq_up_code, 1)*vdd})
vsrc_zu2 zu2_source 0 pwl(0 {bit(zq_up_code, 2)*vdd})
vsrc_zu3 zu3_source 0 pwl(0 {bit(zq_up_code, 3)*vdd})
vsrc_zu4 zu4_source 0 pwl(0 {bit(zq_up_code, 4)*vdd})
vsrc_zd0 zd0_source 0 pwl(0 {bit(zq_down_code, 0)*vdd})
vsrc_zd1 zd1_source 0 pwl(0 {bit(zq_down_code, 1)*vdd})
vsrc_zd2 zd2_source 0 pwl(0 {bit(zq_down_code, 2)*vdd})
vsrc_zd3 zd3_source 0 pwl(0 {bit(zq_down_code, 3)*vdd})
vsrc_zd4 zd4_source 0 pwl(0 {bit(zq_down_code, 4)*vdd})
.endif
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

* Searched settings, rewritten slot by slot in the transient
vsrc_msb0 msb0_source 0 pwl(0 {bit(dac_msb_code, 0)*vdd})
vsrc_msb1 msb1_source 0 pwl(0 {bit(dac_msb_code, 1)*vdd})
vsrc_msb2 msb2_source 0 pwl(0 {bit(dac_msb_code, 2)*vdd})
vsrc_msb3 msb3_source 0 pwl(0 {bit(dac_msb_code, 3)*vdd})
vsrc_msb4 msb4_source 0 pwl(0 {bit(dac_msb_code, 4)*vdd})
vsrc_msb5 msb5_source 0 pwl(0 {bit(dac_msb_code, 5)*vdd})
vsrc_lsb0 lsb0_source 0 pwl(0 {bit(dac_lsb_code, 0)*vdd})
vsrc_lsb1 lsb1_source 0 pwl(0 {bit(dac_lsb_code, 1)*vdd})
vsrc_lsb2 lsb2_source 0 pwl(0 {bit(dac_lsb_code, 2)*vdd})
vsrc_lsb3 lsb3_source 0 pwl(0 {bit(dac_lsb_code, 3)*vdd})
vsrc_lsb4 lsb4_source 0 pwl(0 {bit(dac_lsb_code, 4)*vdd})
vsrc_lsb5 lsb5_source 0 pwl(0 {bit(dac_lsb_code, 5)*vdd})
vsrc_trim0 trim0_source 0 pwl(0 {bit(trim_code, 0)*vdd})
vsrc_trim1 trim1_source 0 pwl(0 {bit(trim_code, 1)*vdd})
vsrc_trim2 trim2_source 0 pwl(0 {bit(trim_code, 2)*vdd})
vsrc_trim3 trim3_source 0 pwl(0 {bit(trim_code, 3)*vdd})
vsrc_trim4 trim4_source 0 pwl(0 {bit(trim_code, 4)*vdd})
vsrc_trim5 trim5_source 0 pwl(0 {bit(trim_code, 5)*vdd})
vsrc_state0 state0_control 0 pwl(0 0)
vsrc_state1 state1_control 0 pwl(0 0)
vsrc_mode0 mode0_source 0 pwl(0 {vdd})
vsrc_mode1 mode1_source 0 pwl(0 {vdd})
vsrc_swap swap_source 0 pwl(0 0)
vsrc_enable enable_source 0 pwl(0 {vdd})
rdm0 msb0_source dm0 50
rdm1 msb1_source dm1 50
rdm2 msb2_source dm2 50
rdm3 msb3_source dm3 50
rdm4 msb4_source dm4 50
rdm5 msb5_source dm5 50
rdl0 lsb0_source dl0 50
rdl1 lsb1_source dl1 50
rdl2 lsb2_source dl2 50
rdl3 lsb3_source dl3 50
rdl4 lsb4_source dl4 50
rdl5 lsb5_source dl5 50
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50
rtrim5 trim5_source trim5 50
rmode0 mode0_source mode0 50
rmode1 mode1_source mode1 50
rswap swap_source swap 50
renable enable_source enable 50

* Replica state follows the level in DC and its own sources in the transient
bstate1 state1_source 0 v=v(vdd)*data_ramp(v(level) - 1.5) + v(state1_control)
bstate0 state0_source 0 v=v(vdd)*(data_ramp(v(level) - 0.5) - data_ramp(v(level) - 1.5) + data_ramp(v(level) - 2.5)) + v(state0_control)
rstate1 state1_source state1 50
rstate0 state0_source state0 50

* Comparator clock, 125 MHz
vclock clock_source 0 pulse(0 {vdd} 4n 15p 15p 3.985n 8n)
rclock clock_source clock 50

* Replica as in the transmitter, with the driver's injection cells for the bias
* The replica reads its own outputs, the ladder at its middle scale. Without the driver the
* pads are held only by the termination, their capacitors and the pad arms.
vsrc_level_source level_source 0 0
vscale0 scale0 0 {bit(scale_code, 0)*vdd}
vscale1 scale1 0 {bit(scale_code, 1)*vdd}
vscale2 scale2 0 {bit(scale_code, 2)*vdd}
vscale3 scale3 0 {bit(scale_code, 3)*vdd}
vscale4 scale4 0 {bit(scale_code, 4)*vdd}
vscale5 scale5 0 {bit(scale_code, 5)*vdd}
xreplica zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ state0 state1 swap mode0 mode1 enable level_source scale0 scale1 scale2 scale3 scale4 scale5
+ iref rext txp txn comparator_p comparator_n vdd_replica vss replica_driver
vsteer_off steer_off_source 0 {vdd}
rsteer_off steer_off_source steer_off 50
xbias_msb iref main_dm0 main_dm1 main_dm2 main_dm3 main_dm4 main_dm5 steer_off steer_off txp txn vdd vss
+ injection_dac mult=2
xbias_lsb iref main_dl0 main_dl1 main_dl2 main_dl3 main_dl4 main_dl5 steer_off steer_off txp txn vdd vss
+ injection_dac

* Off-chip precision resistor and the rext pad
rprecision rext 0 400
cpad_rext rext 0 {200f*cscale}
.endif

* Comparator, only in the last stage
.if (stage == 3)
xcomparator comparator_p comparator_n clock enable trim0 trim1 trim2 trim3 trim4 trim5 decision valid
+ vdd_comparator vss strongarm_comparator
cdecision decision 0 2f
cvalid valid 0 2f
.endif

.control
set num_threads=1

* Vectors made before the first analysis stay in the constant plot and are seen by all
let high = supply
let main_levels = vector(4)*0
let replica_levels = vector(4)*0
let target_inner_mv = 0
let low_setting = vector(2)*0
let high_setting = vector(2)*0
let high_setting[1] = high
let loaded_outer = 0
let loaded_inner = 0
let open_outer = 0
let open_inner = 0
let trip_zq_up = 0
let trip_zq_down = 0
let down_zq_up = 0
let hold = vector(2)*0
let code = 0
let value = 0
let node_now = 0
let middle_now = 0
let outer_input = 0
let inner_input = 0
let outer_input_msb = 0
let inner_input_msb = 0
let inner_input_lsb = 0
let msb_other = 0
let lsb_other = 0
let outer_slope = 0
let inner_msb_slope = 0
let inner_lsb_slope = 0
compose weights values 1 2 4 8 16 32
let inner_steps = 12
let slots = 6 + 2 + inner_steps + 2 + 1
let slot_time = 24n
let first_change = 5n
let stop_time = first_change + slots*slot_time
let edge = 15p
let times = vector(2 + 4*slots)*0
let slot = 0
while slot < slots
  let times[2 + 4*slot] = first_change + slot*slot_time
  let times[4 + 4*slot] = first_change + slot*slot_time + edge
  let slot = slot + 1
end
foreach name msb0 msb1 msb2 msb3 msb4 msb5 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 trim0 trim1 trim2 trim3 trim4 trim5 state0 state1 mode0 mode1 swap enable
  let pwl_{$name} = times + 0
end
let phase = 0
let count = 0
let msb_found = 0
let lsb_found = 0
let lsb_try = 0
let lsb_low = -1
let lsb_high = 64
let stepped = 0
let inner_unresolved = 0
let threshold = 0
let threshold_mv = 0
let inner_at_msb = 0
let predicted_inner_code = 0
let outer_below = -1
let outer_above = -1
let inner_below = -1
let inner_above = -1
let swap_decision = -1
let valid_missing = 0
let msb = 0
let lsb = 0
let state = 0
let setting = vector(24)*0
let bit = 0
let index = 0
let new = 0
let later = 0
let slot_end = 0
let last = 0
let time_now = 0
let valid_now = 0
let decision_now = 0
let decided = 0
let swapped = 0

* Levels of the main driver at the codes
* Each level is an operating point of its own, because a DC sweep or a transient
* fails to converge from one level to the next, while source stepping from zero
* reaches each of them. The levels skip plain Newton and gmin stepping and go to
* source stepping straight away, which took a quarter of the time at tt.
* Source stepping still fails at one level for a few settings (supply or mismatch seed),
* so bench/blocks.py runs this deck again with op_shunt from every node to ground when
* it does. That run keeps ngspice's whole sequence of Newton, gmin and source stepping
* at every operating point of the deck, which converged where source stepping alone
* failed with any shunt (mismatch seed 7 at tt, 2026-12-21). 1 Tohm and 10 Gohm move a
* level by at most one count in its sixth digit.
echo replica: main driver levels
if op_shunt_ohm gt 0
  set stepping = ""
  option rshunt=$&op_shunt_ohm
else
  set stepping = ( noopiter gminsteps=0 )
  option noopiter gminsteps=0
end
let code = 0
while code < 4
  let hold[1] = code
  alter @vlevel[pwl] = hold
  op
  let main_levels[code] = 1000*(v(txp) - v(txn))
  let code = code + 1
end
let main_level0 = main_levels[0]
let main_level1 = main_levels[1]
let main_level2 = main_levels[2]
let main_level3 = main_levels[3]
echo main_level0 = $&main_level0
echo main_level1 = $&main_level1
echo main_level2 = $&main_level2
echo main_level3 = $&main_level3

* Levels of the replica at the same codes, mode 11
* From here on the solver is Sparse, and 1 Gohm shunts give the nodes behind
* switched-off devices a DC path, without which the replica's operating points fail
* to converge. Both options are set again after every reset. Each level is again an
* operating point of its own.
echo replica: replica levels
alterparam stage = 2
reset
option sparse rshunt=1e9 $stepping
let code = 0
while code < 4
  let hold[1] = code
  alter @vlevel[pwl] = hold
  op
  let replica_levels[code] = 1000*(v(xreplica.replica_p) - v(xreplica.replica_n))
  if code = 2
    let target_inner_mv = 1000*(v(xreplica.inner_high) - v(xreplica.inner_low))
    let loaded_inner = v(xreplica.replica_p) - v(xreplica.replica_n) - v(xreplica.inner_high) + v(xreplica.inner_low)
    let inner_input = v(comparator_p) - v(comparator_n)
  end
  if code = 3
    let outer_input = v(comparator_p) - v(comparator_n)
  end
  let code = code + 1
end
let replica_level0 = replica_levels[0]
let replica_level1 = replica_levels[1]
let replica_level2 = replica_levels[2]
let replica_level3 = replica_levels[3]
let level_error = abs(replica_levels - main_levels)
let level_error_max_mv = vecmax(level_error)

* Targets, middle and load halves at level 3, the last operating point
let target_outer_mv = 1000*(v(xreplica.outer_high) - v(xreplica.outer_low))
let middle_mv = 1000*v(xreplica.middle)
let loaded_outer = v(xreplica.replica_p) - v(xreplica.replica_n) - v(xreplica.outer_high) + v(xreplica.outer_low)
let centre = v(xreplica.xload.centre)
let rs = resistor_scale
let up_current = (v(xreplica.xload.up_network) - centre)/(568.3*rs)
let up_current = up_current + (v(xreplica.xload.up_finger0) - centre)/(12500*rs)
let up_current = up_current + (v(xreplica.xload.up_finger1) - centre)/(6250*rs)
let up_current = up_current + (v(xreplica.xload.up_finger2) - centre)/(3125*rs)
let up_current = up_current + (v(xreplica.xload.up_finger3) - centre)/(1562.5*rs)
let up_current = up_current + (v(xreplica.xload.up_finger4) - centre)/(781.2*rs)
let down_current = (centre - v(xreplica.xload.down_network))/(568.3*rs)
let down_current = down_current + (centre - v(xreplica.xload.down_finger0))/(12500*rs)
let down_current = down_current + (centre - v(xreplica.xload.down_finger1))/(6250*rs)
let down_current = down_current + (centre - v(xreplica.xload.down_finger2))/(3125*rs)
let down_current = down_current + (centre - v(xreplica.xload.down_finger3))/(1562.5*rs)
let down_current = down_current + (centre - v(xreplica.xload.down_finger4))/(781.2*rs)
let load_up_ohm = (v(xreplica.replica_p) - centre)/up_current
let load_down_ohm = (centre - v(xreplica.replica_n))/down_current

echo replica_level0 = $&replica_level0
echo replica_level1 = $&replica_level1
echo replica_level2 = $&replica_level2
echo replica_level3 = $&replica_level3
echo level_error_max_mv = $&level_error_max_mv
echo target_outer_mv = $&target_outer_mv
echo target_inner_mv = $&target_inner_mv
echo middle_mv = $&middle_mv
echo load_up_ohm = $&load_up_ohm
echo load_down_ohm = $&load_down_ohm

* Node tables from part 2 on
if run_part > 1

  * Pull-up against rext, mode 01
  * The sweep reads each integer code at every twentieth point. Where Newton fails from
  * the previous point, ngspice falls back to source stepping for that point alone. Both
  * sweeps end one step past code 31, which as the last point of a sweep read up to
  * 0.01 mV away from its operating point.
  echo replica: rext node against zq_up
  alterparam zq_sweep = 1
  reset
  option sparse rshunt=1e9 $stepping
  alter @vsrc_mode1[pwl] = low_setting
  dc vzq_up 0 31.05 0.05
  let code = 0
  while code < 32
    let node_now = v(rext)[20*code]
    let middle_now = v(xreplica.middle)[20*code]
    if node_now < middle_now
      let trip_zq_up = code
    end
    let value = 1000*node_now
    echo up_node_mv_{$&code} = $&value
    let code = code + 1
  end
  let down_zq_up = trip_zq_up
  echo down_zq_up = $&down_zq_up

  * Pull-down against the pull-up copy at the code nearest rext, mode 10
  echo replica: pull-down node against zq_down
  reset
  option sparse rshunt=1e9 $stepping
  alter @vsrc_mode0[pwl] = low_setting
  alter @vzq_up[dc] = trip_zq_up
  dc vzq_down 0 31.05 0.05
  let code = 0
  while code < 32
    let node_now = v(xreplica.down_node)[20*code]
    let middle_now = v(xreplica.middle)[20*code]
    if node_now > middle_now
      let trip_zq_down = code
    end
    let value = 1000*node_now
    echo down_node_mv_{$&code} = $&value
    let code = code + 1
  end
end

* Comparator from part 3 on
if run_part > 2

  * Codes nearest rext and the pull-up copy in the node tables
  echo trip_zq_up = $&trip_zq_up
  echo trip_zq_down = $&trip_zq_down

  * Averaging error
  * The comparator balances when the loaded replica level equals the loaded taps.
  * Reading both again at levels 2 and 3 with the averaging resistors raised to 1 Gohm
  * gives the shift of that balance against the unloaded replica and ladder.
  echo replica: averaging network
  alterparam zq_sweep = 0
  reset
  option sparse rshunt=1e9 $stepping
  alter @r.xreplica.xinput.r1[resistance] = 1e9
  alter @r.xreplica.xinput.r2[resistance] = 1e9
  alter @r.xreplica.xinput.r3[resistance] = 1e9
  alter @r.xreplica.xinput.r4[resistance] = 1e9
  alter @r.xreplica.xinput.r5[resistance] = 1e9
  alter @r.xreplica.xinput.r6[resistance] = 1e9
  alter @r.xreplica.xinput.r7[resistance] = 1e9
  alter @r.xreplica.xinput.r8[resistance] = 1e9
  let hold[1] = 2
  alter @vlevel[pwl] = hold
  op
  let open_inner = v(xreplica.replica_p) - v(xreplica.replica_n) - v(xreplica.inner_high) + v(xreplica.inner_low)
  let hold[1] = 3
  alter @vlevel[pwl] = hold
  op
  let open_outer = v(xreplica.replica_p) - v(xreplica.replica_n) - v(xreplica.outer_high) + v(xreplica.outer_low)
  let average_error_outer_mv = 1000*(open_outer - loaded_outer)
  let average_error_inner_mv = 1000*(open_inner - loaded_inner)
  echo average_error_outer_mv = $&average_error_outer_mv
  echo average_error_inner_mv = $&average_error_inner_mv

  * Comparator input against the DAC codes
  * The input is linear in both codes, so three more operating points give its planes at
  * levels 3 and 2 around the deck's codes. The inner search starts where the inner
  * plane crosses the comparator's own threshold, which the outer search finds. That
  * threshold was -0.83 mV at tt, worth 8 dac_lsb codes, before the comparator's input
  * nodes were balanced (0.11 mV since), so the balance of the DC inputs alone can miss
  * the inner trip.
  echo replica: comparator input against the DAC codes
  reset
  option sparse rshunt=1e9 $stepping
  let msb_other = dac_msb_start - 8
  if msb_other < 0
    let msb_other = dac_msb_start + 8
  end
  let lsb_other = dac_lsb_start - 8
  if lsb_other < 0
    let lsb_other = dac_lsb_start + 8
  end
  let bit = 0
  foreach name msb0 msb1 msb2 msb3 msb4 msb5
    let hold[1] = high*(floor(msb_other/weights[bit]) - 2*floor(msb_other/(2*weights[bit])))
    alter @vsrc_{$name}[pwl] = hold
    let bit = bit + 1
  end
  let hold[1] = 3
  alter @vlevel[pwl] = hold
  op
  let outer_input_msb = v(comparator_p) - v(comparator_n)
  let hold[1] = 2
  alter @vlevel[pwl] = hold
  op
  let inner_input_msb = v(comparator_p) - v(comparator_n)
  let bit = 0
  foreach name msb0 msb1 msb2 msb3 msb4 msb5
    let hold[1] = high*(floor(dac_msb_start/weights[bit]) - 2*floor(dac_msb_start/(2*weights[bit])))
    alter @vsrc_{$name}[pwl] = hold
    let bit = bit + 1
  end
  let bit = 0
  foreach name lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
    let hold[1] = high*(floor(lsb_other/weights[bit]) - 2*floor(lsb_other/(2*weights[bit])))
    alter @vsrc_{$name}[pwl] = hold
    let bit = bit + 1
  end
  op
  let inner_input_lsb = v(comparator_p) - v(comparator_n)
  let outer_slope = (outer_input - outer_input_msb)/(dac_msb_start - msb_other)
  let inner_msb_slope = (inner_input - inner_input_msb)/(dac_msb_start - msb_other)
  let inner_lsb_slope = (inner_input - inner_input_lsb)/(dac_lsb_start - lsb_other)

  * Supply current of replica, ladder and comparator while disabled
  echo replica: disabled
  alterparam stage = 3
  reset
  option sparse rshunt=1e9 $stepping
  alter @vsrc_enable[pwl] = low_setting
  op
  let comparator_off_ua = -1e6*i(vsupply_comparator)
  let replica_off_ua = -1e6*i(vsupply_replica) + comparator_off_ua
  echo replica_off_ua = $&replica_off_ua
  echo comparator_off_ua = $&comparator_off_ua

  * Decisions of the clocked comparator
  * Each slot holds one setting for three comparator cycles. The setting changes 1 ns after
  * a rising clock edge, when the previous decision is latched, and the decision of the
  * third edge is read once valid has risen, so that the input network's filter (about
  * 9 ns at tt) has settled to within a tenth of the step. The sources are rewritten from the slot on
  * while the transient is stopped, so every change keeps its 15 ps edge. The trim
  * stays at the deck's code. In phases 0 to 4 the slots search dac_msb at state 11,
  * read 8 codes below and above its trip, step dac_lsb at state 10 from the predicted
  * trip until the decision changes, read 8 codes below and above that trip, and repeat
  * the outer slot above the trip with the inputs swapped.
  echo replica: decisions of the comparator
  reset
  option sparse rshunt=1e9
  save decision valid
  let slot = 0
  let phase = 0
  let count = 0
  while phase < 5

    * Choose the slot's setting
    let msb = msb_found
    let lsb = dac_lsb_start
    let state = 3
    let swapped = 0
    if phase = 0
      let msb = msb_found + weights[5 - count]
    end
    if phase = 1
      let msb = msb_found - 8 + 16*count
    end
    if phase = 2
      let lsb = lsb_try
      let state = 2
    end
    if phase = 3
      let lsb = lsb_found - 8 + 16*count
      let state = 2
    end
    if phase = 4
      let msb = msb_found + 8
      let swapped = 1
    end
    if msb < 0
      let msb = 0
    end
    if msb > 63
      let msb = 63
    end
    if lsb < 0
      let lsb = 0
    end
    if lsb > 63
      let lsb = 63
    end

    * Write it into the sources from this slot on
    let bit = 0
    while bit < 6
      let setting[bit] = floor(msb/weights[bit]) - 2*floor(msb/(2*weights[bit]))
      let setting[6 + bit] = floor(lsb/weights[bit]) - 2*floor(lsb/(2*weights[bit]))
      let setting[12 + bit] = floor(trim_start/weights[bit]) - 2*floor(trim_start/(2*weights[bit]))
      let bit = bit + 1
    end
    let setting[18] = state - 2*floor(state/2)
    let setting[19] = floor(state/2)
    let setting[20] = 1
    let setting[21] = 1
    let setting[22] = swapped
    let setting[23] = 1
    let index = 0
    foreach name msb0 msb1 msb2 msb3 msb4 msb5 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 trim0 trim1 trim2 trim3 trim4 trim5 state0 state1 mode0 mode1 swap enable
      let new = high*setting[index]
      if slot = 0
        let pwl_{$name}[1] = new
      end
      let pwl_{$name}[3 + 4*slot] = pwl_{$name}[1 + 4*slot]
      let later = slot
      while later < slots
        if later > slot
          let pwl_{$name}[3 + 4*later] = new
        end
        let pwl_{$name}[5 + 4*later] = new
        let later = later + 1
      end
      alter @vsrc_{$name}[pwl] = pwl_{$name}
      let index = index + 1
    end

    * Run to the end of the slot
    let slot_end = first_change + (slot + 1)*slot_time - 0.1n
    delete all
    stop when time > $&slot_end
    if slot = 0
      tran 1p $&stop_time 0 4p
    else
      resume
    end

    * Read the decision once valid has risen
    * The run stops on the first point past the slot's end, while the clock is still
    * high, so valid is high there only if this evaluation has resolved.
    let last = length(time) - 1
    let time_now = time[last]
    let valid_now = v(valid)[last]
    let decision_now = v(decision)[last]
    if time_now < slot_end | valid_now < high/2
      let valid_missing = valid_missing + 1
    end
    let decided = 0
    if decision_now > high/2
      let decided = 1
    end
    echo slot $&slot setting $&msb $&lsb $&state swap $&swapped decision $&decided

    * Move to the next slot
    let slot = slot + 1
    let count = count + 1
    if phase = 4
      let swap_decision = decided
      let phase = 5
    end
    if phase = 3
      if count = 1
        let inner_below = decided
      else
        let inner_above = decided
        let phase = 4
      end
    end

    * Step dac_lsb towards the trip, the last code deciding 1
    if phase = 2
      if decided = 1
        let lsb_low = lsb
        let lsb_try = lsb + 1
      else
        let lsb_high = lsb
        let lsb_try = lsb - 1
      end
      let stepped = 0
      if lsb_high = lsb_low + 1 | lsb_try < 0 | lsb_try > 63
        let lsb_found = lsb_low
        if lsb_found < 0
          let lsb_found = 0
        end
        let stepped = 1
      end
      if stepped = 0 & count = inner_steps
        let inner_unresolved = 1
        let lsb_found = lsb
        let stepped = 1
      end
      if stepped = 1
        let phase = 3
        let count = 0
      end
    end
    if phase = 1
      if count = 1
        let outer_below = decided
      else
        let outer_above = decided
        let phase = 2
        let count = 0
      end
    end

    * Keep the trial bit where the search says so, and predict the inner trip
    if phase = 0
      if decided = 0
        let msb_found = msb
      end
      if count = 6
        let threshold = outer_input + outer_slope*(msb_found + 0.5 - dac_msb_start)
        let inner_at_msb = inner_input + inner_msb_slope*(msb_found - dac_msb_start)
        let lsb_try = dac_lsb_start
        if inner_lsb_slope < 0
          let lsb_try = floor(dac_lsb_start + (threshold - inner_at_msb)/inner_lsb_slope)
        end
        if lsb_try < 0
          let lsb_try = 0
        end
        if lsb_try > 63
          let lsb_try = 63
        end
        let predicted_inner_code = lsb_try
        let threshold_mv = 1000*threshold
        let phase = 1
        let count = 0
      end
    end
  end

  * Outer: 0 below the trip and 1 above; inner: 1 below and 0 above; swap inverts
  let outer_flip = 0
  if outer_below = 0 & outer_above = 1 & valid_missing = 0
    let outer_flip = 1
  end
  let inner_flip = 0
  if inner_below = 1 & inner_above = 0 & valid_missing = 0 & inner_unresolved = 0
    let inner_flip = 1
  end
  let swap_flip = 0
  if outer_above = 1 & swap_decision = 0 & valid_missing = 0
    let swap_flip = 1
  end
  let trip_outer_code = msb_found
  let trip_inner_code = lsb_found
  let decision_slots = slot
  echo valid_missing = $&valid_missing
  echo decision_slots = $&decision_slots
  echo threshold_mv = $&threshold_mv
  echo predicted_inner_code = $&predicted_inner_code
  echo trip_outer_code = $&trip_outer_code
  echo trip_inner_code = $&trip_inner_code
  echo outer_flip = $&outer_flip
  echo inner_flip = $&inner_flip
  echo swap_flip = $&swap_flip
end
.endc

.end

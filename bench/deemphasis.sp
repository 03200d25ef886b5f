De-emphasis of the mux and driver with the post taps

* Codes, the logic's reset values
.param zq_up = 13
.param zq_down = 13
.param dac_msb = 40
.param dac_lsb = 43

* Bench timing
* Phase 0 rises at clock_start, and symbol n is in its main window from n UI later.
* Level 3 first reaches the pads at symbol first_high, and the level changes every
* run_length symbols, a multiple of 4 so that each stream holds one level a run.
* With runs of 4 UI the last UI of a run sits 3 UI after its edge, where the swing is
* within 0.7 mV of its value 7 UI after the edge. At tt deemph_max_db reads 0.007 dB and
* deemph_post2_max_db 0.002 dB lower than with runs of 8 UI.
* Four tap settings take two runs each, one rising and one falling, and each setting
* changes 2 UI into the run after its second run (tap_change 1 to 3).
.param ui = 62.5p
.param edge = 15p
.param clock_start = 100p
.param first_high = 4
.param run_length = 4
.param tap_change1 = {clock_start + (first_high + 2*run_length + 2)*ui}
.param tap_change2 = {tap_change1 + 3*run_length*ui}
.param tap_change3 = {tap_change2 + 3*run_length*ui}
.csparam unit_interval = {ui}
.csparam first_symbol = {clock_start}
.csparam first_high_symbol = {first_high}
.csparam run_symbols = {run_length}
.csparam stop_time = {clock_start + (first_high + 11*run_length + 3)*ui}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

.include $ROOT/spice/driver.sp
* KLU, because Sparse fails gmin and source stepping on the driver's operating point
.options klu noinit

vsupply vdd 0 {vdd}
vground vss 0 0

* Clock phases at 4 GHz, phase k rising k UI late
vck4_0 ck4_0_source 0 pulse(0 {vdd} {clock_start - edge/2} {edge} {edge} {2*ui - edge} {4*ui})
vck4_1 ck4_1_source 0 pulse(0 {vdd} {clock_start + ui - edge/2} {edge} {edge} {2*ui - edge} {4*ui})
vck4_2 ck4_2_source 0 pulse(0 {vdd} {clock_start + 2*ui - edge/2} {edge} {edge} {2*ui - edge} {4*ui})
vck4_3 ck4_3_source 0 pulse(0 {vdd} {clock_start + 3*ui - edge/2} {edge} {edge} {2*ui - edge} {4*ui})
rck4_0 ck4_0_source ck4_0 50
rck4_1 ck4_1_source ck4_1 50
rck4_2 ck4_2_source ck4_2 50
rck4_3 ck4_3_source ck4_3 50
xck4_0 ck4_0 c0 c0b vdd vss clock_buffer
xck4_1 ck4_1 c1 c1b vdd vss clock_buffer
xck4_2 ck4_2 c2 c2b vdd vss clock_buffer
xck4_3 ck4_3 c3 c3b vdd vss clock_buffer

* Data streams, runs of run_length UI at level 3 and at level 0
* Stream k carries symbols k, k + 4 and so on. As in the serialiser, each symbol
* arrives half a UI after the phase before its main window, so it is steady from
* about 0.75 UI before its main window until 1.25 UI after its post window.
vms0 ms0_source 0 pulse(0 {vdd} {clock_start + (first_high - 0.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vms1 ms1_source 0 pulse(0 {vdd} {clock_start + (first_high + 0.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vms2 ms2_source 0 pulse(0 {vdd} {clock_start + (first_high + 1.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vms3 ms3_source 0 pulse(0 {vdd} {clock_start + (first_high + 2.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vls0 ls0_source 0 pulse(0 {vdd} {clock_start + (first_high - 0.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vls1 ls1_source 0 pulse(0 {vdd} {clock_start + (first_high + 0.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vls2 ls2_source 0 pulse(0 {vdd} {clock_start + (first_high + 1.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
vls3 ls3_source 0 pulse(0 {vdd} {clock_start + (first_high + 2.5)*ui - edge/2} {edge} {edge} {run_length*ui - edge} {2*run_length*ui})
rms0 ms0_source ms0 50
rms1 ms1_source ms1 50
rms2 ms2_source ms2 50
rms3 ms3_source ms3 50
rls0 ls0_source ls0 50
rls1 ls1_source ls1 50
rls2 ls2_source ls2 50
rls3 ls3_source ls3 50

* Post-2 clock buffers of their own, from the same phase sources
xck4_post2_0 ck4_0 c0_post2 c0b_post2 vdd vss clock_buffer
xck4_post2_1 ck4_1 c1_post2 c1b_post2 vdd vss clock_buffer
xck4_post2_2 ck4_2 c2_post2 c2b_post2 vdd vss clock_buffer
xck4_post2_3 ck4_3 c3_post2 c3b_post2 vdd vss clock_buffer

* Main and post muxes as in the transmitter, post-2 two phases on
xmux_msb_main ms0 ms1 ms2 ms3 c0 c1 c2 c3 mm mmb vdd vss pulse_mux
xmux_msb_post ms0 ms1 ms2 ms3 c1 c2 c3 c0 mp mpb vdd vss pulse_mux
xmux_lsb_main ls0 ls1 ls2 ls3 c0 c1 c2 c3 lm lmb vdd vss pulse_mux
xmux_lsb_post ls0 ls1 ls2 ls3 c1 c2 c3 c0 lp lpb vdd vss pulse_mux
xmux_msb_post2 ms0 ms1 ms2 ms3 c2_post2 c3_post2 c0_post2 c1_post2 mq mqb vdd vss pulse_mux
xmux_lsb_post2 ls0 ls1 ls2 ls3 c2_post2 c3_post2 c0_post2 c1_post2 lq lqb vdd vss pulse_mux

* Load the post-2 buffers like the main ones, which drive four muxes
xload_post2_msb vss vss vss vss c2_post2 c3_post2 c0_post2 c1_post2 load_msb load_msbb vdd vss pulse_mux
xload_post2_lsb vss vss vss vss c2_post2 c3_post2 c0_post2 c1_post2 load_lsb load_lsbb vdd vss pulse_mux

* Tap settings, each changed in the middle of a level 3 or level 0 run
* Every measured run holds one setting throughout. The quarter segments are two groups,
* seven on segment 0's select lines and one on segment 7's, so that one deck reaches
* every setting: first post-1 at its largest (six slices and eight quarters), then
* every tap off, then post-2 at its largest (eight quarters), then post-2 one step
* (segment 7 alone). The quarter segments' select waits for one branch to turn off before
* it turns the next on, so a change of its lines reaches the leg gates about 110 ps later
* at ss, still about 55 ps before the first symbol that the next run reads.
vtaps taps_source 0 pwl(0 {vdd} {tap_change1} {vdd} {tap_change1 + edge} 0)
vpost1_seven post1_seven_source 0 pwl(0 {vdd} {tap_change1} {vdd} {tap_change1 + edge} 0)
vpost2_seven post2_seven_source 0 pwl(0 0 {tap_change2} 0 {tap_change2 + edge} {vdd} {tap_change3} {vdd} {tap_change3 + edge} 0)
vpost1_one post1_one_source 0 pwl(0 {vdd} {tap_change1} {vdd} {tap_change1 + edge} 0)
vpost2_one post2_one_source 0 pwl(0 0 {tap_change2} 0 {tap_change2 + edge} {vdd})
rtaps taps_source taps 50
rpost1_seven post1_seven_source post1_seven 50
rpost2_seven post2_seven_source post2_seven 50
rpost1_one post1_one_source post1_one 50
rpost2_one post2_one_source post2_one 50

* Static codes through 50 ohm
vzu0 zu0_source 0 {bit(zq_up, 0)*vdd}
vzu1 zu1_source 0 {bit(zq_up, 1)*vdd}
vzu2 zu2_source 0 {bit(zq_up, 2)*vdd}
vzu3 zu3_source 0 {bit(zq_up, 3)*vdd}
vzu4 zu4_source 0 {bit(zq_up, 4)*vdd}
vzd0 zd0_source 0 {bit(zq_down, 0)*vdd}
vzd1 zd1_source 0 {bit(zq_down, 1)*vdd}
vzd2 zd2_source 0 {bit(zq_down, 2)*vdd}
vzd3 zd3_source 0 {bit(zq_down, 3)*vdd}
vzd4 zd4_source 0 {bit(zq_down, 4)*vdd}
vdm0 dm0_source 0 {bit(dac_msb, 0)*vdd}
vdm1 dm1_source 0 {bit(dac_msb, 1)*vdd}
vdm2 dm2_source 0 {bit(dac_msb, 2)*vdd}
vdm3 dm3_source 0 {bit(dac_msb, 3)*vdd}
vdm4 dm4_source 0 {bit(dac_msb, 4)*vdd}
vdm5 dm5_source 0 {bit(dac_msb, 5)*vdd}
vdl0 dl0_source 0 {bit(dac_lsb, 0)*vdd}
vdl1 dl1_source 0 {bit(dac_lsb, 1)*vdd}
vdl2 dl2_source 0 {bit(dac_lsb, 2)*vdd}
vdl3 dl3_source 0 {bit(dac_lsb, 3)*vdd}
vdl4 dl4_source 0 {bit(dac_lsb, 4)*vdd}
vdl5 dl5_source 0 {bit(dac_lsb, 5)*vdd}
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
iref_sink iref 0 50u

* Driver with the injection on
* Every tap input on one node, so the six selectable slices are one instance
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ taps taps taps taps taps taps
+ post1_seven vss vss vss vss vss vss post1_one
+ post2_seven vss vss vss vss vss vss post2_one
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss driver static_post=6 static_post1_quarters=7 static_post2_quarters=1

* Pads and floating termination
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
rterm txp txn 100

.control
set num_threads=1
save txp txn

* Run at a 2 ps step
* A 1 ps step moved the figures by less than 0.01 dB at tt and ss and took twice as
* long.
tran 2p $&stop_time 0 2p

* Refuse a transient that stopped early
let last_time = time[length(time) - 1]
if last_time < stop_time*0.999
  echo deemphasis: transient ended at $&last_time
  quit 1
end

* Find the full-swing transitions at the pads
* Rising at the first run and falling at the second with post-1 on, falling at the
* fourth and rising at the fifth with every tap off, rising at the seventh and falling
* at the eighth with post-2 at its largest, falling at the tenth and rising at the
* eleventh with post-2 one step, each run ended by the next transition.
* Each search starts 1 UI before the symbol enters its main window.
let ui = unit_interval
let run = run_symbols*ui
let vdiff = v(txp) - v(txn)
let search = first_symbol + (first_high_symbol - 1)*ui
meas tran on_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran on_fall when vdiff=0 fall=1 td=$&search
let search = search + run
meas tran gap_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran off_fall when vdiff=0 fall=1 td=$&search
let search = search + run
meas tran off_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran gap_fall when vdiff=0 fall=1 td=$&search
let search = search + run
meas tran post2_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran post2_fall when vdiff=0 fall=1 td=$&search
let search = search + run
meas tran second_gap_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran step_fall when vdiff=0 fall=1 td=$&search
let search = search + run
meas tran step_rise when vdiff=0 rise=1 td=$&search
let search = search + run
meas tran end_fall when vdiff=0 fall=1 td=$&search
let latency_ps = 1e12*(on_rise - first_symbol - first_high_symbol*ui)
echo latency_ps = $&latency_ps

* Sample the first and last UI of each run at its centre
* Rising and falling edges leave the pads with different delays, so the last UI of a
* run is placed from the transition that ends it.
let centre = on_rise + 0.5*ui
meas tran on_rise_first find vdiff at=$&centre
let centre = on_fall - 0.5*ui
meas tran on_rise_last find vdiff at=$&centre
let centre = on_fall + 0.5*ui
meas tran on_fall_first find vdiff at=$&centre
let centre = gap_rise - 0.5*ui
meas tran on_fall_last find vdiff at=$&centre
let centre = off_fall + 0.5*ui
meas tran off_fall_first find vdiff at=$&centre
let centre = off_rise - 0.5*ui
meas tran off_fall_last find vdiff at=$&centre
let centre = off_rise + 0.5*ui
meas tran off_rise_first find vdiff at=$&centre
let centre = gap_fall - 0.5*ui
meas tran off_rise_last find vdiff at=$&centre

* Sample the second and last UI of each post-2 run
* Post-2 holds the first two UI after an edge at the full swing. The second is read,
* because the pad's edge still pulls the first one down at its centre.
let centre = post2_rise + 1.5*ui
meas tran post2_rise_second find vdiff at=$&centre
let centre = post2_fall - 0.5*ui
meas tran post2_rise_last find vdiff at=$&centre
let centre = post2_fall + 1.5*ui
meas tran post2_fall_second find vdiff at=$&centre
let centre = second_gap_rise - 0.5*ui
meas tran post2_fall_last find vdiff at=$&centre
let centre = step_fall + 1.5*ui
meas tran step_fall_second find vdiff at=$&centre
let centre = step_rise - 0.5*ui
meas tran step_fall_last find vdiff at=$&centre
let centre = step_rise + 1.5*ui
meas tran step_rise_second find vdiff at=$&centre
let centre = end_fall - 0.5*ui
meas tran step_rise_last find vdiff at=$&centre

* Ratio of first to last level, averaged over both polarities
let deemph_max_rise_db = 20*log10(abs(on_rise_first/on_rise_last))
let deemph_max_fall_db = 20*log10(abs(on_fall_first/on_fall_last))
let deemph_off_rise_db = 20*log10(abs(off_rise_first/off_rise_last))
let deemph_off_fall_db = 20*log10(abs(off_fall_first/off_fall_last))
let deemph_post2_max_rise_db = 20*log10(abs(post2_rise_second/post2_rise_last))
let deemph_post2_max_fall_db = 20*log10(abs(post2_fall_second/post2_fall_last))
let deemph_post2_step_rise_db = 20*log10(abs(step_rise_second/step_rise_last))
let deemph_post2_step_fall_db = 20*log10(abs(step_fall_second/step_fall_last))
let deemph_max_db = (deemph_max_rise_db + deemph_max_fall_db)/2
let deemph_off_db = (deemph_off_rise_db + deemph_off_fall_db)/2
let deemph_post2_max_db = (deemph_post2_max_rise_db + deemph_post2_max_fall_db)/2
let deemph_post2_step_db = (deemph_post2_step_rise_db + deemph_post2_step_fall_db)/2
let full_swing_mv = 1000*(on_rise_first - on_fall_first)
let post_swing_mv = 1000*(on_rise_last - on_fall_last)
let off_swing_mv = 1000*(off_rise_last - off_fall_last)

* Print the figures
echo full_swing_mv = $&full_swing_mv
echo post_swing_mv = $&post_swing_mv
echo off_swing_mv = $&off_swing_mv
echo deemph_max_rise_db = $&deemph_max_rise_db
echo deemph_max_fall_db = $&deemph_max_fall_db
echo deemph_off_rise_db = $&deemph_off_rise_db
echo deemph_off_fall_db = $&deemph_off_fall_db
echo deemph_post2_max_rise_db = $&deemph_post2_max_rise_db
echo deemph_post2_max_fall_db = $&deemph_post2_max_fall_db
echo deemph_post2_step_rise_db = $&deemph_post2_step_rise_db
echo deemph_post2_step_fall_db = $&deemph_post2_step_fall_db
echo deemph_max_db = $&deemph_max_db
echo deemph_off_db = $&deemph_off_db
echo deemph_post2_max_db = $&deemph_post2_max_db
echo deemph_post2_step_db = $&deemph_post2_step_db
.endc

.end

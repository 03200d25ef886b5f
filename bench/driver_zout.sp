Driver output impedance and levels, FFE off and at the largest tap settings

* Codes, the logic's reset values
.param zq_up = 13
.param zq_down = 13
.param dac_msb = 40
.param dac_lsb = 43

* Tap settings to run: 1 is FFE off alone, 3 adds post-1 and post-2 at their largest
.param tap_settings = 3
.csparam settings_run = {tap_settings}
.csparam supply = {vdd}

* Shunt from every node to ground for the operating points (see the solve below)
.param op_shunt = 1e9
.csparam op_shunt_ohm = {op_shunt}

* Split the codes into bits
.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

.include $ROOT/spice/driver.sp
* KLU, because Sparse fails gmin and source stepping on this operating point
* keepopinfo keeps the operating point of each ac run as a plot of its own, so one
* solve gives both the level and the impedance.
.options klu keepopinfo

vsupply vdd 0 {vdd}
vground vss 0 0

* Select the level with a bench source, level = 2 M + L
* A DC sweep or a transient from one level to the next fails to converge with the
* injection cells, while source stepping from zero reaches every level, so each level
* is an operating point of its own and the impedance is its small-signal value at
* 1 MHz.
vlevel level 0 pwl(0 0)
.func data_ramp(x) {min(max(x + 0.5, 0), 1)}

* Drive static data through 50 ohm
bmsb msb_source 0 v=v(vdd)*data_ramp(v(level) - 1.5)
bmsbb msbb_source 0 v=v(vdd)*(1 - data_ramp(v(level) - 1.5))
blsb lsb_source 0 v=v(vdd)*(data_ramp(v(level) - 0.5) - data_ramp(v(level) - 1.5) + data_ramp(v(level) - 2.5))
blsbb lsbb_source 0 v=v(vdd)*(1 - data_ramp(v(level) - 0.5) + data_ramp(v(level) - 1.5) - data_ramp(v(level) - 2.5))
rmm msb_source mm 50
rmmb msbb_source mmb 50
rlm lsb_source lm 50
rlmb lsbb_source lmb 50

* Post data follow main data, so the legs on a post tap pull against main
rmp msb_source mp 50
rmpb msbb_source mpb 50
rlp lsb_source lp 50
rlpb lsbb_source lpb 50
rmq msb_source mq 50
rmqb msbb_source mqb 50
rlq lsb_source lq 50
rlqb lsbb_source lqb 50

* Tap settings, set for each solve below
* FFE off has every line low, post-1 at its largest the six slices and all eight quarter
* segments on post-1, post-2 at its largest the eight quarter segments on post-2.
vtaps taps_source 0 pwl(0 0)
vquarter_post1 quarter_post1_source 0 pwl(0 0)
vquarter_post2 quarter_post2_source 0 pwl(0 0)
rtaps taps_source taps 50
rquarter_post1 quarter_post1_source quarter_post1 50
rquarter_post2 quarter_post2_source quarter_post2 50

* Set the static codes
vzu0 zu0 0 {bit(zq_up, 0)*vdd}
vzu1 zu1 0 {bit(zq_up, 1)*vdd}
vzu2 zu2 0 {bit(zq_up, 2)*vdd}
vzu3 zu3 0 {bit(zq_up, 3)*vdd}
vzu4 zu4 0 {bit(zq_up, 4)*vdd}
vzd0 zd0 0 {bit(zq_down, 0)*vdd}
vzd1 zd1 0 {bit(zq_down, 1)*vdd}
vzd2 zd2 0 {bit(zq_down, 2)*vdd}
vzd3 zd3 0 {bit(zq_down, 3)*vdd}
vzd4 zd4 0 {bit(zq_down, 4)*vdd}
vdm0 dm0 0 {bit(dac_msb, 0)*vdd}
vdm1 dm1 0 {bit(dac_msb, 1)*vdd}
vdm2 dm2 0 {bit(dac_msb, 2)*vdd}
vdm3 dm3 0 {bit(dac_msb, 3)*vdd}
vdm4 dm4 0 {bit(dac_msb, 4)*vdd}
vdm5 dm5 0 {bit(dac_msb, 5)*vdd}
vdl0 dl0 0 {bit(dac_lsb, 0)*vdd}
vdl1 dl1 0 {bit(dac_lsb, 1)*vdd}
vdl2 dl2 0 {bit(dac_lsb, 2)*vdd}
vdl3 dl3 0 {bit(dac_lsb, 3)*vdd}
vdl4 dl4 0 {bit(dac_lsb, 4)*vdd}
vdl5 dl5 0 {bit(dac_lsb, 5)*vdd}
iref_sink iref 0 50u

* Every tap input on one node, so the six selectable slices are one instance, and the
* eight quarter segments one instance on segment 0's select lines
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ taps taps taps taps taps taps
+ quarter_post1 vss vss vss vss vss vss vss
+ quarter_post2 vss vss vss vss vss vss vss
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss driver static_post=6 static_post1_quarters=8

* Load the pads and terminate
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
rterm txp txn 100

* Test current into either pad, small signal only
* The two currents are in quadrature, so the real part of each pad voltage answers
* the txp current and the imaginary part the txn current. The reactive parts at 1 MHz
* move the impedance by about 0.01 ohm.
itest_p 0 txp dc 0 ac 1
itest_n 0 txn dc 0 ac 1 90

.control
set num_threads=1

* Solve each level at each setting, then read the pad voltages for the test currents
* The pin current is the test current less what flows into the 100 ohm between the pads.
* The operating point of the ac run at solve k is plot op(k + 1). Each solve skips
* plain Newton and gmin stepping and goes to source stepping straight away, which
* gave the same figures in a fifth of the time at tt, ss and ff.
* rshunt puts op_shunt from every node to ground. The off legs leave floating nodes
* (xleg_lsb.up) that made source stepping fail on a mismatch seed. Source stepping still
* fails at one level for a few settings, and which shunt converges differs between them
* (1 Tohm fails mismatch seed 4 at tt, 10 Gohm the trained codes at tt and ff), so
* bench/blocks.py runs this deck again with the next shunt of its list when source
* stepping fails. 1 Tohm and 10 Gohm give every figure of seed 4 the same to six digits,
* and 1 Gohm moves the swing by 4 uV. With the quarter segments and the tap settings,
* 1 Tohm failed at the second level and 10 Gohm at level 2 of both tap settings (tt,
* reset codes), while 1 Gohm solved all twelve at tt, ss and ff, so it is tried first.
let hold = vector(2)*0
let taps_on = vector(3)*0
let post1_on = vector(3)*0
let post2_on = vector(3)*0
let taps_on[1] = supply
let post1_on[1] = supply
let post2_on[2] = supply
let levels = vector(4)*0
let zout_p = vector(12)*0
let zout_n = vector(12)*0
let setting_now = 0
let level_now = 0
let solve = 0
let plot_number = 0
option noopiter gminsteps=0 rshunt=$&op_shunt_ohm
while setting_now < settings_run
  let hold[1] = taps_on[setting_now]
  alter @vtaps[pwl] = hold
  let hold[1] = post1_on[setting_now]
  alter @vquarter_post1[pwl] = hold
  let hold[1] = post2_on[setting_now]
  alter @vquarter_post2[pwl] = hold
  let level_now = 0
  while level_now < 4
    let hold[1] = level_now
    alter @vlevel[pwl] = hold
    ac lin 1 1meg 1meg
    let solve = 4*setting_now + level_now
    let zout_p[solve] = real(v(txp))/(1 - (real(v(txp)) - real(v(txn)))/100)
    let zout_n[solve] = imag(v(txn))/(1 + (imag(v(txp)) - imag(v(txn)))/100)
    let plot_number = plot_number + 1
    setplot op$&plot_number
    if setting_now eq 0
      let levels[level_now] = v(txp) - v(txn)
    end
    let level_now = level_now + 1
  end
  let setting_now = setting_now + 1
end

* Name the figures, FFE off first
let zout_p0 = zout_p[0]
let zout_p1 = zout_p[1]
let zout_p2 = zout_p[2]
let zout_p3 = zout_p[3]
let zout_n0 = zout_n[0]
let zout_n1 = zout_n[1]
let zout_n2 = zout_n[2]
let zout_n3 = zout_n[3]
let level0 = levels[0]
let level1 = levels[1]
let level2 = levels[2]
let level3 = levels[3]

* Pick the extremes of each setting and over every setting run
let zout_low = vector(3)*0
let zout_high = vector(3)*0
let setting_now = 0
while setting_now < settings_run
  let zout_low[setting_now] = zout_p[4*setting_now]
  let zout_high[setting_now] = zout_p[4*setting_now]
  let solve = 4*setting_now
  while solve < 4*setting_now + 4
    if zout_p[solve] < zout_low[setting_now]
      let zout_low[setting_now] = zout_p[solve]
    end
    if zout_p[solve] > zout_high[setting_now]
      let zout_high[setting_now] = zout_p[solve]
    end
    if zout_n[solve] < zout_low[setting_now]
      let zout_low[setting_now] = zout_n[solve]
    end
    if zout_n[solve] > zout_high[setting_now]
      let zout_high[setting_now] = zout_n[solve]
    end
    let solve = solve + 1
  end
  let setting_now = setting_now + 1
end
let zout_min_ohm = zout_low[0]
let zout_max_ohm = zout_high[0]
let setting_now = 1
while setting_now < settings_run
  if zout_low[setting_now] < zout_min_ohm
    let zout_min_ohm = zout_low[setting_now]
  end
  if zout_high[setting_now] > zout_max_ohm
    let zout_max_ohm = zout_high[setting_now]
  end
  let setting_now = setting_now + 1
end
let zout_off_min_ohm = zout_low[0]
let zout_off_max_ohm = zout_high[0]

* Compute the ratio of level mismatch
let spacing = level1 - level0
if level2 - level1 < spacing
  let spacing = level2 - level1
end
if level3 - level2 < spacing
  let spacing = level3 - level2
end
let swing_vppd = level3 - level0
let rlm = 3*spacing/swing_vppd

* Print the figures
echo zout_p0 = $&zout_p0
echo zout_p1 = $&zout_p1
echo zout_p2 = $&zout_p2
echo zout_p3 = $&zout_p3
echo zout_n0 = $&zout_n0
echo zout_n1 = $&zout_n1
echo zout_n2 = $&zout_n2
echo zout_n3 = $&zout_n3
echo level0 = $&level0
echo level1 = $&level1
echo level2 = $&level2
echo level3 = $&level3
echo zout_off_min_ohm = $&zout_off_min_ohm
echo zout_off_max_ohm = $&zout_off_max_ohm
if settings_run > 1
  let zout_post1_min_ohm = zout_low[1]
  let zout_post1_max_ohm = zout_high[1]
  echo zout_post1_min_ohm = $&zout_post1_min_ohm
  echo zout_post1_max_ohm = $&zout_post1_max_ohm
end
if settings_run > 2
  let zout_post2_min_ohm = zout_low[2]
  let zout_post2_max_ohm = zout_high[2]
  echo zout_post2_min_ohm = $&zout_post2_min_ohm
  echo zout_post2_max_ohm = $&zout_post2_max_ohm
end
echo zout_min_ohm = $&zout_min_ohm
echo zout_max_ohm = $&zout_max_ohm
echo swing_vppd = $&swing_vppd
echo rlm = $&rlm
.endc

.end

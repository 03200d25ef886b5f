Driver output impedance and levels, FFE off

* Codes, the logic's reset values
.param zq_up = 13
.param zq_down = 13
.param dac_msb = 40
.param dac_lsb = 43

* Shunt from every node to ground for the operating points (see the solve below)
.param op_shunt = 1e12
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

* Hold the post data and every tap low
vpost_msb mp 0 0
vpost_msbb mpb 0 {vdd}
vpost_lsb lp 0 0
vpost_lsbb lpb 0 {vdd}
vtaps taps 0 0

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

* Every tap input on one node, so the six selectable slices are one instance
xdriver mm mmb mp mpb lm lmb lp lpb
+ taps taps taps taps taps taps
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss driver static_post=6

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

* Solve each level, then read the pad voltages for the test currents
* The pin current is the test current less what flows into the 100 ohm between the pads.
* The operating point of the ac run at level k is plot op(k + 1). Each solve skips
* plain Newton and gmin stepping and goes to source stepping straight away, which
* gave the same figures in a fifth of the time at tt, ss and ff.
* rshunt puts op_shunt from every node to ground. The off legs leave floating nodes
* (xleg_lsb.up) that made source stepping fail on a mismatch seed. Source stepping still
* fails at one level for a few settings, and which shunt converges differs between them
* (1 Tohm fails mismatch seed 4 at tt, 10 Gohm the trained codes at tt and ff), so
* bench/blocks.py runs this deck again with the next shunt of its list when source
* stepping fails. 1 Tohm and 10 Gohm give every figure of seed 4 the same to six digits,
* and 1 Gohm moves the swing by 4 uV.
let hold = vector(2)*0
let levels = vector(4)*0
let zout_p = vector(4)*0
let zout_n = vector(4)*0
let level_now = 0
let plot_number = 0
option noopiter gminsteps=0 rshunt=$&op_shunt_ohm
while level_now < 4
  let hold[1] = level_now
  alter @vlevel[pwl] = hold
  ac lin 1 1meg 1meg
  let zout_p[level_now] = real(v(txp))/(1 - (real(v(txp)) - real(v(txn)))/100)
  let zout_n[level_now] = imag(v(txn))/(1 + (imag(v(txp)) - imag(v(txn)))/100)
  let plot_number = level_now + 1
  setplot op$&plot_number
  let levels[level_now] = v(txp) - v(txn)
  let level_now = level_now + 1
end

* Name the figures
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

* Pick the extremes
let zout_min_ohm = zout_p0
let zout_max_ohm = zout_p0
if zout_p0 < zout_min_ohm
  let zout_min_ohm = zout_p0
end
if zout_p0 > zout_max_ohm
  let zout_max_ohm = zout_p0
end
if zout_n0 < zout_min_ohm
  let zout_min_ohm = zout_n0
end
if zout_n0 > zout_max_ohm
  let zout_max_ohm = zout_n0
end
if zout_p1 < zout_min_ohm
  let zout_min_ohm = zout_p1
end
if zout_p1 > zout_max_ohm
  let zout_max_ohm = zout_p1
end
if zout_n1 < zout_min_ohm
  let zout_min_ohm = zout_n1
end
if zout_n1 > zout_max_ohm
  let zout_max_ohm = zout_n1
end
if zout_p2 < zout_min_ohm
  let zout_min_ohm = zout_p2
end
if zout_p2 > zout_max_ohm
  let zout_max_ohm = zout_p2
end
if zout_n2 < zout_min_ohm
  let zout_min_ohm = zout_n2
end
if zout_n2 > zout_max_ohm
  let zout_max_ohm = zout_n2
end
if zout_p3 < zout_min_ohm
  let zout_min_ohm = zout_p3
end
if zout_p3 > zout_max_ohm
  let zout_max_ohm = zout_p3
end
if zout_n3 < zout_min_ohm
  let zout_min_ohm = zout_n3
end
if zout_n3 > zout_max_ohm
  let zout_max_ohm = zout_n3
end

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
echo zout_min_ohm = $&zout_min_ohm
echo zout_max_ohm = $&zout_max_ohm
echo swing_vppd = $&swing_vppd
echo rlm = $&rlm
.endc

.end

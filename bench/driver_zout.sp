Driver output impedance and levels, FFE off

* Codes at tt: zq_up 13, zq_down 13, dac_msb 40, dac_lsb 43 (I_S 0.98 mA)
.param zq_up=13 zq_down=13 dac_msb=40 dac_lsb=43

* Split the codes into bits
.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

.include $ROOT/spice/driver.sp
* KLU, because Sparse fails gmin and source stepping on this operating point
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

* Select the level and the test step with two swept bench sources
* The injection tail had not settled 130 ps after a level change in a transient
* (26 to 49 ohm read against 50 ohm at DC), so the impedance is taken from DC
* operating points.
vlevel level 0 0
vstep step 0 0

* Drive static data through 50 ohm
bmsb msb_source 0 v=v(vdd)*(v(level) > 1.5)
bmsbb msbb_source 0 v=v(vdd)*(v(level) < 1.5)
blsb lsb_source 0 v=v(vdd)*((v(level) > 0.5 && v(level) < 1.5) || v(level) > 2.5)
blsbb lsbb_source 0 v=v(vdd)*((v(level) < 0.5) || (v(level) > 1.5 && v(level) < 2.5))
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

xdriver mm mmb mp mpb lm lmb lp lpb
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref pin_p pin_n vdd vss driver

* Sense the current into each driver pin
vsense_p txp pin_p 0
vsense_n txn pin_n 0

* Load the pads and terminate
cpad_p txp 0 200f
cpad_n txn 0 200f
rterm txp txn 100

* Step 500 uA into txp at step 1 and into txn at step 2
btest_p 0 txp i=500u*(v(step) > 0.5 && v(step) < 1.5)
btest_n 0 txn i=500u*(v(step) > 1.5)

.control
* Sweep the step inside the level, index 3*level + step
dc vstep 0 2 1 vlevel 0 3 1
let zout_p0 = (v(txp)[1] - v(txp)[0])/(i(vsense_p)[1] - i(vsense_p)[0])
let zout_n0 = (v(txn)[2] - v(txn)[0])/(i(vsense_n)[2] - i(vsense_n)[0])
let level0 = v(txp)[0] - v(txn)[0]
let zout_p1 = (v(txp)[4] - v(txp)[3])/(i(vsense_p)[4] - i(vsense_p)[3])
let zout_n1 = (v(txn)[5] - v(txn)[3])/(i(vsense_n)[5] - i(vsense_n)[3])
let level1 = v(txp)[3] - v(txn)[3]
let zout_p2 = (v(txp)[7] - v(txp)[6])/(i(vsense_p)[7] - i(vsense_p)[6])
let zout_n2 = (v(txn)[8] - v(txn)[6])/(i(vsense_n)[8] - i(vsense_n)[6])
let level2 = v(txp)[6] - v(txn)[6]
let zout_p3 = (v(txp)[10] - v(txp)[9])/(i(vsense_p)[10] - i(vsense_p)[9])
let zout_n3 = (v(txn)[11] - v(txn)[9])/(i(vsense_n)[11] - i(vsense_n)[9])
let level3 = v(txp)[9] - v(txn)[9]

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

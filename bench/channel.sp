* Package and board channel

* Loss budget at 8 GHz for one 50 ohm line, whole channel
* Package 2 cm: copper 0.95 dB, dielectric 0.25 dB. Board 10 cm: copper 2.0 dB, dielectric 2.8 dB.
* DC resistance 0.9 ohm in the package and 0.8 ohm in the board. This is a bench model, not IP,
* so no value takes rscale or cscale.
.param channel_z0 = 50
.param channel_copper_db = 2.95
.param channel_dielectric_db = 3.05
.param channel_rdc = 1.7

* Fit factor on both budgets
* Chosen so that the .ac of the channel bench reads 6.0 dB at 8 GHz.
.param channel_fit = 0.9947

* Sections along the whole flight
* Each section is a lumped loss block followed by a lossless T line of the rest of its delay.
* The loss is spread evenly over the 812.5 ps, so every block is small and the line stays near
* 50 ohm from 100 MHz up. The blocks repeat every 10 ps, which puts the band edge of the chain
* near 50 GHz, above the 40 GHz that the loss fit covers.
.param channel_sections = 80
.param channel_flight = 812.5p
.param channel_tau = {channel_flight/channel_sections}

* Whole-line R and G at 8 GHz
.param channel_rskin = {channel_fit*2*channel_z0*channel_copper_db/8.6859}
.param channel_gdiel = {channel_fit*2*channel_dielectric_db/8.6859/channel_z0}

* Skin-effect branch unit values
* Branch m (m = -5 to 2) is R || L with its corner at 8 GHz * 4^m, R = ru * 2^m and L = lu / 2^m,
* so the resistance grows as sqrt(f). The weight ln(4) * sqrt(2) / pi sets the mean to rskin.
* Odd and even branches take turns, at twice their value, in neighbouring sections. This cuts
* the model's transient cost by about 40%, and the loss differs by less than 0.02 dB up to
* 40 GHz from a full set in every section.
.param channel_ru = {channel_rskin*0.62405/channel_sections}
.param channel_lu = {channel_ru/(2*3.14159265*8e9)}

* Dielectric branch unit values
* Branch m (m = -3 to 2) is R + C with its corner at 8 GHz * 4^m and equal C, so G grows as f.
* The weight 2 * ln(4) / pi sets the mean to gdiel.
.param channel_cd = {channel_gdiel/(2*3.14159265*8e9)*0.88254/channel_sections}
.param channel_rd = {1/(2*3.14159265*8e9*channel_cd)}

* Branch reactance at 8 GHz, taken out of the line segment
* The branches add inductance and capacitance below their corners. The segment of each section
* gives up their share at 8 GHz, so its impedance and delay differ slightly from 50 ohm and tau.
.param channel_lint = {channel_lu*(32/(1+1048576) + 16/(1+65536) + 8/(1+4096) + 4/(1+256) +
+ 2/(1+16) + 1/2 + 0.5/(1+1/16) + 0.25/(1+1/256))}
.param channel_cint = {channel_cd*(1/(1+4096) + 1/(1+256) + 1/(1+16) + 1/2 +
+ 1/(1+1/16) + 1/(1+1/256))}
.param channel_lsegment = {channel_z0*channel_tau - channel_lint}
.param channel_csegment = {channel_tau/channel_z0 - channel_cint}
.param channel_zsegment = {sqrt(channel_lsegment/channel_csegment)}
.param channel_tdsegment = {sqrt(channel_lsegment*channel_csegment)}

* Differential channel
* Two uncoupled 50 ohm lines carry the odd mode of the 100 ohm pair. Both are returned to the
* global ground, so the subcircuit needs no reference port. The channel bench relies on this
* and runs one line alone.
.subckt channel inp inn outp outn
xp inp outp channel_line
xn inn outn channel_line
.ends channel

* One line of 80 sections
.subckt channel_line in out
x1 in a1 channel_group16
x2 a1 a2 channel_group16
x3 a2 a3 channel_group16
x4 a3 a4 channel_group16
x5 a4 out channel_group16
.ends channel_line

* Groups of 16 and 4 sections
.subckt channel_group16 in out
x1 in a1 channel_group4
x2 a1 a2 channel_group4
x3 a2 a3 channel_group4
x4 a3 out channel_group4
.ends channel_group16

.subckt channel_group4 in out
x1 in a1 channel_pair
x2 a1 out channel_pair
.ends channel_group4

* Odd skin-effect branches in the first section, even ones in the second
* rel=10 keeps each segment from setting a breakpoint at every small change of slope, so the
* 10 ps segments never limit the time step.
.subckt channel_pair in out

* Build the first section from the odd branches
r1 in s1 {channel_rdc/channel_sections}
r11 s1 s2 {channel_ru/16}
l11 s1 s2 {channel_lu*64}
r13 s2 s3 {channel_ru/4}
l13 s2 s3 {channel_lu*16}
r15 s3 s4 {channel_ru}
l15 s3 s4 {channel_lu*4}
r17 s4 a {channel_ru*4}
l17 s4 a {channel_lu}
xdielectric1 a channel_dielectric
t1 a 0 b 0 z0={channel_zsegment} td={channel_tdsegment} rel=10

* Build the second section from the even branches
r2 b s5 {channel_rdc/channel_sections}
r12 s5 s6 {channel_ru/8}
l12 s5 s6 {channel_lu*32}
r14 s6 s7 {channel_ru/2}
l14 s6 s7 {channel_lu*8}
r16 s7 s8 {channel_ru*2}
l16 s7 s8 {channel_lu*2}
r18 s8 c {channel_ru*8}
l18 s8 c {channel_lu/2}
xdielectric2 c channel_dielectric
t2 c 0 out 0 z0={channel_zsegment} td={channel_tdsegment} rel=10
.ends channel_pair

* Dielectric loss of one section, 125 MHz to 128 GHz
.subckt channel_dielectric node
r1 node d1 {channel_rd*64}
c1 d1 0 {channel_cd}
r2 node d2 {channel_rd*16}
c2 d2 0 {channel_cd}
r3 node d3 {channel_rd*4}
c3 d3 0 {channel_cd}
r4 node d4 {channel_rd}
c4 d4 0 {channel_cd}
r5 node d5 {channel_rd/4}
c5 d5 0 {channel_cd}
r6 node d6 {channel_rd/16}
c6 d6 0 {channel_cd}
.ends channel_dielectric

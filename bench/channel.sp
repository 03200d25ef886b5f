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
* Chosen so that the .ac of the channel bench reads 6.0 dB at 8 GHz. With a factor of 1 the
* branch fits and the ladder read about 0.7% high there.
.param channel_fit = 0.993

* Ladder of 24 sections of 2.5 ps
* Each section is far below its 127 GHz cutoff up to 40 GHz, and the ladder keeps only 60 ps
* of the 812.5 ps flight time. The rest is the lossless line behind it.
.param channel_sections = 24
.param channel_tau = 2.5p
.param channel_flight = 812.5p

* Whole-line R and G at 8 GHz
.param channel_rskin = {channel_fit*2*channel_z0*channel_copper_db/8.6859}
.param channel_gdiel = {channel_fit*2*channel_dielectric_db/8.6859/channel_z0}

* Skin-effect branch unit values
* Branch m (m = -5 to 2) is R || L with its corner at 8 GHz * 4^m, R = ru * 2^m and L = lu / 2^m,
* so the resistance grows as sqrt(f). The weight ln(4) * sqrt(2) / pi sets the mean to rskin.
.param channel_ru = {channel_rskin*0.62405/channel_sections}
.param channel_lu = {channel_ru/(2*3.14159265*8e9)}

* Dielectric branch unit values
* Branch m (m = -3 to 2) is R + C with its corner at 8 GHz * 4^m and equal C, so G grows as f.
* The weight 2 * ln(4) / pi sets the mean to gdiel.
.param channel_cd = {channel_gdiel/(2*3.14159265*8e9)*0.88254/channel_sections}
.param channel_rd = {1/(2*3.14159265*8e9*channel_cd)}

* Branch reactance at 8 GHz, taken out of the section L and C
* The branches add inductance and capacitance below their corners. Removing their share at
* 8 GHz keeps the ladder at 50 ohm and 2.5 ps a section where the loss matters most.
.param channel_lint = {channel_lu*(32/(1+1048576) + 16/(1+65536) + 8/(1+4096) + 4/(1+256) +
+ 2/(1+16) + 1/2 + 0.5/(1+1/16) + 0.25/(1+1/256))}
.param channel_cint = {channel_cd*(1/(1+4096) + 1/(1+256) + 1/(1+16) + 1/2 +
+ 1/(1+1/16) + 1/(1+1/256))}
.param channel_lsection = {channel_z0*channel_tau - channel_lint}
.param channel_csection = {channel_tau/channel_z0 - channel_cint}

* Differential channel
* Two uncoupled 50 ohm lines carry the odd mode of the 100 ohm pair. Both are returned to the
* global ground, so the subcircuit needs no reference port.
.subckt channel inp inn outp outn
xp inp outp channel_line
xn inn outn channel_line
.ends channel

* One line: loss ladder, then the delay
.subckt channel_line in out
xs0 in channel_shunt share=0.5
x1 in a1 channel_series
xs1 a1 channel_shunt
x2 a1 a2 channel_series
xs2 a2 channel_shunt
x3 a2 a3 channel_series
xs3 a3 channel_shunt
x4 a3 a4 channel_series
xs4 a4 channel_shunt
x5 a4 a5 channel_series
xs5 a5 channel_shunt
x6 a5 a6 channel_series
xs6 a6 channel_shunt
x7 a6 a7 channel_series
xs7 a7 channel_shunt
x8 a7 a8 channel_series
xs8 a8 channel_shunt
x9 a8 a9 channel_series
xs9 a9 channel_shunt
x10 a9 a10 channel_series
xs10 a10 channel_shunt
x11 a10 a11 channel_series
xs11 a11 channel_shunt
x12 a11 a12 channel_series
xs12 a12 channel_shunt
x13 a12 a13 channel_series
xs13 a13 channel_shunt
x14 a13 a14 channel_series
xs14 a14 channel_shunt
x15 a14 a15 channel_series
xs15 a15 channel_shunt
x16 a15 a16 channel_series
xs16 a16 channel_shunt
x17 a16 a17 channel_series
xs17 a17 channel_shunt
x18 a17 a18 channel_series
xs18 a18 channel_shunt
x19 a18 a19 channel_series
xs19 a19 channel_shunt
x20 a19 a20 channel_series
xs20 a20 channel_shunt
x21 a20 a21 channel_series
xs21 a21 channel_shunt
x22 a21 a22 channel_series
xs22 a22 channel_shunt
x23 a22 a23 channel_series
xs23 a23 channel_shunt
x24 a23 a24 channel_series
xs24 a24 channel_shunt share=0.5

* Delay of the ladder taken out of the flight time
* rel=10 keeps the line from setting a breakpoint at every small change of slope.
t1 a24 0 out 0 z0={channel_z0} td={channel_flight - channel_sections*channel_tau} rel=10
.ends channel_line

* Series arm of one section
.subckt channel_series in out

* DC copper and outer inductance
r0 in s0 {channel_rdc/channel_sections}
l0 s0 s1 {channel_lsection}

* Skin effect, 7.8 MHz to 128 GHz
r1 s1 s2 {channel_ru/32}
l1 s1 s2 {channel_lu*32}
r2 s2 s3 {channel_ru/16}
l2 s2 s3 {channel_lu*16}
r3 s3 s4 {channel_ru/8}
l3 s3 s4 {channel_lu*8}
r4 s4 s5 {channel_ru/4}
l4 s4 s5 {channel_lu*4}
r5 s5 s6 {channel_ru/2}
l5 s5 s6 {channel_lu*2}
r6 s6 s7 {channel_ru}
l6 s6 s7 {channel_lu}
r7 s7 s8 {channel_ru*2}
l7 s7 s8 {channel_lu/2}
r8 s8 out {channel_ru*4}
l8 s8 out {channel_lu/4}
.ends channel_series

* Shunt arm of one section, or half of one at the ends of the ladder
.subckt channel_shunt node share=1

* Lossless line capacitance
c0 node 0 {share*channel_csection}

* Dielectric loss, 125 MHz to 128 GHz
r1 node d1 {channel_rd*64/share}
c1 d1 0 {share*channel_cd}
r2 node d2 {channel_rd*16/share}
c2 d2 0 {share*channel_cd}
r3 node d3 {channel_rd*4/share}
c3 d3 0 {share*channel_cd}
r4 node d4 {channel_rd/share}
c4 d4 0 {share*channel_cd}
r5 node d5 {channel_rd/4/share}
c5 d5 0 {share*channel_cd}
r6 node d6 {channel_rd/16/share}
c6 d6 0 {share*channel_cd}
.ends channel_shunt

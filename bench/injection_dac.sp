injection DAC testbench

* Pad voltages
* The typical corner keeps the 0.55 V point used across the design. The other corners put the
* pad where it sits at the top level with 1 mA injected (0.75 VDD + 37.5 mV).
.param vtop = {abs(vdd - 0.7) < 1m ? 0.55 : 0.75*vdd + 0.0375}
.param vmid = 0.35
.csparam vtop = {vtop}
.csparam vmid = {vmid}
.csparam supply = {vdd}

* Supply and pad
vsupply vdd 0 {vdd}
vground vss 0 0
vpad pad 0 dc {vtop} ac 1

* Steering gates, 10 ps edges
vgp gp 0 pwl(0 0 200p 0 210p {vdd} 400p {vdd} 410p 0)
vgn gn 0 pwl(0 {vdd} 200p {vdd} 210p 0 400p 0 410p {vdd})

* Code 42 on both cells, also the steering pair
* The MSB cell takes mult=2, as in the driver.
iref42 iref42 0 50u
xlsb42 iref42 vss vdd vss vdd vss vdd gp gn p42 n42 vdd vss injection_dac
xmsb42 iref42 vss vdd vss vdd vss vdd gp gn pm42 nm42 vdd vss injection_dac mult=2
vmp42 p42 pad 0
vmn42 n42 pad 0
vmpm42 pm42 pad 0
vmnm42 nm42 pad 0

* Other codes on single unit cells
* Each sink is the unit cell's third of the 50 uA, which its diode carries in the pair above.
iref0 iref0 0 {50u/3}
xlsb0 iref0 vss vss vss vss vss vss vss vdd p0 pad vdd vss injection_dac
vmp0 p0 pad 0

iref1 iref1 0 {50u/3}
xlsb1 iref1 vdd vss vss vss vss vss vss vdd p1 pad vdd vss injection_dac
vmp1 p1 pad 0

iref21 iref21 0 {50u/3}
xlsb21 iref21 vdd vss vdd vss vdd vss vss vdd p21 pad vdd vss injection_dac
vmp21 p21 pad 0

iref31 iref31 0 {50u/3}
xlsb31 iref31 vdd vdd vdd vdd vdd vss vss vdd p31 pad vdd vss injection_dac
vmp31 p31 pad 0

iref32 iref32 0 {50u/3}
xlsb32 iref32 vss vss vss vss vss vdd vss vdd p32 pad vdd vss injection_dac
vmp32 p32 pad 0

iref63 iref63 0 {50u/3}
xlsb63 iref63 vdd vdd vdd vdd vdd vdd vss vdd p63 pad vdd vss injection_dac
vmp63 p63 pad 0

* Code step from 10 to 42 on both cells at 1 ns
vcode code 0 pwl(0 0 1n 0 1.05n {vdd})
irefstep irefstep 0 50u
xlsbstep irefstep vss vdd vss vdd vss code vss vdd pstep pad vdd vss injection_dac
xmsbstepa irefstep vss vdd vss vdd vss code vss vdd pad pad vdd vss injection_dac
xmsbstepb irefstep vss vdd vss vdd vss code vss vdd pad pad vdd vss injection_dac
vmpstep pstep pad 0

.control
* Sweep the pad for the static figures
dc vpad 0.3 0.65 1.25m
let above = vtop + 5m
let below = vtop - 5m
let mid_above = vmid + 5m
let mid_below = vmid - 5m
meas dc i0 find i(vmp0) at=$&vtop
meas dc i1 find i(vmp1) at=$&vtop
meas dc i21 find i(vmp21) at=$&vtop
meas dc i42 find i(vmp42) at=$&vtop
meas dc i31 find i(vmp31) at=$&vtop
meas dc i32 find i(vmp32) at=$&vtop
meas dc i63 find i(vmp63) at=$&vtop
meas dc imsb42 find i(vmpm42) at=$&vtop
meas dc i42_above find i(vmp42) at=$&above
meas dc i42_below find i(vmp42) at=$&below
meas dc i42_mid_above find i(vmp42) at=$&mid_above
meas dc i42_mid_below find i(vmp42) at=$&mid_below
let i_code0_ua = 1e6*i0
let i_code1_ua = 1e6*i1
let i_code21_ua = 1e6*i21
let i_code42_ua = 1e6*i42
let i_code63_ua = 1e6*i63
let step_32_lsb = 63*(i32 - i31)/(i63 - i0)
let ratio_msb_lsb = imsb42/i42
let rout_top_ohm = 10m/(i42_below - i42_above)
let rout_mid_ohm = 10m/(i42_mid_below - i42_mid_above)
print i_code0_ua i_code1_ua i_code21_ua i_code42_ua i_code63_ua step_32_lsb ratio_msb_lsb rout_top_ohm rout_mid_ohm

* Capacitance of the unit cell's driven output at 10 GHz
ac lin 1 10g 10g
let cout_ff = 1e15*abs(imag(i(vmp42)))/(2*pi*10g)
print cout_ff

* Steer to outn and back, gate crossing to 90% of the current in the new output
tran 0.5p 600p
let half = supply/2
meas tran i_on find i(vmp42) at=150p
let level = 0.9*i_on
meas tran t_gate_out when v(gp)=$&half rise=1
meas tran t_current_out when i(vmn42)=$&level rise=1
meas tran t_gate_back when v(gn)=$&half rise=1 td=300p
meas tran t_current_back when i(vmp42)=$&level rise=1 td=300p
let steer_out = t_current_out - t_gate_out
let steer_back = t_current_back - t_gate_back
let steer_ps = 1e12*0.5*(steer_out + steer_back + abs(steer_out - steer_back))

* Gate charge over the falling edge of gn, which drives three unit cells
meas tran charge_gn integ i(vgn) from=195p to=260p
let cgate_ff = 1e15*abs(charge_gn)/(3*supply)
print steer_ps cgate_ff

* Settling of the code step to within 1% of the step
tran 50p 40n
meas tran step_before find i(vmpstep) at=0.9n
meas tran step_after find i(vmpstep) at=39n
let error = abs(i(vmpstep) - step_after) - 0.01*(step_after - step_before)
meas tran t_settled when error=0 fall=last
let settle_ns = 1e9*(t_settled - 1n)
print settle_ns
.endc

.end

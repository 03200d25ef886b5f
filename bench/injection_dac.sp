injection DAC testbench

* Step, codes, replica setting and pad drive, changed from the control block
* With legs=0 each pad is a level through 50 ohm, and with legs=1 the SST legs drive it.
.param level_from=3 level_to=3 code_msb=40 code_lsb=43 code_step=0 replica_enable=1 legs=0

* Data edge, steering swap, and the end of a level step
.param t_data=25p
.csparam swap_start = {t_data}
.csparam swap_end = {t_data + 150p}
.csparam step_end = {t_data + 650p}
.csparam ui = 62.5p

* Lane codes and the legs' zq codes, the logic's reset values
.csparam lane_msb = 40
.csparam lane_lsb = 43
.param zq_up = 13
.param zq_down = 13

* Parts to run
* Part 1 gives the currents, ratios, top output resistance and code settling, and
* part 2 adds the rest.
.param part = 2
.csparam run_part = {part}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
.func msb_of(level) {level > 1.5 ? 1 : 0}
.func lsb_of(level) {(level > 0.5 && level < 1.5) || level > 2.5 ? 1 : 0}
.func pad_of(level) {vdd*level/3}

* KLU, and a starting guess for the pads, because gmin and source stepping fail on some levels
.options klu noinit method=gear
.param guess_p={vdd*(0.267 + 0.178*level_to)}
.param guess_n={vdd*(0.267 + 0.178*(3 - level_to))}
.nodeset v(txp)={guess_p} v(txn)={guess_n}
+ v(xdac_msb.tail)={level_to > 1.5 ? guess_p : guess_n}
+ v(xdac_lsb.tail)={lsb_of(level_to) > 0.5 ? guess_p : guess_n}

vsupply vdd 0 {vdd}
vground vss 0 0

* Supply of each DAC through its own zero-volt source
* Keep them: without them the code step takes about 40 Newton iterations a time point
* instead of 2 and runs 50 times as long at tt.
vsupply_msb vdd vdd_msb 0
vsupply_lsb vdd vdd_lsb 0

* Pads, each driven by a level through 50 ohm or by 16 slices of SST legs on main data
.include $ROOT/spice/driver.sp
.if (legs < 0.5)
vsource_p source_p 0 {pad_of(level_to)}
vsource_n source_n 0 {vdd - pad_of(level_to)}
rsource_p source_p txp 50
rsource_n source_n txn 50
.else
vzu0 code_zu0 0 {bit(zq_up, 0)*vdd}
vzu1 code_zu1 0 {bit(zq_up, 1)*vdd}
vzu2 code_zu2 0 {bit(zq_up, 2)*vdd}
vzu3 code_zu3 0 {bit(zq_up, 3)*vdd}
vzu4 code_zu4 0 {bit(zq_up, 4)*vdd}
vzd0 code_zd0 0 {bit(zq_down, 0)*vdd}
vzd1 code_zd1 0 {bit(zq_down, 1)*vdd}
vzd2 code_zd2 0 {bit(zq_down, 2)*vdd}
vzd3 code_zd3 0 {bit(zq_down, 3)*vdd}
vzd4 code_zd4 0 {bit(zq_down, 4)*vdd}
rzu0 code_zu0 zu0 50
rzu1 code_zu1 zu1 50
rzu2 code_zu2 zu2 50
rzu3 code_zu3 zu3 50
rzu4 code_zu4 zu4 50
rzd0 code_zd0 zd0 50
rzd1 code_zd1 zd1 50
rzd2 code_zd2 zd2 50
rzd3 code_zd3 zd3 50
rzd4 code_zd4 zd4 50
xcode zu0 zu1 zu2 zu3 zu4 zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 vdd vss code_buffer
xlegs_p mm lm zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_main mult=16
xlegs_n mmb lmb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_main mult=16
.endif
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
rterm txp txn 100

* Test current for the output resistance
itest 0 txp_test dc 0
vtest txp_test txp 0
itest_n 0 txn dc 0

* Main data through 50 ohm, 15 ps edges, to the steering and the legs
vmm data_mm 0 pwl(0 {vdd*msb_of(level_from)} {t_data} {vdd*msb_of(level_from)} {t_data + 15p} {vdd*msb_of(level_to)})
vmmb data_mmb 0 pwl(0 {vdd - vdd*msb_of(level_from)} {t_data} {vdd - vdd*msb_of(level_from)} {t_data + 15p} {vdd - vdd*msb_of(level_to)})
vlm data_lm 0 pwl(0 {vdd*lsb_of(level_from)} {t_data} {vdd*lsb_of(level_from)} {t_data + 15p} {vdd*lsb_of(level_to)})
vlmb data_lmb 0 pwl(0 {vdd - vdd*lsb_of(level_from)} {t_data} {vdd - vdd*lsb_of(level_from)} {t_data + 15p} {vdd - vdd*lsb_of(level_to)})
rmm data_mm mm 50
rmmb data_mmb mmb 50
rlm data_lm lm 50
rlmb data_lmb lmb 50

* Steering chain as in the driver, in step with the legs
xsteer_p vss mm vss lm vss steer_msb_p steer_lsb_p vdd vss tap_select mult=4
xsteer_n vss mmb vss lmb vss steer_msb_n steer_lsb_n vdd vss tap_select mult=4
xsteer_gp_msb steer_msb_p gp_msb vdd vss predriver mult=17
xsteer_gn_msb steer_msb_n gn_msb vdd vss predriver mult=17
xsteer_gp_lsb steer_lsb_p gp_lsb vdd vss predriver mult=9
xsteer_gn_lsb steer_lsb_n gn_lsb_drive vdd vss predriver mult=9
vgate_lsb gn_lsb_drive gn_lsb 0

* Codes through 50 ohm; bit 5 may step from 0 to 1 at 1 ns
.param bit5_msb={code_step > 0.5 ? 0 : bit(code_msb, 5)}
.param bit5_lsb={code_step > 0.5 ? 0 : bit(code_lsb, 5)}
vdm0 code_dm0 0 {bit(code_msb, 0)*vdd}
vdm1 code_dm1 0 {bit(code_msb, 1)*vdd}
vdm2 code_dm2 0 {bit(code_msb, 2)*vdd}
vdm3 code_dm3 0 {bit(code_msb, 3)*vdd}
vdm4 code_dm4 0 {bit(code_msb, 4)*vdd}
vdm5 code_dm5 0 pwl(0 {bit5_msb*vdd} 1n {bit5_msb*vdd} 1.015n {bit(code_msb, 5)*vdd})
vdl0 code_dl0 0 {bit(code_lsb, 0)*vdd}
vdl1 code_dl1 0 {bit(code_lsb, 1)*vdd}
vdl2 code_dl2 0 {bit(code_lsb, 2)*vdd}
vdl3 code_dl3 0 {bit(code_lsb, 3)*vdd}
vdl4 code_dl4 0 {bit(code_lsb, 4)*vdd}
vdl5 code_dl5 0 pwl(0 {bit5_lsb*vdd} 1n {bit5_lsb*vdd} 1.015n {bit(code_lsb, 5)*vdd})
rdm0 code_dm0 dm0 50
rdm1 code_dm1 dm1 50
rdm2 code_dm2 dm2 50
rdm3 code_dm3 dm3 50
rdm4 code_dm4 dm4 50
rdm5 code_dm5 dm5 50
rdl0 code_dl0 dl0 50
rdl1 code_dl1 dl1 50
rdl2 code_dl2 dl2 50
rdl3 code_dl3 dl3 50
rdl4 code_dl4 dl4 50
rdl5 code_dl5 dl5 50

* Reference current from the bench
iref_source iref 0 50u

* I_MSB and I_LSB as in the driver, each output through a sense source
xdac_msb iref dm0 dm1 dm2 dm3 dm4 dm5 gp_msb gn_msb msb_p msb_n vdd_msb vss injection_dac mult=2
xdac_lsb iref dl0 dl1 dl2 dl3 dl4 dl5 gp_lsb gn_lsb lsb_p lsb_n vdd_lsb vss injection_dac
vmsb_p msb_p txp 0
vmsb_n msb_n txn 0
vlsb_p lsb_p txp 0
vlsb_n lsb_n txn 0

* Replica copies on the same bias, pads at level 3 through 400 ohm with 800 ohm between
vreplica_enable replica_enable_source 0 {replica_enable*vdd}
renable replica_enable_source replica_enable 50
vreplica_gp replica_gp_source 0 0
vreplica_gn replica_gn_source 0 {vdd}
rreplica_gp replica_gp_source replica_gp 50
rreplica_gn replica_gn_source replica_gn 50
xreplica_msb iref dm0 dm1 dm2 dm3 dm4 dm5 replica_enable replica_gp replica_gn replica_msb_p replica_msb_n vdd vss replica_injection_dac mult=2
xreplica_lsb iref dl0 dl1 dl2 dl3 dl4 dl5 replica_enable replica_gp replica_gn replica_lsb_p replica_lsb_n vdd vss replica_injection_dac
vreplica_msb_p replica_msb_p replica_p 0
vreplica_msb_n replica_msb_n replica_n 0
vreplica_lsb_p replica_lsb_p replica_p 0
vreplica_lsb_n replica_lsb_n replica_n 0
vreplica_source_p replica_source_p 0 {vdd}
rreplica_source_p replica_source_p replica_p 400
rreplica_source_n replica_n 0 400
rreplica_term replica_p replica_n 800
creplica_p replica_p 0 {25f*cscale}
creplica_n replica_n 0 {25f*cscale}

.control
set num_threads=1

* Operating points come from the first point of a short transient, because op after
* reset fails to converge on some levels where the transient's own op does not. Its
* largest step of 1 ps keeps the transient to about 16 points.

* Currents at level 3 against the LSB code, MSB at 40
* These operating points skip dynamic gmin stepping for source stepping, which takes
* about a tenth of the iterations. Source stepping can stop slightly off (iref 12 uV low
* at tt), which moves a current by less than 1e-4 of its value but shows in a small
* difference of two operating points (output resistance) and in a transient started from
* one (code settling), so every later operating point keeps dynamic gmin stepping.
set codes = ( 0 1 21 42 63 )
if run_part > 1
  set codes = ( 0 1 21 31 32 42 63 )
end
echo measuring the LSB DAC at codes $codes
foreach code $codes
  alterparam code_msb=40
  alterparam code_lsb=$code
  reset
  option gminsteps=0
  tran 1p 1p 0 1p
  let current = 1e6*(i(vlsb_p)[0] + i(vlsb_n)[0])
  set current_$code = $&current
end
let i_code0_ua = $current_0
let i_code1_ua = $current_1
let i_code21_ua = $current_21
let i_code42_ua = $current_42
let i_code63_ua = $current_63
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1_ua = $&i_code1_ua"
echo "i_code21_ua = $&i_code21_ua"
echo "i_code42_ua = $&i_code42_ua"
echo "i_code63_ua = $&i_code63_ua"
if run_part > 1
  let step_32_lsb = 63*($current_32 - $current_31)/($current_63 - $current_0)
  echo "step_32_lsb = $&step_32_lsb"
end

* Ratios at code 42 on both DACs, and output resistance at the top level
echo measuring ratios and output resistance at code 42
alterparam code_msb=42
alterparam code_lsb=42
reset
tran 1p 1p 0 1p
let main_msb = i(vmsb_p)[0]
let main_lsb = i(vlsb_p)[0]
let replica_msb = i(vreplica_msb_p)[0] + i(vreplica_msb_n)[0]
let replica_lsb = i(vreplica_lsb_p)[0] + i(vreplica_lsb_n)[0]
let pad_top = v(txp)[0]
let final_total = main_msb + main_lsb + i(vmsb_n)[0] + i(vlsb_n)[0]
set final_value = $&final_total
let ratio_msb_lsb = main_msb/main_lsb
let ratio_main_replica_msb = main_msb/replica_msb
let ratio_main_replica_lsb = main_lsb/replica_lsb
let ratio_main_replica = ratio_main_replica_lsb
if abs(ratio_main_replica_msb - 8) > abs(ratio_main_replica_lsb - 8)
  let ratio_main_replica = ratio_main_replica_msb
end
echo "ratio_msb_lsb = $&ratio_msb_lsb"
echo "ratio_main_replica_msb = $&ratio_main_replica_msb"
echo "ratio_main_replica_lsb = $&ratio_main_replica_lsb"
echo "ratio_main_replica = $&ratio_main_replica"
set pad_top_value = $&pad_top
set main_lsb_value = $&main_lsb
alter itest dc=200u
tran 1p 1p 0 1p
let rout_top_ohm = (v(txp)[0] - $pad_top_value)/($main_lsb_value - i(vlsb_p)[0])
alter itest dc=0
echo "rout_top_ohm = $&rout_top_ohm"

* Low pad, power-down and level steps from part 2 on
if run_part > 1

  * Output resistance at level 2, where the LSB current goes to the low pad
  alterparam level_from=2
  alterparam level_to=2
  reset
  tran 1p 1p 0 1p
  let pad_low = v(txn)[0]
  let main_lsb = i(vlsb_n)[0]
  set pad_low_value = $&pad_low
  set main_lsb_value = $&main_lsb
  alter itest_n dc=200u
  tran 1p 1p 0 1p
  let rout_mid_ohm = (v(txn)[0] - $pad_low_value)/($main_lsb_value - i(vlsb_n)[0])
  alter itest_n dc=0
  echo "rout_mid_ohm = $&rout_mid_ohm"

  * Replica powered down
  alterparam level_from=3
  alterparam level_to=3
  alterparam replica_enable=0
  reset
  tran 1p 1p 0 1p
  let replica_off_ua = 1e6*(i(vreplica_msb_p)[0] + i(vreplica_msb_n)[0] + i(vreplica_lsb_p)[0] + i(vreplica_lsb_n)[0])
  echo "replica_off_ua = $&replica_off_ua"
  alterparam replica_enable=1

  * I_S at level 3 and the lane codes
  alterparam code_msb=$&lane_msb
  alterparam code_lsb=$&lane_lsb
  reset
  tran 1p 1p 0 1p
  let i_msb_ua = 1e6*(i(vmsb_p)[0] + i(vmsb_n)[0])
  let i_lsb_ua = 1e6*(i(vlsb_p)[0] + i(vlsb_n)[0])
  let i_s_ua = i_msb_ua + i_lsb_ua
  echo "i_msb_ua = $&i_msb_ua"
  echo "i_lsb_ua = $&i_lsb_ua"
  echo "i_s_ua = $&i_s_ua"

  * Level steps that move the tail, with the SST legs on the pads
  * Each DAC's current is the sum of its two output sense sources, so the charge of
  * every node that follows the pad counts against the operating point at the new
  * level. The window runs from 1 to 8 UI after the pads' difference crosses the
  * middle of its step.
  alterparam legs=1
  set worst_msb = 0
  set worst_lsb = 0
  foreach step 31 13 03 30
    let from = floor($step/10)
    let to = $step - 10*from
    set from_value = $&from
    set to_value = $&to
    echo measuring the step from level $from_value to level $to_value

    * Operating point at the new level, cleared first so that a failed run shows
    set msb_dc_value = 0
    set lsb_dc_value = 0
    set pad_to_value = 0
    alterparam level_from=$to_value
    alterparam level_to=$to_value
    reset
    tran 1p 1p 0 1p
    let msb_dc = i(vmsb_p)[0] + i(vmsb_n)[0]
    let lsb_dc = i(vlsb_p)[0] + i(vlsb_n)[0]
    let pad_to = v(txp)[0] - v(txn)[0]
    set msb_dc_value = $&msb_dc
    set lsb_dc_value = $&lsb_dc
    set pad_to_value = $&pad_to

    * Step, and its pad edge where the pads' difference crosses the middle of its step
    alterparam level_from=$from_value
    alterparam level_to=$to_value
    reset
    tran 0.5p $&step_end
    let step_stop = 0
    let pad_edge = 0
    let msb_worst = 1e3
    let lsb_worst = 1e3
    let step_stop = time[length(time) - 1]
    let pad_difference = v(txp) - v(txn)
    let pad_middle = (pad_difference[0] + $pad_to_value)/2
    meas tran pad_edge when pad_difference=$&pad_middle cross=1
    let window_start = pad_edge + ui
    let window_end = pad_edge + 8*ui

    * Worst deviation in the window
    * A measure outside the run reads 0, so a window that the run does not cover, a
    * missing edge or a missing operating point sets the result far off instead.
    let msb_error = 100*abs(i(vmsb_p) + i(vmsb_n) - $msb_dc_value)/$msb_dc_value
    let lsb_error = 100*abs(i(vlsb_p) + i(vlsb_n) - $lsb_dc_value)/$lsb_dc_value
    meas tran msb_worst max msb_error from=$&window_start to=$&window_end
    meas tran lsb_worst max lsb_error from=$&window_start to=$&window_end
    if $msb_dc_value = 0 or $lsb_dc_value = 0 or pad_edge lt swap_start or window_end gt step_stop
      echo "the step from level $from_value to level $to_value did not run through its window"
      let msb_worst = 1e3
      let lsb_worst = 1e3
    end
    echo "settle_msb_pct_$step = $&msb_worst"
    echo "settle_lsb_pct_$step = $&lsb_worst"
    if msb_worst > $worst_msb
      set worst_msb = $&msb_worst
    end
    if lsb_worst > $worst_lsb
      set worst_lsb = $&lsb_worst
    end

    * Gate charge of the LSB steering on the swap from txp to txn
    if $step = 30
      meas tran charge_gn integ i(vgate_lsb) from=$&swap_start to=$&swap_end
      let cgate_ff = 1e15*abs(charge_gn)/v(vdd)[0]
      echo "cgate_ff = $&cgate_ff"
    end
  end
  let settle_msb_pct = $worst_msb
  let settle_lsb_pct = $worst_lsb
  let settle_max_pct = max(settle_msb_pct, settle_lsb_pct)
  echo "settle_msb_pct = $&settle_msb_pct"
  echo "settle_lsb_pct = $&settle_lsb_pct"
  echo "settle_max_pct = $&settle_max_pct"
end

* Code step from 10 to 42 on both DACs at 1 ns, settling to 1% of the step
* The final value is the operating point at code 42 and level 3 from the ratios above,
* and the run ends 32.5 ns after the step. The settling time is read at the first
* point after the last one outside the band, so it is never early by a step, and a
* current still outside the band at the end gives no point and reads far beyond the
* 32 ns that a calibration decision allows.
echo measuring the code step
alterparam legs=0
alterparam code_msb=42
alterparam code_lsb=42
alterparam code_step=1
alterparam level_from=3
alterparam level_to=3
reset
tran 10p 33.5n 0 50p
let total = i(vmsb_p) + i(vmsb_n) + i(vlsb_p) + i(vlsb_n)
meas tran before find total at=0.9n
let error = abs(total - $final_value) - 0.01*abs($final_value - before)
let last_outside = vecmax(time*(error gt 0))
let settled = vecmin(time + 1*(time le last_outside))
let settle_ns = 1e9*(settled - 1n)
echo "settle_ns = $&settle_ns"
.endc

.end

Main pads through the pad arms, ladder scale and pad table

* Codes, the logic's reset values
.param zq_up_code = 13
.param zq_down_code = 13
.param dac_msb_code = 40
.param dac_lsb_code = 43
.param scale_code = 32

* Shunt from every node to ground for the driver's operating points, as in
* bench/driver_zout.sp. 1 Tohm failed source stepping at ff on the reset codes.
.param op_shunt = 1e10
.csparam op_shunt_ohm = {op_shunt}
.csparam supply = {vdd}
.csparam msb_center = {dac_msb_code}
.csparam up_center = {zq_up_code}
.csparam down_center = {zq_down_code}
.csparam lsb_center = {dac_lsb_code}

* Part 1 gives the pad table, part 2 adds levels 1 and 0 through the arms.
.param part = 2
.csparam run_part = {part}
.csparam last_level = {part > 1 ? 0 : 2}

* Path step of the bit sweep, a whole fraction of 1
* Steps of 0.25 and 0.5 lost the sweep at tt partway through a flip (2026-12-21).
.param bit_step = 0.125
.csparam path_step = {bit_step}

* Name cwire, so that a row can run the deck at the doubled wire load
.param wire_load = {cwire}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
.func code_ramp(x, i) {bit(floor(x), i) + (bit(floor(x) + 1, i) - bit(floor(x), i))*(x - floor(x))}

.include $ROOT/spice/driver.sp
.include $ROOT/spice/replica.sp
* KLU, because Sparse fails gmin and source stepping on the driver's operating point
.options klu

* Stage of the run: 1 the driver alone, 2 with the replica, ladder, arms and comparator,
* 3 a ladder alone
.param stage = 1

vsupply vdd 0 {vdd}
vground vss 0 0
vsupply_replica vdd_replica 0 {vdd}

* Level of the main driver, and the replica's state with it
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

* Codes, one source a bit through 50 ohm
* The DAC codes are rewritten between operating points for the pad table.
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
* The DAC codes follow a path variable for the pad table's bit weights: at path N from 1
* to 6 bit N-1 of dac_lsb is flipped from the deck's code, and at N from 7 to 12 bit N-7 of
* dac_msb is. Each bit moves linearly between its states. Source stepping scales the path
* with the supply, so it is read against vdd.
vpath path 0 0
.func path_now() {v(path)*{vdd}/max(v(vdd), 1e-3)}
.func flipped(code, i, n) {bit(code, i) + (1 - 2*bit(code, i))*max(1 - abs(path_now() - n), 0)}
bdm0 dm0_source 0 v=v(vdd)*flipped(dac_msb_code, 0, 7)
bdm1 dm1_source 0 v=v(vdd)*flipped(dac_msb_code, 1, 8)
bdm2 dm2_source 0 v=v(vdd)*flipped(dac_msb_code, 2, 9)
bdm3 dm3_source 0 v=v(vdd)*flipped(dac_msb_code, 3, 10)
bdm4 dm4_source 0 v=v(vdd)*flipped(dac_msb_code, 4, 11)
bdm5 dm5_source 0 v=v(vdd)*flipped(dac_msb_code, 5, 12)
bdl0 dl0_source 0 v=v(vdd)*flipped(dac_lsb_code, 0, 1)
bdl1 dl1_source 0 v=v(vdd)*flipped(dac_lsb_code, 1, 2)
bdl2 dl2_source 0 v=v(vdd)*flipped(dac_lsb_code, 2, 3)
bdl3 dl3_source 0 v=v(vdd)*flipped(dac_lsb_code, 3, 4)
bdl4 dl4_source 0 v=v(vdd)*flipped(dac_lsb_code, 4, 5)
bdl5 dl5_source 0 v=v(vdd)*flipped(dac_lsb_code, 5, 6)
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

* Main driver, every tap input and quarter select line on one node
.if (stage < 3)
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss driver static_post=6
.endif

* Pads, the channel at DC and the far-end termination
* 1.7 ohm is one line's DC resistance in bench/channel.sp (2 cm package, 10 cm board).
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
.param line_ohm = 1.7
.param receiver_ohm = 100
.csparam pad_load = {receiver_ohm + 2*line_ohm}
rline_p txp far_p {line_ohm}
rline_n txn far_n {line_ohm}
rterm far_p far_n {receiver_ohm}

.if (stage == 2)

* Replica in mode 11 on the pads, its state following the level
bstate1 state1_source 0 v=v(vdd)*data_ramp(v(level) - 1.5)
bstate0 state0_source 0 v=v(vdd)*(data_ramp(v(level) - 0.5) - data_ramp(v(level) - 1.5) + data_ramp(v(level) - 2.5))
rstate1 state1_source state1 50
rstate0 state0_source state0 50
vmode mode_source 0 {vdd}
rmode0 mode_source mode0 50
rmode1 mode_source mode1 50
vswap swap 0 0
venable enable_source 0 {vdd}
renable enable_source enable 50
vsource source_source 0 {vdd}
rsource source_source level_source 50

* Ladder scale, swept in DC through the bits as in bench/replica.sp
vscale scale_value 0 {scale_code}
bscale0 scale0_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 0)
bscale1 scale1_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 1)
bscale2 scale2_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 2)
bscale3 scale3_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 3)
bscale4 scale4_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 4)
bscale5 scale5_source 0 v=v(vdd)*code_ramp(v(scale_value)*{vdd}/max(v(vdd), 1e-3), 5)
rscale0 scale0_source scale0 50
rscale1 scale1_source scale1 50
rscale2 scale2_source scale2 50
rscale3 scale3_source scale3 50
rscale4 scale4_source scale4 50
rscale5 scale5_source scale5 50

xreplica zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ state0 state1 swap mode0 mode1 enable level_source scale0 scale1 scale2 scale3 scale4 scale5
+ iref rext txp txn comparator_p comparator_n vdd_replica vss replica_driver
rprecision rext 0 400
cpad_rext rext 0 {200f*cscale}

* Comparator as the arms' load, its clock low
* Comparator as the arms' load, its clock low
vclock clock 0 0
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
xcomparator comparator_p comparator_n clock enable trim_low trim_low trim_low trim_low trim_low trim_high
+ decision valid vdd_replica vss strongarm_comparator
cdecision decision 0 2f
cvalid valid 0 2f
.endif

* Ladder alone for its scale
.if (stage == 3)
venable_alone enable_alone 0 {vdd}
vsa0 sa0 0 pwl(0 0)
vsa1 sa1 0 pwl(0 0)
vsa2 sa2 0 pwl(0 0)
vsa3 sa3 0 pwl(0 0)
vsa4 sa4 0 pwl(0 0)
vsa5 sa5 0 pwl(0 0)
xladder_alone enable_alone sa0 sa1 sa2 sa3 sa4 sa5
+ alone_outer_high alone_inner_high alone_middle alone_inner_low alone_outer_low vdd vss reference_ladder
.endif

.control
set num_threads=1
let hold = vector(2)*0
let level_now = 3
let high = supply
let average_error_max_mv = 0
let average_error_read_mv = 0
compose weights values 1 2 4 8 16 32

* Pad levels for the table
* One operating point from source stepping at each level, then a DC sweep along the
* path. A binary DAC under mismatch is the sum of its bits, so the table takes each bit's
* weight, the level with the bit set less the level with it clear, the other bits at the
* deck's code.
echo pad_network: pad levels and bit weights for the table
echo pad_load_ohm = $&pad_load
echo pad_fit_zq_up = $&up_center
echo pad_fit_zq_down = $&down_center
echo pad_fit_dac_msb = $&msb_center
echo pad_fit_dac_lsb = $&lsb_center
option noopiter gminsteps=0 rshunt=$&op_shunt_ohm
while level_now > 1
  let hold[1] = level_now
  alter @vlevel[pwl] = hold
  dc vpath 0 12 $&path_step
  if length(v(txp)) lt 12/path_step + 1
    echo pad_network: the bit sweep at level $&level_now ended early, no bit weights
    destroy all
    let level_now = level_now - 1
    continue
  end
  let center_mv = 1000*(v(txp)[0] - v(txn)[0])
  if level_now = 3
    set state = outer
  else
    set state = inner
  end
  echo pad_{$state}_mv = $&center_mv
  let bit = 0
  while bit < 6
    let lsb_set = floor(lsb_center/weights[bit]) - 2*floor(lsb_center/(2*weights[bit]))
    let msb_set = floor(msb_center/weights[bit]) - 2*floor(msb_center/(2*weights[bit]))
    let lsb_point = (bit + 1)/path_step
    let msb_point = (bit + 7)/path_step
    let lsb_weight = (1 - 2*lsb_set)*(1000*(v(txp)[lsb_point] - v(txn)[lsb_point]) - center_mv)
    let msb_weight = (1 - 2*msb_set)*(1000*(v(txp)[msb_point] - v(txn)[msb_point]) - center_mv)
    echo pad_{$state}_lsb_bit_mv_$&bit = $&lsb_weight
    echo pad_{$state}_msb_bit_mv_$&bit = $&msb_weight
    let bit = bit + 1
  end
  destroy all
  let level_now = level_now - 1
end


* Ladder scale, the outer span at every code against code 32
* The ladder's taps move in proportion, so its own sweep gives the ratio that the arms
* then load alike.
echo pad_network: ladder scale
alterparam stage = 3
reset
option rshunt=1e9
let code_now = 0
let spans = vector(64)*0
while code_now < 64
  let bit = 0
  foreach name sa0 sa1 sa2 sa3 sa4 sa5
    let hold[1] = high*(floor(code_now/weights[bit]) - 2*floor(code_now/(2*weights[bit])))
    alter @v{$name}[pwl] = hold
    let bit = bit + 1
  end
  op
  let spans[code_now] = v(alone_outer_high) - v(alone_outer_low)
  let code_now = code_now + 1
end
let code_now = 0
while code_now < 64
  let ratio = spans[code_now]/spans[32]
  echo ladder_scale_$&code_now = $&ratio
  let code_now = code_now + 1
end

* Comparator input through the pad arms
* The replica, ladder, arms and comparator join the driver. Twice the comparator's input
* difference is the pads' level less the taps as the arms read them, which the model
* takes for the pad pass. The averaging error is that read against the pads and taps at
* the same operating point, so it holds what the selects and their leakage add.
echo pad_network: pads through the arms
alterparam stage = 2
reset
option noopiter gminsteps=0 rshunt=1e9
let level_now = 3
while level_now ge last_level
  let hold[1] = level_now
  alter @vlevel[pwl] = hold
  op
  let read_mv = 2000*(v(comparator_p) - v(comparator_n))
  let pad_mv = 1000*(v(txp) - v(txn))
  let pad_p_mv = 1000*v(txp)
  let pad_n_mv = 1000*v(txn)
  if level_now = 3 | level_now = 0
    let taps_mv = 1000*(v(xreplica.outer_high) - v(xreplica.outer_low))
  else
    let taps_mv = 1000*(v(xreplica.inner_high) - v(xreplica.inner_low))
  end
  let average_error = read_mv - pad_mv + taps_mv
  if abs(average_error) gt average_error_max_mv
    let average_error_max_mv = abs(average_error)
  end
  if level_now gt 1 & abs(average_error) gt average_error_read_mv
    let average_error_read_mv = abs(average_error)
  end
  echo pad_read_mv_$&level_now = $&read_mv
  echo pad_level_mv_$&level_now = $&pad_mv
  echo pad_p_mv_$&level_now = $&pad_p_mv
  echo pad_n_mv_$&level_now = $&pad_n_mv
  echo pad_taps_mv_$&level_now = $&taps_mv
  echo pad_average_error_mv_$&level_now = $&average_error
  let level_now = level_now - 1
end
echo pad_average_error_read_mv = $&average_error_read_mv
echo pad_average_error_max_mv = $&average_error_max_mv

.endc

.end

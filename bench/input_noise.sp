Noise of the input network at the comparator

* Codes, the logic's reset values
.param zq_up_code = 13
.param zq_down_code = 13
.param dac_msb_code = 40
.param dac_lsb_code = 43
.param trim_code = 32
.param scale_code = 32

* Comparator's integration time, from bench/comparator.sp
* The noise is integrated from 100 kHz up to 1/(2 t_int), the noise bandwidth of an
* integration over t_int.
.param integration_ps = 330
.csparam bandwidth = {0.5/(integration_ps*1e-12)}
.csparam low_frequency = 100e3

* Single-ended pad voltages at levels 3 and 2, from bench/pad_network.sp at tt
.param pad_p3_mv = 561.3
.param pad_n3_mv = 183.9
.param pad_p2_mv = 436.4
.param pad_n2_mv = 311.1
.csparam pad_p3 = {pad_p3_mv*1e-3}
.csparam pad_n3 = {pad_n3_mv*1e-3}
.csparam pad_p2 = {pad_p2_mv*1e-3}
.csparam pad_n2 = {pad_n2_mv*1e-3}
.csparam supply = {vdd}

* Name cwire, so that a row can run the deck at the doubled wire load
.param wire_load = {cwire}

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

.include $ROOT/spice/replica.sp

* Solve with Sparse, because KLU breaks .noise
* The 1 Gohm shunts give the nodes behind switched-off devices a DC path, and source
* stepping alone finds each operating point, as in bench/replica.sp.
.options sparse rshunt=1e9 noopiter gminsteps=0

vsupply vdd 0 {vdd}
vground vss 0 0

* Codes, one source a bit through 50 ohm
* The dac buses feed the replica's injection and the main DACs, as on the chip.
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
vdm0 dm0_source 0 {bit(dac_msb_code, 0)*vdd}
vdm1 dm1_source 0 {bit(dac_msb_code, 1)*vdd}
vdm2 dm2_source 0 {bit(dac_msb_code, 2)*vdd}
vdm3 dm3_source 0 {bit(dac_msb_code, 3)*vdd}
vdm4 dm4_source 0 {bit(dac_msb_code, 4)*vdd}
vdm5 dm5_source 0 {bit(dac_msb_code, 5)*vdd}
vdl0 dl0_source 0 {bit(dac_lsb_code, 0)*vdd}
vdl1 dl1_source 0 {bit(dac_lsb_code, 1)*vdd}
vdl2 dl2_source 0 {bit(dac_lsb_code, 2)*vdd}
vdl3 dl3_source 0 {bit(dac_lsb_code, 3)*vdd}
vdl4 dl4_source 0 {bit(dac_lsb_code, 4)*vdd}
vdl5 dl5_source 0 {bit(dac_lsb_code, 5)*vdd}
vtrim0 trim0_source 0 {bit(trim_code, 0)*vdd}
vtrim1 trim1_source 0 {bit(trim_code, 1)*vdd}
vtrim2 trim2_source 0 {bit(trim_code, 2)*vdd}
vtrim3 trim3_source 0 {bit(trim_code, 3)*vdd}
vtrim4 trim4_source 0 {bit(trim_code, 4)*vdd}
vtrim5 trim5_source 0 {bit(trim_code, 5)*vdd}
vscale0 scale0_source 0 {bit(scale_code, 0)*vdd}
vscale1 scale1_source 0 {bit(scale_code, 1)*vdd}
vscale2 scale2_source 0 {bit(scale_code, 2)*vdd}
vscale3 scale3_source 0 {bit(scale_code, 3)*vdd}
vscale4 scale4_source 0 {bit(scale_code, 4)*vdd}
vscale5 scale5_source 0 {bit(scale_code, 5)*vdd}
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
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50
rtrim5 trim5_source trim5 50
rscale0 scale0_source scale0 50
rscale1 scale1_source scale1 50
rscale2 scale2_source scale2 50
rscale3 scale3_source scale3 50
rscale4 scale4_source scale4 50
rscale5 scale5_source scale5 50

* Replica setting, rewritten for each comparison
vmode0 mode0_source 0 0
vmode1 mode1_source 0 0
vstate0 state0_source 0 0
vstate1 state1_source 0 0
vlevel_source level_source_source 0 0
vswap swap_source 0 0
venable enable_source 0 {vdd}
rmode0 mode0_source mode0 50
rmode1 mode1_source mode1 50
rstate0 state0_source state0 50
rstate1 state1_source state1 50
rlevel_source level_source_source level_source 50
rswap swap_source swap 50
renable enable_source enable 50

* Replica, its reference current and the off-chip precision resistor
iref_sink iref 0 50u
xreplica zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ state0 state1 swap mode0 mode1 enable level_source scale0 scale1 scale2 scale3 scale4 scale5
+ iref rext txp txn comparator_p comparator_n vdd vss replica_driver
rprecision rext 0 400
cpad_rext rext 0 {200f*cscale}

* Main DACs for the shared bias on iref, steered off
* The replica's injection mirrors the main DACs' gate bias and draws nothing from iref.
vsteer_off steer_off_source 0 {vdd}
rsteer_off steer_off_source steer_off 50
xbias_msb iref dm0 dm1 dm2 dm3 dm4 dm5 steer_off steer_off txp txn vdd vss injection_dac mult=2
xbias_lsb iref dl0 dl1 dl2 dl3 dl4 dl5 steer_off steer_off txp txn vdd vss injection_dac

* Main driver stand-in on the pads
* Sparse fails gmin and source stepping on the main driver's operating point, so each
* pad is a source at its single-ended level behind the driver's 50 ohm beside half of
* the 100 ohm termination, with the pad capacitance. Only the driver's 50 ohm is
* on-chip, so only it takes rscale. The pads' 25 ohm, and the driver's own noise
* that it leaves out, are small against the arms' resistance.
vpad_p pad_p_source 0 0
vpad_n pad_n_source 0 0
rpad_p pad_p_source txp {1/(1/(50*rscale) + 1/50)}
rpad_n pad_n_source txn {1/(1/(50*rscale) + 1/50)}
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}

* Comparator enabled with its clock held low, so its input gates load the nodes
vclock clock_source 0 0
rclock clock_source clock 50
xcomparator comparator_p comparator_n clock enable trim0 trim1 trim2 trim3 trim4 trim5 decision valid
+ vdd vss strongarm_comparator

* Load the outputs with the logic's synchroniser inputs and 10 fF of route
Nsync_dp decision_b decision vdd vdd pmos_lvt l=20n nfin=2
Nsync_dn decision_b decision 0 0 nmos_lvt l=20n nfin=2
croute_d decision 0 {10f*cscale}
Nsync_vp valid_b valid vdd vdd pmos_lvt l=20n nfin=2
Nsync_vn valid_b valid 0 0 nmos_lvt l=20n nfin=2
croute_v valid 0 {10f*cscale}

* Input of the noise analysis, a current source of zero that changes no node
iprobe 0 comparator_p dc 0 ac 1

.control
set num_threads=1
let high = supply
let failed = 0
let sweep_end = 1.1*bandwidth
compose shunts values 1e9 1e10 1e12

* Settings of each comparison, in the order of the kinds below
* Outside the pad pass the data path sends level 0, so the pads sit at level 3 mirrored.
compose mode1 values 0 0 1 1 1 1 1
compose mode0 values 0 1 0 1 1 1 1
compose state1 values 0 0 0 1 1 1 1
compose state0 values 0 0 0 1 0 1 0
compose from_pads values 0 0 0 0 0 1 1
let pad_p = vector(7)*0 + pad_n3
let pad_n = vector(7)*0 + pad_p3
let pad_p[5] = pad_p3
let pad_n[5] = pad_n3
let pad_p[6] = pad_p2
let pad_n[6] = pad_n2
let setting = 0
let noise_uv = 0
let tau_ns = 0
let frequency_end = 0

let index = 0
foreach kind offset zq_up zq_down level_outer level_inner pad_outer pad_inner
  echo input_noise: $kind

  * Set the replica and the pads
  let setting = high*mode1[index]
  alter vmode1 dc = $&setting
  let setting = high*mode0[index]
  alter vmode0 dc = $&setting
  let setting = high*state1[index]
  alter vstate1 dc = $&setting
  let setting = high*state0[index]
  alter vstate0 dc = $&setting
  let setting = high*from_pads[index]
  alter vlevel_source dc = $&setting
  let setting = pad_p[index]
  alter vpad_p dc = $&setting
  let setting = pad_n[index]
  alter vpad_n dc = $&setting

  * Run the noise analysis at the operating point
  * A decade sweep ends on its last point below the stop frequency, so the sweep runs
  * on past the bandwidth and the integral is interpolated at the bandwidth. Where
  * source stepping fails, the analysis runs again with the next shunt, which moves no
  * figure but gives the floating nodes another DC path (pad_inner at ff failed on
  * 1 Gohm).
  let attempt = 0
  let ran = 0
  while attempt lt 3 and ran eq 0
    let shunt = shunts[attempt]
    option rshunt=$&shunt
    noise v(comparator_p, comparator_n) iprobe dec 50 $&low_frequency $&sweep_end

    * A run that failed leaves the const plot current
    strcmp same $curplot const
    let ran = $same ne 0
    if ran eq 0
      echo "input_noise: $kind found no operating point on the shunt of $&shunt ohm"
    end
    let attempt = attempt + 1
  end
  option rshunt=1e9

  * Read the spectrum, the plot before the integrated noise
  if ran eq 0
    echo "input_noise: the noise analysis of $kind did not run"
    let failed = failed + 1
  else
    setplot previous
    let power = integ(onoise_spectrum^2)
    let last = length(power) - 1
    let frequency_end = frequency[last]
    let below = floor(length(power)*mean(frequency lt bandwidth) + 0.5) - 1
    let next = min(below + 1, last)
    let power_band = power[below]
    if next gt below
      let power_band = power[below] + (power[next] - power[below])*(bandwidth - frequency[below])/(frequency[next] - frequency[below])
    end
    let noise_uv = 1e6*sqrt(power_band)
    let tau_ns = 1e9*onoise_spectrum[0]^2/(4*power_band)
    set value_end = "$&frequency_end"
    set value_noise = "$&noise_uv"
    set value_tau = "$&tau_ns"
    setplot const
    destroy all
    let frequency_end = $value_end
    let noise_uv = $value_noise
    let tau_ns = $value_tau

    * Print the figures of a whole spectrum only
    if frequency_end lt bandwidth
      echo "input_noise: the spectrum of $kind ends at $&frequency_end Hz, short of $&bandwidth Hz"
      let failed = failed + 1
    else
      if noise_uv gt 0 and tau_ns gt 0
        echo input_noise_{$kind}_uv_rms = $&noise_uv
        echo input_tau_{$kind}_ns = $&tau_ns
      else
        echo "input_noise: $kind gave $&noise_uv uV rms and $&tau_ns ns"
        let failed = failed + 1
      end
    end
  end
  let index = index + 1
end

let bandwidth_ghz = bandwidth/1e9
echo input_noise_bandwidth_ghz = $&bandwidth_ghz
if failed gt 0
  echo "input_noise: $&failed of 7 comparisons gave no figures"
end
.endc

.end

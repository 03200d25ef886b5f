* serialiser and 4:1 mux symbol order

.include $ROOT/spice/serialiser.sp

* supplies, one for each group
vclk vdd_clk 0 {vdd}
vser vdd_ser 0 {vdd}
vmux vdd_mux 0 {vdd}
vgnd vss 0 0

* bench clocks, 50 ohm and 15 ps edges, ck4_k rising at k UI, ck2 first at 100 ps
vck4_0 ck4_0_src 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
rck4_0 ck4_0_src ck4_0 50
vck4_1 ck4_1_src 0 pulse(0 {vdd} 155p 15p 15p 110p 250p)
rck4_1 ck4_1_src ck4_1 50
vck4_2 ck4_2_src 0 pulse(0 {vdd} 217.5p 15p 15p 110p 250p)
rck4_2 ck4_2_src ck4_2 50
vck4_3 ck4_3_src 0 pulse(0 {vdd} 280p 15p 15p 110p 250p)
rck4_3 ck4_3_src ck4_3 50
vck2 ck2_src 0 pulse(0 {vdd} 92.5p 15p 15p 235p 500p)
rck2 ck2_src ck2 50

* words from the RTL, changing 0.5 UI after each ck2 rising edge
* data_shift moves every change, to try the earliest and latest the logic may give
.param data_shift=0

* W0 settles, W1 is a marker, W2 to W4 carry the position code (msb bit j of
* k, lsb bit j of 7-k), W5 to W10 are random (seed 7) and W11 only follows W10
* word  msb       lsb       (bit j left to right)
* W0    00000000  00000000
* W1    10000000  01001100
* W2    01010101  10101010
* W3    00110011  11001100
* W4    00001111  11110000
* W5    10100010  00011000
* W6    10000100  00110010
* W7    00100001  11111100
* W8    00111110  01010110
* W9    01111100  11001111
* W10   10110010  01001110
* W11   01110111  11000000
vmsb0 msb0_src 0 pwl(0 0 623.75p 0 638.75p {vdd} 1123.75p {vdd} 1138.75p 0
+ 2623.75p 0 2638.75p {vdd} 3623.75p {vdd} 3638.75p 0 5123.75p 0 5138.75p {vdd}
+ 5623.75p {vdd} 5638.75p 0) td={data_shift}
rmsb0 msb0_src msb0 50
vmsb1 msb1_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 1623.75p {vdd} 1638.75p 0
+ 4623.75p 0 4638.75p {vdd} 5123.75p {vdd} 5138.75p 0 5623.75p 0 5638.75p {vdd}) td={data_shift}
rmsb1 msb1_src msb1 50
vmsb2 msb2_src 0 pwl(0 0 1623.75p 0 1638.75p {vdd} 2123.75p {vdd} 2138.75p 0
+ 2623.75p 0 2638.75p {vdd} 3123.75p {vdd} 3138.75p 0 3623.75p 0 3638.75p {vdd}) td={data_shift}
rmsb2 msb2_src msb2 50
vmsb3 msb3_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 2123.75p {vdd} 2138.75p 0
+ 4123.75p 0 4138.75p {vdd}) td={data_shift}
rmsb3 msb3_src msb3 50
vmsb4 msb4_src 0 pwl(0 0 2123.75p 0 2138.75p {vdd} 2623.75p {vdd} 2638.75p 0
+ 4123.75p 0 4138.75p {vdd} 5123.75p {vdd} 5138.75p 0) td={data_shift}
rmsb4 msb4_src msb4 50
vmsb5 msb5_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 1623.75p {vdd} 1638.75p 0
+ 2123.75p 0 2138.75p {vdd} 2623.75p {vdd} 2638.75p 0 3123.75p 0 3138.75p {vdd}
+ 3623.75p {vdd} 3638.75p 0 4123.75p 0 4138.75p {vdd} 5123.75p {vdd} 5138.75p 0
+ 5623.75p 0 5638.75p {vdd}) td={data_shift}
rmsb5 msb5_src msb5 50
vmsb6 msb6_src 0 pwl(0 0 1623.75p 0 1638.75p {vdd} 3123.75p {vdd} 3138.75p 0
+ 4123.75p 0 4138.75p {vdd} 4623.75p {vdd} 4638.75p 0 5123.75p 0 5138.75p {vdd}) td={data_shift}
rmsb6 msb6_src msb6 50
vmsb7 msb7_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 2623.75p {vdd} 2638.75p 0
+ 3623.75p 0 3638.75p {vdd} 4123.75p {vdd} 4138.75p 0 5623.75p 0 5638.75p {vdd}) td={data_shift}
rmsb7 msb7_src msb7 50
vlsb0 lsb0_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 2623.75p {vdd} 2638.75p 0
+ 3623.75p 0 3638.75p {vdd} 4123.75p {vdd} 4138.75p 0 4623.75p 0 4638.75p {vdd}
+ 5123.75p {vdd} 5138.75p 0 5623.75p 0 5638.75p {vdd}) td={data_shift}
rlsb0 lsb0_src lsb0 50
vlsb1 lsb1_src 0 pwl(0 0 623.75p 0 638.75p {vdd} 1123.75p {vdd} 1138.75p 0
+ 1623.75p 0 1638.75p {vdd} 2623.75p {vdd} 2638.75p 0 3623.75p 0 3638.75p {vdd}) td={data_shift}
rlsb1 lsb1_src lsb1 50
vlsb2 lsb2_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 1623.75p {vdd} 1638.75p 0
+ 2123.75p 0 2138.75p {vdd} 2623.75p {vdd} 2638.75p 0 3123.75p 0 3138.75p {vdd}
+ 4123.75p {vdd} 4138.75p 0) td={data_shift}
rlsb2 lsb2_src lsb2 50
vlsb3 lsb3_src 0 pwl(0 0 2123.75p 0 2138.75p {vdd} 4623.75p {vdd} 4638.75p 0) td={data_shift}
rlsb3 lsb3_src lsb3 50
vlsb4 lsb4_src 0 pwl(0 0 623.75p 0 638.75p {vdd} 2123.75p {vdd} 2138.75p 0
+ 2623.75p 0 2638.75p {vdd} 3123.75p {vdd} 3138.75p 0 3623.75p 0 3638.75p {vdd}
+ 4123.75p {vdd} 4138.75p 0 4623.75p 0 4638.75p {vdd} 5623.75p {vdd} 5638.75p 0) td={data_shift}
rlsb4 lsb4_src lsb4 50
vlsb5 lsb5_src 0 pwl(0 0 623.75p 0 638.75p {vdd} 1123.75p {vdd} 1138.75p 0
+ 1623.75p 0 1638.75p {vdd} 2123.75p {vdd} 2138.75p 0 3623.75p 0 3638.75p {vdd}
+ 5623.75p {vdd} 5638.75p 0) td={data_shift}
rlsb5 lsb5_src lsb5 50
vlsb6 lsb6_src 0 pwl(0 0 1123.75p 0 1138.75p {vdd} 1623.75p {vdd} 1638.75p 0
+ 3123.75p 0 3138.75p {vdd} 3623.75p {vdd} 3638.75p 0 4123.75p 0 4138.75p {vdd}
+ 5623.75p {vdd} 5638.75p 0) td={data_shift}
rlsb6 lsb6_src lsb6 50
vlsb7 lsb7_src 0 pwl(0 0 4623.75p 0 4638.75p {vdd} 5123.75p {vdd} 5138.75p 0) td={data_shift}
rlsb7 lsb7_src lsb7 50

* clock buffers
xbuf0 ck4_0 c0 c0b vdd_clk vss clock_buffer
xbuf1 ck4_1 c1 c1b vdd_clk vss clock_buffer
xbuf2 ck4_2 c2 c2b vdd_clk vss clock_buffer
xbuf3 ck4_3 c3 c3b vdd_clk vss clock_buffer
xbuf_ck2 ck2 ck2_buf ck2b vdd_clk vss clock_buffer

* serialiser
xser msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ ck2_buf ck2b c0 c1 c2 c3 ms0 ms1 ms2 ms3 ls0 ls1 ls2 ls3 vdd_ser vss serialiser

* main and post muxes, the post windows one UI later
xmsb_main ms0 ms1 ms2 ms3 c0 c1 c2 c3 msb_main msb_mainb vdd_mux vss pulse_mux
xmsb_post ms0 ms1 ms2 ms3 c1 c2 c3 c0 msb_post msb_postb vdd_mux vss pulse_mux
xlsb_main ls0 ls1 ls2 ls3 c0 c1 c2 c3 lsb_main lsb_mainb vdd_mux vss pulse_mux
xlsb_post ls0 ls1 ls2 ls3 c1 c2 c3 c0 lsb_post lsb_postb vdd_mux vss pulse_mux

* tap select and predriver gates, about 40 fF on every output
cl_msb_main msb_main 0 {40f*cscale}
cl_msb_mainb msb_mainb 0 {40f*cscale}
cl_msb_post msb_post 0 {40f*cscale}
cl_msb_postb msb_postb 0 {40f*cscale}
cl_lsb_main lsb_main 0 {40f*cscale}
cl_lsb_mainb lsb_mainb 0 {40f*cscale}
cl_lsb_post lsb_post 0 {40f*cscale}
cl_lsb_postb lsb_postb 0 {40f*cscale}

* A 2 ps largest step, against 1 ps at tt, moved the latency by 0.11 ps, the pulse
* width by 0.006 ps, the skews by 0.03 ps, the phase error by 0.005 ps and the power
* figures by at most 0.3%
.tran 1p 6100p 0 2p

.control
run

* refuse a transient that stopped early
let stop_time = time[length(time) - 1]
let transient_complete = stop_time ge 6092e-12
echo "transient_complete = $&transient_complete"
let half = v(vdd_mux)[0] / 2
let supply = v(vdd_mux)[0]

* latency from the ck2 edge of W1 to its first symbol
echo measuring latency, pulse width and skew
meas tran ck2_edge when v(ck2)=$&half rise=2
meas tran out_rise when v(msb_main)=$&half rise=1 td=787.5p
meas tran out_fall when v(msb_main)=$&half fall=1 td=787.5p
meas tran outb_fall when v(msb_mainb)=$&half fall=1 td=787.5p
meas tran outb_rise when v(msb_mainb)=$&half rise=1 td=787.5p
let latency = out_rise - ck2_edge
let latency_ps = latency * 1e12
let pulse_width_ps = (out_fall - out_rise) * 1e12
let skew_rise_ps = (outb_fall - out_rise) * 1e12
let skew_fall_ps = (outb_rise - out_fall) * 1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
echo "latency_ps = $&latency_ps"
echo "pulse_width_ps = $&pulse_width_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"

* spacing of the buffered 4 GHz phases
meas tran phase0 when v(c0)=$&half rise=1 td=850p
meas tran phase1 when v(c1)=$&half rise=1 td=850p
meas tran phase2 when v(c2)=$&half rise=1 td=850p
meas tran phase3 when v(c3)=$&half rise=1 td=850p
meas tran phase4 when v(c0)=$&half rise=2 td=850p
let phase_error_ps = 0
let phase_error_ps = max(phase_error_ps, abs(phase1 - phase0 - 62.5e-12) * 1e12)
let phase_error_ps = max(phase_error_ps, abs(phase2 - phase1 - 62.5e-12) * 1e12)
let phase_error_ps = max(phase_error_ps, abs(phase3 - phase2 - 62.5e-12) * 1e12)
let phase_error_ps = max(phase_error_ps, abs(phase4 - phase3 - 62.5e-12) * 1e12)
echo "phase_error_ps = $&phase_error_ps"

* power over the six random words
echo measuring power
meas tran i_clock avg i(vclk) from=2850p to=5850p
let clock_mw = -i_clock * supply * 1e3
echo "clock_mw = $&clock_mw"
meas tran i_serialiser avg i(vser) from=2850p to=5850p
let serialiser_mw = -i_serialiser * supply * 1e3
echo "serialiser_mw = $&serialiser_mw"
meas tran i_mux avg i(vmux) from=2850p to=5850p
let mux_mw = -i_mux * supply * 1e3
echo "mux_mw = $&mux_mw"

* sample every UI centre, main from 4 UI and post from 5 UI after each ck2 edge
echo checking symbol order
let delay = latency - 4 * 62.5e-12
set delay = "$&delay"
set half = "$&half"
set complete = "$&transient_complete"
* linearize starts a new plot, so carry the scalars across in variables
linearize v(msb_main) v(msb_post) v(lsb_main) v(lsb_post)
let delay = $delay
let half = $half
let transient_complete = $complete
compose expect_msb values 1 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 1 1 0 0 1 1 0 0 0 0 1 1 1 1 1 0 1 0 0 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 1 1 1 1 1 0 0 1 1 1 1 1 0 0 1 0 1 1 0 0 1 0
compose expect_lsb values 0 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 0 0 1 0 1 1 1 1 1 1 0 0 0 1 0 1 0 1 1 0 1 1 0 0 1 1 1 1 0 1 0 0 1 1 1 0
let lag_main = 0
let lag_post = 1
let order_errors = 0
let symbols_compared = 0
foreach stream msb lsb
  foreach tap main post
    let expected = expect_{$stream}
    let lag = lag_{$tap}
    let errors = 0
    let n = 0
    while n lt length(expected)
      let t = 881.25e-12 + (n + lag) * 62.5e-12 + delay
      let bit = v({$stream}_{$tap})[floor(t / 1e-12 + 0.5)] gt half
      let errors = errors + abs(bit - expected[n])
      let n = n + 1
    end
    echo "{$stream}_{$tap}_errors = $&errors"
    let order_errors = order_errors + errors
    let symbols_compared = symbols_compared + n
  end
end
let order_errors = order_errors + (1 - transient_complete) * symbols_compared
echo "symbols_compared = $&symbols_compared"
echo "order_errors = $&order_errors"
.endc

.end

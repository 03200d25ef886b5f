* serialiser and 4:1 mux symbol order

.include $ROOT/spice/serialiser.sp
.include $ROOT/spice/driver.sp
* KLU, because Sparse fails gmin and source stepping on the driver's operating point
.options klu noinit

.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}

* supplies, one for each group
vclk vdd_clk 0 {vdd}
vser vdd_ser 0 {vdd}
vmux vdd_mux 0 {vdd}
vdrv vdd_drv 0 {vdd}
vgnd vss 0 0

* Symbol window and clock budget (flow/constraint.sdc and the datasheet's Clock budget)
* With window = 1, the words alternate between the window's ends: each even word changes
* window_early after a ck2 edge that is ck2_budget early against the ck4 phases, and each
* odd word window_late after a ck2 edge that is ck2_budget late, so a late word is followed
* by an early one, the shortest time a word is held. With window = 0 every word changes
* 31.25 ps after an exact ck2 edge. data_shift and ck2_skew move every word and ck2 edge
* on top, for sweeps by hand.
.param window = 0
.param window_early = 16p
.param window_late = 146p
.param ck2_budget = 6p
.param data_shift = 0
.param ck2_skew = 0
.param ck2_shift_even = {-window*ck2_budget}
.param ck2_shift_odd = {window*ck2_budget}
.param word_shift_even = {data_shift + ck2_skew + ck2_shift_even + window*(window_early - 31.25p)}
.param word_shift_odd = {data_shift + ck2_skew + ck2_shift_odd + window*(window_late - 31.25p)}

* bench clocks, 50 ohm and 15 ps edges, ck4_k rising at k UI, ck2 rising at 100 ps and
* every 500 ps after, each edge moved as above
vck4_0 ck4_0_src 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
rck4_0 ck4_0_src ck4_0 50
vck4_1 ck4_1_src 0 pulse(0 {vdd} 155p 15p 15p 110p 250p)
rck4_1 ck4_1_src ck4_1 50
vck4_2 ck4_2_src 0 pulse(0 {vdd} 217.5p 15p 15p 110p 250p)
rck4_2 ck4_2_src ck4_2 50
vck4_3 ck4_3_src 0 pulse(0 {vdd} 280p 15p 15p 110p 250p)
rck4_3 ck4_3_src ck4_3 50
vck2 ck2_src 0 pwl(0 0 {92.5p + ck2_skew + ck2_shift_even} 0 {107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {342.5p + ck2_skew + ck2_shift_even} {vdd} {357.5p + ck2_skew + ck2_shift_even} 0 {592.5p + ck2_skew + ck2_shift_odd} 0 {607.5p + ck2_skew + ck2_shift_odd} {vdd}
+ {842.5p + ck2_skew + ck2_shift_odd} {vdd} {857.5p + ck2_skew + ck2_shift_odd} 0 {1092.5p + ck2_skew + ck2_shift_even} 0 {1107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {1342.5p + ck2_skew + ck2_shift_even} {vdd} {1357.5p + ck2_skew + ck2_shift_even} 0 {1592.5p + ck2_skew + ck2_shift_odd} 0 {1607.5p + ck2_skew + ck2_shift_odd} {vdd}
+ {1842.5p + ck2_skew + ck2_shift_odd} {vdd} {1857.5p + ck2_skew + ck2_shift_odd} 0 {2092.5p + ck2_skew + ck2_shift_even} 0 {2107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {2342.5p + ck2_skew + ck2_shift_even} {vdd} {2357.5p + ck2_skew + ck2_shift_even} 0 {2592.5p + ck2_skew + ck2_shift_odd} 0 {2607.5p + ck2_skew + ck2_shift_odd} {vdd}
+ {2842.5p + ck2_skew + ck2_shift_odd} {vdd} {2857.5p + ck2_skew + ck2_shift_odd} 0 {3092.5p + ck2_skew + ck2_shift_even} 0 {3107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {3342.5p + ck2_skew + ck2_shift_even} {vdd} {3357.5p + ck2_skew + ck2_shift_even} 0 {3592.5p + ck2_skew + ck2_shift_odd} 0 {3607.5p + ck2_skew + ck2_shift_odd} {vdd}
+ {3842.5p + ck2_skew + ck2_shift_odd} {vdd} {3857.5p + ck2_skew + ck2_shift_odd} 0 {4092.5p + ck2_skew + ck2_shift_even} 0 {4107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {4342.5p + ck2_skew + ck2_shift_even} {vdd} {4357.5p + ck2_skew + ck2_shift_even} 0 {4592.5p + ck2_skew + ck2_shift_odd} 0 {4607.5p + ck2_skew + ck2_shift_odd} {vdd}
+ {4842.5p + ck2_skew + ck2_shift_odd} {vdd} {4857.5p + ck2_skew + ck2_shift_odd} 0 {5092.5p + ck2_skew + ck2_shift_even} 0 {5107.5p + ck2_skew + ck2_shift_even} {vdd}
+ {5342.5p + ck2_skew + ck2_shift_even} {vdd} {5357.5p + ck2_skew + ck2_shift_even} 0)
rck2 ck2_src ck2 50

* words from the RTL, word k changing after the k-th ck2 rising edge (from 0)

* W0 settles, W1 is a marker, W2 to W4 carry the position code (msb bit j of
* k, lsb bit j of 7-k), W5 to W8 are random (seed 7) and W9 only follows W8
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
* W9    01110111  11000000
vmsb0 msb0_src 0 pwl(0 0 {623.75p + word_shift_odd} 0 {638.75p + word_shift_odd} {vdd}
+ {1123.75p + word_shift_even} {vdd} {1138.75p + word_shift_even} 0 {2623.75p + word_shift_odd} 0 {2638.75p + word_shift_odd} {vdd}
+ {3623.75p + word_shift_odd} {vdd} {3638.75p + word_shift_odd} 0)
rmsb0 msb0_src msb0 50
vmsb1 msb1_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {1623.75p + word_shift_odd} {vdd} {1638.75p + word_shift_odd} 0 {4623.75p + word_shift_odd} 0 {4638.75p + word_shift_odd} {vdd})
rmsb1 msb1_src msb1 50
vmsb2 msb2_src 0 pwl(0 0 {1623.75p + word_shift_odd} 0 {1638.75p + word_shift_odd} {vdd}
+ {2123.75p + word_shift_even} {vdd} {2138.75p + word_shift_even} 0 {2623.75p + word_shift_odd} 0 {2638.75p + word_shift_odd} {vdd}
+ {3123.75p + word_shift_even} {vdd} {3138.75p + word_shift_even} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd})
rmsb2 msb2_src msb2 50
vmsb3 msb3_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {2123.75p + word_shift_even} {vdd} {2138.75p + word_shift_even} 0 {4123.75p + word_shift_even} 0 {4138.75p + word_shift_even} {vdd})
rmsb3 msb3_src msb3 50
vmsb4 msb4_src 0 pwl(0 0 {2123.75p + word_shift_even} 0 {2138.75p + word_shift_even} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {4123.75p + word_shift_even} 0 {4138.75p + word_shift_even} {vdd}
+ {4623.75p + word_shift_odd} {vdd} {4638.75p + word_shift_odd} 0)
rmsb4 msb4_src msb4 50
vmsb5 msb5_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {1623.75p + word_shift_odd} {vdd} {1638.75p + word_shift_odd} 0 {2123.75p + word_shift_even} 0 {2138.75p + word_shift_even} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {3123.75p + word_shift_even} 0 {3138.75p + word_shift_even} {vdd}
+ {3623.75p + word_shift_odd} {vdd} {3638.75p + word_shift_odd} 0 {4123.75p + word_shift_even} 0 {4138.75p + word_shift_even} {vdd})
rmsb5 msb5_src msb5 50
vmsb6 msb6_src 0 pwl(0 0 {1623.75p + word_shift_odd} 0 {1638.75p + word_shift_odd} {vdd}
+ {3123.75p + word_shift_even} {vdd} {3138.75p + word_shift_even} 0 {4123.75p + word_shift_even} 0 {4138.75p + word_shift_even} {vdd})
rmsb6 msb6_src msb6 50
vmsb7 msb7_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd}
+ {4123.75p + word_shift_even} {vdd} {4138.75p + word_shift_even} 0 {4623.75p + word_shift_odd} 0 {4638.75p + word_shift_odd} {vdd})
rmsb7 msb7_src msb7 50
vlsb0 lsb0_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd}
+ {4123.75p + word_shift_even} {vdd} {4138.75p + word_shift_even} 0 {4623.75p + word_shift_odd} 0 {4638.75p + word_shift_odd} {vdd})
rlsb0 lsb0_src lsb0 50
vlsb1 lsb1_src 0 pwl(0 0 {623.75p + word_shift_odd} 0 {638.75p + word_shift_odd} {vdd}
+ {1123.75p + word_shift_even} {vdd} {1138.75p + word_shift_even} 0 {1623.75p + word_shift_odd} 0 {1638.75p + word_shift_odd} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd})
rlsb1 lsb1_src lsb1 50
vlsb2 lsb2_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {1623.75p + word_shift_odd} {vdd} {1638.75p + word_shift_odd} 0 {2123.75p + word_shift_even} 0 {2138.75p + word_shift_even} {vdd}
+ {2623.75p + word_shift_odd} {vdd} {2638.75p + word_shift_odd} 0 {3123.75p + word_shift_even} 0 {3138.75p + word_shift_even} {vdd}
+ {4123.75p + word_shift_even} {vdd} {4138.75p + word_shift_even} 0)
rlsb2 lsb2_src lsb2 50
vlsb3 lsb3_src 0 pwl(0 0 {2123.75p + word_shift_even} 0 {2138.75p + word_shift_even} {vdd}
+ {4623.75p + word_shift_odd} {vdd} {4638.75p + word_shift_odd} 0)
rlsb3 lsb3_src lsb3 50
vlsb4 lsb4_src 0 pwl(0 0 {623.75p + word_shift_odd} 0 {638.75p + word_shift_odd} {vdd}
+ {2123.75p + word_shift_even} {vdd} {2138.75p + word_shift_even} 0 {2623.75p + word_shift_odd} 0 {2638.75p + word_shift_odd} {vdd}
+ {3123.75p + word_shift_even} {vdd} {3138.75p + word_shift_even} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd}
+ {4123.75p + word_shift_even} {vdd} {4138.75p + word_shift_even} 0)
rlsb4 lsb4_src lsb4 50
vlsb5 lsb5_src 0 pwl(0 0 {623.75p + word_shift_odd} 0 {638.75p + word_shift_odd} {vdd}
+ {1123.75p + word_shift_even} {vdd} {1138.75p + word_shift_even} 0 {1623.75p + word_shift_odd} 0 {1638.75p + word_shift_odd} {vdd}
+ {2123.75p + word_shift_even} {vdd} {2138.75p + word_shift_even} 0 {3623.75p + word_shift_odd} 0 {3638.75p + word_shift_odd} {vdd}
+ {4623.75p + word_shift_odd} {vdd} {4638.75p + word_shift_odd} 0)
rlsb5 lsb5_src lsb5 50
vlsb6 lsb6_src 0 pwl(0 0 {1123.75p + word_shift_even} 0 {1138.75p + word_shift_even} {vdd}
+ {1623.75p + word_shift_odd} {vdd} {1638.75p + word_shift_odd} 0 {3123.75p + word_shift_even} 0 {3138.75p + word_shift_even} {vdd}
+ {3623.75p + word_shift_odd} {vdd} {3638.75p + word_shift_odd} 0 {4123.75p + word_shift_even} 0 {4138.75p + word_shift_even} {vdd}
+ {4623.75p + word_shift_odd} {vdd} {4638.75p + word_shift_odd} 0)
rlsb6 lsb6_src lsb6 50
vlsb7 lsb7_src 0 pwl(0 0)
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

* post-2 clock buffers and their dummy load, as in spice/transmitter.sp
xbuf_post2_0 ck4_0 c0_post2 c0_post2b vdd_clk vss clock_buffer
xbuf_post2_1 ck4_1 c1_post2 c1_post2b vdd_clk vss clock_buffer
xbuf_post2_2 ck4_2 c2_post2 c2_post2b vdd_clk vss clock_buffer
xbuf_post2_3 ck4_3 c3_post2 c3_post2b vdd_clk vss clock_buffer
xbuf_post2_load0 vss vss vss vss c0_post2 c1_post2 c2_post2 c3_post2 load0 load0b vdd_clk vss pulse_mux
xbuf_post2_load1 vss vss vss vss c1_post2 c2_post2 c3_post2 c0_post2 load1 load1b vdd_clk vss pulse_mux
xbuf_post2_load2 vss vss vss vss c0_post2 c1_post2 c2_post2 c3_post2 load2 load2b vdd_clk vss pulse_mux

* main and post muxes, the post windows one UI later
xmsb_main ms0 ms1 ms2 ms3 c0 c1 c2 c3 msb_main msb_mainb vdd_mux vss pulse_mux
xmsb_post ms0 ms1 ms2 ms3 c1 c2 c3 c0 msb_post msb_postb vdd_mux vss pulse_mux
xlsb_main ls0 ls1 ls2 ls3 c0 c1 c2 c3 lsb_main lsb_mainb vdd_mux vss pulse_mux
xlsb_post ls0 ls1 ls2 ls3 c1 c2 c3 c0 lsb_post lsb_postb vdd_mux vss pulse_mux

* post-2 muxes, two UI later, on the streams themselves
xmsb_post2 ms0 ms1 ms2 ms3 c2_post2 c3_post2 c0_post2 c1_post2 msb_post2 msb_post2b vdd_mux vss pulse_mux
xlsb_post2 ls0 ls1 ls2 ls3 c2_post2 c3_post2 c0_post2 c1_post2 lsb_post2 lsb_post2b vdd_mux vss pulse_mux

* Routes from the muxes to the driver
* Each mux output runs past the slices that it feeds on one side of the driver, one wire
* load for each of the seven slice groups and the steering select.
cr_msb_main msb_main 0 {8*cwire*cscale}
cr_msb_mainb msb_mainb 0 {8*cwire*cscale}
cr_msb_post msb_post 0 {8*cwire*cscale}
cr_msb_postb msb_postb 0 {8*cwire*cscale}
cr_lsb_main lsb_main 0 {8*cwire*cscale}
cr_lsb_mainb lsb_mainb 0 {8*cwire*cscale}
cr_lsb_post lsb_post 0 {8*cwire*cscale}
cr_lsb_postb lsb_postb 0 {8*cwire*cscale}
cr_msb_post2 msb_post2 0 {8*cwire*cscale}
cr_msb_post2b msb_post2b 0 {8*cwire*cscale}
cr_lsb_post2 lsb_post2 0 {8*cwire*cscale}
cr_lsb_post2b lsb_post2b 0 {8*cwire*cscale}

* dummy load on the post-2 outputs, as in spice/transmitter.sp
xpost2_load_p vdd_mux vss msb_post2b vss lsb_post2b post2_load_p_msb post2_load_p_lsb vdd_mux vss tap_select mult=6
xpost2_load_n vdd_mux vss msb_post2 vss lsb_post2 post2_load_n_msb post2_load_n_lsb vdd_mux vss tap_select mult=6

* The next stage: the driver of spice/driver.sp
* Codes at the logic's reset values, with the injection on. The post tap takes slices 0 to 3
* as at reset, and of the eight quarter segments two take post-1 and two post-2, so that
* every mux output drives the selects, predrivers and legs that it drives in the lane. The
* tap setting is static, so the driver groups the slices and segments that share it
* (static_post and the quarter counts), which keeps this deck near the cost of the
* serialiser alone.
.param zq_up = 13
.param zq_down = 13
.param dac_msb = 40
.param dac_lsb = 43
.param post_slices = 4
vtap0 tap0_src 0 {(post_slices > 0)*vdd}
rtap0 tap0_src tap0 50
vtap1 tap1_src 0 {(post_slices > 1)*vdd}
rtap1 tap1_src tap1 50
vtap2 tap2_src 0 {(post_slices > 2)*vdd}
rtap2 tap2_src tap2 50
vtap3 tap3_src 0 {(post_slices > 3)*vdd}
rtap3 tap3_src tap3 50
vtap4 tap4_src 0 {(post_slices > 4)*vdd}
rtap4 tap4_src tap4 50
vtap5 tap5_src 0 {(post_slices > 5)*vdd}
rtap5 tap5_src tap5 50

* segment k takes post-1 below post1_quarters and post-2 from 8 - post2_quarters
.param post1_quarters = 2
.param post2_quarters = 2
vpost1_quarter0 post1_quarter0_src 0 {(post1_quarters > 0)*vdd}
rpost1_quarter0 post1_quarter0_src post1_quarter0 50
vpost1_quarter1 post1_quarter1_src 0 {(post1_quarters > 1)*vdd}
rpost1_quarter1 post1_quarter1_src post1_quarter1 50
vpost1_quarter2 post1_quarter2_src 0 {(post1_quarters > 2)*vdd}
rpost1_quarter2 post1_quarter2_src post1_quarter2 50
vpost1_quarter3 post1_quarter3_src 0 {(post1_quarters > 3)*vdd}
rpost1_quarter3 post1_quarter3_src post1_quarter3 50
vpost1_quarter4 post1_quarter4_src 0 {(post1_quarters > 4)*vdd}
rpost1_quarter4 post1_quarter4_src post1_quarter4 50
vpost1_quarter5 post1_quarter5_src 0 {(post1_quarters > 5)*vdd}
rpost1_quarter5 post1_quarter5_src post1_quarter5 50
vpost1_quarter6 post1_quarter6_src 0 {(post1_quarters > 6)*vdd}
rpost1_quarter6 post1_quarter6_src post1_quarter6 50
vpost1_quarter7 post1_quarter7_src 0 {(post1_quarters > 7)*vdd}
rpost1_quarter7 post1_quarter7_src post1_quarter7 50
vpost2_quarter0 post2_quarter0_src 0 {(post2_quarters > 7)*vdd}
rpost2_quarter0 post2_quarter0_src post2_quarter0 50
vpost2_quarter1 post2_quarter1_src 0 {(post2_quarters > 6)*vdd}
rpost2_quarter1 post2_quarter1_src post2_quarter1 50
vpost2_quarter2 post2_quarter2_src 0 {(post2_quarters > 5)*vdd}
rpost2_quarter2 post2_quarter2_src post2_quarter2 50
vpost2_quarter3 post2_quarter3_src 0 {(post2_quarters > 4)*vdd}
rpost2_quarter3 post2_quarter3_src post2_quarter3 50
vpost2_quarter4 post2_quarter4_src 0 {(post2_quarters > 3)*vdd}
rpost2_quarter4 post2_quarter4_src post2_quarter4 50
vpost2_quarter5 post2_quarter5_src 0 {(post2_quarters > 2)*vdd}
rpost2_quarter5 post2_quarter5_src post2_quarter5 50
vpost2_quarter6 post2_quarter6_src 0 {(post2_quarters > 1)*vdd}
rpost2_quarter6 post2_quarter6_src post2_quarter6 50
vpost2_quarter7 post2_quarter7_src 0 {(post2_quarters > 0)*vdd}
rpost2_quarter7 post2_quarter7_src post2_quarter7 50
vzu0 zu0_src 0 {bit(zq_up, 0)*vdd}
rzu0 zu0_src zu0 50
vzu1 zu1_src 0 {bit(zq_up, 1)*vdd}
rzu1 zu1_src zu1 50
vzu2 zu2_src 0 {bit(zq_up, 2)*vdd}
rzu2 zu2_src zu2 50
vzu3 zu3_src 0 {bit(zq_up, 3)*vdd}
rzu3 zu3_src zu3 50
vzu4 zu4_src 0 {bit(zq_up, 4)*vdd}
rzu4 zu4_src zu4 50
vzd0 zd0_src 0 {bit(zq_down, 0)*vdd}
rzd0 zd0_src zd0 50
vzd1 zd1_src 0 {bit(zq_down, 1)*vdd}
rzd1 zd1_src zd1 50
vzd2 zd2_src 0 {bit(zq_down, 2)*vdd}
rzd2 zd2_src zd2 50
vzd3 zd3_src 0 {bit(zq_down, 3)*vdd}
rzd3 zd3_src zd3 50
vzd4 zd4_src 0 {bit(zq_down, 4)*vdd}
rzd4 zd4_src zd4 50
vdm0 dm0_src 0 {bit(dac_msb, 0)*vdd}
rdm0 dm0_src dm0 50
vdm1 dm1_src 0 {bit(dac_msb, 1)*vdd}
rdm1 dm1_src dm1 50
vdm2 dm2_src 0 {bit(dac_msb, 2)*vdd}
rdm2 dm2_src dm2 50
vdm3 dm3_src 0 {bit(dac_msb, 3)*vdd}
rdm3 dm3_src dm3 50
vdm4 dm4_src 0 {bit(dac_msb, 4)*vdd}
rdm4 dm4_src dm4 50
vdm5 dm5_src 0 {bit(dac_msb, 5)*vdd}
rdm5 dm5_src dm5 50
vdl0 dl0_src 0 {bit(dac_lsb, 0)*vdd}
rdl0 dl0_src dl0 50
vdl1 dl1_src 0 {bit(dac_lsb, 1)*vdd}
rdl1 dl1_src dl1 50
vdl2 dl2_src 0 {bit(dac_lsb, 2)*vdd}
rdl2 dl2_src dl2 50
vdl3 dl3_src 0 {bit(dac_lsb, 3)*vdd}
rdl3 dl3_src dl3 50
vdl4 dl4_src 0 {bit(dac_lsb, 4)*vdd}
rdl4 dl4_src dl4 50
vdl5 dl5_src 0 {bit(dac_lsb, 5)*vdd}
rdl5 dl5_src dl5 50
iref_sink iref 0 50u
xdriver msb_main msb_mainb msb_post msb_postb msb_post2 msb_post2b
+ lsb_main lsb_mainb lsb_post lsb_postb lsb_post2 lsb_post2b
+ tap0 tap1 tap2 tap3 tap4 tap5
+ post1_quarter0 post1_quarter1 post1_quarter2 post1_quarter3 post1_quarter4 post1_quarter5 post1_quarter6 post1_quarter7
+ post2_quarter0 post2_quarter1 post2_quarter2 post2_quarter3 post2_quarter4 post2_quarter5 post2_quarter6 post2_quarter7
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4 dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd_drv vss driver static_post={post_slices}
+ static_post1_quarters={post1_quarters} static_post2_quarters={post2_quarters}

* Start the DACs' code inverters and switch gates at their code levels, and allow 200
* iterations a gmin or source step instead of 50
* With the gates of bits 3 to 5 behind their resistors, source stepping failed at ff with
* singular pivots on those gates, and with the nodesets alone it failed at ss under the
* serialiser fault. A nodeset only seeds the first iterations and is released before the
* solution, every node here is static at the level it is set to, and the iteration limit
* changes no tolerance.
.options itl2=200
.nodeset v(xdriver.xdac_msb.d0_b)={vdd*(1 - bit(dac_msb, 0))} v(xdriver.xdac_msb.d1_b)={vdd*(1 - bit(dac_msb, 1))}
+ v(xdriver.xdac_msb.d2_b)={vdd*(1 - bit(dac_msb, 2))} v(xdriver.xdac_msb.d3_b)={vdd*(1 - bit(dac_msb, 3))}
+ v(xdriver.xdac_msb.d4_b)={vdd*(1 - bit(dac_msb, 4))} v(xdriver.xdac_msb.d5_b)={vdd*(1 - bit(dac_msb, 5))}
+ v(xdriver.xdac_msb.gate3)={vdd*(1 - bit(dac_msb, 3))} v(xdriver.xdac_msb.gate4)={vdd*(1 - bit(dac_msb, 4))}
+ v(xdriver.xdac_msb.gate5)={vdd*(1 - bit(dac_msb, 5))}
.nodeset v(xdriver.xdac_lsb.d0_b)={vdd*(1 - bit(dac_lsb, 0))} v(xdriver.xdac_lsb.d1_b)={vdd*(1 - bit(dac_lsb, 1))}
+ v(xdriver.xdac_lsb.d2_b)={vdd*(1 - bit(dac_lsb, 2))} v(xdriver.xdac_lsb.d3_b)={vdd*(1 - bit(dac_lsb, 3))}
+ v(xdriver.xdac_lsb.d4_b)={vdd*(1 - bit(dac_lsb, 4))} v(xdriver.xdac_lsb.d5_b)={vdd*(1 - bit(dac_lsb, 5))}
+ v(xdriver.xdac_lsb.gate3)={vdd*(1 - bit(dac_lsb, 3))} v(xdriver.xdac_lsb.gate4)={vdd*(1 - bit(dac_lsb, 4))}
+ v(xdriver.xdac_lsb.gate5)={vdd*(1 - bit(dac_lsb, 5))}

* pads and floating termination, so the legs' gates see the pads move
cpad_p txp 0 {200f*cscale}
cpad_n txn 0 {200f*cscale}
rterm txp txn 100

* A 2 ps largest step, against 1 ps at tt, moved the latency by 0.11 ps, the pulse
* width by 0.006 ps, the skews by 0.03 ps, the phase error by 0.005 ps and the power
* figures by at most 0.3% (on the deck with 40 fF on each mux output)
.tran 1p 5100p 0 2p

.control
run

* refuse a transient that stopped early
* It reads 0 until the time vector proves otherwise, so a transient that left no
* vector counts every symbol as wrong.
let transient_complete = 0
let stop_time = time[length(time) - 1]
let transient_complete = stop_time ge 5092e-12
echo "transient_complete = $&transient_complete"
let half = v(vdd_mux)[0] / 2
let supply = v(vdd_mux)[0]

* nodes for bench/serialiser_post.py: clocks at the flops and the post-2 muxes, every flop's
* master and slave, every latch b, the streams, the mux outputs and the leg gates of every
* slice group and quarter group
set wr_singlescale
set wr_vecnames
wrdata serialiser_nodes.txt v(vdd_mux) v(ck2) v(c0) v(c1) v(c2) v(c3) v(xser.ck2d)
+ v(xser.xck2d.m1) v(xser.xck2d.s1)
+ v(xser.xmsb0.m1) v(xser.xmsb0.s1) v(xser.xlsb0.m1) v(xser.xlsb0.s1)
+ v(xser.xmsb1.m1) v(xser.xmsb1.s1) v(xser.xmsb1.lb) v(xser.xlsb1.m1) v(xser.xlsb1.s1) v(xser.xlsb1.lb)
+ v(xser.xmsb2.m1) v(xser.xmsb2.s1) v(xser.xmsb2.lb) v(xser.xlsb2.m1) v(xser.xlsb2.s1) v(xser.xlsb2.lb)
+ v(xser.xmsb3.m1) v(xser.xmsb3.s1) v(xser.xmsb3.lb) v(xser.xlsb3.m1) v(xser.xlsb3.s1) v(xser.xlsb3.lb)
+ v(c0_post2) v(c1_post2) v(c2_post2) v(c3_post2) v(ms0) v(ms1) v(ms2) v(ms3) v(ls0) v(ls1) v(ls2) v(ls3)
+ v(msb_main) v(msb_mainb) v(msb_post) v(msb_postb) v(lsb_main) v(lsb_mainb) v(lsb_post) v(lsb_postb)
+ v(msb_post2) v(msb_post2b) v(lsb_post2) v(lsb_post2b)
+ v(xdriver.xslice_first_p.gate_msb) v(xdriver.xslice_first_p.gate_lsb) v(xdriver.xslice_rest_p.gate_msb) v(xdriver.xslice_rest_p.gate_lsb) v(xdriver.xmain_p.gate_msb) v(xdriver.xmain_p.gate_lsb)
+ v(xdriver.xslice_first_n.gate_msb) v(xdriver.xslice_first_n.gate_lsb) v(xdriver.xslice_rest_n.gate_msb) v(xdriver.xslice_rest_n.gate_lsb) v(xdriver.xmain_n.gate_msb) v(xdriver.xmain_n.gate_lsb)
+ v(xdriver.xquarter_post1_p.gate_msb) v(xdriver.xquarter_post1_p.gate_lsb) v(xdriver.xquarter_post2_p.gate_msb) v(xdriver.xquarter_post2_p.gate_lsb) v(xdriver.xquarter_main_p.gate_msb) v(xdriver.xquarter_main_p.gate_lsb)
+ v(xdriver.xquarter_post1_n.gate_msb) v(xdriver.xquarter_post1_n.gate_lsb) v(xdriver.xquarter_post2_n.gate_msb) v(xdriver.xquarter_post2_n.gate_lsb) v(xdriver.xquarter_main_n.gate_msb) v(xdriver.xquarter_main_n.gate_lsb)

* latency from the ck2 edge of W1 to its first symbol
echo measuring latency
meas tran ck2_edge when v(ck2)=$&half rise=2
meas tran out_rise when v(msb_main)=$&half rise=1 td=787.5p
let latency = out_rise - ck2_edge
let latency_ps = latency * 1e12
echo "latency_ps = $&latency_ps"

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

* power over the four random words
echo measuring power
meas tran i_clock avg i(vclk) from=2850p to=4850p
let clock_mw = -i_clock * supply * 1e3
echo "clock_mw = $&clock_mw"
meas tran i_serialiser avg i(vser) from=2850p to=4850p
let serialiser_mw = -i_serialiser * supply * 1e3
echo "serialiser_mw = $&serialiser_mw"
meas tran i_mux avg i(vmux) from=2850p to=4850p
let mux_mw = -i_mux * supply * 1e3
echo "mux_mw = $&mux_mw"

* sample every UI centre, main from 4 UI, post from 5 UI and post-2 from 6 UI after each
* ck2 edge
* The samples count from W1's first symbol, which the ck4 phases time, so a skewed ck2 does
* not move them.
echo checking symbol order
let delay = out_rise - 850e-12
set delay = "$&delay"
set half = "$&half"
set complete = "$&transient_complete"
* linearize starts a new plot, so carry the scalars across in variables
linearize v(msb_main) v(msb_post) v(msb_post2) v(lsb_main) v(lsb_post) v(lsb_post2)
let delay = $delay
let half = $half
let transient_complete = $complete
compose expect_msb values 1 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 1 1 0 0 1 1 0 0 0 0 1 1 1 1 1 0 1 0 0 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 1 1 1 1 1 0
compose expect_lsb values 0 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 0 0 1 0 1 1 1 1 1 1 0 0 0 1 0 1 0 1 1 0
let lag_main = 0
let lag_post = 1
let lag_post2 = 2
let order_errors = 0
let post2_order_errors = 0
let post2_compared = 0
let symbols_compared = 0
foreach stream msb lsb
  foreach tap main post post2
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
    let post2_order_errors = post2_order_errors + (lag eq lag_post2) * errors
    let post2_compared = post2_compared + (lag eq lag_post2) * n
  end
end
let order_errors = order_errors + (1 - transient_complete) * symbols_compared
let post2_order_errors = post2_order_errors + (1 - transient_complete) * post2_compared
echo "symbols_compared = $&symbols_compared"
echo "order_errors = $&order_errors"
echo "post2_order_errors = $&post2_order_errors"
.endc

.end

* novrlm transmitter

.subckt transmitter
+ ck4_0 ck4_1 ck4_2 ck4_3 ck2
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ iref
+ tap_post0 tap_post1 tap_post2 tap_post3 tap_post4 tap_post5
+ post1_quarter0 post1_quarter1 post1_quarter2 post1_quarter3 post1_quarter4 post1_quarter5 post1_quarter6 post1_quarter7
+ post2_quarter0 post2_quarter1 post2_quarter2 post2_quarter3 post2_quarter4 post2_quarter5 post2_quarter6 post2_quarter7
+ zq_up0 zq_up1 zq_up2 zq_up3 zq_up4
+ zq_down0 zq_down1 zq_down2 zq_down3 zq_down4
+ dac_msb0 dac_msb1 dac_msb2 dac_msb3 dac_msb4 dac_msb5
+ dac_lsb0 dac_lsb1 dac_lsb2 dac_lsb3 dac_lsb4 dac_lsb5
+ replica_state0 replica_state1 replica_swap replica_mode0 replica_mode1 comparator_clock enable
+ level_source ladder_scale0 ladder_scale1 ladder_scale2 ladder_scale3 ladder_scale4 ladder_scale5
+ comparator_trim0 comparator_trim1 comparator_trim2 comparator_trim3 comparator_trim4 comparator_trim5
+ decision valid rext txp txn vdd vss static_post=-1 static_post1_quarters=0 static_post2_quarters=0

* Clock buffers
xck4_0 ck4_0 c0 c0b vdd vss clock_buffer
xck4_1 ck4_1 c1 c1b vdd vss clock_buffer
xck4_2 ck4_2 c2 c2b vdd vss clock_buffer
xck4_3 ck4_3 c3 c3b vdd vss clock_buffer
xck2 ck2 k2 k2b vdd vss clock_buffer

* Serialiser
xserialiser msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ k2 k2b c0 c1 c2 c3 ms0 ms1 ms2 ms3 ls0 ls1 ls2 ls3 vdd vss serialiser

* Quarter-rate muxes, the post copies one phase later
xmux_msb_main ms0 ms1 ms2 ms3 c0 c1 c2 c3 mm mmb vdd vss pulse_mux
xmux_msb_post ms0 ms1 ms2 ms3 c1 c2 c3 c0 mp mpb vdd vss pulse_mux
xmux_lsb_main ls0 ls1 ls2 ls3 c0 c1 c2 c3 lm lmb vdd vss pulse_mux
xmux_lsb_post ls0 ls1 ls2 ls3 c1 c2 c3 c0 lp lpb vdd vss pulse_mux

* Post-2 clock buffers
* The post-2 muxes have clock buffers of their own, because on the shared ones they delay
* every phase by 2 to 3 ps and narrow the main pulses below 56.5 ps at ss. Three dummy muxes
* with their data tied low stand in for the main buffers' other two muxes and the
* serialiser's flops, so both sets of phases switch alike.
xck4_post2_0 ck4_0 c0_post2 c0_post2b vdd vss clock_buffer
xck4_post2_1 ck4_1 c1_post2 c1_post2b vdd vss clock_buffer
xck4_post2_2 ck4_2 c2_post2 c2_post2b vdd vss clock_buffer
xck4_post2_3 ck4_3 c3_post2 c3_post2b vdd vss clock_buffer
xck4_post2_load0 vss vss vss vss c0_post2 c1_post2 c2_post2 c3_post2 load0 load0b vdd vss pulse_mux
xck4_post2_load1 vss vss vss vss c1_post2 c2_post2 c3_post2 c0_post2 load1 load1b vdd vss pulse_mux
xck4_post2_load2 vss vss vss vss c0_post2 c1_post2 c2_post2 c3_post2 load2 load2b vdd vss pulse_mux

* Post-2 muxes, two phases later, on the streams themselves
* They need no retiming, because each stream changes a clock-to-output after the edge that
* closes its post-2 window.
xmux_msb_post2 ms0 ms1 ms2 ms3 c2_post2 c3_post2 c0_post2 c1_post2 mq mqb vdd vss pulse_mux
xmux_lsb_post2 ls0 ls1 ls2 ls3 c2_post2 c3_post2 c0_post2 c1_post2 lq lqb vdd vss pulse_mux

* Post-2 output load
* Post-1 outputs run to the six coarse slices as well as the eight quarter segments, and
* post-2 outputs to the segments alone. A dummy of six coarse selects' post inputs on each
* post-2 output gives both taps the same load and so the same timing against main. Its
* post branch is on, as in a coarse slice that takes post-1, because with it off the
* branch's nodes float between edges and the order deck took about 17 CPU s longer a run.
xmux_post2_load_p vdd vss mqb vss lqb post2_load_p_msb post2_load_p_lsb vdd vss tap_select mult=6
xmux_post2_load_n vdd vss mq vss lq post2_load_n_msb post2_load_n_lsb vdd vss tap_select mult=6

* Output stage with injection
* static_post and the quarter counts as in spice/driver.sp, for a bench whose tap setting is static
xdriver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ tap_post0 tap_post1 tap_post2 tap_post3 tap_post4 tap_post5
+ post1_quarter0 post1_quarter1 post1_quarter2 post1_quarter3 post1_quarter4 post1_quarter5 post1_quarter6 post1_quarter7
+ post2_quarter0 post2_quarter1 post2_quarter2 post2_quarter3 post2_quarter4 post2_quarter5 post2_quarter6 post2_quarter7
+ zq_up0 zq_up1 zq_up2 zq_up3 zq_up4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4
+ dac_msb0 dac_msb1 dac_msb2 dac_msb3 dac_msb4 dac_msb5 dac_lsb0 dac_lsb1 dac_lsb2 dac_lsb3 dac_lsb4 dac_lsb5
+ iref txp txn vdd vss driver static_post={static_post}
+ static_post1_quarters={static_post1_quarters} static_post2_quarters={static_post2_quarters}

* Replica, reference ladder and comparator
xreplica zq_up0 zq_up1 zq_up2 zq_up3 zq_up4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4
+ dac_msb0 dac_msb1 dac_msb2 dac_msb3 dac_msb4 dac_msb5 dac_lsb0 dac_lsb1 dac_lsb2 dac_lsb3 dac_lsb4 dac_lsb5
+ replica_state0 replica_state1 replica_swap replica_mode0 replica_mode1 enable
+ level_source ladder_scale0 ladder_scale1 ladder_scale2 ladder_scale3 ladder_scale4 ladder_scale5
+ iref rext txp txn comparator_p comparator_n vdd vss replica_driver
xcomparator comparator_p comparator_n comparator_clock enable
+ comparator_trim0 comparator_trim1 comparator_trim2 comparator_trim3 comparator_trim4 comparator_trim5
+ decision valid vdd vss strongarm_comparator
.ends transmitter

* SST driver with injection

* One slice: three unit legs, two on the MSB and one on the LSB
* The two MSB legs and their predrivers are one instance each with mult=2, which
* simulates the same as two copies.
* A bench may group slices that share one tap setting into one instance with mult.
.subckt driver_slice tap main_msb post_msb main_lsb post_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss mult=1
xselect tap main_msb post_msb main_lsb post_lsb select_msb select_lsb vdd vss tap_select mult={mult}
xpre_msb select_msb gate_msb vdd vss predriver mult={2*mult}
xpre_lsb select_lsb gate_lsb vdd vss predriver mult={mult}
xleg_msb gate_msb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg mult={2*mult}
xleg_lsb gate_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg mult={mult}
.ends driver_slice

* Main-only slices, which never take the post tap
* A group of slices is one instance with mult, which simulates the same as that many
* copies. The group keeps a tap select held on main data, because without it these legs
* switch one gate ahead of slices 0 to 5 and the post tap lands off its UI.
.subckt driver_main data_msb data_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss mult=1
xselect vss data_msb vss data_lsb vss select_msb select_lsb vdd vss tap_select mult={mult}
xpre_msb select_msb gate_msb vdd vss predriver mult={2*mult}
xpre_lsb select_lsb gate_lsb vdd vss predriver mult={mult}
xleg_msb gate_msb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg mult={2*mult}
xleg_lsb gate_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg mult={mult}
.ends driver_main

* Quarter segment: slices 14 and 15 cut in four, each on main, post-1 or post-2
* The select's branches and the predrivers are the coarse slices' own, and each quarter leg
* carries a dummy gate load on its rails, so the quarter gates keep the coarse gates' edges
* at every corner and wire load. The dummy is a little under three quarters of a unit leg
* to make up for the select's third branch. A group of segments on one pair of select lines
* is one instance with mult.
.subckt driver_quarter post1 post2 main_msb post1_msb post2_msb main_lsb post1_lsb post2_lsb
+ zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss mult=1
xselect post1 post2 main_msb post1_msb post2_msb main_lsb post1_lsb post2_lsb select_msb select_lsb vdd vss segment_select mult={mult}
xpre_msb select_msb gate_msb vdd vss predriver mult={2*mult}
xpre_lsb select_lsb gate_lsb vdd vss predriver mult={mult}
xleg_msb gate_msb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg_quarter mult={2*mult}
xleg_lsb gate_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss sst_leg_quarter mult={mult}
.ends driver_quarter

* Tap-selectable slices 0 to 5 are six instances on their own tap inputs, and the eight
* quarter segments of each pad eight instances on their own select lines. A bench whose
* tap inputs are static, with slices 0 to static_post - 1 on and the rest off, or all tied
* to one node, may set static_post (0 to 6): the slices on tap0 are then one instance
* with mult=static_post and those on tap5 another, which simulates the same as six
* slices and saves about 400 devices of the lane's 1,800.
* With static_post set, the quarter segments are grouped too: static_post1_quarters of
* them on segment 0's select lines, static_post2_quarters on segment 7's, and the rest on
* main with their select lines tied to vss. The two counts must not add up to more than 8.
.subckt driver mm mmb mp mpb mq mqb lm lmb lp lpb lq lqb
+ tap0 tap1 tap2 tap3 tap4 tap5
+ post1_quarter0 post1_quarter1 post1_quarter2 post1_quarter3
+ post1_quarter4 post1_quarter5 post1_quarter6 post1_quarter7
+ post2_quarter0 post2_quarter1 post2_quarter2 post2_quarter3
+ post2_quarter4 post2_quarter5 post2_quarter6 post2_quarter7
+ zu0 zu1 zu2 zu3 zu4 zd0 zd1 zd2 zd3 zd4
+ dm0 dm1 dm2 dm3 dm4 dm5 dl0 dl1 dl2 dl3 dl4 dl5
+ iref txp txn vdd vss static_post=-1 static_post1_quarters=0 static_post2_quarters=0

* Active-low pull-up trim enables
xcode zu0 zu1 zu2 zu3 zu4 zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 vdd vss code_buffer

* Injection steering from main data only
* The tap select and predriver invert twice, so the mm copy gives gp and the mmb copy gn.
* The MSB switches load a gate like 17 unit legs and the LSB switches like 9.
xsteer_p vss mm vss lm vss steer_msb_p steer_lsb_p vdd vss tap_select mult=4
xsteer_n vss mmb vss lmb vss steer_msb_n steer_lsb_n vdd vss tap_select mult=4
xsteer_gp_msb steer_msb_p gp_msb vdd vss predriver mult=17
xsteer_gn_msb steer_msb_n gn_msb vdd vss predriver mult=17
xsteer_gp_lsb steer_lsb_p gp_lsb vdd vss predriver mult=9
xsteer_gn_lsb steer_lsb_n gn_lsb vdd vss predriver mult=9

* I_MSB and I_LSB from one iref, I_MSB twice the unit
* The iref net is the shared, decoupled gate bias of every bit, and the replica's
* injection copies take their bias from it.
xdac_msb iref dm0 dm1 dm2 dm3 dm4 dm5 gp_msb gn_msb txp txn vdd vss injection_dac mult=2
xdac_lsb iref dl0 dl1 dl2 dl3 dl4 dl5 gp_lsb gn_lsb txp txn vdd vss injection_dac

* Slices 0 to 5, the post copy inverted, and slices 6 to 13
.if (static_post < 0)
xslice_p0 tap0 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_p1 tap1 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_p2 tap2 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_p3 tap3 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_p4 tap4 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_p5 tap5 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice
xslice_n0 tap0 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
xslice_n1 tap1 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
xslice_n2 tap2 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
xslice_n3 tap3 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
xslice_n4 tap4 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
xslice_n5 tap5 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice
.else
.if (static_post > 0)
xslice_first_p tap0 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice mult={static_post}
xslice_first_n tap0 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice mult={static_post}
.endif
.if (static_post < 6)
xslice_rest_p tap5 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_slice mult={6 - static_post}
xslice_rest_n tap5 mmb mp lmb lp zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_slice mult={6 - static_post}
.endif
.endif
xmain_p mm lm zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_main mult=8
xmain_n mmb lmb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_main mult=8

* Quarter segments, both post copies inverted
.if (static_post < 0)
xquarter_p0 post1_quarter0 post2_quarter0 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p1 post1_quarter1 post2_quarter1 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p2 post1_quarter2 post2_quarter2 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p3 post1_quarter3 post2_quarter3 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p4 post1_quarter4 post2_quarter4 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p5 post1_quarter5 post2_quarter5 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p6 post1_quarter6 post2_quarter6 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_p7 post1_quarter7 post2_quarter7 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter
xquarter_n0 post1_quarter0 post2_quarter0 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n1 post1_quarter1 post2_quarter1 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n2 post1_quarter2 post2_quarter2 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n3 post1_quarter3 post2_quarter3 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n4 post1_quarter4 post2_quarter4 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n5 post1_quarter5 post2_quarter5 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n6 post1_quarter6 post2_quarter6 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
xquarter_n7 post1_quarter7 post2_quarter7 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter
.else
.if (static_post1_quarters > 0)
xquarter_post1_p post1_quarter0 post2_quarter0 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter mult={static_post1_quarters}
xquarter_post1_n post1_quarter0 post2_quarter0 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter mult={static_post1_quarters}
.endif
.if (static_post2_quarters > 0)
xquarter_post2_p post1_quarter7 post2_quarter7 mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter mult={static_post2_quarters}
xquarter_post2_n post1_quarter7 post2_quarter7 mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter mult={static_post2_quarters}
.endif
.if (static_post1_quarters + static_post2_quarters < 8)
xquarter_main_p vss vss mm mpb mqb lm lpb lqb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txp vdd vss driver_quarter mult={8 - static_post1_quarters - static_post2_quarters}
xquarter_main_n vss vss mmb mp mq lmb lp lq zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 txn vdd vss driver_quarter mult={8 - static_post1_quarters - static_post2_quarters}
.endif
.endif

.ends driver

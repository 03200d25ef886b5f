v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=replica_p}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=replica_p}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=replica_n}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=replica_n}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=outer_high}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=outer_high}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=outer_low}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=outer_low}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=inner_high}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=inner_high}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=inner_low}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=inner_low}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=middle}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=middle}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=rext}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=rext}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=down_node}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=down_node}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=select_null}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=select_null}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=select_null_n}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=select_null_n}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=select_up}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=select_up}
C {devices/ipin.sym} -500 480 0 0 {name=p13 lab=select_up_n}
C {devices/lab_pin.sym} -500 480 0 1 {name=l13 lab=select_up_n}
C {devices/ipin.sym} -500 520 0 0 {name=p14 lab=select_down}
C {devices/lab_pin.sym} -500 520 0 1 {name=l14 lab=select_down}
C {devices/ipin.sym} -500 560 0 0 {name=p15 lab=select_down_n}
C {devices/lab_pin.sym} -500 560 0 1 {name=l15 lab=select_down_n}
C {devices/ipin.sym} -500 600 0 0 {name=p16 lab=select_outer}
C {devices/lab_pin.sym} -500 600 0 1 {name=l16 lab=select_outer}
C {devices/ipin.sym} -500 640 0 0 {name=p17 lab=select_outer_n}
C {devices/lab_pin.sym} -500 640 0 1 {name=l17 lab=select_outer_n}
C {devices/ipin.sym} -500 680 0 0 {name=p18 lab=select_inner}
C {devices/lab_pin.sym} -500 680 0 1 {name=l18 lab=select_inner}
C {devices/ipin.sym} -500 720 0 0 {name=p19 lab=select_inner_n}
C {devices/lab_pin.sym} -500 720 0 1 {name=l19 lab=select_inner_n}
C {devices/ipin.sym} -500 760 0 0 {name=p20 lab=select_middle}
C {devices/lab_pin.sym} -500 760 0 1 {name=l20 lab=select_middle}
C {devices/ipin.sym} -500 800 0 0 {name=p21 lab=select_middle_n}
C {devices/lab_pin.sym} -500 800 0 1 {name=l21 lab=select_middle_n}
C {devices/ipin.sym} -500 840 0 0 {name=p22 lab=swap}
C {devices/lab_pin.sym} -500 840 0 1 {name=l22 lab=swap}
C {devices/ipin.sym} -500 880 0 0 {name=p23 lab=swap_n}
C {devices/lab_pin.sym} -500 880 0 1 {name=l23 lab=swap_n}
C {devices/ipin.sym} -500 920 0 0 {name=p24 lab=enable_n}
C {devices/lab_pin.sym} -500 920 0 1 {name=l24 lab=enable_n}
C {devices/ipin.sym} -500 1120 0 0 {name=p29 lab=txp}
C {devices/lab_pin.sym} -500 1120 0 1 {name=l149 lab=txp}
C {devices/ipin.sym} -500 1160 0 0 {name=p30 lab=txn}
C {devices/lab_pin.sym} -500 1160 0 1 {name=l150 lab=txn}
C {devices/ipin.sym} -500 1200 0 0 {name=p31 lab=select_pad_outer}
C {devices/lab_pin.sym} -500 1200 0 1 {name=l151 lab=select_pad_outer}
C {devices/ipin.sym} -500 1240 0 0 {name=p32 lab=select_pad_outer_n}
C {devices/lab_pin.sym} -500 1240 0 1 {name=l152 lab=select_pad_outer_n}
C {devices/ipin.sym} -500 1280 0 0 {name=p33 lab=select_pad_inner}
C {devices/lab_pin.sym} -500 1280 0 1 {name=l153 lab=select_pad_inner}
C {devices/ipin.sym} -500 1320 0 0 {name=p34 lab=select_pad_inner_n}
C {devices/lab_pin.sym} -500 1320 0 1 {name=l154 lab=select_pad_inner_n}
C {devices/opin.sym} -500 960 0 0 {name=p25 lab=comparator_p}
C {devices/lab_pin.sym} -500 960 0 1 {name=l25 lab=comparator_p}
C {devices/opin.sym} -500 1000 0 0 {name=p26 lab=comparator_n}
C {devices/lab_pin.sym} -500 1000 0 1 {name=l26 lab=comparator_n}
C {devices/iopin.sym} -500 1040 0 0 {name=p27 lab=vdd}
C {devices/lab_pin.sym} -500 1040 0 1 {name=l27 lab=vdd}
C {devices/iopin.sym} -500 1080 0 0 {name=p28 lab=vss}
C {devices/lab_pin.sym} -500 1080 0 1 {name=l28 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l29 lab=replica_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l30 lab=average_outer_p}
T {matched pair, 75k: low enough to settle the filter in a decision's wait, high enough to move the replica's levels under 2 mV} 60 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 320 0 0 0 {name=R2 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l31 lab=outer_low}
C {devices/lab_pin.sym} 320 30 0 0 {name=l32 lab=average_outer_p}
T {matched pair} 380 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 640 0 0 0 {name=R3 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l33 lab=replica_n}
C {devices/lab_pin.sym} 640 30 0 0 {name=l34 lab=average_outer_n}
T {matched pair} 700 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 960 0 0 0 {name=R4 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l35 lab=outer_high}
C {devices/lab_pin.sym} 960 30 0 0 {name=l36 lab=average_outer_n}
T {matched pair} 1020 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 0 0 0 {name=R5 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l37 lab=replica_p}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l38 lab=average_inner_p}
T {matched pair} 1340 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=R6 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l39 lab=inner_low}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l40 lab=average_inner_p}
T {matched pair} 1660 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 0 260 0 0 {name=R7 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l41 lab=replica_n}
C {devices/lab_pin.sym} 0 290 0 0 {name=l42 lab=average_inner_n}
T {matched pair} 60 190 0 0 0.2 0.2 {}
C {devices/res.sym} 320 260 0 0 {name=R8 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l43 lab=inner_high}
C {devices/lab_pin.sym} 320 290 0 0 {name=l44 lab=average_inner_n}
T {matched pair} 380 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 260 0 0 {name=M1 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 290 0 1 {name=l45 lab=plus}
C {devices/lab_pin.sym} 620 260 0 0 {name=l46 lab=select_null}
C {devices/lab_pin.sym} 660 230 0 1 {name=l47 lab=middle}
C {devices/lab_pin.sym} 660 260 0 1 {name=l48 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 700 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 260 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 290 0 1 {name=l49 lab=middle}
C {devices/lab_pin.sym} 940 260 0 0 {name=l50 lab=select_null_n}
C {devices/lab_pin.sym} 980 230 0 1 {name=l51 lab=plus}
C {devices/lab_pin.sym} 980 260 0 1 {name=l52 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1020 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 260 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l53 lab=plus}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l54 lab=select_up}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l55 lab=rext}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l56 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1340 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 260 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l57 lab=rext}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l58 lab=select_up_n}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 lab=plus}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l60 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1660 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 520 0 0 {name=M5 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l61 lab=plus}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=select_down}
C {devices/lab_pin.sym} 20 490 0 1 {name=l63 lab=down_node}
C {devices/lab_pin.sym} 20 520 0 1 {name=l64 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 60 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 520 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 550 0 1 {name=l65 lab=down_node}
C {devices/lab_pin.sym} 300 520 0 0 {name=l66 lab=select_down_n}
C {devices/lab_pin.sym} 340 490 0 1 {name=l67 lab=plus}
C {devices/lab_pin.sym} 340 520 0 1 {name=l68 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 380 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 520 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 550 0 1 {name=l69 lab=plus}
C {devices/lab_pin.sym} 620 520 0 0 {name=l70 lab=select_outer}
C {devices/lab_pin.sym} 660 490 0 1 {name=l71 lab=average_outer_p}
C {devices/lab_pin.sym} 660 520 0 1 {name=l72 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 700 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 520 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l73 lab=average_outer_p}
C {devices/lab_pin.sym} 940 520 0 0 {name=l74 lab=select_outer_n}
C {devices/lab_pin.sym} 980 490 0 1 {name=l75 lab=plus}
C {devices/lab_pin.sym} 980 520 0 1 {name=l76 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1020 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 520 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l77 lab=plus}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l78 lab=select_inner}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l79 lab=average_inner_p}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l80 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1340 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 520 0 0 {name=M10 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l81 lab=average_inner_p}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l82 lab=select_inner_n}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l83 lab=plus}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l84 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1660 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l85 lab=minus}
C {devices/lab_pin.sym} -20 780 0 0 {name=l86 lab=select_middle}
C {devices/lab_pin.sym} 20 750 0 1 {name=l87 lab=middle}
C {devices/lab_pin.sym} 20 780 0 1 {name=l88 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 60 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 780 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 810 0 1 {name=l89 lab=middle}
C {devices/lab_pin.sym} 300 780 0 0 {name=l90 lab=select_middle_n}
C {devices/lab_pin.sym} 340 750 0 1 {name=l91 lab=minus}
C {devices/lab_pin.sym} 340 780 0 1 {name=l92 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 380 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 780 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 810 0 1 {name=l93 lab=minus}
C {devices/lab_pin.sym} 620 780 0 0 {name=l94 lab=select_outer}
C {devices/lab_pin.sym} 660 750 0 1 {name=l95 lab=average_outer_n}
C {devices/lab_pin.sym} 660 780 0 1 {name=l96 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 700 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 780 0 0 {name=M14 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 810 0 1 {name=l97 lab=average_outer_n}
C {devices/lab_pin.sym} 940 780 0 0 {name=l98 lab=select_outer_n}
C {devices/lab_pin.sym} 980 750 0 1 {name=l99 lab=minus}
C {devices/lab_pin.sym} 980 780 0 1 {name=l100 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1020 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 780 0 0 {name=M15 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l101 lab=minus}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l102 lab=select_inner}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l103 lab=average_inner_n}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l104 lab=vss}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1340 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 780 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l105 lab=average_inner_n}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l106 lab=select_inner_n}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l107 lab=minus}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l108 lab=vdd}
T {4-fin rvt, small beside the arms, and its off-state leakage into the 37.5k nodes shifts the balance} 1660 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1040 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l110 lab=enable_n}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l111 lab=plus}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l112 lab=vss}
T {holds the input low while disabled, rvt for leakage} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l114 lab=enable_n}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l115 lab=minus}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l116 lab=vss}
T {holds the input low while disabled, rvt for leakage} 380 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1040 0 0 {name=M19 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l117 lab=comparator_p}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l118 lab=swap_n}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l119 lab=plus}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l120 lab=vss}
T {straight, 8 fins, small beside the arms} 700 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1040 0 0 {name=M20 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l121 lab=plus}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l122 lab=swap}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l123 lab=comparator_p}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l124 lab=vdd}
T {straight} 1020 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 1040 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l125 lab=comparator_n}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l126 lab=swap_n}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l127 lab=minus}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l128 lab=vss}
T {straight} 1340 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 1040 0 0 {name=M22 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l129 lab=minus}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l130 lab=swap}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l131 lab=comparator_n}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l132 lab=vdd}
T {straight} 1660 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1300 0 0 {name=M23 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l133 lab=comparator_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l134 lab=swap}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l135 lab=plus}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l136 lab=vss}
T {swapped} 60 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 1300 0 0 {name=M24 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l137 lab=plus}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l138 lab=swap_n}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l139 lab=comparator_n}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l140 lab=vdd}
T {swapped} 380 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1300 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l141 lab=comparator_p}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l142 lab=swap}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l143 lab=minus}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l144 lab=vss}
T {swapped} 700 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1300 0 0 {name=M26 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l145 lab=minus}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l146 lab=swap_n}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l147 lab=comparator_p}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l148 lab=vdd}
T {swapped} 1020 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 1300 0 0 {name=R9 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l155 lab=txp}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l156 lab=pad_outer_p}
T {pad arm, always on the pad, matched pair} 1340 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1300 0 0 {name=R10 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l157 lab=outer_low}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l158 lab=pad_outer_p}
T {pad arm, always on the pad, matched pair} 1660 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 0 1560 0 0 {name=R11 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l159 lab=txn}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l160 lab=pad_outer_n}
T {pad arm, always on the pad, matched pair} 60 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 320 1560 0 0 {name=R12 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l161 lab=outer_high}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l162 lab=pad_outer_n}
T {pad arm, always on the pad, matched pair} 380 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 640 1560 0 0 {name=R13 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l163 lab=txp}
C {devices/lab_pin.sym} 640 1590 0 0 {name=l164 lab=pad_inner_p}
T {pad arm, always on the pad, matched pair} 700 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 960 1560 0 0 {name=R14 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l165 lab=inner_low}
C {devices/lab_pin.sym} 960 1590 0 0 {name=l166 lab=pad_inner_p}
T {pad arm, always on the pad, matched pair} 1020 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 1560 0 0 {name=R15 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l167 lab=txn}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l168 lab=pad_inner_n}
T {pad arm, always on the pad, matched pair} 1340 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1560 0 0 {name=R16 value="\{75k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l169 lab=inner_high}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l170 lab=pad_inner_n}
T {pad arm, always on the pad, matched pair} 1660 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1820 0 0 {name=M27 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l171 lab=plus}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l172 lab=select_pad_outer}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l173 lab=pad_outer_p}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l174 lab=vss}
T {rvt, at the averaging node so it carries no DC current} 60 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 1820 0 0 {name=M28 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l175 lab=plus}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l176 lab=select_pad_outer_n}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l177 lab=pad_outer_p}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l178 lab=vdd}
T {rvt, at the averaging node so it carries no DC current} 380 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1820 0 0 {name=M29 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l179 lab=plus}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l180 lab=select_pad_inner}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l181 lab=pad_inner_p}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l182 lab=vss}
T {rvt, at the averaging node so it carries no DC current} 700 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1820 0 0 {name=M30 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l183 lab=plus}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l184 lab=select_pad_inner_n}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l185 lab=pad_inner_p}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l186 lab=vdd}
T {rvt, at the averaging node so it carries no DC current} 1020 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 1820 0 0 {name=M31 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l187 lab=minus}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l188 lab=select_pad_outer}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l189 lab=pad_outer_n}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l190 lab=vss}
T {rvt, at the averaging node so it carries no DC current} 1340 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 1820 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l191 lab=minus}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l192 lab=select_pad_outer_n}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l193 lab=pad_outer_n}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l194 lab=vdd}
T {rvt, at the averaging node so it carries no DC current} 1660 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2080 0 0 {name=M33 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l195 lab=minus}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l196 lab=select_pad_inner}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l197 lab=pad_inner_n}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l198 lab=vss}
T {rvt, at the averaging node so it carries no DC current} 60 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2080 0 0 {name=M34 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l199 lab=minus}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l200 lab=select_pad_inner_n}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l201 lab=pad_inner_n}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l202 lab=vdd}
T {rvt, at the averaging node so it carries no DC current} 380 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2340 0 0 {name=M35 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l203 lab=minus}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l205 lab=rext}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l206 lab=vss}
T {held off, 4-fin rvt as M3, so minus takes the kick on the capacitance and leakage of plus} 60 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2340 0 0 {name=M36 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l207 lab=rext}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l209 lab=minus}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l210 lab=vdd}
T {held off, 4-fin rvt as M4} 380 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 2340 0 0 {name=M37 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l211 lab=minus}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l213 lab=down_node}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l214 lab=vss}
T {held off, 4-fin rvt as M5} 700 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 2340 0 0 {name=M38 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l215 lab=down_node}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l217 lab=minus}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l218 lab=vdd}
T {held off, 4-fin rvt as M6} 1020 2270 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1000 0 0 {name=CFP m=1 value="\{150f*cscale\}"}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l219 lab=comparator_p}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l220 lab=vss}
T {150 fF at the comparator, after the selects and the swap so their noise is filtered too: 0.23 mV of kT/C, about 9 ns with the arms at ss} 2090 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=CFN m=1 value="\{150f*cscale\}"}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l221 lab=comparator_n}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l222 lab=vss}
T {matches CFP} 2090 1190 0 0 0.2 0.2 {}

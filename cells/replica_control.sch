v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=enable}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=enable}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=replica_mode0}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=replica_mode0}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=replica_mode1}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=replica_mode1}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=replica_state0}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=replica_state0}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=replica_state1}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=replica_state1}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=replica_swap}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=replica_swap}
C {devices/opin.sym} -500 240 0 0 {name=p7 lab=gate_rext}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=gate_rext}
C {devices/opin.sym} -500 280 0 0 {name=p8 lab=gate_copy}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=gate_copy}
C {devices/opin.sym} -500 320 0 0 {name=p9 lab=gate_p_msb}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=gate_p_msb}
C {devices/opin.sym} -500 360 0 0 {name=p10 lab=gate_n_msb}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=gate_n_msb}
C {devices/opin.sym} -500 400 0 0 {name=p11 lab=gate_p_lsb}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=gate_p_lsb}
C {devices/opin.sym} -500 440 0 0 {name=p12 lab=gate_n_lsb}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=gate_n_lsb}
C {devices/opin.sym} -500 480 0 0 {name=p13 lab=select_null}
C {devices/lab_pin.sym} -500 480 0 1 {name=l13 lab=select_null}
C {devices/opin.sym} -500 520 0 0 {name=p14 lab=select_null_n}
C {devices/lab_pin.sym} -500 520 0 1 {name=l14 lab=select_null_n}
C {devices/opin.sym} -500 560 0 0 {name=p15 lab=select_up}
C {devices/lab_pin.sym} -500 560 0 1 {name=l15 lab=select_up}
C {devices/opin.sym} -500 600 0 0 {name=p16 lab=select_up_n}
C {devices/lab_pin.sym} -500 600 0 1 {name=l16 lab=select_up_n}
C {devices/opin.sym} -500 640 0 0 {name=p17 lab=select_down}
C {devices/lab_pin.sym} -500 640 0 1 {name=l17 lab=select_down}
C {devices/opin.sym} -500 680 0 0 {name=p18 lab=select_down_n}
C {devices/lab_pin.sym} -500 680 0 1 {name=l18 lab=select_down_n}
C {devices/opin.sym} -500 720 0 0 {name=p19 lab=select_outer}
C {devices/lab_pin.sym} -500 720 0 1 {name=l19 lab=select_outer}
C {devices/opin.sym} -500 760 0 0 {name=p20 lab=select_outer_n}
C {devices/lab_pin.sym} -500 760 0 1 {name=l20 lab=select_outer_n}
C {devices/opin.sym} -500 800 0 0 {name=p21 lab=select_inner}
C {devices/lab_pin.sym} -500 800 0 1 {name=l21 lab=select_inner}
C {devices/opin.sym} -500 840 0 0 {name=p22 lab=select_inner_n}
C {devices/lab_pin.sym} -500 840 0 1 {name=l22 lab=select_inner_n}
C {devices/opin.sym} -500 880 0 0 {name=p23 lab=select_middle}
C {devices/lab_pin.sym} -500 880 0 1 {name=l23 lab=select_middle}
C {devices/opin.sym} -500 920 0 0 {name=p24 lab=select_middle_n}
C {devices/lab_pin.sym} -500 920 0 1 {name=l24 lab=select_middle_n}
C {devices/opin.sym} -500 960 0 0 {name=p25 lab=swap}
C {devices/lab_pin.sym} -500 960 0 1 {name=l25 lab=swap}
C {devices/opin.sym} -500 1000 0 0 {name=p26 lab=swap_n}
C {devices/lab_pin.sym} -500 1000 0 1 {name=l26 lab=swap_n}
C {devices/opin.sym} -500 1040 0 0 {name=p27 lab=enable_n}
C {devices/lab_pin.sym} -500 1040 0 1 {name=l27 lab=enable_n}
C {devices/opin.sym} -500 1080 0 0 {name=p28 lab=levels}
C {devices/lab_pin.sym} -500 1080 0 1 {name=l28 lab=levels}
C {devices/iopin.sym} -500 1120 0 0 {name=p29 lab=vdd}
C {devices/lab_pin.sym} -500 1120 0 1 {name=l29 lab=vdd}
C {devices/iopin.sym} -500 1160 0 0 {name=p30 lab=vss}
C {devices/lab_pin.sym} -500 1160 0 1 {name=l30 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l31 lab=enable_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l32 lab=enable}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l34 lab=vdd}
T {static inverter} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l36 lab=enable}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l37 lab=enable_n}
C {devices/lab_pin.sym} 340 0 0 1 {name=l38 lab=vss}
T {static inverter} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l39 lab=mode0_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 lab=replica_mode0}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l42 lab=vdd}
T {static inverter} 700 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 0 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l44 lab=replica_mode0}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l45 lab=mode0_n}
C {devices/lab_pin.sym} 980 0 0 1 {name=l46 lab=vss}
T {static inverter} 1020 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 0 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l47 lab=mode1_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l48 lab=replica_mode1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l50 lab=vdd}
T {static inverter} 1340 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 0 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l52 lab=replica_mode1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l53 lab=mode1_n}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l54 lab=vss}
T {static inverter} 1660 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 260 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l55 lab=msb_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l56 lab=replica_state1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l58 lab=vdd}
T {static inverter} 60 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 260 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 290 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 300 260 0 0 {name=l60 lab=replica_state1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l61 lab=msb_n}
C {devices/lab_pin.sym} 340 260 0 1 {name=l62 lab=vss}
T {static inverter} 380 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 260 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 290 0 1 {name=l63 lab=lsb_n}
C {devices/lab_pin.sym} 620 260 0 0 {name=l64 lab=replica_state0}
C {devices/lab_pin.sym} 660 230 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 1 {name=l66 lab=vdd}
T {static inverter} 700 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 260 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 290 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l68 lab=replica_state0}
C {devices/lab_pin.sym} 980 230 0 1 {name=l69 lab=lsb_n}
C {devices/lab_pin.sym} 980 260 0 1 {name=l70 lab=vss}
T {static inverter} 1020 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 260 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l71 lab=swap_n}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l72 lab=replica_swap}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l74 lab=vdd}
T {drives two swap gates} 1340 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 260 0 0 {name=M12 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l76 lab=replica_swap}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l77 lab=swap_n}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l78 lab=vss}
T {drives two swap gates} 1660 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l79 lab=swap}
C {devices/lab_pin.sym} -20 520 0 0 {name=l80 lab=swap_n}
C {devices/lab_pin.sym} 20 490 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l82 lab=vdd}
T {drives two swap gates} 60 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 520 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 550 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 300 520 0 0 {name=l84 lab=swap_n}
C {devices/lab_pin.sym} 340 490 0 1 {name=l85 lab=swap}
C {devices/lab_pin.sym} 340 520 0 1 {name=l86 lab=vss}
T {drives two swap gates} 380 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 520 0 0 {name=M15 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 660 550 0 1 {name=l87 lab=select_null_n}
C {devices/lab_pin.sym} 620 520 0 0 {name=l88 lab=enable}
C {devices/lab_pin.sym} 660 490 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 660 520 0 1 {name=l90 lab=vdd}
T {mode 00 decode} 700 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 520 0 0 {name=M16 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l91 lab=select_null_n}
C {devices/lab_pin.sym} 940 520 0 0 {name=l92 lab=mode0_n}
C {devices/lab_pin.sym} 980 490 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 980 520 0 1 {name=l94 lab=vdd}
T {mode 00 decode} 1020 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 520 0 0 {name=M17 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l95 lab=select_null_n}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l96 lab=mode1_n}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l98 lab=vdd}
T {mode 00 decode} 1340 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 520 0 0 {name=M18 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l99 lab=select_null_n_stack0}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l100 lab=enable}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l101 lab=select_null_n}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l102 lab=vss}
T {mode 00 decode} 1660 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=M19 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l103 lab=select_null_n_stack1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l104 lab=mode0_n}
C {devices/lab_pin.sym} 20 750 0 1 {name=l105 lab=select_null_n_stack0}
C {devices/lab_pin.sym} 20 780 0 1 {name=l106 lab=vss}
T {mode 00 decode} 60 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 780 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 810 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 300 780 0 0 {name=l108 lab=mode1_n}
C {devices/lab_pin.sym} 340 750 0 1 {name=l109 lab=select_null_n_stack1}
C {devices/lab_pin.sym} 340 780 0 1 {name=l110 lab=vss}
T {mode 00 decode} 380 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 780 0 0 {name=M21 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 810 0 1 {name=l111 lab=gate_rext}
C {devices/lab_pin.sym} 620 780 0 0 {name=l112 lab=enable}
C {devices/lab_pin.sym} 660 750 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 1 {name=l114 lab=vdd}
T {mode 01, low turns the rext pull-up on} 700 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 780 0 0 {name=M22 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 810 0 1 {name=l115 lab=gate_rext}
C {devices/lab_pin.sym} 940 780 0 0 {name=l116 lab=replica_mode0}
C {devices/lab_pin.sym} 980 750 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 980 780 0 1 {name=l118 lab=vdd}
T {mode 01, low turns the rext pull-up on} 1020 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 780 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l119 lab=gate_rext}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l120 lab=mode1_n}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l122 lab=vdd}
T {mode 01, low turns the rext pull-up on} 1340 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 780 0 0 {name=M24 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l123 lab=gate_rext_stack0}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l124 lab=enable}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l125 lab=gate_rext}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l126 lab=vss}
T {mode 01, low turns the rext pull-up on} 1660 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1040 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l127 lab=gate_rext_stack1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l128 lab=replica_mode0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l129 lab=gate_rext_stack0}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l130 lab=vss}
T {mode 01, low turns the rext pull-up on} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l132 lab=mode1_n}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l133 lab=gate_rext_stack1}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l134 lab=vss}
T {mode 01, low turns the rext pull-up on} 380 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1040 0 0 {name=M27 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l135 lab=gate_copy}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l136 lab=enable}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l138 lab=vdd}
T {mode 10, low turns the pull-up copy on} 700 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1040 0 0 {name=M28 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l139 lab=gate_copy}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l140 lab=mode0_n}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l142 lab=vdd}
T {mode 10, low turns the pull-up copy on} 1020 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1040 0 0 {name=M29 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l143 lab=gate_copy}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l144 lab=replica_mode1}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l146 lab=vdd}
T {mode 10, low turns the pull-up copy on} 1340 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1040 0 0 {name=M30 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l147 lab=gate_copy_stack0}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l148 lab=enable}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l149 lab=gate_copy}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l150 lab=vss}
T {mode 10, low turns the pull-up copy on} 1660 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1300 0 0 {name=M31 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l151 lab=gate_copy_stack1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l152 lab=mode0_n}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l153 lab=gate_copy_stack0}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l154 lab=vss}
T {mode 10, low turns the pull-up copy on} 60 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1300 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l156 lab=replica_mode1}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l157 lab=gate_copy_stack1}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l158 lab=vss}
T {mode 10, low turns the pull-up copy on} 380 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1300 0 0 {name=M33 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l159 lab=levels_n}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l160 lab=enable}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l162 lab=vdd}
T {mode 11 decode} 700 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1300 0 0 {name=M34 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l163 lab=levels_n}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l164 lab=replica_mode0}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l166 lab=vdd}
T {mode 11 decode} 1020 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1300 0 0 {name=M35 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l167 lab=levels_n}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l168 lab=replica_mode1}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l170 lab=vdd}
T {mode 11 decode} 1340 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1300 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l171 lab=levels_n_stack0}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l172 lab=enable}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l173 lab=levels_n}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l174 lab=vss}
T {mode 11 decode} 1660 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1560 0 0 {name=M37 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l175 lab=levels_n_stack1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l176 lab=replica_mode0}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l177 lab=levels_n_stack0}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l178 lab=vss}
T {mode 11 decode} 60 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1560 0 0 {name=M38 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l180 lab=replica_mode1}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l181 lab=levels_n_stack1}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l182 lab=vss}
T {mode 11 decode} 380 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1560 0 0 {name=M39 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l183 lab=select_null}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l184 lab=select_null_n}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l186 lab=vdd}
T {select inverter} 700 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1560 0 0 {name=M40 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l188 lab=select_null_n}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l189 lab=select_null}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l190 lab=vss}
T {select inverter} 1020 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1560 0 0 {name=M41 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l191 lab=select_up}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l192 lab=gate_rext}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l194 lab=vdd}
T {select inverter} 1340 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1560 0 0 {name=M42 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l196 lab=gate_rext}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l197 lab=select_up}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l198 lab=vss}
T {select inverter} 1660 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1820 0 0 {name=M43 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l199 lab=select_up_n}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l200 lab=select_up}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l202 lab=vdd}
T {select inverter} 60 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1820 0 0 {name=M44 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l204 lab=select_up}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l205 lab=select_up_n}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l206 lab=vss}
T {select inverter} 380 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1820 0 0 {name=M45 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l207 lab=select_down}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l208 lab=gate_copy}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l210 lab=vdd}
T {select inverter} 700 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1820 0 0 {name=M46 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l212 lab=gate_copy}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l213 lab=select_down}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l214 lab=vss}
T {select inverter} 1020 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1820 0 0 {name=M47 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l215 lab=select_down_n}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l216 lab=select_down}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l218 lab=vdd}
T {select inverter} 1340 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1820 0 0 {name=M48 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l220 lab=select_down}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l221 lab=select_down_n}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l222 lab=vss}
T {select inverter} 1660 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2080 0 0 {name=M49 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l223 lab=levels}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l224 lab=levels_n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l226 lab=vdd}
T {drives eight gates and the injection enables} 60 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 2080 0 0 {name=M50 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l228 lab=levels_n}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l229 lab=levels}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l230 lab=vss}
T {drives eight gates and the injection enables} 380 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 2080 0 0 {name=M51 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l231 lab=gate_p_msb}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l232 lab=levels}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l234 lab=vdd}
T {four legs and the MSB steering, about 290 gate fins} 700 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 2080 0 0 {name=M52 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l235 lab=gate_p_msb}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l236 lab=replica_state1}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l238 lab=vdd}
T {four legs and the MSB steering, about 290 gate fins} 1020 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 2080 0 0 {name=M53 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1300 2110 0 1 {name=l239 lab=gate_p_msb_stack0}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l240 lab=levels}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l241 lab=gate_p_msb}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l242 lab=vss}
T {four legs and the MSB steering, about 290 gate fins} 1340 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 2080 0 0 {name=M54 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l244 lab=replica_state1}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l245 lab=gate_p_msb_stack0}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l246 lab=vss}
T {four legs and the MSB steering, about 290 gate fins} 1660 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2340 0 0 {name=M55 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l247 lab=gate_n_msb}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l248 lab=levels}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l250 lab=vdd}
T {four legs and the MSB steering, about 290 gate fins} 60 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2340 0 0 {name=M56 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l251 lab=gate_n_msb}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l252 lab=msb_n}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l254 lab=vdd}
T {four legs and the MSB steering, about 290 gate fins} 380 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 2340 0 0 {name=M57 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l255 lab=gate_n_msb_stack0}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l256 lab=levels}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l257 lab=gate_n_msb}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l258 lab=vss}
T {four legs and the MSB steering, about 290 gate fins} 700 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 2340 0 0 {name=M58 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l260 lab=msb_n}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l261 lab=gate_n_msb_stack0}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l262 lab=vss}
T {four legs and the MSB steering, about 290 gate fins} 1020 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 2340 0 0 {name=M59 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l263 lab=gate_p_lsb}
C {devices/lab_pin.sym} 1260 2340 0 0 {name=l264 lab=levels}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1300 2340 0 1 {name=l266 lab=vdd}
T {two legs and the LSB steering, about 150 gate fins} 1340 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 2340 0 0 {name=M60 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l267 lab=gate_p_lsb}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l268 lab=replica_state0}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1620 2340 0 1 {name=l270 lab=vdd}
T {two legs and the LSB steering, about 150 gate fins} 1660 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2600 0 0 {name=M61 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l271 lab=gate_p_lsb_stack0}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l272 lab=levels}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l273 lab=gate_p_lsb}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l274 lab=vss}
T {two legs and the LSB steering, about 150 gate fins} 60 2530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 2600 0 0 {name=M62 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l276 lab=replica_state0}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l277 lab=gate_p_lsb_stack0}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l278 lab=vss}
T {two legs and the LSB steering, about 150 gate fins} 380 2530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 2600 0 0 {name=M63 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l279 lab=gate_n_lsb}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l280 lab=levels}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l282 lab=vdd}
T {two legs and the LSB steering, about 150 gate fins} 700 2530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 2600 0 0 {name=M64 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l283 lab=gate_n_lsb}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l284 lab=lsb_n}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l286 lab=vdd}
T {two legs and the LSB steering, about 150 gate fins} 1020 2530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 2600 0 0 {name=M65 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 2630 0 1 {name=l287 lab=gate_n_lsb_stack0}
C {devices/lab_pin.sym} 1260 2600 0 0 {name=l288 lab=levels}
C {devices/lab_pin.sym} 1300 2570 0 1 {name=l289 lab=gate_n_lsb}
C {devices/lab_pin.sym} 1300 2600 0 1 {name=l290 lab=vss}
T {two legs and the LSB steering, about 150 gate fins} 1340 2530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 2600 0 0 {name=M66 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l292 lab=lsb_n}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l293 lab=gate_n_lsb_stack0}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l294 lab=vss}
T {two legs and the LSB steering, about 150 gate fins} 1660 2530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2860 0 0 {name=M67 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l295 lab=both_high_n}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l296 lab=replica_state1}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l298 lab=vdd}
T {tap pair decode} 60 2790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2860 0 0 {name=M68 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 2890 0 1 {name=l299 lab=both_high_n}
C {devices/lab_pin.sym} 300 2860 0 0 {name=l300 lab=replica_state0}
C {devices/lab_pin.sym} 340 2830 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 340 2860 0 1 {name=l302 lab=vdd}
T {tap pair decode} 380 2790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 2860 0 0 {name=M69 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 2890 0 1 {name=l303 lab=both_high_n_stack0}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l304 lab=replica_state1}
C {devices/lab_pin.sym} 660 2830 0 1 {name=l305 lab=both_high_n}
C {devices/lab_pin.sym} 660 2860 0 1 {name=l306 lab=vss}
T {tap pair decode} 700 2790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 2860 0 0 {name=M70 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 2890 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 940 2860 0 0 {name=l308 lab=replica_state0}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l309 lab=both_high_n_stack0}
C {devices/lab_pin.sym} 980 2860 0 1 {name=l310 lab=vss}
T {tap pair decode} 1020 2790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 2860 0 0 {name=M71 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 2890 0 1 {name=l311 lab=both_low_n}
C {devices/lab_pin.sym} 1260 2860 0 0 {name=l312 lab=msb_n}
C {devices/lab_pin.sym} 1300 2830 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1300 2860 0 1 {name=l314 lab=vdd}
T {tap pair decode} 1340 2790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 2860 0 0 {name=M72 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 2890 0 1 {name=l315 lab=both_low_n}
C {devices/lab_pin.sym} 1580 2860 0 0 {name=l316 lab=lsb_n}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1620 2860 0 1 {name=l318 lab=vdd}
T {tap pair decode} 1660 2790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 3120 0 0 {name=M73 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l319 lab=both_low_n_stack0}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l320 lab=msb_n}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l321 lab=both_low_n}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l322 lab=vss}
T {tap pair decode} 60 3050 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 3120 0 0 {name=M74 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 3150 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 300 3120 0 0 {name=l324 lab=lsb_n}
C {devices/lab_pin.sym} 340 3090 0 1 {name=l325 lab=both_low_n_stack0}
C {devices/lab_pin.sym} 340 3120 0 1 {name=l326 lab=vss}
T {tap pair decode} 380 3050 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 3120 0 0 {name=M75 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 3150 0 1 {name=l327 lab=outer}
C {devices/lab_pin.sym} 620 3120 0 0 {name=l328 lab=both_high_n}
C {devices/lab_pin.sym} 660 3090 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 660 3120 0 1 {name=l330 lab=vdd}
T {high when the states are equal} 700 3050 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 3120 0 0 {name=M76 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 3150 0 1 {name=l331 lab=outer}
C {devices/lab_pin.sym} 940 3120 0 0 {name=l332 lab=both_low_n}
C {devices/lab_pin.sym} 980 3090 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 980 3120 0 1 {name=l334 lab=vdd}
T {high when the states are equal} 1020 3050 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 3120 0 0 {name=M77 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 3150 0 1 {name=l335 lab=outer_stack0}
C {devices/lab_pin.sym} 1260 3120 0 0 {name=l336 lab=both_high_n}
C {devices/lab_pin.sym} 1300 3090 0 1 {name=l337 lab=outer}
C {devices/lab_pin.sym} 1300 3120 0 1 {name=l338 lab=vss}
T {high when the states are equal} 1340 3050 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 3120 0 0 {name=M78 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1580 3120 0 0 {name=l340 lab=both_low_n}
C {devices/lab_pin.sym} 1620 3090 0 1 {name=l341 lab=outer_stack0}
C {devices/lab_pin.sym} 1620 3120 0 1 {name=l342 lab=vss}
T {high when the states are equal} 1660 3050 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 3380 0 0 {name=M79 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l343 lab=select_outer_n}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l344 lab=levels}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l346 lab=vdd}
T {outer taps in mode 11} 60 3310 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 3380 0 0 {name=M80 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 3410 0 1 {name=l347 lab=select_outer_n}
C {devices/lab_pin.sym} 300 3380 0 0 {name=l348 lab=outer}
C {devices/lab_pin.sym} 340 3350 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 340 3380 0 1 {name=l350 lab=vdd}
T {outer taps in mode 11} 380 3310 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 3380 0 0 {name=M81 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 660 3410 0 1 {name=l351 lab=select_outer_n_stack0}
C {devices/lab_pin.sym} 620 3380 0 0 {name=l352 lab=levels}
C {devices/lab_pin.sym} 660 3350 0 1 {name=l353 lab=select_outer_n}
C {devices/lab_pin.sym} 660 3380 0 1 {name=l354 lab=vss}
T {outer taps in mode 11} 700 3310 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 3380 0 0 {name=M82 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 3410 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 940 3380 0 0 {name=l356 lab=outer}
C {devices/lab_pin.sym} 980 3350 0 1 {name=l357 lab=select_outer_n_stack0}
C {devices/lab_pin.sym} 980 3380 0 1 {name=l358 lab=vss}
T {outer taps in mode 11} 1020 3310 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 3380 0 0 {name=M83 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1300 3410 0 1 {name=l359 lab=select_inner_n}
C {devices/lab_pin.sym} 1260 3380 0 0 {name=l360 lab=levels}
C {devices/lab_pin.sym} 1300 3350 0 1 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1300 3380 0 1 {name=l362 lab=vdd}
T {inner taps in mode 11} 1340 3310 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 3380 0 0 {name=M84 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1620 3410 0 1 {name=l363 lab=select_inner_n}
C {devices/lab_pin.sym} 1580 3380 0 0 {name=l364 lab=both_high_n}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 1620 3380 0 1 {name=l366 lab=vdd}
T {inner taps in mode 11} 1660 3310 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 3640 0 0 {name=M85 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l367 lab=select_inner_n}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l368 lab=both_low_n}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 20 3640 0 1 {name=l370 lab=vdd}
T {inner taps in mode 11} 60 3570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 3640 0 0 {name=M86 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 3670 0 1 {name=l371 lab=select_inner_n_stack0}
C {devices/lab_pin.sym} 300 3640 0 0 {name=l372 lab=levels}
C {devices/lab_pin.sym} 340 3610 0 1 {name=l373 lab=select_inner_n}
C {devices/lab_pin.sym} 340 3640 0 1 {name=l374 lab=vss}
T {inner taps in mode 11} 380 3570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 3640 0 0 {name=M87 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 660 3670 0 1 {name=l375 lab=select_inner_n_stack1}
C {devices/lab_pin.sym} 620 3640 0 0 {name=l376 lab=both_high_n}
C {devices/lab_pin.sym} 660 3610 0 1 {name=l377 lab=select_inner_n_stack0}
C {devices/lab_pin.sym} 660 3640 0 1 {name=l378 lab=vss}
T {inner taps in mode 11} 700 3570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 3640 0 0 {name=M88 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 3670 0 1 {name=l379 lab=vss}
C {devices/lab_pin.sym} 940 3640 0 0 {name=l380 lab=both_low_n}
C {devices/lab_pin.sym} 980 3610 0 1 {name=l381 lab=select_inner_n_stack1}
C {devices/lab_pin.sym} 980 3640 0 1 {name=l382 lab=vss}
T {inner taps in mode 11} 1020 3570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 3640 0 0 {name=M89 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 3670 0 1 {name=l383 lab=select_outer}
C {devices/lab_pin.sym} 1260 3640 0 0 {name=l384 lab=select_outer_n}
C {devices/lab_pin.sym} 1300 3610 0 1 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 1300 3640 0 1 {name=l386 lab=vdd}
T {select inverter} 1340 3570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 3640 0 0 {name=M90 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 3670 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1580 3640 0 0 {name=l388 lab=select_outer_n}
C {devices/lab_pin.sym} 1620 3610 0 1 {name=l389 lab=select_outer}
C {devices/lab_pin.sym} 1620 3640 0 1 {name=l390 lab=vss}
T {select inverter} 1660 3570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 3900 0 0 {name=M91 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l391 lab=select_inner}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l392 lab=select_inner_n}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l394 lab=vdd}
T {select inverter} 60 3830 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 3900 0 0 {name=M92 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 3930 0 1 {name=l395 lab=vss}
C {devices/lab_pin.sym} 300 3900 0 0 {name=l396 lab=select_inner_n}
C {devices/lab_pin.sym} 340 3870 0 1 {name=l397 lab=select_inner}
C {devices/lab_pin.sym} 340 3900 0 1 {name=l398 lab=vss}
T {select inverter} 380 3830 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 3900 0 0 {name=M93 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 660 3930 0 1 {name=l399 lab=select_middle_n}
C {devices/lab_pin.sym} 620 3900 0 0 {name=l400 lab=enable}
C {devices/lab_pin.sym} 660 3870 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 660 3900 0 1 {name=l402 lab=vdd}
T {middle on the minus input in modes 00 to 10} 700 3830 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 3900 0 0 {name=M94 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 3930 0 1 {name=l403 lab=select_middle_n}
C {devices/lab_pin.sym} 940 3900 0 0 {name=l404 lab=levels_n}
C {devices/lab_pin.sym} 980 3870 0 1 {name=l405 lab=vdd}
C {devices/lab_pin.sym} 980 3900 0 1 {name=l406 lab=vdd}
T {middle on the minus input in modes 00 to 10} 1020 3830 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 3900 0 0 {name=M95 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1300 3930 0 1 {name=l407 lab=select_middle_n_stack0}
C {devices/lab_pin.sym} 1260 3900 0 0 {name=l408 lab=enable}
C {devices/lab_pin.sym} 1300 3870 0 1 {name=l409 lab=select_middle_n}
C {devices/lab_pin.sym} 1300 3900 0 1 {name=l410 lab=vss}
T {middle on the minus input in modes 00 to 10} 1340 3830 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 3900 0 0 {name=M96 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1620 3930 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l412 lab=levels_n}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l413 lab=select_middle_n_stack0}
C {devices/lab_pin.sym} 1620 3900 0 1 {name=l414 lab=vss}
T {middle on the minus input in modes 00 to 10} 1660 3830 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 4160 0 0 {name=M97 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 4190 0 1 {name=l415 lab=select_middle}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l416 lab=select_middle_n}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 20 4160 0 1 {name=l418 lab=vdd}
T {select inverter} 60 4090 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 4160 0 0 {name=M98 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 4190 0 1 {name=l419 lab=vss}
C {devices/lab_pin.sym} 300 4160 0 0 {name=l420 lab=select_middle_n}
C {devices/lab_pin.sym} 340 4130 0 1 {name=l421 lab=select_middle}
C {devices/lab_pin.sym} 340 4160 0 1 {name=l422 lab=vss}
T {select inverter} 380 4090 0 0 0.2 0.2 {}

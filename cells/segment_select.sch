v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=post1}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=post1}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=post2}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=post2}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=msb_main}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=msb_main}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=msb_post1}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=msb_post1}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=msb_post2}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=msb_post2}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=lsb_main}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=lsb_main}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=lsb_post1}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=lsb_post1}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=lsb_post2}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=lsb_post2}
C {devices/opin.sym} -500 320 0 0 {name=p9 lab=msb_out}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=msb_out}
C {devices/opin.sym} -500 360 0 0 {name=p10 lab=lsb_out}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=lsb_out}
C {devices/iopin.sym} -500 400 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=vdd}
C {devices/iopin.sym} -500 440 0 0 {name=p12 lab=vss}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=post1_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=post1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {static input inverter, smallest device} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 340 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 lab=post1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l19 lab=post1_n}
C {devices/lab_pin.sym} 340 0 0 1 {name=l20 lab=vss}
T {static input inverter, smallest device} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 660 30 0 1 {name=l21 lab=post2_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l22 lab=post2}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l24 lab=vdd}
T {static input inverter, smallest device} 700 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 0 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 980 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=post2}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l27 lab=post2_n}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=vss}
T {static input inverter, smallest device} 1020 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 0 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l29 lab=post1_code_stack}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l30 lab=post1_n}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l32 lab=vdd}
T {post-1 code, high for 10 only} 1340 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 0 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l33 lab=post1_code}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=post2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l35 lab=post1_code_stack}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=vdd}
T {post-1 code, high for 10 only} 1660 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 20 290 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l38 lab=post1_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l39 lab=post1_code}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 lab=vss}
T {post-1 code, high for 10 only} 60 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 260 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 340 290 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 300 260 0 0 {name=l42 lab=post2}
C {devices/lab_pin.sym} 340 230 0 1 {name=l43 lab=post1_code}
C {devices/lab_pin.sym} 340 260 0 1 {name=l44 lab=vss}
T {post-1 code, high for 10 only} 380 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 260 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 660 290 0 1 {name=l45 lab=post2_code_stack}
C {devices/lab_pin.sym} 620 260 0 0 {name=l46 lab=post2_n}
C {devices/lab_pin.sym} 660 230 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 1 {name=l48 lab=vdd}
T {post-2 code, high for 01 only} 700 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 260 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 980 290 0 1 {name=l49 lab=post2_code}
C {devices/lab_pin.sym} 940 260 0 0 {name=l50 lab=post1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l51 lab=post2_code_stack}
C {devices/lab_pin.sym} 980 260 0 1 {name=l52 lab=vdd}
T {post-2 code, high for 01 only} 1020 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 260 0 0 {name=M11 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l54 lab=post2_n}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l55 lab=post2_code}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l56 lab=vss}
T {post-2 code, high for 01 only} 1340 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 260 0 0 {name=M12 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l58 lab=post1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 lab=post2_code}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l60 lab=vss}
T {post-2 code, high for 01 only} 1660 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 20 550 0 1 {name=l61 lab=main_code_stack}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=post1_code}
C {devices/lab_pin.sym} 20 490 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l64 lab=vdd}
T {main code, high for 00 and 11} 60 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 520 0 0 {name=M14 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 340 550 0 1 {name=l65 lab=main_code}
C {devices/lab_pin.sym} 300 520 0 0 {name=l66 lab=post2_code}
C {devices/lab_pin.sym} 340 490 0 1 {name=l67 lab=main_code_stack}
C {devices/lab_pin.sym} 340 520 0 1 {name=l68 lab=vdd}
T {main code, high for 00 and 11} 380 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 520 0 0 {name=M15 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 660 550 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l70 lab=post1_code}
C {devices/lab_pin.sym} 660 490 0 1 {name=l71 lab=main_code}
C {devices/lab_pin.sym} 660 520 0 1 {name=l72 lab=vss}
T {main code, high for 00 and 11} 700 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 520 0 0 {name=M16 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 980 550 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 940 520 0 0 {name=l74 lab=post2_code}
C {devices/lab_pin.sym} 980 490 0 1 {name=l75 lab=main_code}
C {devices/lab_pin.sym} 980 520 0 1 {name=l76 lab=vss}
T {main code, high for 00 and 11} 1020 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 520 0 0 {name=M17 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l77 lab=post1_on_n}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l78 lab=post1_code}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l80 lab=vdd}
T {post-1 enable, waits for the other branches' enables to go off} 1340 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 520 0 0 {name=M18 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l81 lab=post1_on_n}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l82 lab=main_on_n}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l84 lab=vdd}
T {post-1 enable, waits for the other branches' enables to go off} 1660 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 780 0 0 {name=M19 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 20 810 0 1 {name=l85 lab=post1_on_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l86 lab=post2_on_n}
C {devices/lab_pin.sym} 20 750 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l88 lab=vdd}
T {post-1 enable, waits for the other branches' enables to go off} 60 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 780 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 340 810 0 1 {name=l89 lab=post1_stack_top}
C {devices/lab_pin.sym} 300 780 0 0 {name=l90 lab=post1_code}
C {devices/lab_pin.sym} 340 750 0 1 {name=l91 lab=post1_on_n}
C {devices/lab_pin.sym} 340 780 0 1 {name=l92 lab=vss}
T {post-1 enable, series of 3, wide so the line stays low under the data edges} 380 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 780 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 660 810 0 1 {name=l93 lab=post1_stack_bottom}
C {devices/lab_pin.sym} 620 780 0 0 {name=l94 lab=main_on_n}
C {devices/lab_pin.sym} 660 750 0 1 {name=l95 lab=post1_stack_top}
C {devices/lab_pin.sym} 660 780 0 1 {name=l96 lab=vss}
T {post-1 enable, series of 3, wide so the line stays low under the data edges} 700 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 780 0 0 {name=M22 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 810 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 940 780 0 0 {name=l98 lab=post2_on_n}
C {devices/lab_pin.sym} 980 750 0 1 {name=l99 lab=post1_stack_bottom}
C {devices/lab_pin.sym} 980 780 0 1 {name=l100 lab=vss}
T {post-1 enable, series of 3, wide so the line stays low under the data edges} 1020 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 780 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l101 lab=post2_on_n}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l102 lab=post2_code}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l104 lab=vdd}
T {post-2 enable, waits for the other branches' enables to go off} 1340 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 780 0 0 {name=M24 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l105 lab=post2_on_n}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l106 lab=main_on_n}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l108 lab=vdd}
T {post-2 enable, waits for the other branches' enables to go off} 1660 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1040 0 0 {name=M25 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l109 lab=post2_on_n}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l110 lab=post1_on_n}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l112 lab=vdd}
T {post-2 enable, waits for the other branches' enables to go off} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l113 lab=post2_stack_top}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l114 lab=post2_code}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l115 lab=post2_on_n}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l116 lab=vss}
T {post-2 enable, series of 3, wide so the line stays low under the data edges} 380 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1040 0 0 {name=M27 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l117 lab=post2_stack_bottom}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l118 lab=main_on_n}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l119 lab=post2_stack_top}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l120 lab=vss}
T {post-2 enable, series of 3, wide so the line stays low under the data edges} 700 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1040 0 0 {name=M28 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l122 lab=post1_on_n}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l123 lab=post2_stack_bottom}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l124 lab=vss}
T {post-2 enable, series of 3, wide so the line stays low under the data edges} 1020 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1040 0 0 {name=M29 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l125 lab=main_on_n}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l126 lab=main_code}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l128 lab=vdd}
T {main enable, waits for the other branches' enables to go off} 1340 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 1040 0 0 {name=M30 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l129 lab=main_on_n}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l130 lab=post1_on_n}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l132 lab=vdd}
T {main enable, waits for the other branches' enables to go off} 1660 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1300 0 0 {name=M31 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l133 lab=main_on_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l134 lab=post2_on_n}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l136 lab=vdd}
T {main enable, waits for the other branches' enables to go off} 60 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1300 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l137 lab=main_stack_top}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l138 lab=main_code}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l139 lab=main_on_n}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l140 lab=vss}
T {main enable, series of 3, wide so the line stays low under the data edges} 380 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1300 0 0 {name=M33 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l141 lab=main_stack_bottom}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l142 lab=post1_on_n}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l143 lab=main_stack_top}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l144 lab=vss}
T {main enable, series of 3, wide so the line stays low under the data edges} 700 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1300 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l146 lab=post2_on_n}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l147 lab=main_stack_bottom}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l148 lab=vss}
T {main enable, series of 3, wide so the line stays low under the data edges} 1020 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1300 0 0 {name=M35 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l149 lab=post1_on}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l150 lab=post1_on_n}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l152 lab=vdd}
T {holds an enable line still while the data edges kick it} 1340 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1300 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l154 lab=post1_on_n}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l155 lab=post1_on}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l156 lab=vss}
T {holds an enable line still while the data edges kick it} 1660 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1560 0 0 {name=M37 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l157 lab=post2_on}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l158 lab=post2_on_n}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l160 lab=vdd}
T {holds an enable line still while the data edges kick it} 60 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1560 0 0 {name=M38 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l162 lab=post2_on_n}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l163 lab=post2_on}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l164 lab=vss}
T {holds an enable line still while the data edges kick it} 380 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1560 0 0 {name=M39 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l165 lab=main_on}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l166 lab=main_on_n}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l168 lab=vdd}
T {holds an enable line still while the data edges kick it} 700 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1560 0 0 {name=M40 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l170 lab=main_on_n}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l171 lab=main_on}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l172 lab=vss}
T {holds an enable line still while the data edges kick it} 1020 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1560 0 0 {name=M41 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l173 lab=msb_main_up}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l174 lab=msb_main}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l176 lab=vdd}
T {data input, as the coarse select's MSB} 1340 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 1560 0 0 {name=M42 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l177 lab=msb_out}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l178 lab=main_on_n}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l179 lab=msb_main_up}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l180 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1660 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1820 0 0 {name=M43 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l181 lab=msb_main_down}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l182 lab=main_on}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l183 lab=msb_out}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l184 lab=vss}
T {enable next to the output, wider than data (static gate)} 60 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1820 0 0 {name=M44 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l186 lab=msb_main}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l187 lab=msb_main_down}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l188 lab=vss}
T {data input, as the coarse select's MSB} 380 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1820 0 0 {name=M45 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l189 lab=msb_post1_up}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l190 lab=msb_post1}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l192 lab=vdd}
T {data input, as the coarse select's MSB} 700 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 1820 0 0 {name=M46 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l193 lab=msb_out}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l194 lab=post1_on_n}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l195 lab=msb_post1_up}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l196 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1020 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 1820 0 0 {name=M47 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l197 lab=msb_post1_down}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l198 lab=post1_on}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l199 lab=msb_out}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l200 lab=vss}
T {enable next to the output, wider than data (static gate)} 1340 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1820 0 0 {name=M48 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l202 lab=msb_post1}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l203 lab=msb_post1_down}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l204 lab=vss}
T {data input, as the coarse select's MSB} 1660 1750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2080 0 0 {name=M49 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l205 lab=msb_post2_up}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l206 lab=msb_post2}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l208 lab=vdd}
T {data input, as the coarse select's MSB} 60 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2080 0 0 {name=M50 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l209 lab=msb_out}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l210 lab=post2_on_n}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l211 lab=msb_post2_up}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l212 lab=vdd}
T {enable next to the output, wider than data (static gate)} 380 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 2080 0 0 {name=M51 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l213 lab=msb_post2_down}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l214 lab=post2_on}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l215 lab=msb_out}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l216 lab=vss}
T {enable next to the output, wider than data (static gate)} 700 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 2080 0 0 {name=M52 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l218 lab=msb_post2}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l219 lab=msb_post2_down}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l220 lab=vss}
T {data input, as the coarse select's MSB} 1020 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 2080 0 0 {name=M53 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 2110 0 1 {name=l221 lab=lsb_main_up}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l222 lab=lsb_main}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l224 lab=vdd}
T {data input, as the coarse select's LSB} 1340 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 2080 0 0 {name=M54 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l225 lab=lsb_out}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l226 lab=main_on_n}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l227 lab=lsb_main_up}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l228 lab=vdd}
T {enable next to the output, as the coarse select's LSB} 1660 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2340 0 0 {name=M55 model=nmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l229 lab=lsb_main_down}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l230 lab=main_on}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l231 lab=lsb_out}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l232 lab=vss}
T {enable next to the output, as the coarse select's LSB} 60 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 2340 0 0 {name=M56 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l234 lab=lsb_main}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l235 lab=lsb_main_down}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l236 lab=vss}
T {data input, as the coarse select's LSB} 380 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 2340 0 0 {name=M57 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l237 lab=lsb_post1_up}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l238 lab=lsb_post1}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l240 lab=vdd}
T {data input, as the coarse select's LSB} 700 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 2340 0 0 {name=M58 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l241 lab=lsb_out}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l242 lab=post1_on_n}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l243 lab=lsb_post1_up}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l244 lab=vdd}
T {enable next to the output, as the coarse select's LSB} 1020 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 2340 0 0 {name=M59 model=nmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l245 lab=lsb_post1_down}
C {devices/lab_pin.sym} 1260 2340 0 0 {name=l246 lab=post1_on}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l247 lab=lsb_out}
C {devices/lab_pin.sym} 1300 2340 0 1 {name=l248 lab=vss}
T {enable next to the output, as the coarse select's LSB} 1340 2270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 2340 0 0 {name=M60 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l250 lab=lsb_post1}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l251 lab=lsb_post1_down}
C {devices/lab_pin.sym} 1620 2340 0 1 {name=l252 lab=vss}
T {data input, as the coarse select's LSB} 1660 2270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2600 0 0 {name=M61 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l253 lab=lsb_post2_up}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l254 lab=lsb_post2}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l256 lab=vdd}
T {data input, as the coarse select's LSB} 60 2530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 2600 0 0 {name=M62 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l257 lab=lsb_out}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l258 lab=post2_on_n}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l259 lab=lsb_post2_up}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l260 lab=vdd}
T {enable next to the output, as the coarse select's LSB} 380 2530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 2600 0 0 {name=M63 model=nmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l261 lab=lsb_post2_down}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l262 lab=post2_on}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l263 lab=lsb_out}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l264 lab=vss}
T {enable next to the output, as the coarse select's LSB} 700 2530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 2600 0 0 {name=M64 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l266 lab=lsb_post2}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l267 lab=lsb_post2_down}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l268 lab=vss}
T {data input, as the coarse select's LSB} 1020 2530 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=enable}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=enable}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=scale0}
C {devices/lab_pin.sym} -500 320 0 1 {name=l37 lab=scale0}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=scale1}
C {devices/lab_pin.sym} -500 360 0 1 {name=l38 lab=scale1}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=scale2}
C {devices/lab_pin.sym} -500 400 0 1 {name=l39 lab=scale2}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=scale3}
C {devices/lab_pin.sym} -500 440 0 1 {name=l40 lab=scale3}
C {devices/ipin.sym} -500 480 0 0 {name=p13 lab=scale4}
C {devices/lab_pin.sym} -500 480 0 1 {name=l41 lab=scale4}
C {devices/ipin.sym} -500 520 0 0 {name=p14 lab=scale5}
C {devices/lab_pin.sym} -500 520 0 1 {name=l42 lab=scale5}
C {devices/opin.sym} -500 40 0 0 {name=p2 lab=outer_high}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=outer_high}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=inner_high}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=inner_high}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=middle}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=middle}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=inner_low}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=inner_low}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=outer_low}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=outer_low}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=vdd}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=enable_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=enable}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {static inverter} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l14 lab=enable}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l15 lab=enable_n}
C {devices/lab_pin.sym} 340 0 0 1 {name=l16 lab=vss}
T {static inverter} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=1024" m=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=enable_n}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=vdd}
T {about 7.5 ohm, 0.75% of the string} 700 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 960 0 0 0 {name=R1 value="\{281*rscale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=l22 lab=outer_high}
T {end base, (1 - k)/2 of a 1.1k string, stiff against the arms' currents, at scale 32 with the fingers, k = 0.537} 1020 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 0 0 0 {name=R2 value="\{179.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l23 lab=outer_high}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l24 lab=inner_high}
T {k/3 of the string} 1340 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=R3 value="\{89.5*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l25 lab=inner_high}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l26 lab=middle}
T {k/6 of the string} 1660 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 0 260 0 0 {name=R4 value="\{89.5*rscale\}" m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l27 lab=middle}
C {devices/lab_pin.sym} 0 290 0 0 {name=l28 lab=inner_low}
T {k/6 of the string} 60 190 0 0 0.2 0.2 {}
C {devices/res.sym} 320 260 0 0 {name=R5 value="\{179.0*rscale\}" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=inner_low}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=outer_low}
T {k/3 of the string} 380 190 0 0 0.2 0.2 {}
C {devices/res.sym} 640 260 0 0 {name=R6 value="\{281*rscale\}" m=1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l31 lab=outer_low}
C {devices/lab_pin.sym} 640 290 0 0 {name=l32 lab=bottom}
T {(1 - k)/2 of the string} 700 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 260 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=768" m=1}
C {devices/lab_pin.sym} 980 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l34 lab=enable}
C {devices/lab_pin.sym} 980 230 0 1 {name=l35 lab=bottom}
C {devices/lab_pin.sym} 980 260 0 1 {name=l36 lab=vss}
T {about 7.5 ohm, matches the top switch} 1020 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 260 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l43 lab=scale_n0}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l44 lab=scale0}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l46 lab=vdd}
T {static inverter} 1340 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 260 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l48 lab=scale0}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l49 lab=scale_n0}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l50 lab=vss}
T {static inverter} 1660 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=scale_n1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l52 lab=scale1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l54 lab=vdd}
T {static inverter} 60 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 520 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 550 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 300 520 0 0 {name=l56 lab=scale1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l57 lab=scale_n1}
C {devices/lab_pin.sym} 340 520 0 1 {name=l58 lab=vss}
T {static inverter} 380 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 520 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 550 0 1 {name=l59 lab=scale_n2}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 lab=scale2}
C {devices/lab_pin.sym} 660 490 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 660 520 0 1 {name=l62 lab=vdd}
T {static inverter} 700 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 520 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 940 520 0 0 {name=l64 lab=scale2}
C {devices/lab_pin.sym} 980 490 0 1 {name=l65 lab=scale_n2}
C {devices/lab_pin.sym} 980 520 0 1 {name=l66 lab=vss}
T {static inverter} 1020 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 520 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l67 lab=scale_n3}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l68 lab=scale3}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l70 lab=vdd}
T {static inverter} 1340 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 520 0 0 {name=M12 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l72 lab=scale3}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l73 lab=scale_n3}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l74 lab=vss}
T {static inverter} 1660 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 780 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 lab=scale_n4}
C {devices/lab_pin.sym} -20 780 0 0 {name=l76 lab=scale4}
C {devices/lab_pin.sym} 20 750 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l78 lab=vdd}
T {static inverter} 60 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 780 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 340 810 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 300 780 0 0 {name=l80 lab=scale4}
C {devices/lab_pin.sym} 340 750 0 1 {name=l81 lab=scale_n4}
C {devices/lab_pin.sym} 340 780 0 1 {name=l82 lab=vss}
T {static inverter} 380 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 780 0 0 {name=M15 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 810 0 1 {name=l83 lab=scale_n5}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 lab=scale5}
C {devices/lab_pin.sym} 660 750 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 1 {name=l86 lab=vdd}
T {static inverter} 700 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 780 0 0 {name=M16 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 980 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 940 780 0 0 {name=l88 lab=scale5}
C {devices/lab_pin.sym} 980 750 0 1 {name=l89 lab=scale_n5}
C {devices/lab_pin.sym} 980 780 0 1 {name=l90 lab=vss}
T {static inverter} 1020 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 780 0 0 {name=M17 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l91 lab=finger_top0}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l92 lab=scale_n0}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l93 lab=top}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l94 lab=vdd}
T {scale bit 0, fins follow the finger's weight} 1340 710 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 780 0 0 {name=R7 value="\{40.96k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l95 lab=finger_top0}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l96 lab=outer_high}
T {scale finger 0, 40.96k/1} 1660 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1040 0 0 {name=M18 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 lab=bottom}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=scale0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l99 lab=finger_bottom0}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {scale bit 0, fins follow the finger's weight} 60 970 0 0 0.2 0.2 {}
C {devices/res.sym} 320 1040 0 0 {name=R8 value="\{40.96k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l101 lab=outer_low}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l102 lab=finger_bottom0}
T {scale finger 0, 40.96k/1} 380 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1040 0 0 {name=M19 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l103 lab=finger_top1}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l104 lab=scale_n1}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l105 lab=top}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l106 lab=vdd}
T {scale bit 1, fins follow the finger's weight} 700 970 0 0 0.2 0.2 {}
C {devices/res.sym} 960 1040 0 0 {name=R9 value="\{20.48k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l107 lab=finger_top1}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l108 lab=outer_high}
T {scale finger 1, 40.96k/2} 1020 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 1040 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l109 lab=bottom}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l110 lab=scale1}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l111 lab=finger_bottom1}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l112 lab=vss}
T {scale bit 1, fins follow the finger's weight} 1340 970 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1040 0 0 {name=R10 value="\{20.48k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l113 lab=outer_low}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l114 lab=finger_bottom1}
T {scale finger 1, 40.96k/2} 1660 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1300 0 0 {name=M21 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l115 lab=finger_top2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l116 lab=scale_n2}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l117 lab=top}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l118 lab=vdd}
T {scale bit 2, fins follow the finger's weight} 60 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 320 1300 0 0 {name=R11 value="\{10.24k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l119 lab=finger_top2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l120 lab=outer_high}
T {scale finger 2, 40.96k/4} 380 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1300 0 0 {name=M22 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l121 lab=bottom}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l122 lab=scale2}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l123 lab=finger_bottom2}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l124 lab=vss}
T {scale bit 2, fins follow the finger's weight} 700 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 960 1300 0 0 {name=R12 value="\{10.24k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l125 lab=outer_low}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l126 lab=finger_bottom2}
T {scale finger 2, 40.96k/4} 1020 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1300 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l127 lab=finger_top3}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l128 lab=scale_n3}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l129 lab=top}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l130 lab=vdd}
T {scale bit 3, fins follow the finger's weight} 1340 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1300 0 0 {name=R13 value="\{5.12k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l131 lab=finger_top3}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l132 lab=outer_high}
T {scale finger 3, 40.96k/8} 1660 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1560 0 0 {name=M24 model=nmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l133 lab=bottom}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l134 lab=scale3}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l135 lab=finger_bottom3}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l136 lab=vss}
T {scale bit 3, fins follow the finger's weight} 60 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 320 1560 0 0 {name=R14 value="\{5.12k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l137 lab=outer_low}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l138 lab=finger_bottom3}
T {scale finger 3, 40.96k/8} 380 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 1560 0 0 {name=M25 model=pmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l139 lab=finger_top4}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l140 lab=scale_n4}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l141 lab=top}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l142 lab=vdd}
T {scale bit 4, fins follow the finger's weight} 700 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 960 1560 0 0 {name=R15 value="\{2.56k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l143 lab=finger_top4}
C {devices/lab_pin.sym} 960 1590 0 0 {name=l144 lab=outer_high}
T {scale finger 4, 40.96k/16} 1020 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 1560 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l145 lab=bottom}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l146 lab=scale4}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l147 lab=finger_bottom4}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l148 lab=vss}
T {scale bit 4, fins follow the finger's weight} 1340 1490 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1560 0 0 {name=R16 value="\{2.56k*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l149 lab=outer_low}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l150 lab=finger_bottom4}
T {scale finger 4, 40.96k/16} 1660 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1820 0 0 {name=M27 model=pmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l151 lab=finger_top5}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l152 lab=scale_n5}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l153 lab=top}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l154 lab=vdd}
T {scale bit 5, fins follow the finger's weight} 60 1750 0 0 0.2 0.2 {}
C {devices/res.sym} 320 1820 0 0 {name=R17 value="\{1.28k*rscale\}" m=1}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l155 lab=finger_top5}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l156 lab=outer_high}
T {scale finger 5, 40.96k/32} 380 1750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 1820 0 0 {name=M28 model=nmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l157 lab=bottom}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l158 lab=scale5}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l159 lab=finger_bottom5}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l160 lab=vss}
T {scale bit 5, fins follow the finger's weight} 700 1750 0 0 0.2 0.2 {}
C {devices/res.sym} 960 1820 0 0 {name=R18 value="\{1.28k*rscale\}" m=1}
C {devices/lab_pin.sym} 960 1790 0 0 {name=l161 lab=outer_low}
C {devices/lab_pin.sym} 960 1850 0 0 {name=l162 lab=finger_bottom5}
T {scale finger 5, 40.96k/32} 1020 1750 0 0 0.2 0.2 {}

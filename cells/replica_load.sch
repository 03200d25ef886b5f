v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=p}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=p}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=n}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=n}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=zu0}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=zu0}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=zu1}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=zu1}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=zu2}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=zu2}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=zu3}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=zu3}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=zu4}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=zu4}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=zu_n0}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=zu_n0}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=zu_n1}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=zu_n1}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=zu_n2}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=zu_n2}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=zu_n3}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=zu_n3}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=zu_n4}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=zu_n4}
C {devices/ipin.sym} -500 480 0 0 {name=p13 lab=zd0}
C {devices/lab_pin.sym} -500 480 0 1 {name=l13 lab=zd0}
C {devices/ipin.sym} -500 520 0 0 {name=p14 lab=zd1}
C {devices/lab_pin.sym} -500 520 0 1 {name=l14 lab=zd1}
C {devices/ipin.sym} -500 560 0 0 {name=p15 lab=zd2}
C {devices/lab_pin.sym} -500 560 0 1 {name=l15 lab=zd2}
C {devices/ipin.sym} -500 600 0 0 {name=p16 lab=zd3}
C {devices/lab_pin.sym} -500 600 0 1 {name=l16 lab=zd3}
C {devices/ipin.sym} -500 640 0 0 {name=p17 lab=zd4}
C {devices/lab_pin.sym} -500 640 0 1 {name=l17 lab=zd4}
C {devices/ipin.sym} -500 680 0 0 {name=p18 lab=zd_n0}
C {devices/lab_pin.sym} -500 680 0 1 {name=l18 lab=zd_n0}
C {devices/ipin.sym} -500 720 0 0 {name=p19 lab=zd_n1}
C {devices/lab_pin.sym} -500 720 0 1 {name=l19 lab=zd_n1}
C {devices/ipin.sym} -500 760 0 0 {name=p20 lab=zd_n2}
C {devices/lab_pin.sym} -500 760 0 1 {name=l20 lab=zd_n2}
C {devices/ipin.sym} -500 800 0 0 {name=p21 lab=zd_n3}
C {devices/lab_pin.sym} -500 800 0 1 {name=l21 lab=zd_n3}
C {devices/ipin.sym} -500 840 0 0 {name=p22 lab=zd_n4}
C {devices/lab_pin.sym} -500 840 0 1 {name=l22 lab=zd_n4}
C {devices/iopin.sym} -500 880 0 0 {name=p23 lab=vdd}
C {devices/lab_pin.sym} -500 880 0 1 {name=l23 lab=vdd}
C {devices/iopin.sym} -500 920 0 0 {name=p24 lab=vss}
C {devices/lab_pin.sym} -500 920 0 1 {name=l24 lab=vss}
C {devices/nmos4.sym} 0 0 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=300" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l25 lab=up_network}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l27 lab=p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
T {stands in for the PMOS data device of six legs, about 37 ohm} 60 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 0 0 0 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=300" m=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 300 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l31 lab=up_network}
C {devices/lab_pin.sym} 340 0 0 1 {name=l32 lab=vdd}
T {stands in for the PMOS data device of six legs, about 37 ohm} 380 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 640 0 0 0 {name=R1 value="\{568.3*rscale\}" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l33 lab=up_network}
C {devices/lab_pin.sym} 640 30 0 0 {name=l34 lab=centre}
T {fixed branch of six legs, 3.41k / 6} 700 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 0 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l35 lab=up_finger0}
C {devices/lab_pin.sym} 940 0 0 0 {name=l36 lab=zu0}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l37 lab=up_network}
C {devices/lab_pin.sym} 980 0 0 1 {name=l38 lab=vss}
T {bit 0, about the on-resistance of six leg fingers at mid-rail} 1020 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 0 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l39 lab=up_network}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l40 lab=zu_n0}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l41 lab=up_finger0}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l42 lab=vdd}
T {bit 0, about the on-resistance of six leg fingers at mid-rail} 1340 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=R2 value="\{12500.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l43 lab=up_finger0}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l44 lab=centre}
T {bit 0, 75k / 6 / 2^0} 1660 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l45 lab=up_finger1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l46 lab=zu1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l47 lab=up_network}
C {devices/lab_pin.sym} 20 260 0 1 {name=l48 lab=vss}
T {bit 1, about the on-resistance of six leg fingers at mid-rail} 60 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 260 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 340 290 0 1 {name=l49 lab=up_network}
C {devices/lab_pin.sym} 300 260 0 0 {name=l50 lab=zu_n1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l51 lab=up_finger1}
C {devices/lab_pin.sym} 340 260 0 1 {name=l52 lab=vdd}
T {bit 1, about the on-resistance of six leg fingers at mid-rail} 380 190 0 0 0.2 0.2 {}
C {devices/res.sym} 640 260 0 0 {name=R3 value="\{6250.0*rscale\}" m=1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l53 lab=up_finger1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l54 lab=centre}
T {bit 1, 75k / 6 / 2^1} 700 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 260 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 980 290 0 1 {name=l55 lab=up_finger2}
C {devices/lab_pin.sym} 940 260 0 0 {name=l56 lab=zu2}
C {devices/lab_pin.sym} 980 230 0 1 {name=l57 lab=up_network}
C {devices/lab_pin.sym} 980 260 0 1 {name=l58 lab=vss}
T {bit 2, about the on-resistance of six leg fingers at mid-rail} 1020 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 260 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l59 lab=up_network}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l60 lab=zu_n2}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l61 lab=up_finger2}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l62 lab=vdd}
T {bit 2, about the on-resistance of six leg fingers at mid-rail} 1340 190 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 260 0 0 {name=R4 value="\{3125.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l63 lab=up_finger2}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l64 lab=centre}
T {bit 2, 75k / 6 / 2^2} 1660 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 520 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l65 lab=up_finger3}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=zu3}
C {devices/lab_pin.sym} 20 490 0 1 {name=l67 lab=up_network}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {bit 3, about the on-resistance of six leg fingers at mid-rail} 60 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 520 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 340 550 0 1 {name=l69 lab=up_network}
C {devices/lab_pin.sym} 300 520 0 0 {name=l70 lab=zu_n3}
C {devices/lab_pin.sym} 340 490 0 1 {name=l71 lab=up_finger3}
C {devices/lab_pin.sym} 340 520 0 1 {name=l72 lab=vdd}
T {bit 3, about the on-resistance of six leg fingers at mid-rail} 380 450 0 0 0.2 0.2 {}
C {devices/res.sym} 640 520 0 0 {name=R5 value="\{1562.5*rscale\}" m=1}
C {devices/lab_pin.sym} 640 490 0 0 {name=l73 lab=up_finger3}
C {devices/lab_pin.sym} 640 550 0 0 {name=l74 lab=centre}
T {bit 3, 75k / 6 / 2^3} 700 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 520 0 0 {name=M11 model=nmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l75 lab=up_finger4}
C {devices/lab_pin.sym} 940 520 0 0 {name=l76 lab=zu4}
C {devices/lab_pin.sym} 980 490 0 1 {name=l77 lab=up_network}
C {devices/lab_pin.sym} 980 520 0 1 {name=l78 lab=vss}
T {bit 4, about the on-resistance of six leg fingers at mid-rail} 1020 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 520 0 0 {name=M12 model=pmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l79 lab=up_network}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l80 lab=zu_n4}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l81 lab=up_finger4}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l82 lab=vdd}
T {bit 4, about the on-resistance of six leg fingers at mid-rail} 1340 450 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 520 0 0 {name=R6 value="\{781.2*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l83 lab=up_finger4}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l84 lab=centre}
T {bit 4, 75k / 6 / 2^4} 1660 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=M13 model=nmos_lvt w=0 l=20n extra="nfin=196" m=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l85 lab=down_network}
C {devices/lab_pin.sym} -20 780 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l87 lab=n}
C {devices/lab_pin.sym} 20 780 0 1 {name=l88 lab=vss}
T {stands in for the NMOS data device of six legs, about 37 ohm} 60 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 780 0 0 {name=M14 model=pmos_lvt w=0 l=20n extra="nfin=196" m=1}
C {devices/lab_pin.sym} 340 810 0 1 {name=l89 lab=n}
C {devices/lab_pin.sym} 300 780 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 340 750 0 1 {name=l91 lab=down_network}
C {devices/lab_pin.sym} 340 780 0 1 {name=l92 lab=vdd}
T {stands in for the NMOS data device of six legs, about 37 ohm} 380 710 0 0 0.2 0.2 {}
C {devices/res.sym} 640 780 0 0 {name=R7 value="\{568.3*rscale\}" m=1}
C {devices/lab_pin.sym} 640 750 0 0 {name=l93 lab=down_network}
C {devices/lab_pin.sym} 640 810 0 0 {name=l94 lab=centre}
T {fixed branch of six legs, 3.41k / 6} 700 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 780 0 0 {name=M15 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 980 810 0 1 {name=l95 lab=down_finger0}
C {devices/lab_pin.sym} 940 780 0 0 {name=l96 lab=zd0}
C {devices/lab_pin.sym} 980 750 0 1 {name=l97 lab=down_network}
C {devices/lab_pin.sym} 980 780 0 1 {name=l98 lab=vss}
T {bit 0, about the on-resistance of six leg fingers at mid-rail} 1020 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 780 0 0 {name=M16 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l99 lab=down_network}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l100 lab=zd_n0}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l101 lab=down_finger0}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l102 lab=vdd}
T {bit 0, about the on-resistance of six leg fingers at mid-rail} 1340 710 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 780 0 0 {name=R8 value="\{12500.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l103 lab=down_finger0}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l104 lab=centre}
T {bit 0, 75k / 6 / 2^0} 1660 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1040 0 0 {name=M17 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l105 lab=down_finger1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l106 lab=zd1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l107 lab=down_network}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l108 lab=vss}
T {bit 1, about the on-resistance of six leg fingers at mid-rail} 60 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 1040 0 0 {name=M18 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l109 lab=down_network}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l110 lab=zd_n1}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l111 lab=down_finger1}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l112 lab=vdd}
T {bit 1, about the on-resistance of six leg fingers at mid-rail} 380 970 0 0 0.2 0.2 {}
C {devices/res.sym} 640 1040 0 0 {name=R9 value="\{6250.0*rscale\}" m=1}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l113 lab=down_finger1}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l114 lab=centre}
T {bit 1, 75k / 6 / 2^1} 700 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1040 0 0 {name=M19 model=nmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l115 lab=down_finger2}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l116 lab=zd2}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l117 lab=down_network}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l118 lab=vss}
T {bit 2, about the on-resistance of six leg fingers at mid-rail} 1020 970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1040 0 0 {name=M20 model=pmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l119 lab=down_network}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l120 lab=zd_n2}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l121 lab=down_finger2}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l122 lab=vdd}
T {bit 2, about the on-resistance of six leg fingers at mid-rail} 1340 970 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1040 0 0 {name=R10 value="\{3125.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l123 lab=down_finger2}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l124 lab=centre}
T {bit 2, 75k / 6 / 2^2} 1660 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1300 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l125 lab=down_finger3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l126 lab=zd3}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l127 lab=down_network}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l128 lab=vss}
T {bit 3, about the on-resistance of six leg fingers at mid-rail} 60 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 320 1300 0 0 {name=M22 model=pmos_lvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l129 lab=down_network}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l130 lab=zd_n3}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l131 lab=down_finger3}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l132 lab=vdd}
T {bit 3, about the on-resistance of six leg fingers at mid-rail} 380 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 640 1300 0 0 {name=R11 value="\{1562.5*rscale\}" m=1}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l133 lab=down_finger3}
C {devices/lab_pin.sym} 640 1330 0 0 {name=l134 lab=centre}
T {bit 3, 75k / 6 / 2^3} 700 1230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 1300 0 0 {name=M23 model=nmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l135 lab=down_finger4}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l136 lab=zd4}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l137 lab=down_network}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l138 lab=vss}
T {bit 4, about the on-resistance of six leg fingers at mid-rail} 1020 1230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 1300 0 0 {name=M24 model=pmos_lvt w=0 l=20n extra="nfin=128" m=1}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l139 lab=down_network}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l140 lab=zd_n4}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l141 lab=down_finger4}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l142 lab=vdd}
T {bit 4, about the on-resistance of six leg fingers at mid-rail} 1340 1230 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1300 0 0 {name=R12 value="\{781.2*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l143 lab=down_finger4}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l144 lab=centre}
T {bit 4, 75k / 6 / 2^4} 1660 1230 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
T {Replica PMOS injection DAC} -400 -760 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -680 0 0 {name=p1 lab=bias}
C {devices/lab_pin.sym} -400 -680 0 1 {name=l1 lab=bias}
C {devices/ipin.sym} -400 -640 0 0 {name=p2 lab=d0}
C {devices/lab_pin.sym} -400 -640 0 1 {name=l2 lab=d0}
C {devices/ipin.sym} -400 -600 0 0 {name=p3 lab=d1}
C {devices/lab_pin.sym} -400 -600 0 1 {name=l3 lab=d1}
C {devices/ipin.sym} -400 -560 0 0 {name=p4 lab=d2}
C {devices/lab_pin.sym} -400 -560 0 1 {name=l4 lab=d2}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=d3}
C {devices/lab_pin.sym} -400 -520 0 1 {name=l5 lab=d3}
C {devices/ipin.sym} -400 -480 0 0 {name=p6 lab=d4}
C {devices/lab_pin.sym} -400 -480 0 1 {name=l6 lab=d4}
C {devices/ipin.sym} -400 -440 0 0 {name=p7 lab=d5}
C {devices/lab_pin.sym} -400 -440 0 1 {name=l7 lab=d5}
C {devices/ipin.sym} -400 -400 0 0 {name=p8 lab=enable}
C {devices/lab_pin.sym} -400 -400 0 1 {name=l8 lab=enable}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=gp}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l9 lab=gp}
C {devices/ipin.sym} -400 -320 0 0 {name=p10 lab=gn}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l10 lab=gn}
C {devices/opin.sym} -400 -280 0 0 {name=p11 lab=outp}
C {devices/lab_pin.sym} -400 -280 0 1 {name=l11 lab=outp}
C {devices/opin.sym} -400 -240 0 0 {name=p12 lab=outn}
C {devices/lab_pin.sym} -400 -240 0 1 {name=l12 lab=outn}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l13 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p14 lab=vss}
C {devices/lab_pin.sym} -400 -160 0 1 {name=l14 lab=vss}
C {devices/pmos4.sym} 0 600 0 0 {name=M3 model=pmos_slvt w=0 l=20n extra="nfin=32" m="\{mult\}"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 630 0 1 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l3 lab=gp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l4 lab=vdd}
T {32 fins: an eighth of the main steering switch} 80 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 800 0 0 {name=M4 model=pmos_slvt w=0 l=20n extra="nfin=32" m="\{mult\}"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 20 830 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l7 lab=gn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l8 lab=vdd}
T {32 fins: matches M3} 80 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 0 0 0 {name=M10 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l10 lab=inner0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=vdd}
T {4 fins a unit: an eighth of the main source} 980 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 200 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 920 170 0 1 {name=l13 lab=inner0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l14 lab=stack0}
C {devices/lab_pin.sym} 880 200 0 0 {name=l15 lab=bias}
C {devices/lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 980 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 400 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 920 370 0 1 {name=l17 lab=stack0}
C {devices/lab_pin.sym} 920 430 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 880 400 0 0 {name=l19 lab=on0_b}
C {devices/lab_pin.sym} 920 400 0 1 {name=l20 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 980 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 600 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 570 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 630 0 1 {name=l22 lab=on0_b}
C {devices/lab_pin.sym} 880 600 0 0 {name=l23 lab=d0}
C {devices/lab_pin.sym} 920 600 0 1 {name=l24 lab=vdd}
T {1 fin: static} 980 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 800 0 0 {name=M14 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 770 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l26 lab=on0_b}
C {devices/lab_pin.sym} 880 800 0 0 {name=l27 lab=enable}
C {devices/lab_pin.sym} 920 800 0 1 {name=l28 lab=vdd}
T {1 fin: static} 980 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 1000 0 0 {name=M15 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 970 0 1 {name=l29 lab=on0_b}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l30 lab=series0}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l31 lab=d0}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l32 lab=vss}
T {1 fin: static} 980 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 1200 0 0 {name=M16 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l33 lab=series0}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l35 lab=enable}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l36 lab=vss}
T {1 fin: static} 980 1180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 0 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l38 lab=inner1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l39 lab=bias}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l40 lab=vdd}
T {4 fins a unit: an eighth of the main source} 1680 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 200 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l41 lab=inner1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l42 lab=stack1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l43 lab=bias}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 1680 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 400 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l45 lab=stack1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l47 lab=on1_b}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 1680 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 600 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l50 lab=on1_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l52 lab=vdd}
T {1 fin: static} 1680 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 800 0 0 {name=M24 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l54 lab=on1_b}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l55 lab=enable}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l56 lab=vdd}
T {1 fin: static} 1680 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1000 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l57 lab=on1_b}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l58 lab=series1}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l59 lab=d1}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l60 lab=vss}
T {1 fin: static} 1680 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1200 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l61 lab=series1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l63 lab=enable}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l64 lab=vss}
T {1 fin: static} 1680 1180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 0 0 0 {name=M30 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l66 lab=inner2}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l67 lab=bias}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l68 lab=vdd}
T {4 fins a unit: an eighth of the main source} 2380 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 200 0 0 {name=M31 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l69 lab=inner2}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l70 lab=stack2}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l71 lab=bias}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l72 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 2380 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 400 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l73 lab=stack2}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l74 lab=tail}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l75 lab=on2_b}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l76 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 2380 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 600 0 0 {name=M33 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l78 lab=on2_b}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l79 lab=d2}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l80 lab=vdd}
T {1 fin: static} 2380 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 800 0 0 {name=M34 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l82 lab=on2_b}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l83 lab=enable}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l84 lab=vdd}
T {1 fin: static} 2380 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2300 1000 0 0 {name=M35 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l85 lab=on2_b}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l86 lab=series2}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l87 lab=d2}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l88 lab=vss}
T {1 fin: static} 2380 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2300 1200 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l89 lab=series2}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l91 lab=enable}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l92 lab=vss}
T {1 fin: static} 2380 1180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M40 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l94 lab=inner3}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l95 lab=bias}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l96 lab=vdd}
T {4 fins a unit: an eighth of the main source} 3080 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 200 0 0 {name=M41 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l97 lab=inner3}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l98 lab=stack3}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l99 lab=bias}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l100 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 3080 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 400 0 0 {name=M42 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l101 lab=stack3}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l102 lab=tail}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l103 lab=on3_b}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l104 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 3080 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 600 0 0 {name=M43 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l106 lab=on3_b}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l107 lab=d3}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l108 lab=vdd}
T {1 fin: static} 3080 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 800 0 0 {name=M44 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l110 lab=on3_b}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l111 lab=enable}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l112 lab=vdd}
T {1 fin: static} 3080 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 1000 0 0 {name=M45 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l113 lab=on3_b}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l114 lab=series3}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l115 lab=d3}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l116 lab=vss}
T {1 fin: static} 3080 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 1200 0 0 {name=M46 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l117 lab=series3}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l119 lab=enable}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l120 lab=vss}
T {1 fin: static} 3080 1180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 0 0 0 {name=M50 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l122 lab=inner4}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l123 lab=bias}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l124 lab=vdd}
T {4 fins a unit: an eighth of the main source} 3780 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 200 0 0 {name=M51 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l125 lab=inner4}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l126 lab=stack4}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l127 lab=bias}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l128 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 3780 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 400 0 0 {name=M52 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l129 lab=stack4}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l130 lab=tail}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l131 lab=on4_b}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l132 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 3780 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 600 0 0 {name=M53 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l134 lab=on4_b}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l135 lab=d4}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l136 lab=vdd}
T {1 fin: static} 3780 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 800 0 0 {name=M54 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l138 lab=on4_b}
C {devices/lab_pin.sym} 3680 800 0 0 {name=l139 lab=enable}
C {devices/lab_pin.sym} 3720 800 0 1 {name=l140 lab=vdd}
T {1 fin: static} 3780 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3700 1000 0 0 {name=M55 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 970 0 1 {name=l141 lab=on4_b}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l142 lab=series4}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l143 lab=d4}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l144 lab=vss}
T {1 fin: static} 3780 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3700 1200 0 0 {name=M56 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 1170 0 1 {name=l145 lab=series4}
C {devices/lab_pin.sym} 3720 1230 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 3680 1200 0 0 {name=l147 lab=enable}
C {devices/lab_pin.sym} 3720 1200 0 1 {name=l148 lab=vss}
T {1 fin: static} 3780 1180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 0 0 0 {name=M60 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l150 lab=inner5}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l151 lab=bias}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l152 lab=vdd}
T {4 fins a unit: an eighth of the main source} 4480 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 200 0 0 {name=M61 model=pmos_rvt w=0 l=20n extra="nfin=4" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l153 lab=inner5}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l154 lab=stack5}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l155 lab=bias}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l156 lab=vdd}
T {4 fins a unit: an eighth of the main stack} 4480 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 400 0 0 {name=M62 model=pmos_rvt w=0 l=20n extra="nfin=2" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 370 0 1 {name=l157 lab=stack5}
C {devices/lab_pin.sym} 4420 430 0 1 {name=l158 lab=tail}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l159 lab=on5_b}
C {devices/lab_pin.sym} 4420 400 0 1 {name=l160 lab=vdd}
T {2 fins a unit: an eighth of the main bit switch} 4480 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 600 0 0 {name=M63 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l162 lab=on5_b}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l163 lab=d5}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l164 lab=vdd}
T {1 fin: static} 4480 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 800 0 0 {name=M64 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l166 lab=on5_b}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l167 lab=enable}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l168 lab=vdd}
T {1 fin: static} 4480 780 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4400 1000 0 0 {name=M65 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 970 0 1 {name=l169 lab=on5_b}
C {devices/lab_pin.sym} 4420 1030 0 1 {name=l170 lab=series5}
C {devices/lab_pin.sym} 4380 1000 0 0 {name=l171 lab=d5}
C {devices/lab_pin.sym} 4420 1000 0 1 {name=l172 lab=vss}
T {1 fin: static} 4480 980 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4400 1200 0 0 {name=M66 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l173 lab=series5}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l175 lab=enable}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l176 lab=vss}
T {1 fin: static} 4480 1180 0 0 0.2 0.2 {}

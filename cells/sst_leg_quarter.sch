v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=gate}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=gate}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=zu_n0}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=zu_n0}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=zu_n1}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=zu_n1}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=zu_n2}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=zu_n2}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=zu_n3}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=zu_n3}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=zu_n4}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=zu_n4}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=zd0}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=zd0}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=zd1}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=zd1}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=zd2}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=zd2}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=zd3}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=zd3}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=zd4}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=zd4}
C {devices/iopin.sym} -500 440 0 0 {name=p12 lab=pad}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=pad}
C {devices/iopin.sym} -500 480 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} -500 480 0 1 {name=l13 lab=vdd}
C {devices/iopin.sym} -500 520 0 0 {name=p14 lab=vss}
C {devices/lab_pin.sym} -500 520 0 1 {name=l14 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=up}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 lab=vdd}
T {data pull-up, a quarter of the unit leg's 32 fins} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l19 lab=down}
C {devices/lab_pin.sym} 300 0 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 340 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l22 lab=vss}
T {data pull-down, a quarter of the unit leg's 24 fins} 380 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 640 0 0 0 {name=R1 value="\{13.64k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l23 lab=up}
C {devices/lab_pin.sym} 640 30 0 0 {name=l24 lab=pad}
T {fixed branch, four times the unit leg's 3.41k} 700 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 960 0 0 0 {name=R2 value="\{13.64k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l25 lab=pad}
C {devices/lab_pin.sym} 960 30 0 0 {name=l26 lab=down}
T {fixed branch, four times the unit leg's 3.41k} 1020 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l27 lab=up0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l28 lab=zu_n0}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l29 lab=up}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l30 lab=vdd}
T {bit 0 enable, 1 fin, the least drawable (a quarter is 0.25)} 1340 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=R3 value="\{300k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l31 lab=up0}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l32 lab=pad}
T {bit 0, 300k / 2^0} 1660 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=down0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=zd0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=down}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {bit 0 enable, 1 fin, the least drawable (a quarter is 0.25)} 60 190 0 0 0.2 0.2 {}
C {devices/res.sym} 320 260 0 0 {name=R4 value="\{300k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 320 230 0 0 {name=l37 lab=pad}
C {devices/lab_pin.sym} 320 290 0 0 {name=l38 lab=down0}
T {bit 0, 300k / 2^0} 380 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 260 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 660 290 0 1 {name=l39 lab=up1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l40 lab=zu_n1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l41 lab=up}
C {devices/lab_pin.sym} 660 260 0 1 {name=l42 lab=vdd}
T {bit 1 enable, 1 fin, the least drawable (a quarter is 0.5)} 700 190 0 0 0.2 0.2 {}
C {devices/res.sym} 960 260 0 0 {name=R5 value="\{150k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 960 230 0 0 {name=l43 lab=up1}
C {devices/lab_pin.sym} 960 290 0 0 {name=l44 lab=pad}
T {bit 1, 300k / 2^1} 1020 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 260 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l45 lab=down1}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l46 lab=zd1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l47 lab=down}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l48 lab=vss}
T {bit 1 enable, 1 fin, the least drawable (a quarter is 0.5)} 1340 190 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 260 0 0 {name=R6 value="\{150k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l49 lab=pad}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l50 lab=down1}
T {bit 1, 300k / 2^1} 1660 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=up2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l52 lab=zu_n2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l53 lab=up}
C {devices/lab_pin.sym} 20 520 0 1 {name=l54 lab=vdd}
T {bit 2 enable, a quarter of the unit leg's 4 fins} 60 450 0 0 0.2 0.2 {}
C {devices/res.sym} 320 520 0 0 {name=R7 value="\{75k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 320 490 0 0 {name=l55 lab=up2}
C {devices/lab_pin.sym} 320 550 0 0 {name=l56 lab=pad}
T {bit 2, 300k / 2^2} 380 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 640 520 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 660 490 0 1 {name=l57 lab=down2}
C {devices/lab_pin.sym} 620 520 0 0 {name=l58 lab=zd2}
C {devices/lab_pin.sym} 660 550 0 1 {name=l59 lab=down}
C {devices/lab_pin.sym} 660 520 0 1 {name=l60 lab=vss}
T {bit 2 enable, a quarter of the unit leg's 4 fins} 700 450 0 0 0.2 0.2 {}
C {devices/res.sym} 960 520 0 0 {name=R8 value="\{75k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 960 490 0 0 {name=l61 lab=pad}
C {devices/lab_pin.sym} 960 550 0 0 {name=l62 lab=down2}
T {bit 2, 300k / 2^2} 1020 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 520 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l63 lab=up3}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l64 lab=zu_n3}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l65 lab=up}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l66 lab=vdd}
T {bit 3 enable, a quarter of the unit leg's 8 fins} 1340 450 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 520 0 0 {name=R9 value="\{37.5k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l67 lab=up3}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l68 lab=pad}
T {bit 3, 300k / 2^3} 1660 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l69 lab=down3}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 lab=zd3}
C {devices/lab_pin.sym} 20 810 0 1 {name=l71 lab=down}
C {devices/lab_pin.sym} 20 780 0 1 {name=l72 lab=vss}
T {bit 3 enable, a quarter of the unit leg's 8 fins} 60 710 0 0 0.2 0.2 {}
C {devices/res.sym} 320 780 0 0 {name=R10 value="\{37.5k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 320 750 0 0 {name=l73 lab=pad}
C {devices/lab_pin.sym} 320 810 0 0 {name=l74 lab=down3}
T {bit 3, 300k / 2^3} 380 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 780 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 660 810 0 1 {name=l75 lab=up4}
C {devices/lab_pin.sym} 620 780 0 0 {name=l76 lab=zu_n4}
C {devices/lab_pin.sym} 660 750 0 1 {name=l77 lab=up}
C {devices/lab_pin.sym} 660 780 0 1 {name=l78 lab=vdd}
T {bit 4 enable, a quarter of the unit leg's 16 fins} 700 710 0 0 0.2 0.2 {}
C {devices/res.sym} 960 780 0 0 {name=R11 value="\{18.75k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 960 750 0 0 {name=l79 lab=up4}
C {devices/lab_pin.sym} 960 810 0 0 {name=l80 lab=pad}
T {bit 4, 300k / 2^4} 1020 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1280 780 0 0 {name=M12 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l81 lab=down4}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l82 lab=zd4}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l83 lab=down}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l84 lab=vss}
T {bit 4 enable, a quarter of the unit leg's 16 fins} 1340 710 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 780 0 0 {name=R12 value="\{18.75k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l85 lab=pad}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l86 lab=down4}
T {bit 4, 300k / 2^4} 1660 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1040 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=20" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=gate}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l90 lab=vdd}
T {dummy gate load on its own rail, so the predriver drives about a unit leg's gate} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=15" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l92 lab=gate}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l94 lab=vss}
T {dummy gate load on its own rail, so the predriver drives about a unit leg's gate} 380 970 0 0 0.2 0.2 {}

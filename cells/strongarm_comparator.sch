v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with offset trim} -400 -240 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
N -400 0 -360 0 {lab=inp}
C {devices/lab_pin.sym} -360 0 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
N -400 40 -360 40 {lab=inn}
C {devices/lab_pin.sym} -360 40 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clock}
N -400 80 -360 80 {lab=clock}
C {devices/lab_pin.sym} -360 80 0 1 {name=l3 sig_type=std_logic lab=clock}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=enable}
N -400 120 -360 120 {lab=enable}
C {devices/lab_pin.sym} -360 120 0 1 {name=l4 sig_type=std_logic lab=enable}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=trim0}
N -400 160 -360 160 {lab=trim0}
C {devices/lab_pin.sym} -360 160 0 1 {name=l5 sig_type=std_logic lab=trim0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=trim1}
N -400 200 -360 200 {lab=trim1}
C {devices/lab_pin.sym} -360 200 0 1 {name=l6 sig_type=std_logic lab=trim1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=trim2}
N -400 240 -360 240 {lab=trim2}
C {devices/lab_pin.sym} -360 240 0 1 {name=l7 sig_type=std_logic lab=trim2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
N -400 280 -360 280 {lab=trim3}
C {devices/lab_pin.sym} -360 280 0 1 {name=l8 sig_type=std_logic lab=trim3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=trim4}
N -400 320 -360 320 {lab=trim4}
C {devices/lab_pin.sym} -360 320 0 1 {name=l9 sig_type=std_logic lab=trim4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=trim5}
N -400 360 -360 360 {lab=trim5}
C {devices/lab_pin.sym} -360 360 0 1 {name=l10 sig_type=std_logic lab=trim5}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=decision}
N -400 400 -360 400 {lab=decision}
C {devices/lab_pin.sym} -360 400 0 1 {name=l11 sig_type=std_logic lab=decision}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=valid}
N -400 440 -360 440 {lab=valid}
C {devices/lab_pin.sym} -360 440 0 1 {name=l12 sig_type=std_logic lab=valid}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
N -400 480 -360 480 {lab=vdd}
C {devices/lab_pin.sym} -360 480 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
N -400 520 -360 520 {lab=vss}
C {devices/lab_pin.sym} -360 520 0 1 {name=l14 sig_type=std_logic lab=vss}
T {clock gate} 560 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 600 0 0 0 {name=MGP1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {2 fins, NAND of clock and enable} 690 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 200 0 0 {name=MGP2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l20 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 620 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {2 fins, holds the reset while disabled} 690 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 400 0 0 {name=MGN1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l23 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l24 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 580 400 0 0 {name=l25 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 620 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {2 fins, NAND stack} 690 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 600 0 0 {name=MGN2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l27 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 620 630 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l29 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 620 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {2 fins, NAND stack} 690 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 800 0 0 {name=MGP3 model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l32 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 580 800 0 0 {name=l33 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 620 800 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {6 fins, drives 20 fins of tail and reset gates} 690 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 1000 0 0 {name=MGN3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l35 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l37 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l38 sig_type=std_logic lab=vss}
T {4 fins, strobe edges near 15 ps} 690 990 0 0 0.2 0.2 {}
T {input pair} 1160 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 1200 0 0 0 {name=MT model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l42 sig_type=std_logic lab=vss}
T {8 lvt fins, integrates for about 0.3 ns at tt, low leakage when disabled} 1290 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 200 0 0 {name=MIP model=nmos_slvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l43 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l45 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {16 slvt fins, gain at a 0.30 V common mode at ss} 1290 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 400 0 0 {name=MIN model=nmos_slvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l47 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l49 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {16 slvt fins, matches MIP} 1290 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=CBP m=1 value="\{47*0.6f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l51 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l52 sig_type=std_logic lab=vss}
T {47 units, set the trim range to about 43 mV at ss and 0 C} 1290 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=CBN m=1 value="\{47*0.6f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l54 sig_type=std_logic lab=vss}
T {matches CBP} 1290 790 0 0 0.2 0.2 {}
T {trim capacitors} 1760 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1800 0 0 0 {name=MWF model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l55 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l56 sig_type=std_logic lab=cap_fixed}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {always on, centres code 32} 1890 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 200 0 0 {name=CF m=1 value="\{(1*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l59 sig_type=std_logic lab=cap_fixed}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 400 0 0 {name=MWD model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l61 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l62 sig_type=std_logic lab=cap_dummy}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {always off, matches the load of MWF} 1890 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=CD m=1 value="\{(1*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l65 sig_type=std_logic lab=cap_dummy}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 800 0 0 {name=MWP0 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l67 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l68 sig_type=std_logic lab=cap_p0}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l69 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {1 slvt fin, slows dp while trim0 is clear, PMOS passes the top of the dp swing} 1890 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1000 0 0 {name=CP0 m=1 value="\{(1*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l71 sig_type=std_logic lab=cap_p0}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l72 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 1200 0 0 {name=MWN0 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l73 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l74 sig_type=std_logic lab=cap_n0}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l75 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {1 slvt fin, slows dn while trim0 is set} 1890 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1400 0 0 {name=CN0 m=1 value="\{(1*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l77 sig_type=std_logic lab=cap_n0}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l78 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 1390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 1600 0 0 {name=MWP1 model=pmos_slvt w=0 l=20n extra="nfin=1" m=2}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l79 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l80 sig_type=std_logic lab=cap_p1}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l81 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {2 slvt fins, slows dp while trim1 is clear, PMOS passes the top of the dp swing} 1890 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1800 0 0 {name=CP1 m=1 value="\{(2*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1770 0 1 {name=l83 sig_type=std_logic lab=cap_p1}
C {devices/lab_pin.sym} 1800 1830 0 1 {name=l84 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 2000 0 0 {name=MWN1 model=pmos_slvt w=0 l=20n extra="nfin=1" m=2}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l85 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l86 sig_type=std_logic lab=cap_n1}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l87 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {2 slvt fins, slows dn while trim1 is set} 1890 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2200 0 0 {name=CN1 m=1 value="\{(2*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2170 0 1 {name=l89 sig_type=std_logic lab=cap_n1}
C {devices/lab_pin.sym} 1800 2230 0 1 {name=l90 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 2190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 2400 0 0 {name=MWP2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=4}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l91 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l92 sig_type=std_logic lab=cap_p2}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l93 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {4 slvt fins, slows dp while trim2 is clear, PMOS passes the top of the dp swing} 1890 2390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2600 0 0 {name=CP2 m=1 value="\{(4*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l95 sig_type=std_logic lab=cap_p2}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 2590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 2800 0 0 {name=MWN2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=4}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l97 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l98 sig_type=std_logic lab=cap_n2}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l99 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {4 slvt fins, slows dn while trim2 is set} 1890 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3000 0 0 {name=CN2 m=1 value="\{(4*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2970 0 1 {name=l101 sig_type=std_logic lab=cap_n2}
C {devices/lab_pin.sym} 1800 3030 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 2990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 3200 0 0 {name=MWP3 model=pmos_slvt w=0 l=20n extra="nfin=1" m=8}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l103 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l104 sig_type=std_logic lab=cap_p3}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l105 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {8 slvt fins, slows dp while trim3 is clear, PMOS passes the top of the dp swing} 1890 3190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3400 0 0 {name=CP3 m=1 value="\{(8*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 3370 0 1 {name=l107 sig_type=std_logic lab=cap_p3}
C {devices/lab_pin.sym} 1800 3430 0 1 {name=l108 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 3390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 3600 0 0 {name=MWN3 model=pmos_slvt w=0 l=20n extra="nfin=1" m=8}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l109 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l110 sig_type=std_logic lab=cap_n3}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l111 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {8 slvt fins, slows dn while trim3 is set} 1890 3590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3800 0 0 {name=CN3 m=1 value="\{(8*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 3770 0 1 {name=l113 sig_type=std_logic lab=cap_n3}
C {devices/lab_pin.sym} 1800 3830 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 3790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 4000 0 0 {name=MWP4 model=pmos_slvt w=0 l=20n extra="nfin=1" m=16}
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l115 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l116 sig_type=std_logic lab=cap_p4}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l117 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {16 slvt fins, slows dp while trim4 is clear, PMOS passes the top of the dp swing} 1890 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4200 0 0 {name=CP4 m=1 value="\{(16*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 4170 0 1 {name=l119 sig_type=std_logic lab=cap_p4}
C {devices/lab_pin.sym} 1800 4230 0 1 {name=l120 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 4190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 4400 0 0 {name=MWN4 model=pmos_slvt w=0 l=20n extra="nfin=1" m=16}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l121 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l122 sig_type=std_logic lab=cap_n4}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l123 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {16 slvt fins, slows dn while trim4 is set} 1890 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4600 0 0 {name=CN4 m=1 value="\{(16*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 4570 0 1 {name=l125 sig_type=std_logic lab=cap_n4}
C {devices/lab_pin.sym} 1800 4630 0 1 {name=l126 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 4590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 4800 0 0 {name=MWP5 model=pmos_slvt w=0 l=20n extra="nfin=1" m=32}
C {devices/lab_pin.sym} 1820 4770 0 1 {name=l127 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1820 4830 0 1 {name=l128 sig_type=std_logic lab=cap_p5}
C {devices/lab_pin.sym} 1780 4800 0 0 {name=l129 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1820 4800 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {32 slvt fins, slows dp while trim5 is clear, PMOS passes the top of the dp swing} 1890 4790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 5000 0 0 {name=CP5 m=1 value="\{(32*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 4970 0 1 {name=l131 sig_type=std_logic lab=cap_p5}
C {devices/lab_pin.sym} 1800 5030 0 1 {name=l132 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 4990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 5200 0 0 {name=MWN5 model=pmos_slvt w=0 l=20n extra="nfin=1" m=32}
C {devices/lab_pin.sym} 1820 5170 0 1 {name=l133 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 5230 0 1 {name=l134 sig_type=std_logic lab=cap_n5}
C {devices/lab_pin.sym} 1780 5200 0 0 {name=l135 sig_type=std_logic lab=trim5_b}
C {devices/lab_pin.sym} 1820 5200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {32 slvt fins, slows dn while trim5 is set} 1890 5190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 5400 0 0 {name=CN5 m=1 value="\{(32*0.6f - cwire)*cscale\}" footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 5370 0 1 {name=l137 sig_type=std_logic lab=cap_n5}
C {devices/lab_pin.sym} 1800 5430 0 1 {name=l138 sig_type=std_logic lab=vss}
T {0.6 fF a unit less the wire load that the netlist adds, so every unit is equal} 1890 5390 0 0 0.2 0.2 {}
T {trim inverters} 2360 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 2400 0 0 0 {name=MBP0 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l140 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l141 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 200 0 0 {name=MBN0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l143 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l145 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l146 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 400 0 0 {name=MBP1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l148 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l149 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 600 0 0 {name=MBN1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l151 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l153 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l154 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 800 0 0 {name=MBP2 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l156 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l157 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 1000 0 0 {name=MBN2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l159 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l161 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l162 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 1200 0 0 {name=MBP3 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l164 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l165 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 1400 0 0 {name=MBN3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l167 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l169 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l170 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 1390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 1600 0 0 {name=MBP4 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l172 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l173 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 1590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 1800 0 0 {name=MBN4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l175 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l177 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l178 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 2000 0 0 {name=MBP5 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l180 sig_type=std_logic lab=trim5_b}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l181 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {1 fin, static inverter} 2490 1990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 2200 0 0 {name=MBN5 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 2170 0 1 {name=l183 sig_type=std_logic lab=trim5_b}
C {devices/lab_pin.sym} 2420 2230 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l185 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 2420 2200 0 1 {name=l186 sig_type=std_logic lab=vss}
T {1 fin, static inverter} 2490 2190 0 0 0.2 0.2 {}
T {latch} 2960 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 3000 0 0 0 {name=MXP model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l187 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l188 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l189 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l190 sig_type=std_logic lab=vss}
T {4 fins, resolves 1 mV within 0.6 ns at ss} 3090 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 200 0 0 {name=MXN model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l191 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l192 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l193 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l194 sig_type=std_logic lab=vss}
T {4 fins, matches MXP} 3090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 400 0 0 {name=MYP model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l196 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l197 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {4 fins, regeneration with MXP} 3090 390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 600 0 0 {name=MYN model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l200 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l201 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {4 fins, matches MYP} 3090 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 800 0 0 {name=MRDP model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l204 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l205 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {4 fins, recharges dp and its trim capacitors within the reset phase} 3090 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 1000 0 0 {name=MRDN model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l208 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l209 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {4 fins, matches MRDP} 3090 990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 1200 0 0 {name=MRLP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l212 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l213 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {2 fins, resets lp} 3090 1190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 1400 0 0 {name=MRLN model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l216 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l217 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {2 fins, resets ln} 3090 1390 0 0 0.2 0.2 {}
T {detectors} 3560 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 3600 0 0 0 {name=MDPP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l220 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l221 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {1 fin against 3, trips low so a latch near balance is not taken as a decision} 3690 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3600 200 0 0 {name=MDPN model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l223 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l225 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l226 sig_type=std_logic lab=vss}
T {3 fins, low trip point} 3690 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3600 400 0 0 {name=MDNP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l228 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l229 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {1 fin, matches MDPP} 3690 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3600 600 0 0 {name=MDNN model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l231 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l233 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l234 sig_type=std_logic lab=vss}
T {3 fins, matches MDPN} 3690 590 0 0 0.2 0.2 {}
T {SR latch} 4160 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 4200 0 0 0 {name=MQP1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l235 sig_type=std_logic lab=q_top}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l236 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l237 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {2 fins, NOR stack} 4290 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4200 200 0 0 {name=MQP2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l239 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l240 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l241 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {2 fins, NOR stack} 4290 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4200 400 0 0 {name=MQN1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l243 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l245 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l246 sig_type=std_logic lab=vss}
T {1 fin, the SR latch only drives its own gates} 4290 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4200 600 0 0 {name=MQN2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l247 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l249 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l250 sig_type=std_logic lab=vss}
T {1 fin} 4290 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4200 800 0 0 {name=MQBP1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l252 sig_type=std_logic lab=q_b_mid}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l253 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {2 fins, NOR stack} 4290 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4200 1000 0 0 {name=MQBP2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4220 970 0 1 {name=l255 sig_type=std_logic lab=q_b_mid}
C {devices/lab_pin.sym} 4220 1030 0 1 {name=l256 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l257 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4220 1000 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {2 fins, NOR stack} 4290 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4200 1200 0 0 {name=MQBN1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l259 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l261 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l262 sig_type=std_logic lab=vss}
T {1 fin, matches MQN1} 4290 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4200 1400 0 0 {name=MQBN2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4220 1370 0 1 {name=l263 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 1430 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=l265 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4220 1400 0 1 {name=l266 sig_type=std_logic lab=vss}
T {1 fin} 4290 1390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4200 1600 0 0 {name=MOP model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=l268 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l269 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {4 fins, drives 10 fF of route and the synchroniser} 4290 1590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4200 1800 0 0 {name=MON model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 4220 1770 0 1 {name=l271 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4220 1830 0 1 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l273 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 4220 1800 0 1 {name=l274 sig_type=std_logic lab=vss}
T {3 fins, matches MOP} 4290 1790 0 0 0.2 0.2 {}
T {valid} 4760 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 4800 0 0 0 {name=MKP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l276 sig_type=std_logic lab=decision_low}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l277 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {1 fin, senses the decision pin} 4890 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 200 0 0 {name=MKN model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l279 sig_type=std_logic lab=decision_low}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l281 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l282 sig_type=std_logic lab=vss}
T {1 fin} 4890 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4800 400 0 0 {name=MVP1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l284 sig_type=std_logic lab=valid_mid}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l285 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4820 400 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {2 fins, AOI22 pull-up} 4890 390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4800 600 0 0 {name=MVP2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l288 sig_type=std_logic lab=valid_mid}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l289 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {2 fins} 4890 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4800 800 0 0 {name=MVP3 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 770 0 1 {name=l291 sig_type=std_logic lab=valid_mid}
C {devices/lab_pin.sym} 4820 830 0 1 {name=l292 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l293 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4820 800 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {2 fins} 4890 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4800 1000 0 0 {name=MVP4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 970 0 1 {name=l295 sig_type=std_logic lab=valid_mid}
C {devices/lab_pin.sym} 4820 1030 0 1 {name=l296 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l297 sig_type=std_logic lab=decision_low}
C {devices/lab_pin.sym} 4820 1000 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {2 fins} 4890 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 1200 0 0 {name=MVN1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 1170 0 1 {name=l299 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4820 1230 0 1 {name=l300 sig_type=std_logic lab=valid_set}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l301 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4820 1200 0 1 {name=l302 sig_type=std_logic lab=vss}
T {2 fins, valid waits for the decision pin to agree with set} 4890 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 1400 0 0 {name=MVN2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 1370 0 1 {name=l303 sig_type=std_logic lab=valid_set}
C {devices/lab_pin.sym} 4820 1430 0 1 {name=l304 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l305 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 4820 1400 0 1 {name=l306 sig_type=std_logic lab=vss}
T {2 fins} 4890 1390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 1600 0 0 {name=MVN3 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 1570 0 1 {name=l307 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4820 1630 0 1 {name=l308 sig_type=std_logic lab=valid_reset}
C {devices/lab_pin.sym} 4780 1600 0 0 {name=l309 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4820 1600 0 1 {name=l310 sig_type=std_logic lab=vss}
T {2 fins, or with reset} 4890 1590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 1800 0 0 {name=MVN4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 1770 0 1 {name=l311 sig_type=std_logic lab=valid_reset}
C {devices/lab_pin.sym} 4820 1830 0 1 {name=l312 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 1800 0 0 {name=l313 sig_type=std_logic lab=decision_low}
C {devices/lab_pin.sym} 4820 1800 0 1 {name=l314 sig_type=std_logic lab=vss}
T {2 fins} 4890 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4800 2000 0 0 {name=MVP5 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 4820 1970 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 2030 0 1 {name=l316 sig_type=std_logic lab=valid}
C {devices/lab_pin.sym} 4780 2000 0 0 {name=l317 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4820 2000 0 1 {name=l318 sig_type=std_logic lab=vdd}
T {4 fins, drives 10 fF of route and the synchroniser} 4890 1990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4800 2200 0 0 {name=MVN5 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 4820 2170 0 1 {name=l319 sig_type=std_logic lab=valid}
C {devices/lab_pin.sym} 4820 2230 0 1 {name=l320 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 2200 0 0 {name=l321 sig_type=std_logic lab=valid_b}
C {devices/lab_pin.sym} 4820 2200 0 1 {name=l322 sig_type=std_logic lab=vss}
T {3 fins, matches MVP5} 4890 2190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7000 0 0 0 {name=MEP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l900 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l901 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l902 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l903 sig_type=std_logic lab=vdd}
T {1 fin, static enable inverter} 7090 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 7000 200 0 0 {name=MEN model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l904 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l905 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l906 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 7020 200 0 1 {name=l907 sig_type=std_logic lab=vss}
T {1 fin, static enable inverter} 7090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7000 400 0 0 {name=MQP0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 7020 370 0 1 {name=l908 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 430 0 1 {name=l909 sig_type=std_logic lab=q_top}
C {devices/lab_pin.sym} 6980 400 0 0 {name=l910 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 7020 400 0 1 {name=l911 sig_type=std_logic lab=vdd}
T {2 fins, third device of the NOR stack, so the latch is a NOR3 with enable_b} 7090 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 7000 600 0 0 {name=MQN3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l912 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 7020 630 0 1 {name=l913 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6980 600 0 0 {name=l914 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 7020 600 0 1 {name=l915 sig_type=std_logic lab=vss}
T {1 fin, clears the latch while disabled, so decision is 0 and no operating point can sit between its states} 7090 590 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {serialiser slice} -400 -240 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
N -400 0 -360 0 {lab=a}
C {devices/lab_pin.sym} -360 0 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
N -400 40 -360 40 {lab=b}
C {devices/lab_pin.sym} -360 40 0 1 {name=l2 sig_type=std_logic lab=b}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sel}
N -400 80 -360 80 {lab=sel}
C {devices/lab_pin.sym} -360 80 0 1 {name=l3 sig_type=std_logic lab=sel}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=open}
N -400 120 -360 120 {lab=open}
C {devices/lab_pin.sym} -360 120 0 1 {name=l4 sig_type=std_logic lab=open}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=clk}
N -400 160 -360 160 {lab=clk}
C {devices/lab_pin.sym} -360 160 0 1 {name=l5 sig_type=std_logic lab=clk}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q}
N -400 200 -360 200 {lab=q}
C {devices/lab_pin.sym} -360 200 0 1 {name=l6 sig_type=std_logic lab=q}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
N -400 240 -360 240 {lab=vdd}
C {devices/lab_pin.sym} -360 240 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
N -400 280 -360 280 {lab=vss}
C {devices/lab_pin.sym} -360 280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local complements} -40 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 0 0 0 {name=MCOP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=openb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {latch b enable, inverted here} 90 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 200 0 0 {name=MCON model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=openb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch b enable, inverted here} 90 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 400 0 0 {name=MCSP model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {select, 1 UI of margin} 90 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 600 0 0 {name=MCSN model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {select, 1 UI of margin} 90 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 800 0 0 {name=MCCP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l25 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l27 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {flop clock, sets the master-slave overlap} 90 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1000 0 0 {name=MCCN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l29 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l31 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l32 sig_type=std_logic lab=vss}
T {flop clock, sets the master-slave overlap} 90 990 0 0 0.2 0.2 {}
T {input a, an inverter: symbol a is only ever selected while it is steady} 460 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 500 400 0 0 {name=MIaP model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l41 sig_type=std_logic lab=lab}
C {devices/lab_pin.sym} 520 370 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 400 0 0 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {3 fins, drives the 4-fin a select} 590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 600 0 0 {name=MIaN model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l45 sig_type=std_logic lab=lab}
C {devices/lab_pin.sym} 520 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l47 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {3 fins, drives the 4-fin a select} 590 590 0 0 0.2 0.2 {}
T {latch b} 960 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 1000 0 0 0 {name=MTbN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l65 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l66 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l67 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {latch input, transparent while open is high} 1090 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 200 0 0 {name=MTbP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l69 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l70 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 980 200 0 0 {name=l71 sig_type=std_logic lab=openb}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {latch input, transparent while open is high} 1090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 400 0 0 {name=MIbP model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l73 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l75 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {latch output, 3 fins, drives the 4-fin b select} 1090 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 600 0 0 {name=MIbN model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l77 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l79 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {latch output, 3 fins, drives the 4-fin b select} 1090 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 800 0 0 {name=MFb1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l81 sig_type=std_logic lab=mfbp}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l83 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {keeper, on while open is low} 1090 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 1000 0 0 {name=MFb2 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l85 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l86 sig_type=std_logic lab=mfbp}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l87 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {keeper, on while open is low} 1090 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 1200 0 0 {name=MFb3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l89 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l90 sig_type=std_logic lab=mfbn}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l91 sig_type=std_logic lab=openb}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {keeper, on while open is low} 1090 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 1400 0 0 {name=MFb4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l93 sig_type=std_logic lab=mfbn}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l95 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {keeper, on while open is low} 1090 1390 0 0 0.2 0.2 {}
T {select} 1460 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1500 0 0 0 {name=MSA1 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l97 sig_type=std_logic lab=msap}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l99 sig_type=std_logic lab=lab}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {selects input a while sel is high, 4 fins so that a symbol 152 ps after ck4_0 settles at the master by c3 at ss} 1590 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 200 0 0 {name=MSA2 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l101 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l102 sig_type=std_logic lab=msap}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l103 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {selects input a while sel is high, 4 fins so that a symbol 152 ps after ck4_0 settles at the master by c3 at ss} 1590 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 400 0 0 {name=MSA3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l105 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l106 sig_type=std_logic lab=msan}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l107 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {selects input a while sel is high, 4 fins so that a symbol 152 ps after ck4_0 settles at the master by c3 at ss} 1590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 600 0 0 {name=MSA4 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l109 sig_type=std_logic lab=msan}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l111 sig_type=std_logic lab=lab}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {selects input a while sel is high, 4 fins so that a symbol 152 ps after ck4_0 settles at the master by c3 at ss} 1590 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 800 0 0 {name=MSB1 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l113 sig_type=std_logic lab=msbp}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l115 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {selects latch b while sel is low, 4 fins as the a select} 1590 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 1000 0 0 {name=MSB2 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l117 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l118 sig_type=std_logic lab=msbp}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l119 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {selects latch b while sel is low, 4 fins as the a select} 1590 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 1200 0 0 {name=MSB3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l121 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l122 sig_type=std_logic lab=msbn}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l123 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {selects latch b while sel is low, 4 fins as the a select} 1590 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 1400 0 0 {name=MSB4 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l125 sig_type=std_logic lab=msbn}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l127 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {selects latch b while sel is low, 4 fins as the a select} 1590 1390 0 0 0.2 0.2 {}
T {master} 1960 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 2000 0 0 0 {name=MTMN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l129 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l130 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l131 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {master, transparent while clk is low} 2090 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 200 0 0 {name=MTMP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l133 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l134 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l135 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {master, transparent while clk is low} 2090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 400 0 0 {name=MIMP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l137 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l139 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {master output} 2090 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 600 0 0 {name=MIMN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l141 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l143 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l144 sig_type=std_logic lab=vss}
T {master output} 2090 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 800 0 0 {name=MFM1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l145 sig_type=std_logic lab=mfmp}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l147 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {master keeper, on while clk is high} 2090 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 1000 0 0 {name=MFM2 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l149 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l150 sig_type=std_logic lab=mfmp}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l151 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {master keeper, on while clk is high} 2090 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 1200 0 0 {name=MFM3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l153 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l154 sig_type=std_logic lab=mfmn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l155 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {master keeper, on while clk is high} 2090 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 1400 0 0 {name=MFM4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l157 sig_type=std_logic lab=mfmn}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l159 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l160 sig_type=std_logic lab=vss}
T {master keeper, on while clk is high} 2090 1390 0 0 0.2 0.2 {}
T {slave} 2460 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 2500 0 0 0 {name=MTSN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l161 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l162 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l163 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l164 sig_type=std_logic lab=vss}
T {slave, transparent while clk is high} 2590 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 200 0 0 {name=MTSP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l165 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l166 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l167 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {slave, transparent while clk is high} 2590 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 400 0 0 {name=MISP model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l169 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l171 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {drives two NAND3 data inputs} 2590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 600 0 0 {name=MISN model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l173 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l175 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l176 sig_type=std_logic lab=vss}
T {drives two NAND3 data inputs} 2590 590 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 800 0 0 {name=MFS1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l177 sig_type=std_logic lab=mfsp}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l179 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {slave keeper, on while clk is low} 2590 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 1000 0 0 {name=MFS2 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l181 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l182 sig_type=std_logic lab=mfsp}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l183 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {slave keeper, on while clk is low} 2590 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 1200 0 0 {name=MFS3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l185 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l186 sig_type=std_logic lab=mfsn}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l187 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l188 sig_type=std_logic lab=vss}
T {slave keeper, on while clk is low} 2590 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 1400 0 0 {name=MFS4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l189 sig_type=std_logic lab=mfsn}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l191 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {slave keeper, on while clk is low} 2590 1390 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4:1 pulse mux} -400 -240 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d0}
N -400 0 -360 0 {lab=d0}
C {devices/lab_pin.sym} -360 0 0 1 {name=l1 sig_type=std_logic lab=d0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=d1}
N -400 40 -360 40 {lab=d1}
C {devices/lab_pin.sym} -360 40 0 1 {name=l2 sig_type=std_logic lab=d1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d2}
N -400 80 -360 80 {lab=d2}
C {devices/lab_pin.sym} -360 80 0 1 {name=l3 sig_type=std_logic lab=d2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=d3}
N -400 120 -360 120 {lab=d3}
C {devices/lab_pin.sym} -360 120 0 1 {name=l4 sig_type=std_logic lab=d3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c0}
N -400 160 -360 160 {lab=c0}
C {devices/lab_pin.sym} -360 160 0 1 {name=l5 sig_type=std_logic lab=c0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c1}
N -400 200 -360 200 {lab=c1}
C {devices/lab_pin.sym} -360 200 0 1 {name=l6 sig_type=std_logic lab=c1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c2}
N -400 240 -360 240 {lab=c2}
C {devices/lab_pin.sym} -360 240 0 1 {name=l7 sig_type=std_logic lab=c2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=c3}
N -400 280 -360 280 {lab=c3}
C {devices/lab_pin.sym} -360 280 0 1 {name=l8 sig_type=std_logic lab=c3}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=out}
N -400 320 -360 320 {lab=out}
C {devices/lab_pin.sym} -360 320 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=outb}
N -400 360 -360 360 {lab=outb}
C {devices/lab_pin.sym} -360 360 0 1 {name=l10 sig_type=std_logic lab=outb}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
N -400 400 -360 400 {lab=vdd}
C {devices/lab_pin.sym} -360 400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
N -400 440 -360 440 {lab=vss}
C {devices/lab_pin.sym} -360 440 0 1 {name=l12 sig_type=std_logic lab=vss}
T {window 0} -40 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 0 0 0 {name=MP0D model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 90 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=MP0A model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 90 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 400 0 0 {name=MP0B model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2x2 fins, closes the window, top of the join stack} 90 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 600 0 0 {name=MN0A model=nmos_lvt w=0 l=20n extra="nfin=3" m=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l26 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3x2 fins, opens the window, nearest the output} 90 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 800 0 0 {name=MN0B model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} 20 830 0 1 {name=l30 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l31 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4x2 fins, middle of three, opening matched to the close} 90 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1000 0 0 {name=MN0D model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 20 970 0 1 {name=l33 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l35 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4x2 fins, bottom of three, opening matched to the close} 90 990 0 0 0.2 0.2 {}
T {window 1} 460 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 500 0 0 0 {name=MP1D model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 590 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 200 0 0 {name=MP1A model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 520 230 0 1 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l43 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 590 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 400 0 0 {name=MP1B model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 400 0 0 {name=l47 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 520 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {5x1 fins, closes the window, second in the join stack} 590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 600 0 0 {name=MN1A model=nmos_lvt w=0 l=20n extra="nfin=3" m=2}
C {devices/lab_pin.sym} 520 570 0 1 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 630 0 1 {name=l50 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 480 600 0 0 {name=l51 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 520 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {3x2 fins, opens the window, nearest the output} 590 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 800 0 0 {name=MN1B model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 520 770 0 1 {name=l53 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 520 830 0 1 {name=l54 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 480 800 0 0 {name=l55 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 520 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4x2 fins, middle of three, opening matched to the close} 590 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 1000 0 0 {name=MN1D model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 520 970 0 1 {name=l57 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l59 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4x2 fins, bottom of three, opening matched to the close} 590 990 0 0 0.2 0.2 {}
T {window 2} 960 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1000 0 0 0 {name=MP2D model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l61 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 1090 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 200 0 0 {name=MP2A model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l65 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l67 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 1090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 400 0 0 {name=MP2B model=pmos_lvt w=0 l=20n extra="nfin=3" m=2}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l71 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {3x2 fins, closes the window, third in the join stack} 1090 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 600 0 0 {name=MN2A model=nmos_lvt w=0 l=20n extra="nfin=3" m=2}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l74 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 980 600 0 0 {name=l75 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {3x2 fins, opens the window, nearest the output} 1090 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 800 0 0 {name=MN2B model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l77 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l78 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 980 800 0 0 {name=l79 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {4x2 fins, middle of three, opening matched to the close} 1090 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 1000 0 0 {name=MN2D model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l81 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l83 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {4x2 fins, bottom of three, opening matched to the close} 1090 990 0 0 0.2 0.2 {}
T {window 3} 1460 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1500 0 0 0 {name=MP3D model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l85 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l87 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 1590 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 200 0 0 {name=MP3A model=pmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l89 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l91 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {2x2 fins, one of three in parallel} 1590 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 400 0 0 {name=MP3B model=pmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l93 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l95 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {4x2 fins, closes the window, bottom of the join stack} 1590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 600 0 0 {name=MN3A model=nmos_lvt w=0 l=20n extra="nfin=3" m=2}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l97 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l98 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l99 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {3x2 fins, opens the window, nearest the output} 1590 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 800 0 0 {name=MN3B model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l101 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l102 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l103 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4x2 fins, middle of three, opening matched to the close} 1590 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 1000 0 0 {name=MN3D model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l105 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l107 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4x2 fins, bottom of three, opening matched to the close} 1590 990 0 0 0.2 0.2 {}
T {join} 1960 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 2000 0 0 0 {name=MJP0 model=pmos_lvt w=0 l=20n extra="nfin=7" m=1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l109 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l111 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {7x1 fins, charges x alone} 2090 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 200 0 0 {name=MJP1 model=pmos_lvt w=0 l=20n extra="nfin=3" m=3}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l113 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l115 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {3x3 fins, charges x and j1} 2090 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 400 0 0 {name=MJP2 model=pmos_lvt w=0 l=20n extra="nfin=5" m=2}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l117 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l119 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {5x2 fins, charges x, j1 and j2} 2090 390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 600 0 0 {name=MJP3 model=pmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l121 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l123 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {4x3 fins, charges x and all three stack nodes} 2090 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 800 0 0 {name=MJN0 model=nmos_lvt w=0 l=20n extra="nfin=4" m=4}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l125 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l126 sig_type=std_logic lab=j1}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l127 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {4x4 fins in a stack of four, drives about 5 fF} 2090 790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 1000 0 0 {name=MJN1 model=nmos_lvt w=0 l=20n extra="nfin=4" m=4}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l129 sig_type=std_logic lab=j1}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l130 sig_type=std_logic lab=j2}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l131 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
T {4x4 fins, stack of four} 2090 990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 1200 0 0 {name=MJN2 model=nmos_lvt w=0 l=20n extra="nfin=4" m=4}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l133 sig_type=std_logic lab=j2}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l134 sig_type=std_logic lab=j3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l135 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {4x4 fins, stack of four} 2090 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 1400 0 0 {name=MJN3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=5}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l137 sig_type=std_logic lab=j3}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l139 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {4x5 fins, bottom of the stack, discharges every node} 2090 1390 0 0 0.2 0.2 {}
T {outputs} 2460 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 2500 0 0 0 {name=MAP model=pmos_lvt w=0 l=20n extra="nfin=4" m=4}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l141 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l143 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {4x4 p and 4x3 n, balance the pulse width at ss} 2590 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 200 0 0 {name=MAN model=nmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l145 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l147 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {4x4 p and 4x3 n, balance the pulse width at ss} 2590 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 400 0 0 {name=MOP model=pmos_lvt w=0 l=20n extra="nfin=4" m=9}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l149 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l151 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {4x9 fins, 10 to 15 ps edges at ss into the tap selects of one side} 2590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 600 0 0 {name=MON model=nmos_lvt w=0 l=20n extra="nfin=4" m=8}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l155 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l156 sig_type=std_logic lab=vss}
T {4x8 fins, 10 to 15 ps edges at ss into the tap selects of one side} 2590 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 800 0 0 {name=MTN model=nmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l157 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l158 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {4x2 fins, delays outb to meet out} 2590 790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 1000 0 0 {name=MTP model=pmos_lvt w=0 l=20n extra="nfin=4" m=2}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l161 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l162 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {4x2 fins, delays outb to meet out} 2590 990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 1200 0 0 {name=MBP model=pmos_lvt w=0 l=20n extra="nfin=4" m=9}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l165 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l167 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {4x9 fins, as out, same load} 2590 1190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 1400 0 0 {name=MBN model=nmos_lvt w=0 l=20n extra="nfin=4" m=8}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l169 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l171 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l172 sig_type=std_logic lab=vss}
T {4x8 fins, as out, same load} 2590 1390 0 0 0.2 0.2 {}

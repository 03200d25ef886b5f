v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=in0}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=in0}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=in1}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=in1}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=in2}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=in2}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=in3}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=in3}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=in4}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=in4}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=out0}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=out0}
C {devices/opin.sym} -500 240 0 0 {name=p7 lab=out1}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=out1}
C {devices/opin.sym} -500 280 0 0 {name=p8 lab=out2}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=out2}
C {devices/opin.sym} -500 320 0 0 {name=p9 lab=out3}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=out3}
C {devices/opin.sym} -500 360 0 0 {name=p10 lab=out4}
C {devices/lab_pin.sym} -500 360 0 1 {name=l10 lab=out4}
C {devices/iopin.sym} -500 400 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -500 400 0 1 {name=l11 lab=vdd}
C {devices/iopin.sym} -500 440 0 0 {name=p12 lab=vss}
C {devices/lab_pin.sym} -500 440 0 1 {name=l12 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=out0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=in0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {static, drives 96 trim enables} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l17 lab=out0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 lab=in0}
C {devices/lab_pin.sym} 340 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l20 lab=vss}
T {static, drives 96 trim enables} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 260 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=out1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=in1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
T {static, drives 96 trim enables} 60 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 260 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l25 lab=out1}
C {devices/lab_pin.sym} 300 260 0 0 {name=l26 lab=in1}
C {devices/lab_pin.sym} 340 290 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l28 lab=vss}
T {static, drives 96 trim enables} 380 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l29 lab=out2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l30 lab=in2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 lab=vdd}
T {static, drives 96 trim enables} 60 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 520 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l33 lab=out2}
C {devices/lab_pin.sym} 300 520 0 0 {name=l34 lab=in2}
C {devices/lab_pin.sym} 340 550 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 340 520 0 1 {name=l36 lab=vss}
T {static, drives 96 trim enables} 380 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 780 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l37 lab=out3}
C {devices/lab_pin.sym} -20 780 0 0 {name=l38 lab=in3}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l40 lab=vdd}
T {static, drives 96 trim enables} 60 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 780 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l41 lab=out3}
C {devices/lab_pin.sym} 300 780 0 0 {name=l42 lab=in3}
C {devices/lab_pin.sym} 340 810 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 340 780 0 1 {name=l44 lab=vss}
T {static, drives 96 trim enables} 380 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1040 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l45 lab=out4}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l46 lab=in4}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l48 lab=vdd}
T {static, drives 96 trim enables} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l49 lab=out4}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l50 lab=in4}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l52 lab=vss}
T {static, drives 96 trim enables} 380 970 0 0 0.2 0.2 {}

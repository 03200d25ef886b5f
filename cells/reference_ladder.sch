v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=enable}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=enable}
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
C {devices/pmos4.sym} 640 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=256" m=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=enable_n}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=vdd}
T {about 30 ohm, 0.75% of the string} 700 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 960 0 0 0 {name=R1 value="\{926*rscale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=l22 lab=outer_high}
T {(1 - k)/2 of the string, k = 0.537} 1020 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 0 0 0 {name=R2 value="\{716.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l23 lab=outer_high}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l24 lab=inner_high}
T {k/3 of the string} 1340 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=R3 value="\{358.0*rscale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l25 lab=inner_high}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l26 lab=middle}
T {k/6 of the string} 1660 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 0 260 0 0 {name=R4 value="\{358.0*rscale\}" m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l27 lab=middle}
C {devices/lab_pin.sym} 0 290 0 0 {name=l28 lab=inner_low}
T {k/6 of the string} 60 190 0 0 0.2 0.2 {}
C {devices/res.sym} 320 260 0 0 {name=R5 value="\{716.0*rscale\}" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=inner_low}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=outer_low}
T {k/3 of the string} 380 190 0 0 0.2 0.2 {}
C {devices/res.sym} 640 260 0 0 {name=R6 value="\{926*rscale\}" m=1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l31 lab=outer_low}
C {devices/lab_pin.sym} 640 290 0 0 {name=l32 lab=bottom}
T {(1 - k)/2 of the string} 700 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 260 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=192" m=1}
C {devices/lab_pin.sym} 980 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l34 lab=enable}
C {devices/lab_pin.sym} 980 230 0 1 {name=l35 lab=bottom}
C {devices/lab_pin.sym} 980 260 0 1 {name=l36 lab=vss}
T {about 30 ohm, matches the top switch} 1020 190 0 0 0.2 0.2 {}

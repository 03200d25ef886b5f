v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -400 -240 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
N -400 0 -360 0 {lab=in}
C {devices/lab_pin.sym} -360 0 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
N -400 40 -360 40 {lab=out}
C {devices/lab_pin.sym} -360 40 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outb}
N -400 80 -360 80 {lab=outb}
C {devices/lab_pin.sym} -360 80 0 1 {name=l3 sig_type=std_logic lab=outb}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
N -400 120 -360 120 {lab=vdd}
C {devices/lab_pin.sym} -360 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
N -400 160 -360 160 {lab=vss}
C {devices/lab_pin.sym} -360 160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {true path} -40 -160 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {3 fins, light load on the 50 ohm bench source} 90 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 200 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=vss}
T {3 fins, light load on the 50 ohm bench source} 90 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 400 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 400 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {4x3 fins, about 8 fF of NAND3 and flop clocks} 90 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 600 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 600 0 1 {name=l21 sig_type=std_logic lab=vss}
T {4x3 fins, about 8 fF of NAND3 and flop clocks} 90 590 0 0 0.2 0.2 {}
T {complement path} 460 -160 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 500 0 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l22 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {3 fins, matches the first inverter delay} 590 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 200 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 230 0 1 {name=l26 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 520 170 0 1 {name=l27 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {3 fins, matches the first inverter delay} 590 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 400 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 520 430 0 1 {name=l30 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 520 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 400 0 0 {name=l32 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 520 400 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {as the true output, keeps ck2b on ck2} 590 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 600 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=4" m=3}
C {devices/lab_pin.sym} 520 570 0 1 {name=l34 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 520 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l36 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 520 600 0 1 {name=l37 sig_type=std_logic lab=vss}
T {as the true output, keeps ck2b on ck2} 590 590 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=tap}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=tap}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=msb_main}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=msb_main}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=msb_post}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=msb_post}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=lsb_main}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=lsb_main}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=lsb_post}
C {devices/lab_pin.sym} -500 160 0 1 {name=l5 lab=lsb_post}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=msb_out}
C {devices/lab_pin.sym} -500 200 0 1 {name=l6 lab=msb_out}
C {devices/opin.sym} -500 240 0 0 {name=p7 lab=lsb_out}
C {devices/lab_pin.sym} -500 240 0 1 {name=l7 lab=lsb_out}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} -500 280 0 1 {name=l8 lab=vdd}
C {devices/iopin.sym} -500 320 0 0 {name=p9 lab=vss}
C {devices/lab_pin.sym} -500 320 0 1 {name=l9 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=5" m="\{mult\}"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=tap_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=tap}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {static tap inverter, holds tap_n against the enables} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=5" m="\{mult\}"}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l14 lab=tap_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l15 lab=tap}
C {devices/lab_pin.sym} 340 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l17 lab=vss}
T {static tap inverter, holds tap_n against the enables} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 660 30 0 1 {name=l18 lab=msb_main_up}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=msb_main}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l21 lab=vdd}
T {data input, MSB twice LSB, P 1.5 times N for equal edges} 700 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 0 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 30 0 1 {name=l22 lab=msb_out}
C {devices/lab_pin.sym} 940 0 0 0 {name=l23 lab=tap}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l24 lab=msb_main_up}
C {devices/lab_pin.sym} 980 0 0 1 {name=l25 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1020 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 lab=msb_out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=tap_n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l28 lab=msb_main_down}
C {devices/lab_pin.sym} 20 260 0 1 {name=l29 lab=vss}
T {enable next to the output, wider than data (static gate)} 60 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 260 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 340 230 0 1 {name=l30 lab=msb_main_down}
C {devices/lab_pin.sym} 300 260 0 0 {name=l31 lab=msb_main}
C {devices/lab_pin.sym} 340 290 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l33 lab=vss}
T {data input, MSB twice LSB (two predrivers)} 380 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 260 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 660 290 0 1 {name=l34 lab=msb_post_up}
C {devices/lab_pin.sym} 620 260 0 0 {name=l35 lab=msb_post}
C {devices/lab_pin.sym} 660 230 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 1 {name=l37 lab=vdd}
T {data input, MSB twice LSB, P 1.5 times N for equal edges} 700 190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 260 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 980 290 0 1 {name=l38 lab=msb_out}
C {devices/lab_pin.sym} 940 260 0 0 {name=l39 lab=tap_n}
C {devices/lab_pin.sym} 980 230 0 1 {name=l40 lab=msb_post_up}
C {devices/lab_pin.sym} 980 260 0 1 {name=l41 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1020 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 520 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=6" m="\{mult\}"}
C {devices/lab_pin.sym} 20 490 0 1 {name=l42 lab=msb_out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 lab=tap}
C {devices/lab_pin.sym} 20 550 0 1 {name=l44 lab=msb_post_down}
C {devices/lab_pin.sym} 20 520 0 1 {name=l45 lab=vss}
T {enable next to the output, wider than data (static gate)} 60 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 520 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 340 490 0 1 {name=l46 lab=msb_post_down}
C {devices/lab_pin.sym} 300 520 0 0 {name=l47 lab=msb_post}
C {devices/lab_pin.sym} 340 550 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 340 520 0 1 {name=l49 lab=vss}
T {data input, MSB twice LSB (two predrivers)} 380 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 520 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 660 550 0 1 {name=l50 lab=lsb_main_up}
C {devices/lab_pin.sym} 620 520 0 0 {name=l51 lab=lsb_main}
C {devices/lab_pin.sym} 660 490 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 660 520 0 1 {name=l53 lab=vdd}
T {data input, MSB twice LSB, P 1.5 times N for equal edges} 700 450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 520 0 0 {name=M12 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 980 550 0 1 {name=l54 lab=lsb_out}
C {devices/lab_pin.sym} 940 520 0 0 {name=l55 lab=tap}
C {devices/lab_pin.sym} 980 490 0 1 {name=l56 lab=lsb_main_up}
C {devices/lab_pin.sym} 980 520 0 1 {name=l57 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1020 450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=M13 model=nmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l58 lab=lsb_out}
C {devices/lab_pin.sym} -20 780 0 0 {name=l59 lab=tap_n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l60 lab=lsb_main_down}
C {devices/lab_pin.sym} 20 780 0 1 {name=l61 lab=vss}
T {enable next to the output, wider than data (static gate)} 60 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 780 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 340 750 0 1 {name=l62 lab=lsb_main_down}
C {devices/lab_pin.sym} 300 780 0 0 {name=l63 lab=lsb_main}
C {devices/lab_pin.sym} 340 810 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 340 780 0 1 {name=l65 lab=vss}
T {data input, MSB twice LSB (two predrivers)} 380 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 640 780 0 0 {name=M15 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 660 810 0 1 {name=l66 lab=lsb_post_up}
C {devices/lab_pin.sym} 620 780 0 0 {name=l67 lab=lsb_post}
C {devices/lab_pin.sym} 660 750 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 1 {name=l69 lab=vdd}
T {data input, MSB twice LSB, P 1.5 times N for equal edges} 700 710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 960 780 0 0 {name=M16 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 980 810 0 1 {name=l70 lab=lsb_out}
C {devices/lab_pin.sym} 940 780 0 0 {name=l71 lab=tap_n}
C {devices/lab_pin.sym} 980 750 0 1 {name=l72 lab=lsb_post_up}
C {devices/lab_pin.sym} 980 780 0 1 {name=l73 lab=vdd}
T {enable next to the output, wider than data (static gate)} 1020 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1040 0 0 {name=M17 model=nmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l74 lab=lsb_out}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l75 lab=tap}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l76 lab=lsb_post_down}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l77 lab=vss}
T {enable next to the output, wider than data (static gate)} 60 970 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 1040 0 0 {name=M18 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l78 lab=lsb_post_down}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l79 lab=lsb_post}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l81 lab=vss}
T {data input, MSB twice LSB (two predrivers)} 380 970 0 0 0.2 0.2 {}

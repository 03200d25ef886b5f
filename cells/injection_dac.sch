v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
T {PMOS injection DAC} -400 -760 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -680 0 0 {name=p1 lab=iref}
C {devices/lab_pin.sym} -400 -680 0 1 {name=l1 lab=iref}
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
C {devices/ipin.sym} -400 -400 0 0 {name=p8 lab=gp}
C {devices/lab_pin.sym} -400 -400 0 1 {name=l8 lab=gp}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=gn}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l9 lab=gn}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=outp}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l10 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p11 lab=outn}
C {devices/lab_pin.sym} -400 -280 0 1 {name=l11 lab=outn}
C {devices/iopin.sym} -400 -240 0 0 {name=p12 lab=vdd}
C {devices/lab_pin.sym} -400 -240 0 1 {name=l12 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l13 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=65" m="\{mult\}"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=reference}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {65 fins: two bit-0 sources and 2% more,
about 7.5 uA a unit at tt} 80 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=65" m="\{mult\}"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=reference}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=iref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {65 fins: same ratio to M1 as the stack to its source} 80 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C1 value="\{10p*cscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=vdd}
T {10 pF a unit: a pad step moves the shared
gate by under 1 mV} 60 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 600 0 0 {name=M3 model=pmos_slvt w=0 l=20n extra="nfin=256" m="\{mult\}"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 630 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=gp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l14 lab=vdd}
T {256 fins: about 15 mV at 0.33 mA at ss.
More fins add pad capacitance.} 80 580 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 800 0 0 {name=M4 model=pmos_slvt w=0 l=20n extra="nfin=256" m="\{mult\}"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 830 0 1 {name=l16 lab=outn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l17 lab=gn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l18 lab=vdd}
T {256 fins: matches M3} 80 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 0 0 0 {name=M10 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{mult\}"}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=inner0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 980 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 200 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{mult\}"}
C {devices/lab_pin.sym} 920 170 0 1 {name=l23 lab=inner0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l24 lab=stack0}
C {devices/lab_pin.sym} 880 200 0 0 {name=l25 lab=iref}
C {devices/lab_pin.sym} 920 200 0 1 {name=l26 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 980 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 400 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{mult\}"}
C {devices/lab_pin.sym} 920 370 0 1 {name=l27 lab=stack0}
C {devices/lab_pin.sym} 920 430 0 1 {name=l28 lab=tail}
C {devices/lab_pin.sym} 880 400 0 0 {name=l29 lab=d0_b}
C {devices/lab_pin.sym} 920 400 0 1 {name=l30 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 980 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 600 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 570 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 630 0 1 {name=l32 lab=d0_b}
C {devices/lab_pin.sym} 880 600 0 0 {name=l33 lab=d0}
C {devices/lab_pin.sym} 920 600 0 1 {name=l34 lab=vdd}
T {1 fin: one inverter fin for 16 switch fins, as bits 1 and 2} 980 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 800 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 920 770 0 1 {name=l35 lab=d0_b}
C {devices/lab_pin.sym} 920 830 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l37 lab=d0}
C {devices/lab_pin.sym} 920 800 0 1 {name=l38 lab=vss}
T {1 fin: as M13} 980 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 0 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l40 lab=inner1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l41 lab=iref}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l42 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 1680 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 200 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l43 lab=inner1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l44 lab=stack1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l45 lab=iref}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l46 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 1680 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 400 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{2*mult\}"}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l47 lab=stack1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l48 lab=tail}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l49 lab=d1_b}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l50 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 1680 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 600 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l52 lab=d1_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l54 lab=vdd}
T {2 fins: the switch gate recovers
from a pad step within the edge} 1680 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 800 0 0 {name=M24 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l55 lab=d1_b}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l57 lab=d1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l58 lab=vss}
T {2 fins: as M23} 1680 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 0 0 0 {name=M30 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l60 lab=inner2}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l61 lab=iref}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l62 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 2380 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 200 0 0 {name=M31 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l63 lab=inner2}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l64 lab=stack2}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l65 lab=iref}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l66 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 2380 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 400 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{4*mult\}"}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l67 lab=stack2}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l68 lab=tail}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l69 lab=d2_b}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l70 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 2380 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 600 0 0 {name=M33 model=pmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l72 lab=d2_b}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l73 lab=d2}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l74 lab=vdd}
T {4 fins: the switch gate recovers
from a pad step within the edge} 2380 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2300 800 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=4" m="\{mult\}"}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l75 lab=d2_b}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l77 lab=d2}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l78 lab=vss}
T {4 fins: as M33} 2380 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M40 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l80 lab=inner3}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l81 lab=iref}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l82 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 3080 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 200 0 0 {name=M41 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l83 lab=inner3}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l84 lab=stack3}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l85 lab=iref}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l86 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 3080 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 400 0 0 {name=M42 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{8*mult\}"}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l87 lab=stack3}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l88 lab=tail}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l89 lab=gate3}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l90 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 3080 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 600 0 0 {name=M43 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l92 lab=d3_b}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l93 lab=d3}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l94 lab=vdd}
T {1 fin: R40 sets the gate's speed} 3080 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 800 0 0 {name=M44 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l95 lab=d3_b}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l97 lab=d3}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l98 lab=vss}
T {1 fin: as M43} 3080 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 0 0 0 {name=M50 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l100 lab=inner4}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l101 lab=iref}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l102 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 3780 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 200 0 0 {name=M51 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l103 lab=inner4}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l104 lab=stack4}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l105 lab=iref}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l106 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 3780 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 400 0 0 {name=M52 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{16*mult\}"}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l107 lab=stack4}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l108 lab=tail}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l109 lab=gate4}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l110 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 3780 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3700 600 0 0 {name=M53 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l112 lab=d4_b}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l113 lab=d4}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l114 lab=vdd}
T {1 fin: R50 sets the gate's speed} 3780 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3700 800 0 0 {name=M54 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l115 lab=d4_b}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 3680 800 0 0 {name=l117 lab=d4}
C {devices/lab_pin.sym} 3720 800 0 1 {name=l118 lab=vss}
T {1 fin: as M53} 3780 780 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 0 0 0 {name=M60 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l120 lab=inner5}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l121 lab=iref}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l122 lab=vdd}
T {32 fins a unit: about 0.25 uA a fin,
deep weak inversion for the 0.13 V
left at ss} 4480 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 200 0 0 {name=M61 model=pmos_rvt w=0 l=20n extra="nfin=32" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l123 lab=inner5}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l124 lab=stack5}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l125 lab=iref}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l126 lab=vdd}
T {32 fins a unit: doubles the channel for
output resistance and keeps the inner
node fast after a pad step} 4480 180 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 400 0 0 {name=M62 model=pmos_rvt w=0 l=20n extra="nfin=16" m="\{32*mult\}"}
C {devices/lab_pin.sym} 4420 370 0 1 {name=l127 lab=stack5}
C {devices/lab_pin.sym} 4420 430 0 1 {name=l128 lab=tail}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l129 lab=gate5}
C {devices/lab_pin.sym} 4420 400 0 1 {name=l130 lab=vdd}
T {16 rvt fins a unit: 7 mV at ss, code 42,
and 0.3 uA off at code 0} 4480 380 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4400 600 0 0 {name=M63 model=pmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l132 lab=d5_b}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l133 lab=d5}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l134 lab=vdd}
T {1 fin: R60 sets the gate's speed} 4480 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4400 800 0 0 {name=M64 model=nmos_lvt w=0 l=20n extra="nfin=1" m="\{mult\}"}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l135 lab=d5_b}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l137 lab=d5}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l138 lab=vss}
T {1 fin: as M63} 4480 780 0 0 0.2 0.2 {}
C {devices/res.sym} 3000 1000 0 0 {name=R40 value="\{1250k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 3000 970 0 0 {name=l200 lab=d3_b}
C {devices/lab_pin.sym} 3000 1030 0 0 {name=l201 lab=gate3}
T {1.25 Mohm: about 10 ns with the switch gate, so the gate
rides on the tail through a pad step instead of taking
the bit current to charge the channel under it} 3060 980 0 0 0.2 0.2 {}
C {devices/res.sym} 3700 1000 0 0 {name=R50 value="\{625k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 3700 970 0 0 {name=l202 lab=d4_b}
C {devices/lab_pin.sym} 3700 1030 0 0 {name=l203 lab=gate4}
T {625 kohm: as R40, for twice the gate} 3760 980 0 0 0.2 0.2 {}
C {devices/res.sym} 4400 1000 0 0 {name=R60 value="\{312.5k*rscale\}" m="\{mult\}"}
C {devices/lab_pin.sym} 4400 970 0 0 {name=l204 lab=d5_b}
C {devices/lab_pin.sym} 4400 1030 0 0 {name=l205 lab=gate5}
T {312.5 kohm: as R40, for four times the gate} 4460 980 0 0 0.2 0.2 {}

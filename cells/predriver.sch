v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="mult=1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=in}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=in}
C {devices/opin.sym} -500 40 0 0 {name=p2 lab=out}
C {devices/lab_pin.sym} -500 40 0 1 {name=l2 lab=out}
C {devices/iopin.sym} -500 80 0 0 {name=p3 lab=vdd}
C {devices/lab_pin.sym} -500 80 0 1 {name=l3 lab=vdd}
C {devices/iopin.sym} -500 120 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} -500 120 0 1 {name=l4 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=3" m="\{mult\}"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {first stage, light load on the tap select} 60 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=2" m="\{mult\}"}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
T {first stage, light load on the tap select} 380 -70 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 260 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=8" m="\{mult\}"}
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
T {drives the leg gates, sized for the edge at ss} 60 190 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 320 260 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=7" m="\{mult\}"}
C {devices/lab_pin.sym} 340 230 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 300 260 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 340 290 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l20 lab=vss}
T {pulls the leg gates down a little ahead of the pull-up, to keep an isolated 0 wide at ss} 380 190 0 0 0.2 0.2 {}

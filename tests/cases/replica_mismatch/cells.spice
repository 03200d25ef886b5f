* Leaf cells netlisted as signoff gives them, wire loads left out
.subckt sst_leg gate zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 pad vdd vss mult=1
NM1 up gate vdd vdd pmos_lvt l=20n nfin=32 m={mult}
NM2 down gate vss vss nmos_lvt l=20n nfin=24 m={mult}
R1 up pad {3.41k*rscale} m={mult}
R2 pad down {3.41k*rscale} m={mult}
NM3 up0 zu_n0 up vdd pmos_lvt l=20n nfin=1 m={mult}
R3 up0 pad {75k*rscale} m={mult}
NM4 down0 zd0 down vss nmos_lvt l=20n nfin=1 m={mult}
R4 pad down0 {75k*rscale} m={mult}
NM5 up1 zu_n1 up vdd pmos_lvt l=20n nfin=2 m={mult}
R5 up1 pad {37.5k*rscale} m={mult}
NM6 down1 zd1 down vss nmos_lvt l=20n nfin=2 m={mult}
R6 pad down1 {37.5k*rscale} m={mult}
NM7 up2 zu_n2 up vdd pmos_lvt l=20n nfin=4 m={mult}
R7 up2 pad {18.75k*rscale} m={mult}
NM8 down2 zd2 down vss nmos_lvt l=20n nfin=4 m={mult}
R8 pad down2 {18.75k*rscale} m={mult}
NM9 up3 zu_n3 up vdd pmos_lvt l=20n nfin=8 m={mult}
R9 up3 pad {9.375k*rscale} m={mult}
NM10 down3 zd3 down vss nmos_lvt l=20n nfin=8 m={mult}
R10 pad down3 {9.375k*rscale} m={mult}
NM11 up4 zu_n4 up vdd pmos_lvt l=20n nfin=16 m={mult}
R11 up4 pad {4.688k*rscale} m={mult}
NM12 down4 zd4 down vss nmos_lvt l=20n nfin=16 m={mult}
R12 pad down4 {4.688k*rscale} m={mult}
.ends sst_leg

.subckt injection_dac iref d0 d1 d2 d3 d4 d5 gp gn outp outn vdd vss mult=1
NM1 reference iref vdd vdd pmos_rvt l=20n nfin=65 m={mult}
NM2 iref iref reference vdd pmos_rvt l=20n nfin=65 m={mult}
C1 iref vdd {10p*cscale} m={mult}
NM3 outp gp tail vdd pmos_slvt l=20n nfin=256 m={mult}
NM4 outn gn tail vdd pmos_slvt l=20n nfin=256 m={mult}
NM10 inner0 iref vdd vdd pmos_rvt l=20n nfin=32 m={mult}
NM11 stack0 iref inner0 vdd pmos_rvt l=20n nfin=32 m={mult}
NM12 tail d0_b stack0 vdd pmos_rvt l=20n nfin=16 m={mult}
NM13 d0_b d0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM14 d0_b d0 vss vss nmos_lvt l=20n nfin=1 m={mult}
NM20 inner1 iref vdd vdd pmos_rvt l=20n nfin=32 m={2*mult}
NM21 stack1 iref inner1 vdd pmos_rvt l=20n nfin=32 m={2*mult}
NM22 tail d1_b stack1 vdd pmos_rvt l=20n nfin=16 m={2*mult}
NM23 d1_b d1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM24 d1_b d1 vss vss nmos_lvt l=20n nfin=1 m={mult}
NM30 inner2 iref vdd vdd pmos_rvt l=20n nfin=32 m={4*mult}
NM31 stack2 iref inner2 vdd pmos_rvt l=20n nfin=32 m={4*mult}
NM32 tail d2_b stack2 vdd pmos_rvt l=20n nfin=16 m={4*mult}
NM33 d2_b d2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM34 d2_b d2 vss vss nmos_lvt l=20n nfin=1 m={mult}
NM40 inner3 iref vdd vdd pmos_rvt l=20n nfin=32 m={8*mult}
NM41 stack3 iref inner3 vdd pmos_rvt l=20n nfin=32 m={8*mult}
NM42 tail d3_b stack3 vdd pmos_rvt l=20n nfin=16 m={8*mult}
NM43 d3_b d3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM44 d3_b d3 vss vss nmos_lvt l=20n nfin=1 m={mult}
NM50 inner4 iref vdd vdd pmos_rvt l=20n nfin=32 m={16*mult}
NM51 stack4 iref inner4 vdd pmos_rvt l=20n nfin=32 m={16*mult}
NM52 tail d4_b stack4 vdd pmos_rvt l=20n nfin=16 m={16*mult}
NM53 d4_b d4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM54 d4_b d4 vss vss nmos_lvt l=20n nfin=1 m={mult}
NM60 inner5 iref vdd vdd pmos_rvt l=20n nfin=32 m={32*mult}
NM61 stack5 iref inner5 vdd pmos_rvt l=20n nfin=32 m={32*mult}
NM62 tail d5_b stack5 vdd pmos_rvt l=20n nfin=16 m={32*mult}
NM63 d5_b d5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM64 d5_b d5 vss vss nmos_lvt l=20n nfin=1 m={mult}
.ends injection_dac

.subckt replica_injection_dac bias d0 d1 d2 d3 d4 d5 enable gp gn outp outn vdd vss mult=1
NM3 outp gp tail vdd pmos_slvt l=20n nfin=32 m={mult}
NM4 outn gn tail vdd pmos_slvt l=20n nfin=32 m={mult}
NM10 inner0 bias vdd vdd pmos_rvt l=20n nfin=4 m={mult}
NM11 stack0 bias inner0 vdd pmos_rvt l=20n nfin=4 m={mult}
NM12 tail on0_b stack0 vdd pmos_rvt l=20n nfin=2 m={mult}
NM13 on0_b d0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM14 on0_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM15 on0_b d0 series0 vss nmos_lvt l=20n nfin=1 m={mult}
NM16 series0 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
NM20 inner1 bias vdd vdd pmos_rvt l=20n nfin=4 m={2*mult}
NM21 stack1 bias inner1 vdd pmos_rvt l=20n nfin=4 m={2*mult}
NM22 tail on1_b stack1 vdd pmos_rvt l=20n nfin=2 m={2*mult}
NM23 on1_b d1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM24 on1_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM25 on1_b d1 series1 vss nmos_lvt l=20n nfin=1 m={mult}
NM26 series1 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
NM30 inner2 bias vdd vdd pmos_rvt l=20n nfin=4 m={4*mult}
NM31 stack2 bias inner2 vdd pmos_rvt l=20n nfin=4 m={4*mult}
NM32 tail on2_b stack2 vdd pmos_rvt l=20n nfin=2 m={4*mult}
NM33 on2_b d2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM34 on2_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM35 on2_b d2 series2 vss nmos_lvt l=20n nfin=1 m={mult}
NM36 series2 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
NM40 inner3 bias vdd vdd pmos_rvt l=20n nfin=4 m={8*mult}
NM41 stack3 bias inner3 vdd pmos_rvt l=20n nfin=4 m={8*mult}
NM42 tail on3_b stack3 vdd pmos_rvt l=20n nfin=2 m={8*mult}
NM43 on3_b d3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM44 on3_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM45 on3_b d3 series3 vss nmos_lvt l=20n nfin=1 m={mult}
NM46 series3 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
NM50 inner4 bias vdd vdd pmos_rvt l=20n nfin=4 m={16*mult}
NM51 stack4 bias inner4 vdd pmos_rvt l=20n nfin=4 m={16*mult}
NM52 tail on4_b stack4 vdd pmos_rvt l=20n nfin=2 m={16*mult}
NM53 on4_b d4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM54 on4_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM55 on4_b d4 series4 vss nmos_lvt l=20n nfin=1 m={mult}
NM56 series4 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
NM60 inner5 bias vdd vdd pmos_rvt l=20n nfin=4 m={32*mult}
NM61 stack5 bias inner5 vdd pmos_rvt l=20n nfin=4 m={32*mult}
NM62 tail on5_b stack5 vdd pmos_rvt l=20n nfin=2 m={32*mult}
NM63 on5_b d5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM64 on5_b enable vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NM65 on5_b d5 series5 vss nmos_lvt l=20n nfin=1 m={mult}
NM66 series5 enable vss vss nmos_lvt l=20n nfin=1 m={mult}
.ends replica_injection_dac

.subckt replica_load p n zu0 zu1 zu2 zu3 zu4 zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 zd4 zd_n0 zd_n1 zd_n2 zd_n3 zd_n4 vdd vss
NM1 p vdd up_network vss nmos_lvt l=20n nfin=300 m=1
NM2 p vss up_network vdd pmos_lvt l=20n nfin=300 m=1
R1 up_network centre {568.3*rscale} m=1
NM3 up_network zu0 up_finger0 vss nmos_lvt l=20n nfin=8 m=1
NM4 up_network zu_n0 up_finger0 vdd pmos_lvt l=20n nfin=8 m=1
R2 up_finger0 centre {12500.0*rscale} m=1
NM5 up_network zu1 up_finger1 vss nmos_lvt l=20n nfin=16 m=1
NM6 up_network zu_n1 up_finger1 vdd pmos_lvt l=20n nfin=16 m=1
R3 up_finger1 centre {6250.0*rscale} m=1
NM7 up_network zu2 up_finger2 vss nmos_lvt l=20n nfin=32 m=1
NM8 up_network zu_n2 up_finger2 vdd pmos_lvt l=20n nfin=32 m=1
R4 up_finger2 centre {3125.0*rscale} m=1
NM9 up_network zu3 up_finger3 vss nmos_lvt l=20n nfin=64 m=1
NM10 up_network zu_n3 up_finger3 vdd pmos_lvt l=20n nfin=64 m=1
R5 up_finger3 centre {1562.5*rscale} m=1
NM11 up_network zu4 up_finger4 vss nmos_lvt l=20n nfin=128 m=1
NM12 up_network zu_n4 up_finger4 vdd pmos_lvt l=20n nfin=128 m=1
R6 up_finger4 centre {781.2*rscale} m=1
NM13 n vdd down_network vss nmos_lvt l=20n nfin=196 m=1
NM14 n vss down_network vdd pmos_lvt l=20n nfin=196 m=1
R7 down_network centre {568.3*rscale} m=1
NM15 down_network zd0 down_finger0 vss nmos_lvt l=20n nfin=8 m=1
NM16 down_network zd_n0 down_finger0 vdd pmos_lvt l=20n nfin=8 m=1
R8 down_finger0 centre {12500.0*rscale} m=1
NM17 down_network zd1 down_finger1 vss nmos_lvt l=20n nfin=16 m=1
NM18 down_network zd_n1 down_finger1 vdd pmos_lvt l=20n nfin=16 m=1
R9 down_finger1 centre {6250.0*rscale} m=1
NM19 down_network zd2 down_finger2 vss nmos_lvt l=20n nfin=32 m=1
NM20 down_network zd_n2 down_finger2 vdd pmos_lvt l=20n nfin=32 m=1
R10 down_finger2 centre {3125.0*rscale} m=1
NM21 down_network zd3 down_finger3 vss nmos_lvt l=20n nfin=64 m=1
NM22 down_network zd_n3 down_finger3 vdd pmos_lvt l=20n nfin=64 m=1
R11 down_finger3 centre {1562.5*rscale} m=1
NM23 down_network zd4 down_finger4 vss nmos_lvt l=20n nfin=128 m=1
NM24 down_network zd_n4 down_finger4 vdd pmos_lvt l=20n nfin=128 m=1
R12 down_finger4 centre {781.2*rscale} m=1
.ends replica_load

.subckt reference_ladder enable scale0 scale1 scale2 scale3 scale4 scale5 outer_high inner_high middle inner_low outer_low vdd vss
NM1 enable_n enable vdd vdd pmos_lvt l=20n nfin=1 m=1
NM2 enable_n enable vss vss nmos_lvt l=20n nfin=1 m=1
NM3 top enable_n vdd vdd pmos_lvt l=20n nfin=256 m=1
R1 top outer_high {1124*rscale} m=1
R2 outer_high inner_high {716.0*rscale} m=1
R3 inner_high middle {358.0*rscale} m=1
R4 middle inner_low {358.0*rscale} m=1
R5 inner_low outer_low {716.0*rscale} m=1
R6 outer_low bottom {1124*rscale} m=1
NM4 bottom enable vss vss nmos_lvt l=20n nfin=192 m=1
NM5 scale_n0 scale0 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM6 scale_n0 scale0 vss vss nmos_lvt l=20n nfin=1 m=1
NM7 scale_n1 scale1 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM8 scale_n1 scale1 vss vss nmos_lvt l=20n nfin=1 m=1
NM9 scale_n2 scale2 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM10 scale_n2 scale2 vss vss nmos_lvt l=20n nfin=1 m=1
NM11 scale_n3 scale3 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM12 scale_n3 scale3 vss vss nmos_lvt l=20n nfin=1 m=1
NM13 scale_n4 scale4 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM14 scale_n4 scale4 vss vss nmos_lvt l=20n nfin=1 m=1
NM15 scale_n5 scale5 vdd vdd pmos_lvt l=20n nfin=1 m=1
NM16 scale_n5 scale5 vss vss nmos_lvt l=20n nfin=1 m=1
NM17 finger_top0 scale_n0 top vdd pmos_lvt l=20n nfin=1 m=1
R7 finger_top0 outer_high {163.84k*rscale} m=1
NM18 finger_bottom0 scale0 bottom vss nmos_lvt l=20n nfin=1 m=1
R8 outer_low finger_bottom0 {163.84k*rscale} m=1
NM19 finger_top1 scale_n1 top vdd pmos_lvt l=20n nfin=2 m=1
R9 finger_top1 outer_high {81.92k*rscale} m=1
NM20 finger_bottom1 scale1 bottom vss nmos_lvt l=20n nfin=2 m=1
R10 outer_low finger_bottom1 {81.92k*rscale} m=1
NM21 finger_top2 scale_n2 top vdd pmos_lvt l=20n nfin=4 m=1
R11 finger_top2 outer_high {40.96k*rscale} m=1
NM22 finger_bottom2 scale2 bottom vss nmos_lvt l=20n nfin=4 m=1
R12 outer_low finger_bottom2 {40.96k*rscale} m=1
NM23 finger_top3 scale_n3 top vdd pmos_lvt l=20n nfin=8 m=1
R13 finger_top3 outer_high {20.48k*rscale} m=1
NM24 finger_bottom3 scale3 bottom vss nmos_lvt l=20n nfin=8 m=1
R14 outer_low finger_bottom3 {20.48k*rscale} m=1
NM25 finger_top4 scale_n4 top vdd pmos_lvt l=20n nfin=16 m=1
R15 finger_top4 outer_high {10.24k*rscale} m=1
NM26 finger_bottom4 scale4 bottom vss nmos_lvt l=20n nfin=16 m=1
R16 outer_low finger_bottom4 {10.24k*rscale} m=1
NM27 finger_top5 scale_n5 top vdd pmos_lvt l=20n nfin=32 m=1
R17 finger_top5 outer_high {5.12k*rscale} m=1
NM28 finger_bottom5 scale5 bottom vss nmos_lvt l=20n nfin=32 m=1
R18 outer_low finger_bottom5 {5.12k*rscale} m=1
.ends reference_ladder

.subckt comparator_input replica_p replica_n outer_high outer_low inner_high inner_low middle rext down_node select_null select_null_n select_up select_up_n select_down select_down_n select_outer select_outer_n select_inner select_inner_n select_middle select_middle_n swap swap_n enable_n txp txn select_pad_outer select_pad_outer_n select_pad_inner select_pad_inner_n comparator_p comparator_n vdd vss
R1 replica_p average_outer_p {200k*rscale} m=1
R2 outer_low average_outer_p {200k*rscale} m=1
R3 replica_n average_outer_n {200k*rscale} m=1
R4 outer_high average_outer_n {200k*rscale} m=1
R5 replica_p average_inner_p {200k*rscale} m=1
R6 inner_low average_inner_p {200k*rscale} m=1
R7 replica_n average_inner_n {200k*rscale} m=1
R8 inner_high average_inner_n {200k*rscale} m=1
NM1 middle select_null plus vss nmos_rvt l=20n nfin=2 m=1
NM2 middle select_null_n plus vdd pmos_rvt l=20n nfin=2 m=1
NM3 rext select_up plus vss nmos_rvt l=20n nfin=2 m=1
NM4 rext select_up_n plus vdd pmos_rvt l=20n nfin=2 m=1
NM5 down_node select_down plus vss nmos_rvt l=20n nfin=2 m=1
NM6 down_node select_down_n plus vdd pmos_rvt l=20n nfin=2 m=1
NM7 average_outer_p select_outer plus vss nmos_rvt l=20n nfin=2 m=1
NM8 average_outer_p select_outer_n plus vdd pmos_rvt l=20n nfin=2 m=1
NM9 average_inner_p select_inner plus vss nmos_rvt l=20n nfin=2 m=1
NM10 average_inner_p select_inner_n plus vdd pmos_rvt l=20n nfin=2 m=1
NM11 middle select_middle minus vss nmos_rvt l=20n nfin=2 m=1
NM12 middle select_middle_n minus vdd pmos_rvt l=20n nfin=2 m=1
NM13 average_outer_n select_outer minus vss nmos_rvt l=20n nfin=2 m=1
NM14 average_outer_n select_outer_n minus vdd pmos_rvt l=20n nfin=2 m=1
NM15 average_inner_n select_inner minus vss nmos_rvt l=20n nfin=2 m=1
NM16 average_inner_n select_inner_n minus vdd pmos_rvt l=20n nfin=2 m=1
NM17 plus enable_n vss vss nmos_rvt l=20n nfin=1 m=1
NM18 minus enable_n vss vss nmos_rvt l=20n nfin=1 m=1
NM19 plus swap_n comparator_p vss nmos_lvt l=20n nfin=4 m=1
NM20 plus swap comparator_p vdd pmos_lvt l=20n nfin=4 m=1
NM21 minus swap_n comparator_n vss nmos_lvt l=20n nfin=4 m=1
NM22 minus swap comparator_n vdd pmos_lvt l=20n nfin=4 m=1
NM23 plus swap comparator_n vss nmos_lvt l=20n nfin=4 m=1
NM24 plus swap_n comparator_n vdd pmos_lvt l=20n nfin=4 m=1
NM25 minus swap comparator_p vss nmos_lvt l=20n nfin=4 m=1
NM26 minus swap_n comparator_p vdd pmos_lvt l=20n nfin=4 m=1
R9 txp pad_outer_p {200k*rscale} m=1
R10 outer_low pad_outer_p {200k*rscale} m=1
R11 txn pad_outer_n {200k*rscale} m=1
R12 outer_high pad_outer_n {200k*rscale} m=1
R13 txp pad_inner_p {200k*rscale} m=1
R14 inner_low pad_inner_p {200k*rscale} m=1
R15 txn pad_inner_n {200k*rscale} m=1
R16 inner_high pad_inner_n {200k*rscale} m=1
NM27 pad_outer_p select_pad_outer plus vss nmos_rvt l=20n nfin=2 m=1
NM28 plus select_pad_outer_n pad_outer_p vdd pmos_rvt l=20n nfin=2 m=1
NM29 pad_inner_p select_pad_inner plus vss nmos_rvt l=20n nfin=2 m=1
NM30 plus select_pad_inner_n pad_inner_p vdd pmos_rvt l=20n nfin=2 m=1
NM31 pad_outer_n select_pad_outer minus vss nmos_rvt l=20n nfin=2 m=1
NM32 minus select_pad_outer_n pad_outer_n vdd pmos_rvt l=20n nfin=2 m=1
NM33 pad_inner_n select_pad_inner minus vss nmos_rvt l=20n nfin=2 m=1
NM34 minus select_pad_inner_n pad_inner_n vdd pmos_rvt l=20n nfin=2 m=1
NM35 rext vss minus vss nmos_rvt l=20n nfin=2 m=1
NM36 rext vdd minus vdd pmos_rvt l=20n nfin=2 m=1
NM37 down_node vss minus vss nmos_rvt l=20n nfin=2 m=1
NM38 down_node vdd minus vdd pmos_rvt l=20n nfin=2 m=1
.ends comparator_input

.subckt strongarm_comparator inp inn clock enable trim0 trim1 trim2 trim3 trim4 trim5 decision valid vdd vss
NMGP1 clock_b clock vdd vdd pmos_lvt l=20n nfin=2 m=1
NMGP2 clock_b enable vdd vdd pmos_lvt l=20n nfin=2 m=1
NMGN1 clock_b clock gate_mid vss nmos_lvt l=20n nfin=2 m=1
NMGN2 gate_mid enable vss vss nmos_lvt l=20n nfin=2 m=1
NMGP3 strobe clock_b vdd vdd pmos_lvt l=20n nfin=6 m=1
NMGN3 strobe clock_b vss vss nmos_lvt l=20n nfin=4 m=1
NMT tail strobe vss vss nmos_lvt l=20n nfin=8 m=1
NMIP dp inp tail vss nmos_slvt l=20n nfin=16 m=1
NMIN dn inn tail vss nmos_slvt l=20n nfin=16 m=1
CBP dp vss {56*0.5f*cscale} m=1
CBN dn vss {56*0.5f*cscale} m=1
NMWF cap_fixed vss dp vdd pmos_slvt l=20n nfin=1 m=1
CF cap_fixed vss {(1*0.5f - cwire)*cscale} m=1
NMWD cap_dummy vdd dn vdd pmos_slvt l=20n nfin=1 m=1
CD cap_dummy vss {(1*0.5f - cwire)*cscale} m=1
NMWP0 cap_p0 trim0 dp vdd pmos_slvt l=20n nfin=1 m=1
CP0 cap_p0 vss {(1*0.5f - cwire)*cscale} m=1
NMWN0 cap_n0 trim0_b dn vdd pmos_slvt l=20n nfin=1 m=1
CN0 cap_n0 vss {(1*0.5f - cwire)*cscale} m=1
NMWP1 cap_p1 trim1 dp vdd pmos_slvt l=20n nfin=1 m=2
CP1 cap_p1 vss {(2*0.5f - cwire)*cscale} m=1
NMWN1 cap_n1 trim1_b dn vdd pmos_slvt l=20n nfin=1 m=2
CN1 cap_n1 vss {(2*0.5f - cwire)*cscale} m=1
NMWP2 cap_p2 trim2 dp vdd pmos_slvt l=20n nfin=1 m=4
CP2 cap_p2 vss {(4*0.5f - cwire)*cscale} m=1
NMWN2 cap_n2 trim2_b dn vdd pmos_slvt l=20n nfin=1 m=4
CN2 cap_n2 vss {(4*0.5f - cwire)*cscale} m=1
NMWP3 cap_p3 trim3 dp vdd pmos_slvt l=20n nfin=1 m=8
CP3 cap_p3 vss {(8*0.5f - cwire)*cscale} m=1
NMWN3 cap_n3 trim3_b dn vdd pmos_slvt l=20n nfin=1 m=8
CN3 cap_n3 vss {(8*0.5f - cwire)*cscale} m=1
NMWP4 cap_p4 trim4 dp vdd pmos_slvt l=20n nfin=1 m=16
CP4 cap_p4 vss {(16*0.5f - cwire)*cscale} m=1
NMWN4 cap_n4 trim4_b dn vdd pmos_slvt l=20n nfin=1 m=16
CN4 cap_n4 vss {(16*0.5f - cwire)*cscale} m=1
NMWP5 cap_p5 trim5 dp vdd pmos_slvt l=20n nfin=1 m=32
CP5 cap_p5 vss {(32*0.5f - cwire)*cscale} m=1
NMWN5 cap_n5 trim5_b dn vdd pmos_slvt l=20n nfin=1 m=32
CN5 cap_n5 vss {(32*0.5f - cwire)*cscale} m=1
NMBP0 trim0_b trim0 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN0 trim0_b trim0 vss vss nmos_lvt l=20n nfin=1 m=1
NMBP1 trim1_b trim1 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN1 trim1_b trim1 vss vss nmos_lvt l=20n nfin=1 m=1
NMBP2 trim2_b trim2 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN2 trim2_b trim2 vss vss nmos_lvt l=20n nfin=1 m=1
NMBP3 trim3_b trim3 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN3 trim3_b trim3 vss vss nmos_lvt l=20n nfin=1 m=1
NMBP4 trim4_b trim4 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN4 trim4_b trim4 vss vss nmos_lvt l=20n nfin=1 m=1
NMBP5 trim5_b trim5 vdd vdd pmos_lvt l=20n nfin=1 m=1
NMBN5 trim5_b trim5 vss vss nmos_lvt l=20n nfin=1 m=1
NMXP lp ln dp vss nmos_lvt l=20n nfin=4 m=1
NMXN ln lp dn vss nmos_lvt l=20n nfin=4 m=1
NMYP lp ln vdd vdd pmos_lvt l=20n nfin=4 m=1
NMYN ln lp vdd vdd pmos_lvt l=20n nfin=4 m=1
NMRDP dp strobe vdd vdd pmos_lvt l=20n nfin=4 m=1
NMRDN dn strobe vdd vdd pmos_lvt l=20n nfin=4 m=1
NMRLP lp strobe vdd vdd pmos_lvt l=20n nfin=2 m=1
NMRLN ln strobe vdd vdd pmos_lvt l=20n nfin=2 m=1
NMDPP set lp vdd vdd pmos_lvt l=20n nfin=1 m=1
NMDPN set lp vss vss nmos_lvt l=20n nfin=3 m=1
NMDNP reset ln vdd vdd pmos_lvt l=20n nfin=1 m=1
NMDNN reset ln vss vss nmos_lvt l=20n nfin=3 m=1
NMQP1 q_mid reset q_top vdd pmos_lvt l=20n nfin=2 m=1
NMQP2 q q_b q_mid vdd pmos_lvt l=20n nfin=2 m=1
NMQN1 q reset vss vss nmos_lvt l=20n nfin=1 m=1
NMQN2 q q_b vss vss nmos_lvt l=20n nfin=1 m=1
NMQBP1 q_b_mid set vdd vdd pmos_lvt l=20n nfin=2 m=1
NMQBP2 q_b q q_b_mid vdd pmos_lvt l=20n nfin=2 m=1
NMQBN1 q_b set vss vss nmos_lvt l=20n nfin=1 m=1
NMQBN2 q_b q vss vss nmos_lvt l=20n nfin=1 m=1
NMOP decision q_b vdd vdd pmos_lvt l=20n nfin=4 m=1
NMON decision q_b vss vss nmos_lvt l=20n nfin=3 m=1
NMKP decision_low decision vdd vdd pmos_lvt l=20n nfin=1 m=1
NMKN decision_low decision vss vss nmos_lvt l=20n nfin=1 m=1
NMVP1 valid_mid set vdd vdd pmos_lvt l=20n nfin=2 m=1
NMVP2 valid_mid decision vdd vdd pmos_lvt l=20n nfin=2 m=1
NMVP3 valid_b reset valid_mid vdd pmos_lvt l=20n nfin=2 m=1
NMVP4 valid_b decision_low valid_mid vdd pmos_lvt l=20n nfin=2 m=1
NMVN1 valid_b set valid_set vss nmos_lvt l=20n nfin=2 m=1
NMVN2 valid_set decision vss vss nmos_lvt l=20n nfin=2 m=1
NMVN3 valid_b reset valid_reset vss nmos_lvt l=20n nfin=2 m=1
NMVN4 valid_reset decision_low vss vss nmos_lvt l=20n nfin=2 m=1
NMVP5 valid valid_b vdd vdd pmos_lvt l=20n nfin=4 m=1
NMVN5 valid valid_b vss vss nmos_lvt l=20n nfin=3 m=1
NMEP enable_b enable vdd vdd pmos_lvt l=20n nfin=1 m=1
NMEN enable_b enable vss vss nmos_lvt l=20n nfin=1 m=1
NMQP0 q_top enable_b vdd vdd pmos_lvt l=20n nfin=2 m=1
NMQN3 q enable_b vss vss nmos_lvt l=20n nfin=1 m=1
.ends strongarm_comparator


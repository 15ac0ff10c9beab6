v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL precharge and keeper (VDDP)} -80 -420 0 0 0.3 0.3 {}
T {MPRE 1u/0.13u: refills 25 fF of RBL to 95 % in about 0.4 ns at ss -40 C and fs 105 C} 60 -360 0 0 0.2 0.2 {}
T {MKEEP 0.15u/1u: long, so that one read stack beats it 14 to 1 at the trip point (ss, sf -40 C). Its few uA still swamp the 30 nA that 15 stacks leak at ff 105 C} 60 -330 0 0 0.2 0.2 {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=PCH_B}
C {ipin.sym} -60 -140 0 0 {name=p2 lab=SO}
C {iopin.sym} -60 -120 0 0 {name=p3 lab=RBL}
C {iopin.sym} -60 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 120 -70 0 0 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MKEEP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=SO}
C {lab_pin.sym} 320 -70 0 0 {name=l7 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 320 -100 0 0 {name=l8 sig_type=std_logic lab=VDD}

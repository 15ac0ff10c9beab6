v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL sense stage and inverting output latch (VDDP)} -80 -420 0 0 0.3 0.3 {}
T {MPS 2u/0.13u: wide against the weak pull-down, which lifts the trip point to 0.56 to 0.65 VDD, so SO flips once RBL has fallen 0.45 to 0.48 V} 60 -360 0 0 0.2 0.2 {}
T {MNS1, MNS2 0.15u/0.13u: minimum and stacked, the weak side of the skew. They only pull SO down during precharge} 60 -330 0 0 0.2 0.2 {}
T {xenable inv_1: SAE_B for the pass stage} 60 -300 0 0 0.2 0.2 {}
T {xpass einvn_2: drives Q from SO in one stage while SAE is high (the kit's smallest three-state inverter)} 60 -270 0 0 0.2 0.2 {}
T {xhold_inv, xhold: hold loop, closed while SAE is low, which keeps Q through precharge and later cycles} 60 -240 0 0 0.2 0.2 {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=RBL}
C {ipin.sym} -60 -140 0 0 {name=p2 lab=SAE}
C {opin.sym} -60 -120 0 0 {name=p3 lab=SO}
C {opin.sym} -60 -100 0 0 {name=p4 lab=Q}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -60 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 120 -70 0 0 {name=l3 sig_type=std_logic lab=SO}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=SO}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 120 30 0 0 {name=l7 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 100 0 0 {name=l10 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 120 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -200 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -200 0 0 {name=l13 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 440 -200 0 0 {name=l14 sig_type=std_logic lab=SAE_B}
C {sg13g2_stdcells/sg13g2_einvn_2.sym} 400 -100 0 0 {name=xpass VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -100 0 0 {name=l15 sig_type=std_logic lab=SO}
C {lab_pin.sym} 360 -60 0 0 {name=l16 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} 440 -100 0 0 {name=l17 sig_type=std_logic lab=Q}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xhold_inv VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 0 0 0 {name=l19 sig_type=std_logic lab=QI}
C {sg13g2_stdcells/sg13g2_einvn_2.sym} 400 120 0 0 {name=xhold VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 120 0 0 {name=l20 sig_type=std_logic lab=QI}
C {lab_pin.sym} 360 160 0 0 {name=l21 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 440 120 0 0 {name=l22 sig_type=std_logic lab=Q}

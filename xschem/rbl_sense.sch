v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL sense stage and inverting output latch (VDDP)} -80 -420 0 0 0.3 0.3 {}
T {MPS 2u/0.13u: wide against the weak pull-down, which lifts the trip point to 0.56 to 0.65 VDD, so SO flips once RBL has fallen 0.45 to 0.48 V} 60 -360 0 0 0.2 0.2 {}
T {MNS1, MNS2 0.15u/0.13u: minimum and stacked, the weak side of the skew. They only pull SO down during precharge} 60 -330 0 0 0.2 0.2 {}
T {MPE, MNE: local SAE_B, minimum, since it drives only two gates} 60 -300 0 0 0.2 0.2 {}
T {MPP1, MPP2 0.6u and MNP1, MNP2 0.3u: clocked inverter that drives Q from SO while SAE is high. It replaces a latch of two kit einvn_2 cells, whose enable inverters and wide stacks cost 35 fJ a column each cycle. SO to Q is 0.25 ns at ss} 60 -270 0 0 0.2 0.2 {}
T {MPI, MNI and MPH1, MPH2, MNH1, MNH2: minimum hold loop, closed while SAE is low, which keeps Q through precharge and later cycles} 60 -240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 420 -70 0 0 {name=l15 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} 420 -100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l22 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 -170 0 0 {name=l23 sig_type=std_logic lab=PP}
C {lab_pin.sym} 720 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l25 sig_type=std_logic lab=PP}
C {lab_pin.sym} 680 -100 0 0 {name=l26 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} 720 -70 0 0 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 -100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=PN}
C {lab_pin.sym} 720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l33 sig_type=std_logic lab=PN}
C {lab_pin.sym} 680 100 0 0 {name=l34 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 sig_type=std_logic lab=QI}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1320 -170 0 0 {name=l47 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1320 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l49 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1280 -100 0 0 {name=l50 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1320 -70 0 0 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 0 0 0 {name=l54 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} 1320 30 0 0 {name=l55 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1320 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l57 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1280 100 0 0 {name=l58 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1320 130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l60 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WBL data latch and driver, last stage on VDDW and VSSW} -80 -420 0 0 0.3 0.3 {}
T {xlatch dllrq_1: data latch, open while DGATE_N is low, RESET_B tied high} 60 -360 0 0 0.2 0.2 {}
T {MP1 0.6u/0.13u, MN1 0.3u/0.13u: small buffer, so the latch output sees little load} 60 -330 0 0 0.2 0.2 {}
T {MP2 1u/0.13u, MN2 0.5u/0.13u: swing about 30 fF of WBL, D to WBL at 90 % in 0.74 ns at ss -40 C} 60 -300 0 0 0.2 0.2 {}
T {MP2 sits in its own well on VDDW, so a bench can set VDDW below VDDP. MN2 keeps its body on VSS} 60 -270 0 0 0.2 0.2 {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=D}
C {ipin.sym} -60 -140 0 0 {name=p2 lab=DGATE_N}
C {opin.sym} -60 -120 0 0 {name=p3 lab=WBL}
C {iopin.sym} -60 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=VDDW}
C {iopin.sym} -60 -60 0 0 {name=p6 lab=VSSW}
C {iopin.sym} -60 -40 0 0 {name=p7 lab=VSS}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 -100 0 0 {name=xlatch VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 -120 0 0 {name=l1 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 510 -100 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 510 -80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -120 0 0 {name=l4 sig_type=std_logic lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 sig_type=std_logic lab=DL}
C {lab_pin.sym} 120 -70 0 0 {name=l7 sig_type=std_logic lab=DB}
C {lab_pin.sym} 120 -100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 sig_type=std_logic lab=DB}
C {lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=DL}
C {lab_pin.sym} 120 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=VDDW}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 -70 0 0 {name=l15 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=VDDW}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 30 0 0 {name=l19 sig_type=std_logic lab=VSSW}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}

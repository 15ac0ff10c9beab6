v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7T cell: latch, single-ended NMOS write port, decoupled two-device read stack. VDD is the row's own VDDC, which carries the PL and PB sources and their n-well} -80 -420 0 0 0.3 0.3 {}
T {NW 3u/0.13u: wide, so that Q clears the QB trip point while NL fights it at ss -40 C, where 1u and 2u stall at 0.44 V} 60 -360 0 0 0.2 0.2 {}
T {NL 0.15u/1.5u: its gate sits on the collapsed rail while NW writes a 1, so half the old 3u length keeps the wordline margin at ss. In the window sweep 1u cost 4 mV and 0.5u 18 mV} 60 -330 0 0 0.2 0.2 {}
T {PL 0.15u/0.3u: pulls Q up once QB falls, which finishes a write of 1} 60 -300 0 0 0.2 0.2 {}
T {NB 3u/0.13u: strong, to discharge QB from Q at NW's pass level within the pulse at ss -40 C. The collapse cannot stand in for it there, and 2u or less writes no 1 at ss} 60 -270 0 0 0.2 0.2 {}
T {PB 0.2u/0.5u: weak for the low trip point, yet lifts QB within the write pulse from the collapsed rail. At 0.15u the drawn storage nodes' wiring took the write-0 margin at ss under 262 mV} 60 -240 0 0 0.2 0.2 {}
T {NG, NR 0.6u/0.13u: read stack, about 20 uA at ss -40 C into 25 fF of RBL} 60 -210 0 0 0.2 0.2 {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=WWL}
C {iopin.sym} -60 -140 0 0 {name=p2 lab=WBL}
C {ipin.sym} -60 -120 0 0 {name=p3 lab=RWL}
C {iopin.sym} -60 -100 0 0 {name=p4 lab=RBL}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -60 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNW l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 120 -70 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPL l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 -70 0 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 -100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNL l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPB l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -70 0 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 720 -70 0 0 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 720 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 sig_type=std_logic lab=RS}
C {lab_pin.sym} 680 0 0 0 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l28 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder, NAND2 then inverter, so the P lines are active high} -80 -460 0 0 0.3 0.3 {}
T {MPI0 0.3u: complement of A0 into two NAND2 inputs} 150 -400 0 0 0.2 0.2 {}
T {MNI0 0.15u: half the pull-up for balanced edges} 950 -400 0 0 0.2 0.2 {}
T {MPI1 0.3u: complement of A1 into two NAND2 inputs} 1750 -400 0 0 0.2 0.2 {}
T {MNI1 0.15u: half the pull-up for balanced edges} 2550 -400 0 0 0.2 0.2 {}
T {MPA0 to MPA3, MPB0 to MPB3 0.3u: one alone lifts N into a 0.9 um inverter. The decode has the whole low phase to settle, and every address bit that changes swings these gates, so the predecoder is kept small} 150 -270 0 0 0.2 0.2 {}
T {MNA0 to MNA3, MNB0 to MNB3 0.3u: stack of two, about as strong as one 0.15u device} 1750 -270 0 0 0.2 0.2 {}
T {MPO0 to MPO3 0.6u: each P line drives four row NAND2 inputs and 54 um of wire, about 15 fF} 150 -140 0 0 0.2 0.2 {}
T {MNO0 to MNO3 0.3u: half the pull-up for balanced edges} 950 -140 0 0 0.2 0.2 {}
C {ipin.sym} -60 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -60 -380 0 0 {name=p2 lab=A1}
C {opin.sym} -60 -360 0 0 {name=p3 lab=P0}
C {opin.sym} -60 -340 0 0 {name=p4 lab=P1}
C {opin.sym} -60 -320 0 0 {name=p5 lab=P2}
C {opin.sym} -60 -300 0 0 {name=p6 lab=P3}
C {iopin.sym} -60 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -60 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -410 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -380 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 120 -350 0 0 {name=l3 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 120 -380 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 0 {name=l5 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 880 -380 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 920 -350 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -380 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -380 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -380 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1720 -350 0 0 {name=l11 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 1720 -380 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -380 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -410 0 0 {name=l13 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 2480 -380 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2520 -350 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -380 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=l18 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 120 -220 0 0 {name=l19 sig_type=std_logic lab=N0}
C {lab_pin.sym} 120 -250 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -250 0 0 {name=l22 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 920 -220 0 0 {name=l23 sig_type=std_logic lab=N0}
C {lab_pin.sym} 920 -250 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l25 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1680 -250 0 0 {name=l26 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 1720 -220 0 0 {name=l27 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1720 -250 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -250 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -280 0 0 {name=l29 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2480 -250 0 0 {name=l30 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 2520 -220 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPO0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -120 0 0 {name=l34 sig_type=std_logic lab=N0}
C {lab_pin.sym} 120 -90 0 0 {name=l35 sig_type=std_logic lab=P0}
C {lab_pin.sym} 120 -120 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MNO0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l37 sig_type=std_logic lab=P0}
C {lab_pin.sym} 880 -120 0 0 {name=l38 sig_type=std_logic lab=N0}
C {lab_pin.sym} 920 -90 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -120 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -120 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -120 0 0 {name=l42 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1720 -90 0 0 {name=l43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1720 -120 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -120 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -120 0 0 {name=l46 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 2520 -90 0 0 {name=l47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2520 -120 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 10 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 0 {name=l49 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 10 0 0 {name=l50 sig_type=std_logic lab=A0}
C {lab_pin.sym} 120 40 0 0 {name=l51 sig_type=std_logic lab=S1}
C {lab_pin.sym} 120 10 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 10 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -20 0 0 {name=l53 sig_type=std_logic lab=S1}
C {lab_pin.sym} 880 10 0 0 {name=l54 sig_type=std_logic lab=A1_B}
C {lab_pin.sym} 920 40 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 10 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 10 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -20 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 10 0 0 {name=l58 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1720 40 0 0 {name=l59 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1720 10 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 10 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -20 0 0 {name=l61 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2480 10 0 0 {name=l62 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2520 40 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 10 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 140 0 0 {name=l66 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 120 170 0 0 {name=l67 sig_type=std_logic lab=N2}
C {lab_pin.sym} 120 140 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 140 0 0 {name=l70 sig_type=std_logic lab=A1}
C {lab_pin.sym} 920 170 0 0 {name=l71 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 140 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 140 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 110 0 0 {name=l73 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1680 140 0 0 {name=l74 sig_type=std_logic lab=A0_B}
C {lab_pin.sym} 1720 170 0 0 {name=l75 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1720 140 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 140 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 110 0 0 {name=l77 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2480 140 0 0 {name=l78 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2520 170 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 140 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 270 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 270 0 0 {name=l82 sig_type=std_logic lab=N2}
C {lab_pin.sym} 120 300 0 0 {name=l83 sig_type=std_logic lab=P2}
C {lab_pin.sym} 120 270 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 270 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l85 sig_type=std_logic lab=P2}
C {lab_pin.sym} 880 270 0 0 {name=l86 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 300 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 270 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 270 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 240 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 270 0 0 {name=l90 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1720 300 0 0 {name=l91 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1720 270 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 270 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 240 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 270 0 0 {name=l94 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2520 300 0 0 {name=l95 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2520 270 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l97 sig_type=std_logic lab=N3}
C {lab_pin.sym} 80 400 0 0 {name=l98 sig_type=std_logic lab=A0}
C {lab_pin.sym} 120 430 0 0 {name=l99 sig_type=std_logic lab=S3}
C {lab_pin.sym} 120 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l101 sig_type=std_logic lab=S3}
C {lab_pin.sym} 880 400 0 0 {name=l102 sig_type=std_logic lab=A1}
C {lab_pin.sym} 920 430 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 400 0 0 {name=l106 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1720 430 0 0 {name=l107 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1720 400 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l109 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2480 400 0 0 {name=l110 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2520 430 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l112 sig_type=std_logic lab=VSS}

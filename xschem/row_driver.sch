v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row driver: row NAND2 and RWL NOR2 on VDDP, WWL NOR3 on VDDA} -80 -460 0 0 0.3 0.3 {}
T {MPSA, MPSB 0.5u: RS_B only has to settle within the low phase, and every address change swings the P lines across these gates} 150 -400 0 0 0.2 0.2 {}
T {MNSA, MNSB 0.5u: stack of two into 6.5 um of gate (RS_B), settles in the low phase} 1950 -400 0 0 0.2 0.2 {}
T {MPRS 1.5u: on the VDDP side, so RT is already up in the selected row when RPH_B falls} 150 -270 0 0 0.2 0.2 {}
T {MPRP 1.5u: with MPRS lifts RWL (about 25 fF). Every read swings RPH_B across the gates of all 16 rows, so the pair is no wider than the access time needs} 1050 -270 0 0 0.2 0.2 {}
T {MNRS 0.5u: holds an unselected RWL low against the charge left on RT} 1950 -270 0 0 0.2 0.2 {}
T {MNRP 0.5u: drops RWL at the falling edge, well ahead of precharge. Every read swings its gate on RPH_B, so it is kept small} 2850 -270 0 0 0.2 0.2 {}
T {MPWS 4u/0.2u: SLEEP device on the VDDA side, so the stack stays cut off whatever RS_B and WPH_B do while VDDP ramps. Its off current is the row driver's standby current: 0.2 um long takes 300 nA off the 16 rows at ff (405 nA at 0.13 um), and the write of a 1 at ss flips 45 ps later} 150 -140 0 0 0.2 0.2 {}
T {MPWR 4u: row select, middle of the stack. MPWR and MPWP share an n-well on WT, not on VDDA: in standby MPWS cuts the stack off and WT sits at 0 V, so their gates, at 0 V with VDDP off, draw no gate current from VDDA (about 20 nA at tt for the 16 rows with the well on VDDA)} 1050 -140 0 0 0.2 0.2 {}
T {MPWP 4u: three in series lift WWL (about 90 fF with NW at 3u) in 0.4 ns at ss} 1950 -140 0 0 0.2 0.2 {}
T {MNWR 0.5u: holds an unselected WWL low against the charge left on WU} 2850 -140 0 0 0.2 0.2 {}
T {MNWP 2u: takes WWL (about 90 fF) below 10 % in 0.35 ns at ss, ahead of precharge} 150 -10 0 0 0.2 0.2 {}
T {MNWS 0.5u: SLEEP clamp, only has to beat leakage because MPWS is off} 1050 -10 0 0 0.2 0.2 {}
C {ipin.sym} -60 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -60 -380 0 0 {name=p2 lab=PB}
C {ipin.sym} -60 -360 0 0 {name=p3 lab=RPH_B}
C {ipin.sym} -60 -340 0 0 {name=p4 lab=WPH_B}
C {ipin.sym} -60 -320 0 0 {name=p5 lab=SLEEP}
C {opin.sym} -60 -300 0 0 {name=p6 lab=RWL}
C {opin.sym} -60 -280 0 0 {name=p7 lab=WWL}
C {iopin.sym} -60 -260 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -60 -240 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -60 -220 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MPSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -410 0 0 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 80 -380 0 0 {name=l2 sig_type=std_logic lab=PA}
C {lab_pin.sym} 120 -350 0 0 {name=l3 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 120 -380 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MPSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=l5 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 980 -380 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 -350 0 0 {name=l7 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 1020 -380 0 0 {name=l8 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -380 0 0 {name=MNSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 0 {name=l9 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 1880 -380 0 0 {name=l10 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1920 -350 0 0 {name=l11 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1920 -380 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -380 0 0 {name=MNSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -410 0 0 {name=l13 sig_type=std_logic lab=SS}
C {lab_pin.sym} 2780 -380 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 -350 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -380 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPRS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l17 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 80 -250 0 0 {name=l18 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 120 -220 0 0 {name=l19 sig_type=std_logic lab=RT}
C {lab_pin.sym} 120 -250 0 0 {name=l20 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l21 sig_type=std_logic lab=RT}
C {lab_pin.sym} 980 -250 0 0 {name=l22 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 1020 -220 0 0 {name=l23 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1020 -250 0 0 {name=l24 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -250 0 0 {name=MNRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l25 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1880 -250 0 0 {name=l26 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 1920 -220 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -250 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MNRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l29 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 2780 -250 0 0 {name=l30 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 2820 -220 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPWS l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -120 0 0 {name=l34 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 120 -90 0 0 {name=l35 sig_type=std_logic lab=WT}
C {lab_pin.sym} 120 -120 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MPWR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 0 {name=l37 sig_type=std_logic lab=WT}
C {lab_pin.sym} 980 -120 0 0 {name=l38 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 1020 -90 0 0 {name=l39 sig_type=std_logic lab=WU}
C {lab_pin.sym} 1020 -120 0 0 {name=l40 sig_type=std_logic lab=WT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -120 0 0 {name=MPWP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 0 {name=l41 sig_type=std_logic lab=WU}
C {lab_pin.sym} 1880 -120 0 0 {name=l42 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 1920 -90 0 0 {name=l43 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1920 -120 0 0 {name=l44 sig_type=std_logic lab=WT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MNWR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 0 {name=l45 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 2780 -120 0 0 {name=l46 sig_type=std_logic lab=RS_B}
C {lab_pin.sym} 2820 -90 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -120 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 10 0 0 {name=MNWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 0 {name=l49 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 80 10 0 0 {name=l50 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 120 40 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 10 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 10 0 0 {name=MNWS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -20 0 0 {name=l53 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 980 10 0 0 {name=l54 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 1020 40 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 10 0 0 {name=l56 sig_type=std_logic lab=VSS}

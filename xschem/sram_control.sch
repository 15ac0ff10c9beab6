v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control: input latches, read, write and precharge phases, latch enables} -80 -460 0 0 0.3 0.3 {}
T {xlatch_a0 to xlatch_we: kit latches, transparent while GATE_N is low, RESET_B unused} 310 -390 0 0 0.2 0.2 {}
T {nor2b_1: CE and not WE, only changes in the low phase} 310 -70 0 0 0.2 0.2 {}
T {and2_1: CE and WE, only changes in the low phase} 1310 -70 0 0 0.2 0.2 {}
T {and2_1: CE and WE at the pins, so the data latches stay shut in a read that follows a write, while WEL still holds a 1} 2310 -70 0 0 0.2 0.2 {}
T {inv_4: a sharp CLK_B into three gates (about 25 fF), so the latches close early. An inv_8 closes the data latches 24 ps sooner at ss for 8 fJ more a cycle} 310 90 0 0 0.2 0.2 {}
T {MPGC 4u: closes six latches and two phase gates (about 35 fF) within 0.15 ns of CLK} 1250 80 0 0 0.2 0.2 {}
T {MPGP 0.5u: holds GATE_N high from the falling edge until precharge is on} 2250 80 0 0 0.2 0.2 {}
T {MNGC, MNGP 2u: stack that opens the latches, not time critical} 250 240 0 0 0.2 0.2 {}
T {GATE_N is an input of both phase gates, so no wordline opens before the input latches have closed. It arrives last, so it sits at the top of the stack.} 2200 260 0 0 0.2 0.2 {}
T {MPRK 3u: ends the read phase straight from CLK} 250 400 0 0 0.2 0.2 {}
T {MPRR, MPRG 0.5u: only hold RPH_B high through the high phase of other cycles, they never switch it} 1250 400 0 0 0.2 0.2 {}
T {MNRG, MNRK, MNRR 8u: stack of three that pulls RPH_B (about 90 fF) down in 0.12 ns at ss} 250 560 0 0 0.2 0.2 {}
T {MPWK 6u: ends the write phase, WPH_B carries the wider WWL drivers (about 140 fF)} 250 720 0 0 0.2 0.2 {}
T {MPWW, MPWG 0.5u: hold only} 1250 720 0 0 0.2 0.2 {}
T {MNWG, MNWK, MNWW 8u: as for RPH_B} 250 880 0 0 0.2 0.2 {}
T {nor2_2: SAE (about 65 fF) rises only when PHASE_OFF falls at the end of the phase delay line, 0.14 ns after SO rises for a stored 0 at tt and within 20 ps of it at ss, -40 C, so a bit that reads 0 after a 0 no longer drives Q high and back. SAE still falls with RPH_B} 310 1050 0 0 0.2 0.2 {}
T {nand2_1: high while a phase is active} 1310 1050 0 0 0.2 0.2 {}
T {MPDLY1, MNDLY1, MPDLY2, MNDLY2 at 0.6u length, then xphase_buffer: lets every wordline fall below 10 % before precharge starts, and holds SAE off while RBL falls. Two long-channel stages give at least the delay of eleven kit inverters (0.40 ns at ff against 0.23 ns) for a third of their energy a read} 2310 1050 0 0 0.2 0.2 {}
T {MPPC 3u: turns precharge off (about 35 fF) well before any RWL rises} 1250 1680 0 0 0.2 0.2 {}
T {MPPP 1u: holds PCH_B high from the falling edge until the phases have ended} 2250 1680 0 0 0.2 0.2 {}
T {MNPC, MNPP 2u: stack that turns precharge on} 250 1840 0 0 0.2 0.2 {}
T {xpch_delay1 to xpch_delay3: the latches open only after precharge is on} 2310 1850 0 0 0.2 0.2 {}
T {MPDC 5u: closes 16 data latches (about 65 fF) about as fast as GATE_N closes the input latches} 2250 2000 0 0 0.2 0.2 {}
T {MPDP, MPDL, MPDW 0.5u: hold DGATE_N high outside a write, they never switch it in normal cycles} 250 2160 0 0 0.2 0.2 {}
T {MNDC, MNDP, MNDL, MNDW 4u: stack of four that opens the data latches within the low phase} 250 2320 0 0 0.2 0.2 {}
C {ipin.sym} -60 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -60 -380 0 0 {name=p2 lab=CE}
C {ipin.sym} -60 -360 0 0 {name=p3 lab=WE}
C {ipin.sym} -60 -340 0 0 {name=p4 lab=A0}
C {ipin.sym} -60 -320 0 0 {name=p5 lab=A1}
C {ipin.sym} -60 -300 0 0 {name=p6 lab=A2}
C {ipin.sym} -60 -280 0 0 {name=p7 lab=A3}
C {opin.sym} -60 -260 0 0 {name=p8 lab=AL0}
C {opin.sym} -60 -240 0 0 {name=p9 lab=AL1}
C {opin.sym} -60 -220 0 0 {name=p10 lab=AL2}
C {opin.sym} -60 -200 0 0 {name=p11 lab=AL3}
C {opin.sym} -60 -180 0 0 {name=p12 lab=RPH_B}
C {opin.sym} -60 -160 0 0 {name=p13 lab=WPH_B}
C {opin.sym} -60 -140 0 0 {name=p14 lab=PCH_B}
C {opin.sym} -60 -120 0 0 {name=p15 lab=SAE}
C {opin.sym} -60 -100 0 0 {name=p16 lab=DGATE_N}
C {iopin.sym} -60 -80 0 0 {name=p17 lab=VDD}
C {iopin.sym} -60 -60 0 0 {name=p18 lab=VSS}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 200 -380 0 0 {name=xlatch_a0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -380 0 0 {name=l1 sig_type=std_logic lab=A0}
C {lab_pin.sym} 110 -400 0 0 {name=l2 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 110 -360 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 -400 0 0 {name=l4 sig_type=std_logic lab=AL0}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1200 -380 0 0 {name=xlatch_a1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 -380 0 0 {name=l5 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1110 -400 0 0 {name=l6 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 1110 -360 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -400 0 0 {name=l8 sig_type=std_logic lab=AL1}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2200 -380 0 0 {name=xlatch_a2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2110 -380 0 0 {name=l9 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2110 -400 0 0 {name=l10 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 2110 -360 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2290 -400 0 0 {name=l12 sig_type=std_logic lab=AL2}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 200 -220 0 0 {name=xlatch_a3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -220 0 0 {name=l13 sig_type=std_logic lab=A3}
C {lab_pin.sym} 110 -240 0 0 {name=l14 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 110 -200 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 -240 0 0 {name=l16 sig_type=std_logic lab=AL3}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1200 -220 0 0 {name=xlatch_ce VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 -220 0 0 {name=l17 sig_type=std_logic lab=CE}
C {lab_pin.sym} 1110 -240 0 0 {name=l18 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 1110 -200 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -240 0 0 {name=l20 sig_type=std_logic lab=CEL}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2200 -220 0 0 {name=xlatch_we VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2110 -220 0 0 {name=l21 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2110 -240 0 0 {name=l22 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 2110 -200 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2290 -240 0 0 {name=l24 sig_type=std_logic lab=WEL}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 200 -60 0 0 {name=xread VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -80 0 0 {name=l25 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 140 -40 0 0 {name=l26 sig_type=std_logic lab=CEL}
C {lab_pin.sym} 260 -60 0 0 {name=l27 sig_type=std_logic lab=READ}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 -60 0 0 {name=xwrite VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -80 0 0 {name=l28 sig_type=std_logic lab=CEL}
C {lab_pin.sym} 1140 -40 0 0 {name=l29 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 1260 -60 0 0 {name=l30 sig_type=std_logic lab=WRITE}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2200 -60 0 0 {name=xwrite_next VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2140 -80 0 0 {name=l31 sig_type=std_logic lab=CE}
C {lab_pin.sym} 2140 -40 0 0 {name=l32 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2260 -60 0 0 {name=l33 sig_type=std_logic lab=WRITE_NEXT}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 100 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 100 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 100 0 0 {name=l35 sig_type=std_logic lab=CLK_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l37 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 1220 130 0 0 {name=l38 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 1220 100 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l41 sig_type=std_logic lab=PCH_ON}
C {lab_pin.sym} 2220 130 0 0 {name=l42 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 2220 100 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNGC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l44 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 180 260 0 0 {name=l45 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 220 290 0 0 {name=l46 sig_type=std_logic lab=GATE_S}
C {lab_pin.sym} 220 260 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l48 sig_type=std_logic lab=GATE_S}
C {lab_pin.sym} 1180 260 0 0 {name=l49 sig_type=std_logic lab=PCH_ON}
C {lab_pin.sym} 1220 290 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MPRK l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 450 0 0 {name=l54 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 220 420 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MPRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 420 0 0 {name=l57 sig_type=std_logic lab=READ}
C {lab_pin.sym} 1220 450 0 0 {name=l58 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 1220 420 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 420 0 0 {name=MPRG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 390 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 420 0 0 {name=l61 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 2220 450 0 0 {name=l62 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 2220 420 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MNRG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l64 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 180 580 0 0 {name=l65 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 220 610 0 0 {name=l66 sig_type=std_logic lab=RPH_S1}
C {lab_pin.sym} 220 580 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MNRK l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l68 sig_type=std_logic lab=RPH_S1}
C {lab_pin.sym} 1180 580 0 0 {name=l69 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 610 0 0 {name=l70 sig_type=std_logic lab=RPH_S2}
C {lab_pin.sym} 1220 580 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 580 0 0 {name=MNRR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 550 0 0 {name=l72 sig_type=std_logic lab=RPH_S2}
C {lab_pin.sym} 2180 580 0 0 {name=l73 sig_type=std_logic lab=READ}
C {lab_pin.sym} 2220 610 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 580 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MPWK l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 740 0 0 {name=l77 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 770 0 0 {name=l78 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 220 740 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=MPWW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 740 0 0 {name=l81 sig_type=std_logic lab=WRITE}
C {lab_pin.sym} 1220 770 0 0 {name=l82 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 1220 740 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 740 0 0 {name=MPWG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 710 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 740 0 0 {name=l85 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 2220 770 0 0 {name=l86 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 2220 740 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNWG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l88 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 180 900 0 0 {name=l89 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 220 930 0 0 {name=l90 sig_type=std_logic lab=WPH_S1}
C {lab_pin.sym} 220 900 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNWK l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l92 sig_type=std_logic lab=WPH_S1}
C {lab_pin.sym} 1180 900 0 0 {name=l93 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 930 0 0 {name=l94 sig_type=std_logic lab=WPH_S2}
C {lab_pin.sym} 1220 900 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MNWW l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l96 sig_type=std_logic lab=WPH_S2}
C {lab_pin.sym} 2180 900 0 0 {name=l97 sig_type=std_logic lab=WRITE}
C {lab_pin.sym} 2220 930 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 900 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 200 1060 0 0 {name=xsense VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 1040 0 0 {name=l100 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 140 1080 0 0 {name=l105 sig_type=std_logic lab=PHASE_OFF}
C {lab_pin.sym} 260 1060 0 0 {name=l101 sig_type=std_logic lab=SAE}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1060 0 0 {name=xphase_on VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 1040 0 0 {name=l102 sig_type=std_logic lab=RPH_B}
C {lab_pin.sym} 1140 1080 0 0 {name=l103 sig_type=std_logic lab=WPH_B}
C {lab_pin.sym} 1260 1060 0 0 {name=l104 sig_type=std_logic lab=PHASE_ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1220 0 0 {name=MPDLY1 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1190 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1220 0 0 {name=l402 sig_type=std_logic lab=PHASE_ON}
C {lab_pin.sym} 2220 1250 0 0 {name=l403 sig_type=std_logic lab=PHASE_D1}
C {lab_pin.sym} 2220 1220 0 0 {name=l404 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1320 0 0 {name=MNDLY1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1290 0 0 {name=l405 sig_type=std_logic lab=PHASE_D1}
C {lab_pin.sym} 2180 1320 0 0 {name=l406 sig_type=std_logic lab=PHASE_ON}
C {lab_pin.sym} 2220 1350 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1320 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1540 0 0 {name=MPDLY2 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 0 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1540 0 0 {name=l410 sig_type=std_logic lab=PHASE_D1}
C {lab_pin.sym} 220 1570 0 0 {name=l411 sig_type=std_logic lab=PHASE_D2}
C {lab_pin.sym} 220 1540 0 0 {name=l412 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=MNDLY2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l413 sig_type=std_logic lab=PHASE_D2}
C {lab_pin.sym} 180 1640 0 0 {name=l414 sig_type=std_logic lab=PHASE_D1}
C {lab_pin.sym} 220 1670 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1640 0 0 {name=l416 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1700 0 0 {name=xphase_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 1700 0 0 {name=l420 sig_type=std_logic lab=PHASE_D2}
C {lab_pin.sym} 1240 1700 0 0 {name=l421 sig_type=std_logic lab=PHASE_OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MPPC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1700 0 0 {name=l128 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 1220 1730 0 0 {name=l129 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 1220 1700 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1700 0 0 {name=MPPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1700 0 0 {name=l132 sig_type=std_logic lab=PHASE_OFF}
C {lab_pin.sym} 2220 1730 0 0 {name=l133 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 2220 1700 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1860 0 0 {name=MNPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l135 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 180 1860 0 0 {name=l136 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 220 1890 0 0 {name=l137 sig_type=std_logic lab=PCH_S}
C {lab_pin.sym} 220 1860 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1860 0 0 {name=MNPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l139 sig_type=std_logic lab=PCH_S}
C {lab_pin.sym} 1180 1860 0 0 {name=l140 sig_type=std_logic lab=PHASE_OFF}
C {lab_pin.sym} 1220 1890 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1860 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 1860 0 0 {name=xpch_delay1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2160 1860 0 0 {name=l143 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 2240 1860 0 0 {name=l144 sig_type=std_logic lab=PCH_D1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 2020 0 0 {name=xpch_delay2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 2020 0 0 {name=l145 sig_type=std_logic lab=PCH_D1}
C {lab_pin.sym} 240 2020 0 0 {name=l146 sig_type=std_logic lab=PCH_D2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 2020 0 0 {name=xpch_delay3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 2020 0 0 {name=l147 sig_type=std_logic lab=PCH_D2}
C {lab_pin.sym} 1240 2020 0 0 {name=l148 sig_type=std_logic lab=PCH_ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2020 0 0 {name=MPDC l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1990 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2020 0 0 {name=l150 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 2220 2050 0 0 {name=l151 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 2220 2020 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2180 0 0 {name=MPDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2180 0 0 {name=l154 sig_type=std_logic lab=PCH_ON}
C {lab_pin.sym} 220 2210 0 0 {name=l155 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 220 2180 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2180 0 0 {name=MPDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2180 0 0 {name=l158 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 1220 2210 0 0 {name=l159 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 1220 2180 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2180 0 0 {name=MPDW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2150 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2180 0 0 {name=l162 sig_type=std_logic lab=WRITE_NEXT}
C {lab_pin.sym} 2220 2210 0 0 {name=l163 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 2220 2180 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=MNDC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l165 sig_type=std_logic lab=DGATE_N}
C {lab_pin.sym} 180 2340 0 0 {name=l166 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 220 2370 0 0 {name=l167 sig_type=std_logic lab=DGATE_S1}
C {lab_pin.sym} 220 2340 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MNDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l169 sig_type=std_logic lab=DGATE_S1}
C {lab_pin.sym} 1180 2340 0 0 {name=l170 sig_type=std_logic lab=PCH_ON}
C {lab_pin.sym} 1220 2370 0 0 {name=l171 sig_type=std_logic lab=DGATE_S2}
C {lab_pin.sym} 1220 2340 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2340 0 0 {name=MNDL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2310 0 0 {name=l173 sig_type=std_logic lab=DGATE_S2}
C {lab_pin.sym} 2180 2340 0 0 {name=l174 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 2220 2370 0 0 {name=l175 sig_type=std_logic lab=DGATE_S3}
C {lab_pin.sym} 2220 2340 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MNDW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l177 sig_type=std_logic lab=DGATE_S3}
C {lab_pin.sym} 180 2500 0 0 {name=l178 sig_type=std_logic lab=WRITE_NEXT}
C {lab_pin.sym} 220 2530 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2500 0 0 {name=l180 sig_type=std_logic lab=VSS}

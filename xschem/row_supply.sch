v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row supply: VDDC of one row, on VDDA, collapsed for the first part of a write pulse and held at a retention level under SLEEP} -80 -560 0 0 0.3 0.3 {}
T {MPSLP, MNSLP minimum: SLEEP is static} 60 -520 0 0 0.2 0.2 {}
T {Delay: MNDLY1 pulls DLY1 down through RDLY against MPCAP, MPDLY2 then lifts DLY2, and MNDLY3 ends the collapse. RDLY rhigh 0.5u/19u sets most of the delay. Its value falls by a quarter from -40 to 105 C and offsets the slower devices, and the collapse lasts about 2.0 ns at ss, -40 C and 1.9 ns at 105 C. MPDLY2 0.15u/1.3u adds a share that grows when hot and keeps the sum near flat. MPCAP 1u/1.5u: gate on DLY1 and channel on VDDA, with no voltage across it and no gate current in standby. MPDLY1, MNDLY2, MPDLY3 short: the reset needs no delay, and a short gate that is on in standby leaks less. MNDLY1 and MNDLY3 are off in hold and short, because a long narrow NMOS leaks about 10 nA at ff, 105 C, ten times a short one} 60 -490 0 0 0.2 0.2 {}
T {MPG1 to MNG3: NAND3 of WWL, the delayed WWL and SLEEP_B, so the rail collapses only in the first part of a write pulse and never under SLEEP} 60 -460 0 0 0.2 0.2 {}
T {MPCOL 2u/0.3u: COLLAPSE enables the pull-down only. Off in hold, where a 0.13u device of the same width leaked about 20 nA at ff, 105 C. MNCOL 1u: ends the collapse within 0.1 ns} 60 -430 0 0 0.2 0.2 {}
T {MPHEAD 4u: header, on HEAD_G. After a full inverse word the 16 cells regenerate from it while it lifts the rail, and 2u left VDDC short of 95 % of VDDA until 0.25 ns before WWL fell at fs} 60 -400 0 0 0.2 0.2 {}
T {MNDIODE 8u against MPFLOOR 16u: the two diodes set VDDC_low (about 0.52 V at ss, 0.70 V at ff) by their own ratio, and are stiff enough that the rail settles within the collapse and cells holding a 1, which feed it through NW and PL, move it by 27 mV at most (ff). At half these widths the spread reached 49 mV at ff} 60 -370 0 0 0.2 0.2 {}
T {MNENABLE, MNSTACK 5u: the switch under the diode, two in series, because one short device off across the supply leaked tens of nA at ff, 105 C} 60 -340 0 0 0.2 0.2 {}
T {MPHG1 to MNHG2: NAND2 of COLLAPSE_B and SLEEP_B on the header's gate, so the header is off in the collapse and under SLEEP. MPHG1 1u/0.3u turns it off just after the 2u MPCOL has the pull-down on, which keeps the rail from floating above VDDA when WWL rises (41 mV at ss with 2u). MNHG1 2u: the return, 0.40 ns at ss. MNHG2 1u: under SLEEP it is the off device whose leakage MPHG2 feeds, 124 nA for the 16 rows at ff at 2u} 60 -310 0 0 0.2 0.2 {}
T {MPFLOORSW 16u: cuts the floor diode off under SLEEP. At 8u its drop took VDDC_low at ff 25 mV lower and the spread to 33 mV. A switch in the floor's gate instead left the gate behind the falling rail at ss, -40 C, and the spread reached 47 mV} 60 -280 0 0 0.2 0.2 {}
T {MNRET1 to MNRET3 1.5u/1u: retention diode, always across the header. Under SLEEP the three NMOS diodes hold VDDC where they pass the row's own leakage, which is mostly the cells' NMOS off current, so the level follows the NMOS corner: about 0.69 V at tt and 0.51 V at fs, the lowest. Two PMOS diodes fell to 0.24 V at fs and lost the word; 1u left 0.475 V at fs. MPRETA, MPRETB minimum: hold the stack's inner nodes at VDDA while awake, because left floating they stopped the macro's operating point at ss, -40 C. With RET2 at VDDA, MNRET3 alone conducts in a collapse, 5 uA at ss to 14 uA at ff, which lifts VDDC_low by about 4 mV and costs 7 fJ a write at tt} 60 -250 0 0 0.2 0.2 {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=WWL}
C {ipin.sym} -60 -140 0 0 {name=p2 lab=SLEEP}
C {iopin.sym} -60 -120 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -60 -100 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPSLP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNSLP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 320 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPDLY1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 520 130 0 0 {name=l11 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 520 100 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNDLY1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l13 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 680 100 0 0 {name=l14 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 720 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPDLY2 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 100 0 0 {name=l18 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 920 130 0 0 {name=l19 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 920 100 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNDLY2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l21 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1080 100 0 0 {name=l22 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1120 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MPDLY3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 250 0 0 {name=l26 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 120 280 0 0 {name=l27 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 120 250 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNDLY3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 320 280 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MPG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 250 0 0 {name=l34 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 520 280 0 0 {name=l35 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 520 250 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 250 0 0 {name=l38 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 720 280 0 0 {name=l39 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 720 250 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 250 0 0 {name=l42 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 920 280 0 0 {name=l43 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 920 250 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 0 {name=l45 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 1080 250 0 0 {name=l46 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1120 280 0 0 {name=l47 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1120 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MNG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l49 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 120 430 0 0 {name=l51 sig_type=std_logic lab=G2}
C {lab_pin.sym} 120 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=G2}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 320 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPCOL l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 520 430 0 0 {name=l59 sig_type=std_logic lab=COLLAPSE}
C {lab_pin.sym} 520 400 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNCOL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l61 sig_type=std_logic lab=COLLAPSE}
C {lab_pin.sym} 680 400 0 0 {name=l62 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 720 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPHEAD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 400 0 0 {name=l66 sig_type=std_logic lab=HEAD_G}
C {lab_pin.sym} 920 430 0 0 {name=l67 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 920 400 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNDIODE l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l69 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1080 400 0 0 {name=l70 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1120 430 0 0 {name=l71 sig_type=std_logic lab=NE}
C {lab_pin.sym} 1120 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MNENABLE l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 0 {name=l73 sig_type=std_logic lab=NE}
C {lab_pin.sym} 80 550 0 0 {name=l74 sig_type=std_logic lab=COLLAPSE}
C {lab_pin.sym} 120 580 0 0 {name=l75 sig_type=std_logic lab=NS}
C {lab_pin.sym} 120 550 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MNSTACK l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 0 {name=l81 sig_type=std_logic lab=NS}
C {lab_pin.sym} 280 1150 0 0 {name=l82 sig_type=std_logic lab=COLLAPSE}
C {lab_pin.sym} 320 1180 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1150 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MPFLOOR l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l77 sig_type=std_logic lab=FLOOR_S}
C {lab_pin.sym} 280 550 0 0 {name=l78 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 320 580 0 0 {name=l79 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 320 550 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MPHG1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 700 0 0 {name=l86 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 120 730 0 0 {name=l87 sig_type=std_logic lab=HEAD_G}
C {lab_pin.sym} 120 700 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPHG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 700 0 0 {name=l90 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 320 730 0 0 {name=l91 sig_type=std_logic lab=HEAD_G}
C {lab_pin.sym} 320 700 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNHG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l93 sig_type=std_logic lab=HEAD_G}
C {lab_pin.sym} 480 700 0 0 {name=l94 sig_type=std_logic lab=COLLAPSE_B}
C {lab_pin.sym} 520 730 0 0 {name=l95 sig_type=std_logic lab=HG}
C {lab_pin.sym} 520 700 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MNHG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l97 sig_type=std_logic lab=HG}
C {lab_pin.sym} 680 700 0 0 {name=l98 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 720 730 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 700 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPFLOORSW l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l200 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 700 0 0 {name=l201 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 920 730 0 0 {name=l202 sig_type=std_logic lab=FLOOR_S}
C {lab_pin.sym} 920 700 0 0 {name=l203 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 850 0 0 {name=MNRET1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 820 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 850 0 0 {name=l110 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 880 0 0 {name=l111 sig_type=std_logic lab=RET}
C {lab_pin.sym} 120 850 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MNRET2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l113 sig_type=std_logic lab=RET}
C {lab_pin.sym} 280 850 0 0 {name=l114 sig_type=std_logic lab=RET}
C {lab_pin.sym} 320 880 0 0 {name=l115 sig_type=std_logic lab=RET2}
C {lab_pin.sym} 320 850 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=MNRET3 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 0 {name=l117 sig_type=std_logic lab=RET2}
C {lab_pin.sym} 480 850 0 0 {name=l118 sig_type=std_logic lab=RET2}
C {lab_pin.sym} 520 880 0 0 {name=l119 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 520 850 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 500 550 0 0 {name=RDLY w=0.5e-6 l=19e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 0 0 {name=l300 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 500 580 0 0 {name=l301 sig_type=std_logic lab=DISCHARGE}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=MPCAP l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l302 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 550 0 0 {name=l303 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 720 580 0 0 {name=l304 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 550 0 0 {name=l305 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 850 0 0 {name=MPRETA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 820 0 0 {name=l320 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 850 0 0 {name=l321 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 720 880 0 0 {name=l322 sig_type=std_logic lab=RET}
C {lab_pin.sym} 720 850 0 0 {name=l323 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=MPRETB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l324 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 850 0 0 {name=l325 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 920 880 0 0 {name=l326 sig_type=std_logic lab=RET2}
C {lab_pin.sym} 920 850 0 0 {name=l327 sig_type=std_logic lab=VDDA}

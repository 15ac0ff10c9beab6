* standby: array current with VDDP off and the inputs high, and retention through a hostile wake-up
* typed out by benches/gen_benches.py (do not edit by hand)
* Inputs change 0.3 ns after each rising edge of CLK.

.include ../spice/sram_column.spice
.include ../spice/sram256.spice

* supplies
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddp vddp_src 0 pwl(0.000n {vddp*1} 42.000n {vddp*1} 47.000n {vddp*0} 340.000n {vddp*0} 370.000n {vddp*1})
rvddp vddp_src vddp 1
vsleep sleep_src 0 pwl(0.000n {vdd*0} 40.000n {vdd*0} 40.150n {vdd*1} 392.000n {vdd*1} 392.150n {vdd*0})
rsleep sleep_src sleep 100

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep vdda vddp 0 sram256

* Q loads
xload0 qload0 q0 vddp 0 sg13g2_inv_1
xload1 qload1 q1 vddp 0 sg13g2_inv_1
xload2 qload2 q2 vddp 0 sg13g2_inv_1
xload3 qload3 q3 vddp 0 sg13g2_inv_1
xload4 qload4 q4 vddp 0 sg13g2_inv_1
xload5 qload5 q5 vddp 0 sg13g2_inv_1
xload6 qload6 q6 vddp 0 sg13g2_inv_1
xload7 qload7 q7 vddp 0 sg13g2_inv_1
xload8 qload8 q8 vddp 0 sg13g2_inv_1
xload9 qload9 q9 vddp 0 sg13g2_inv_1
xload10 qload10 q10 vddp 0 sg13g2_inv_1
xload11 qload11 q11 vddp 0 sg13g2_inv_1
xload12 qload12 q12 vddp 0 sg13g2_inv_1
xload13 qload13 q13 vddp 0 sg13g2_inv_1
xload14 qload14 q14 vddp 0 sg13g2_inv_1
xload15 qload15 q15 vddp 0 sg13g2_inv_1

* inputs
vclk clk_src 0 pwl(0.000n 0 9.925n 0 10.075n {vddp} 14.925n {vddp} 15.075n 0 19.925n 0 20.075n {vddp} 24.925n {vddp} 25.075n 0 29.925n 0 30.075n {vddp} 34.925n {vddp} 35.075n 0 59.925n 0 60.075n {vddp} 334.925n {vddp} 335.075n 0 339.925n 0 340.075n {vddp} 344.925n {vddp} 345.075n 0 349.925n 0 350.075n {vddp} 354.925n {vddp} 355.075n 0 359.925n 0 360.075n {vddp} 364.925n {vddp} 365.075n 0 369.925n 0 370.075n {vddp} 374.925n {vddp} 375.075n 0 379.925n 0 380.075n {vddp} 384.925n {vddp} 385.075n 0 389.925n 0 390.075n {vddp} 394.925n {vddp} 395.075n 0)
rclk clk_src clk 100
vce ce_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 20.300n {vddp} 20.450n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rce ce_src ce 100
vwe we_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 20.300n {vddp} 20.450n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rwe we_src we 100
va0 a0_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp})
ra0 a0_src a0 100
va1 a1_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
ra1 a1_src a1 100
va2 a2_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp})
ra2 a2_src a2 100
va3 a3_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
ra3 a3_src a3 100
vd0 d0_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd0 d0_src d0 100
vd1 d1_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd1 d1_src d1 100
vd2 d2_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd2 d2_src d2 100
vd3 d3_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd3 d3_src d3 100
vd4 d4_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd4 d4_src d4 100
vd5 d5_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd5 d5_src d5 100
vd6 d6_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd6 d6_src d6 100
vd7 d7_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd7 d7_src d7 100
vd8 d8_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd8 d8_src d8 100
vd9 d9_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd9 d9_src d9 100
vd10 d10_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd10 d10_src d10 100
vd11 d11_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 30.300n {vddp} 30.450n 0 50.300n 0 50.450n {vddp} 330.300n {vddp} 330.450n 0)
rd11 d11_src d11 100
vd12 d12_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd12 d12_src d12 100
vd13 d13_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd13 d13_src d13 100
vd14 d14_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd14 d14_src d14 100
vd15 d15_src 0 pwl(0.000n 0 50.300n 0 50.450n {vddp} 360.300n {vddp} 360.450n 0)
rd15 d15_src d15 100

* array contents
.ic v(xdut.xcolumn0.xcell0_q)={vdd} v(xdut.xcolumn0.xcell0_qb)=0
.ic v(xdut.xcolumn1.xcell0_q)=0 v(xdut.xcolumn1.xcell0_qb)={vdd}
.ic v(xdut.xcolumn2.xcell0_q)={vdd} v(xdut.xcolumn2.xcell0_qb)=0
.ic v(xdut.xcolumn3.xcell0_q)=0 v(xdut.xcolumn3.xcell0_qb)={vdd}
.ic v(xdut.xcolumn4.xcell0_q)={vdd} v(xdut.xcolumn4.xcell0_qb)=0
.ic v(xdut.xcolumn5.xcell0_q)=0 v(xdut.xcolumn5.xcell0_qb)={vdd}
.ic v(xdut.xcolumn6.xcell0_q)={vdd} v(xdut.xcolumn6.xcell0_qb)=0
.ic v(xdut.xcolumn7.xcell0_q)=0 v(xdut.xcolumn7.xcell0_qb)={vdd}
.ic v(xdut.xcolumn8.xcell0_q)={vdd} v(xdut.xcolumn8.xcell0_qb)=0
.ic v(xdut.xcolumn9.xcell0_q)=0 v(xdut.xcolumn9.xcell0_qb)={vdd}
.ic v(xdut.xcolumn10.xcell0_q)={vdd} v(xdut.xcolumn10.xcell0_qb)=0
.ic v(xdut.xcolumn11.xcell0_q)=0 v(xdut.xcolumn11.xcell0_qb)={vdd}
.ic v(xdut.xcolumn12.xcell0_q)={vdd} v(xdut.xcolumn12.xcell0_qb)=0
.ic v(xdut.xcolumn13.xcell0_q)=0 v(xdut.xcolumn13.xcell0_qb)={vdd}
.ic v(xdut.xcolumn14.xcell0_q)={vdd} v(xdut.xcolumn14.xcell0_qb)=0
.ic v(xdut.xcolumn15.xcell0_q)=0 v(xdut.xcolumn15.xcell0_qb)={vdd}
.ic v(xdut.xcolumn0.xcell1_q)=0 v(xdut.xcolumn0.xcell1_qb)={vdd}
.ic v(xdut.xcolumn1.xcell1_q)={vdd} v(xdut.xcolumn1.xcell1_qb)=0
.ic v(xdut.xcolumn2.xcell1_q)=0 v(xdut.xcolumn2.xcell1_qb)={vdd}
.ic v(xdut.xcolumn3.xcell1_q)={vdd} v(xdut.xcolumn3.xcell1_qb)=0
.ic v(xdut.xcolumn4.xcell1_q)=0 v(xdut.xcolumn4.xcell1_qb)={vdd}
.ic v(xdut.xcolumn5.xcell1_q)={vdd} v(xdut.xcolumn5.xcell1_qb)=0
.ic v(xdut.xcolumn6.xcell1_q)=0 v(xdut.xcolumn6.xcell1_qb)={vdd}
.ic v(xdut.xcolumn7.xcell1_q)={vdd} v(xdut.xcolumn7.xcell1_qb)=0
.ic v(xdut.xcolumn8.xcell1_q)=0 v(xdut.xcolumn8.xcell1_qb)={vdd}
.ic v(xdut.xcolumn9.xcell1_q)={vdd} v(xdut.xcolumn9.xcell1_qb)=0
.ic v(xdut.xcolumn10.xcell1_q)=0 v(xdut.xcolumn10.xcell1_qb)={vdd}
.ic v(xdut.xcolumn11.xcell1_q)={vdd} v(xdut.xcolumn11.xcell1_qb)=0
.ic v(xdut.xcolumn12.xcell1_q)=0 v(xdut.xcolumn12.xcell1_qb)={vdd}
.ic v(xdut.xcolumn13.xcell1_q)={vdd} v(xdut.xcolumn13.xcell1_qb)=0
.ic v(xdut.xcolumn14.xcell1_q)=0 v(xdut.xcolumn14.xcell1_qb)={vdd}
.ic v(xdut.xcolumn15.xcell1_q)={vdd} v(xdut.xcolumn15.xcell1_qb)=0
.ic v(xdut.xcolumn0.xcell2_q)={vdd} v(xdut.xcolumn0.xcell2_qb)=0
.ic v(xdut.xcolumn1.xcell2_q)=0 v(xdut.xcolumn1.xcell2_qb)={vdd}
.ic v(xdut.xcolumn2.xcell2_q)={vdd} v(xdut.xcolumn2.xcell2_qb)=0
.ic v(xdut.xcolumn3.xcell2_q)=0 v(xdut.xcolumn3.xcell2_qb)={vdd}
.ic v(xdut.xcolumn4.xcell2_q)={vdd} v(xdut.xcolumn4.xcell2_qb)=0
.ic v(xdut.xcolumn5.xcell2_q)=0 v(xdut.xcolumn5.xcell2_qb)={vdd}
.ic v(xdut.xcolumn6.xcell2_q)={vdd} v(xdut.xcolumn6.xcell2_qb)=0
.ic v(xdut.xcolumn7.xcell2_q)=0 v(xdut.xcolumn7.xcell2_qb)={vdd}
.ic v(xdut.xcolumn8.xcell2_q)={vdd} v(xdut.xcolumn8.xcell2_qb)=0
.ic v(xdut.xcolumn9.xcell2_q)=0 v(xdut.xcolumn9.xcell2_qb)={vdd}
.ic v(xdut.xcolumn10.xcell2_q)={vdd} v(xdut.xcolumn10.xcell2_qb)=0
.ic v(xdut.xcolumn11.xcell2_q)=0 v(xdut.xcolumn11.xcell2_qb)={vdd}
.ic v(xdut.xcolumn12.xcell2_q)={vdd} v(xdut.xcolumn12.xcell2_qb)=0
.ic v(xdut.xcolumn13.xcell2_q)=0 v(xdut.xcolumn13.xcell2_qb)={vdd}
.ic v(xdut.xcolumn14.xcell2_q)={vdd} v(xdut.xcolumn14.xcell2_qb)=0
.ic v(xdut.xcolumn15.xcell2_q)=0 v(xdut.xcolumn15.xcell2_qb)={vdd}
.ic v(xdut.xcolumn0.xcell3_q)=0 v(xdut.xcolumn0.xcell3_qb)={vdd}
.ic v(xdut.xcolumn1.xcell3_q)={vdd} v(xdut.xcolumn1.xcell3_qb)=0
.ic v(xdut.xcolumn2.xcell3_q)=0 v(xdut.xcolumn2.xcell3_qb)={vdd}
.ic v(xdut.xcolumn3.xcell3_q)={vdd} v(xdut.xcolumn3.xcell3_qb)=0
.ic v(xdut.xcolumn4.xcell3_q)=0 v(xdut.xcolumn4.xcell3_qb)={vdd}
.ic v(xdut.xcolumn5.xcell3_q)={vdd} v(xdut.xcolumn5.xcell3_qb)=0
.ic v(xdut.xcolumn6.xcell3_q)=0 v(xdut.xcolumn6.xcell3_qb)={vdd}
.ic v(xdut.xcolumn7.xcell3_q)={vdd} v(xdut.xcolumn7.xcell3_qb)=0
.ic v(xdut.xcolumn8.xcell3_q)=0 v(xdut.xcolumn8.xcell3_qb)={vdd}
.ic v(xdut.xcolumn9.xcell3_q)={vdd} v(xdut.xcolumn9.xcell3_qb)=0
.ic v(xdut.xcolumn10.xcell3_q)=0 v(xdut.xcolumn10.xcell3_qb)={vdd}
.ic v(xdut.xcolumn11.xcell3_q)={vdd} v(xdut.xcolumn11.xcell3_qb)=0
.ic v(xdut.xcolumn12.xcell3_q)=0 v(xdut.xcolumn12.xcell3_qb)={vdd}
.ic v(xdut.xcolumn13.xcell3_q)={vdd} v(xdut.xcolumn13.xcell3_qb)=0
.ic v(xdut.xcolumn14.xcell3_q)=0 v(xdut.xcolumn14.xcell3_qb)={vdd}
.ic v(xdut.xcolumn15.xcell3_q)={vdd} v(xdut.xcolumn15.xcell3_qb)=0
.ic v(xdut.xcolumn0.xcell4_q)={vdd} v(xdut.xcolumn0.xcell4_qb)=0
.ic v(xdut.xcolumn1.xcell4_q)=0 v(xdut.xcolumn1.xcell4_qb)={vdd}
.ic v(xdut.xcolumn2.xcell4_q)={vdd} v(xdut.xcolumn2.xcell4_qb)=0
.ic v(xdut.xcolumn3.xcell4_q)=0 v(xdut.xcolumn3.xcell4_qb)={vdd}
.ic v(xdut.xcolumn4.xcell4_q)={vdd} v(xdut.xcolumn4.xcell4_qb)=0
.ic v(xdut.xcolumn5.xcell4_q)=0 v(xdut.xcolumn5.xcell4_qb)={vdd}
.ic v(xdut.xcolumn6.xcell4_q)={vdd} v(xdut.xcolumn6.xcell4_qb)=0
.ic v(xdut.xcolumn7.xcell4_q)=0 v(xdut.xcolumn7.xcell4_qb)={vdd}
.ic v(xdut.xcolumn8.xcell4_q)={vdd} v(xdut.xcolumn8.xcell4_qb)=0
.ic v(xdut.xcolumn9.xcell4_q)=0 v(xdut.xcolumn9.xcell4_qb)={vdd}
.ic v(xdut.xcolumn10.xcell4_q)={vdd} v(xdut.xcolumn10.xcell4_qb)=0
.ic v(xdut.xcolumn11.xcell4_q)=0 v(xdut.xcolumn11.xcell4_qb)={vdd}
.ic v(xdut.xcolumn12.xcell4_q)={vdd} v(xdut.xcolumn12.xcell4_qb)=0
.ic v(xdut.xcolumn13.xcell4_q)=0 v(xdut.xcolumn13.xcell4_qb)={vdd}
.ic v(xdut.xcolumn14.xcell4_q)={vdd} v(xdut.xcolumn14.xcell4_qb)=0
.ic v(xdut.xcolumn15.xcell4_q)=0 v(xdut.xcolumn15.xcell4_qb)={vdd}
.ic v(xdut.xcolumn0.xcell5_q)={vdd} v(xdut.xcolumn0.xcell5_qb)=0
.ic v(xdut.xcolumn1.xcell5_q)={vdd} v(xdut.xcolumn1.xcell5_qb)=0
.ic v(xdut.xcolumn2.xcell5_q)={vdd} v(xdut.xcolumn2.xcell5_qb)=0
.ic v(xdut.xcolumn3.xcell5_q)={vdd} v(xdut.xcolumn3.xcell5_qb)=0
.ic v(xdut.xcolumn4.xcell5_q)=0 v(xdut.xcolumn4.xcell5_qb)={vdd}
.ic v(xdut.xcolumn5.xcell5_q)=0 v(xdut.xcolumn5.xcell5_qb)={vdd}
.ic v(xdut.xcolumn6.xcell5_q)=0 v(xdut.xcolumn6.xcell5_qb)={vdd}
.ic v(xdut.xcolumn7.xcell5_q)=0 v(xdut.xcolumn7.xcell5_qb)={vdd}
.ic v(xdut.xcolumn8.xcell5_q)=0 v(xdut.xcolumn8.xcell5_qb)={vdd}
.ic v(xdut.xcolumn9.xcell5_q)=0 v(xdut.xcolumn9.xcell5_qb)={vdd}
.ic v(xdut.xcolumn10.xcell5_q)=0 v(xdut.xcolumn10.xcell5_qb)={vdd}
.ic v(xdut.xcolumn11.xcell5_q)=0 v(xdut.xcolumn11.xcell5_qb)={vdd}
.ic v(xdut.xcolumn12.xcell5_q)={vdd} v(xdut.xcolumn12.xcell5_qb)=0
.ic v(xdut.xcolumn13.xcell5_q)={vdd} v(xdut.xcolumn13.xcell5_qb)=0
.ic v(xdut.xcolumn14.xcell5_q)={vdd} v(xdut.xcolumn14.xcell5_qb)=0
.ic v(xdut.xcolumn15.xcell5_q)={vdd} v(xdut.xcolumn15.xcell5_qb)=0
.ic v(xdut.xcolumn0.xcell6_q)={vdd} v(xdut.xcolumn0.xcell6_qb)=0
.ic v(xdut.xcolumn1.xcell6_q)=0 v(xdut.xcolumn1.xcell6_qb)={vdd}
.ic v(xdut.xcolumn2.xcell6_q)={vdd} v(xdut.xcolumn2.xcell6_qb)=0
.ic v(xdut.xcolumn3.xcell6_q)=0 v(xdut.xcolumn3.xcell6_qb)={vdd}
.ic v(xdut.xcolumn4.xcell6_q)={vdd} v(xdut.xcolumn4.xcell6_qb)=0
.ic v(xdut.xcolumn5.xcell6_q)=0 v(xdut.xcolumn5.xcell6_qb)={vdd}
.ic v(xdut.xcolumn6.xcell6_q)={vdd} v(xdut.xcolumn6.xcell6_qb)=0
.ic v(xdut.xcolumn7.xcell6_q)=0 v(xdut.xcolumn7.xcell6_qb)={vdd}
.ic v(xdut.xcolumn8.xcell6_q)={vdd} v(xdut.xcolumn8.xcell6_qb)=0
.ic v(xdut.xcolumn9.xcell6_q)=0 v(xdut.xcolumn9.xcell6_qb)={vdd}
.ic v(xdut.xcolumn10.xcell6_q)={vdd} v(xdut.xcolumn10.xcell6_qb)=0
.ic v(xdut.xcolumn11.xcell6_q)=0 v(xdut.xcolumn11.xcell6_qb)={vdd}
.ic v(xdut.xcolumn12.xcell6_q)={vdd} v(xdut.xcolumn12.xcell6_qb)=0
.ic v(xdut.xcolumn13.xcell6_q)=0 v(xdut.xcolumn13.xcell6_qb)={vdd}
.ic v(xdut.xcolumn14.xcell6_q)={vdd} v(xdut.xcolumn14.xcell6_qb)=0
.ic v(xdut.xcolumn15.xcell6_q)=0 v(xdut.xcolumn15.xcell6_qb)={vdd}
.ic v(xdut.xcolumn0.xcell7_q)=0 v(xdut.xcolumn0.xcell7_qb)={vdd}
.ic v(xdut.xcolumn1.xcell7_q)={vdd} v(xdut.xcolumn1.xcell7_qb)=0
.ic v(xdut.xcolumn2.xcell7_q)=0 v(xdut.xcolumn2.xcell7_qb)={vdd}
.ic v(xdut.xcolumn3.xcell7_q)={vdd} v(xdut.xcolumn3.xcell7_qb)=0
.ic v(xdut.xcolumn4.xcell7_q)=0 v(xdut.xcolumn4.xcell7_qb)={vdd}
.ic v(xdut.xcolumn5.xcell7_q)={vdd} v(xdut.xcolumn5.xcell7_qb)=0
.ic v(xdut.xcolumn6.xcell7_q)=0 v(xdut.xcolumn6.xcell7_qb)={vdd}
.ic v(xdut.xcolumn7.xcell7_q)={vdd} v(xdut.xcolumn7.xcell7_qb)=0
.ic v(xdut.xcolumn8.xcell7_q)=0 v(xdut.xcolumn8.xcell7_qb)={vdd}
.ic v(xdut.xcolumn9.xcell7_q)={vdd} v(xdut.xcolumn9.xcell7_qb)=0
.ic v(xdut.xcolumn10.xcell7_q)=0 v(xdut.xcolumn10.xcell7_qb)={vdd}
.ic v(xdut.xcolumn11.xcell7_q)={vdd} v(xdut.xcolumn11.xcell7_qb)=0
.ic v(xdut.xcolumn12.xcell7_q)=0 v(xdut.xcolumn12.xcell7_qb)={vdd}
.ic v(xdut.xcolumn13.xcell7_q)={vdd} v(xdut.xcolumn13.xcell7_qb)=0
.ic v(xdut.xcolumn14.xcell7_q)=0 v(xdut.xcolumn14.xcell7_qb)={vdd}
.ic v(xdut.xcolumn15.xcell7_q)={vdd} v(xdut.xcolumn15.xcell7_qb)=0
.ic v(xdut.xcolumn0.xcell8_q)={vdd} v(xdut.xcolumn0.xcell8_qb)=0
.ic v(xdut.xcolumn1.xcell8_q)=0 v(xdut.xcolumn1.xcell8_qb)={vdd}
.ic v(xdut.xcolumn2.xcell8_q)={vdd} v(xdut.xcolumn2.xcell8_qb)=0
.ic v(xdut.xcolumn3.xcell8_q)=0 v(xdut.xcolumn3.xcell8_qb)={vdd}
.ic v(xdut.xcolumn4.xcell8_q)={vdd} v(xdut.xcolumn4.xcell8_qb)=0
.ic v(xdut.xcolumn5.xcell8_q)=0 v(xdut.xcolumn5.xcell8_qb)={vdd}
.ic v(xdut.xcolumn6.xcell8_q)={vdd} v(xdut.xcolumn6.xcell8_qb)=0
.ic v(xdut.xcolumn7.xcell8_q)=0 v(xdut.xcolumn7.xcell8_qb)={vdd}
.ic v(xdut.xcolumn8.xcell8_q)={vdd} v(xdut.xcolumn8.xcell8_qb)=0
.ic v(xdut.xcolumn9.xcell8_q)=0 v(xdut.xcolumn9.xcell8_qb)={vdd}
.ic v(xdut.xcolumn10.xcell8_q)={vdd} v(xdut.xcolumn10.xcell8_qb)=0
.ic v(xdut.xcolumn11.xcell8_q)=0 v(xdut.xcolumn11.xcell8_qb)={vdd}
.ic v(xdut.xcolumn12.xcell8_q)={vdd} v(xdut.xcolumn12.xcell8_qb)=0
.ic v(xdut.xcolumn13.xcell8_q)=0 v(xdut.xcolumn13.xcell8_qb)={vdd}
.ic v(xdut.xcolumn14.xcell8_q)={vdd} v(xdut.xcolumn14.xcell8_qb)=0
.ic v(xdut.xcolumn15.xcell8_q)=0 v(xdut.xcolumn15.xcell8_qb)={vdd}
.ic v(xdut.xcolumn0.xcell9_q)=0 v(xdut.xcolumn0.xcell9_qb)={vdd}
.ic v(xdut.xcolumn1.xcell9_q)={vdd} v(xdut.xcolumn1.xcell9_qb)=0
.ic v(xdut.xcolumn2.xcell9_q)=0 v(xdut.xcolumn2.xcell9_qb)={vdd}
.ic v(xdut.xcolumn3.xcell9_q)={vdd} v(xdut.xcolumn3.xcell9_qb)=0
.ic v(xdut.xcolumn4.xcell9_q)=0 v(xdut.xcolumn4.xcell9_qb)={vdd}
.ic v(xdut.xcolumn5.xcell9_q)={vdd} v(xdut.xcolumn5.xcell9_qb)=0
.ic v(xdut.xcolumn6.xcell9_q)=0 v(xdut.xcolumn6.xcell9_qb)={vdd}
.ic v(xdut.xcolumn7.xcell9_q)={vdd} v(xdut.xcolumn7.xcell9_qb)=0
.ic v(xdut.xcolumn8.xcell9_q)=0 v(xdut.xcolumn8.xcell9_qb)={vdd}
.ic v(xdut.xcolumn9.xcell9_q)={vdd} v(xdut.xcolumn9.xcell9_qb)=0
.ic v(xdut.xcolumn10.xcell9_q)=0 v(xdut.xcolumn10.xcell9_qb)={vdd}
.ic v(xdut.xcolumn11.xcell9_q)={vdd} v(xdut.xcolumn11.xcell9_qb)=0
.ic v(xdut.xcolumn12.xcell9_q)=0 v(xdut.xcolumn12.xcell9_qb)={vdd}
.ic v(xdut.xcolumn13.xcell9_q)={vdd} v(xdut.xcolumn13.xcell9_qb)=0
.ic v(xdut.xcolumn14.xcell9_q)=0 v(xdut.xcolumn14.xcell9_qb)={vdd}
.ic v(xdut.xcolumn15.xcell9_q)={vdd} v(xdut.xcolumn15.xcell9_qb)=0
.ic v(xdut.xcolumn0.xcell10_q)={vdd} v(xdut.xcolumn0.xcell10_qb)=0
.ic v(xdut.xcolumn1.xcell10_q)=0 v(xdut.xcolumn1.xcell10_qb)={vdd}
.ic v(xdut.xcolumn2.xcell10_q)={vdd} v(xdut.xcolumn2.xcell10_qb)=0
.ic v(xdut.xcolumn3.xcell10_q)=0 v(xdut.xcolumn3.xcell10_qb)={vdd}
.ic v(xdut.xcolumn4.xcell10_q)={vdd} v(xdut.xcolumn4.xcell10_qb)=0
.ic v(xdut.xcolumn5.xcell10_q)=0 v(xdut.xcolumn5.xcell10_qb)={vdd}
.ic v(xdut.xcolumn6.xcell10_q)={vdd} v(xdut.xcolumn6.xcell10_qb)=0
.ic v(xdut.xcolumn7.xcell10_q)=0 v(xdut.xcolumn7.xcell10_qb)={vdd}
.ic v(xdut.xcolumn8.xcell10_q)={vdd} v(xdut.xcolumn8.xcell10_qb)=0
.ic v(xdut.xcolumn9.xcell10_q)=0 v(xdut.xcolumn9.xcell10_qb)={vdd}
.ic v(xdut.xcolumn10.xcell10_q)={vdd} v(xdut.xcolumn10.xcell10_qb)=0
.ic v(xdut.xcolumn11.xcell10_q)=0 v(xdut.xcolumn11.xcell10_qb)={vdd}
.ic v(xdut.xcolumn12.xcell10_q)={vdd} v(xdut.xcolumn12.xcell10_qb)=0
.ic v(xdut.xcolumn13.xcell10_q)=0 v(xdut.xcolumn13.xcell10_qb)={vdd}
.ic v(xdut.xcolumn14.xcell10_q)={vdd} v(xdut.xcolumn14.xcell10_qb)=0
.ic v(xdut.xcolumn15.xcell10_q)=0 v(xdut.xcolumn15.xcell10_qb)={vdd}
.ic v(xdut.xcolumn0.xcell11_q)=0 v(xdut.xcolumn0.xcell11_qb)={vdd}
.ic v(xdut.xcolumn1.xcell11_q)={vdd} v(xdut.xcolumn1.xcell11_qb)=0
.ic v(xdut.xcolumn2.xcell11_q)=0 v(xdut.xcolumn2.xcell11_qb)={vdd}
.ic v(xdut.xcolumn3.xcell11_q)={vdd} v(xdut.xcolumn3.xcell11_qb)=0
.ic v(xdut.xcolumn4.xcell11_q)=0 v(xdut.xcolumn4.xcell11_qb)={vdd}
.ic v(xdut.xcolumn5.xcell11_q)={vdd} v(xdut.xcolumn5.xcell11_qb)=0
.ic v(xdut.xcolumn6.xcell11_q)=0 v(xdut.xcolumn6.xcell11_qb)={vdd}
.ic v(xdut.xcolumn7.xcell11_q)={vdd} v(xdut.xcolumn7.xcell11_qb)=0
.ic v(xdut.xcolumn8.xcell11_q)=0 v(xdut.xcolumn8.xcell11_qb)={vdd}
.ic v(xdut.xcolumn9.xcell11_q)={vdd} v(xdut.xcolumn9.xcell11_qb)=0
.ic v(xdut.xcolumn10.xcell11_q)=0 v(xdut.xcolumn10.xcell11_qb)={vdd}
.ic v(xdut.xcolumn11.xcell11_q)={vdd} v(xdut.xcolumn11.xcell11_qb)=0
.ic v(xdut.xcolumn12.xcell11_q)=0 v(xdut.xcolumn12.xcell11_qb)={vdd}
.ic v(xdut.xcolumn13.xcell11_q)={vdd} v(xdut.xcolumn13.xcell11_qb)=0
.ic v(xdut.xcolumn14.xcell11_q)=0 v(xdut.xcolumn14.xcell11_qb)={vdd}
.ic v(xdut.xcolumn15.xcell11_q)={vdd} v(xdut.xcolumn15.xcell11_qb)=0
.ic v(xdut.xcolumn0.xcell12_q)={vdd} v(xdut.xcolumn0.xcell12_qb)=0
.ic v(xdut.xcolumn1.xcell12_q)=0 v(xdut.xcolumn1.xcell12_qb)={vdd}
.ic v(xdut.xcolumn2.xcell12_q)={vdd} v(xdut.xcolumn2.xcell12_qb)=0
.ic v(xdut.xcolumn3.xcell12_q)=0 v(xdut.xcolumn3.xcell12_qb)={vdd}
.ic v(xdut.xcolumn4.xcell12_q)={vdd} v(xdut.xcolumn4.xcell12_qb)=0
.ic v(xdut.xcolumn5.xcell12_q)=0 v(xdut.xcolumn5.xcell12_qb)={vdd}
.ic v(xdut.xcolumn6.xcell12_q)={vdd} v(xdut.xcolumn6.xcell12_qb)=0
.ic v(xdut.xcolumn7.xcell12_q)=0 v(xdut.xcolumn7.xcell12_qb)={vdd}
.ic v(xdut.xcolumn8.xcell12_q)={vdd} v(xdut.xcolumn8.xcell12_qb)=0
.ic v(xdut.xcolumn9.xcell12_q)=0 v(xdut.xcolumn9.xcell12_qb)={vdd}
.ic v(xdut.xcolumn10.xcell12_q)={vdd} v(xdut.xcolumn10.xcell12_qb)=0
.ic v(xdut.xcolumn11.xcell12_q)=0 v(xdut.xcolumn11.xcell12_qb)={vdd}
.ic v(xdut.xcolumn12.xcell12_q)={vdd} v(xdut.xcolumn12.xcell12_qb)=0
.ic v(xdut.xcolumn13.xcell12_q)=0 v(xdut.xcolumn13.xcell12_qb)={vdd}
.ic v(xdut.xcolumn14.xcell12_q)={vdd} v(xdut.xcolumn14.xcell12_qb)=0
.ic v(xdut.xcolumn15.xcell12_q)=0 v(xdut.xcolumn15.xcell12_qb)={vdd}
.ic v(xdut.xcolumn0.xcell13_q)=0 v(xdut.xcolumn0.xcell13_qb)={vdd}
.ic v(xdut.xcolumn1.xcell13_q)={vdd} v(xdut.xcolumn1.xcell13_qb)=0
.ic v(xdut.xcolumn2.xcell13_q)=0 v(xdut.xcolumn2.xcell13_qb)={vdd}
.ic v(xdut.xcolumn3.xcell13_q)={vdd} v(xdut.xcolumn3.xcell13_qb)=0
.ic v(xdut.xcolumn4.xcell13_q)=0 v(xdut.xcolumn4.xcell13_qb)={vdd}
.ic v(xdut.xcolumn5.xcell13_q)={vdd} v(xdut.xcolumn5.xcell13_qb)=0
.ic v(xdut.xcolumn6.xcell13_q)=0 v(xdut.xcolumn6.xcell13_qb)={vdd}
.ic v(xdut.xcolumn7.xcell13_q)={vdd} v(xdut.xcolumn7.xcell13_qb)=0
.ic v(xdut.xcolumn8.xcell13_q)=0 v(xdut.xcolumn8.xcell13_qb)={vdd}
.ic v(xdut.xcolumn9.xcell13_q)={vdd} v(xdut.xcolumn9.xcell13_qb)=0
.ic v(xdut.xcolumn10.xcell13_q)=0 v(xdut.xcolumn10.xcell13_qb)={vdd}
.ic v(xdut.xcolumn11.xcell13_q)={vdd} v(xdut.xcolumn11.xcell13_qb)=0
.ic v(xdut.xcolumn12.xcell13_q)=0 v(xdut.xcolumn12.xcell13_qb)={vdd}
.ic v(xdut.xcolumn13.xcell13_q)={vdd} v(xdut.xcolumn13.xcell13_qb)=0
.ic v(xdut.xcolumn14.xcell13_q)=0 v(xdut.xcolumn14.xcell13_qb)={vdd}
.ic v(xdut.xcolumn15.xcell13_q)={vdd} v(xdut.xcolumn15.xcell13_qb)=0
.ic v(xdut.xcolumn0.xcell14_q)={vdd} v(xdut.xcolumn0.xcell14_qb)=0
.ic v(xdut.xcolumn1.xcell14_q)=0 v(xdut.xcolumn1.xcell14_qb)={vdd}
.ic v(xdut.xcolumn2.xcell14_q)={vdd} v(xdut.xcolumn2.xcell14_qb)=0
.ic v(xdut.xcolumn3.xcell14_q)=0 v(xdut.xcolumn3.xcell14_qb)={vdd}
.ic v(xdut.xcolumn4.xcell14_q)={vdd} v(xdut.xcolumn4.xcell14_qb)=0
.ic v(xdut.xcolumn5.xcell14_q)=0 v(xdut.xcolumn5.xcell14_qb)={vdd}
.ic v(xdut.xcolumn6.xcell14_q)={vdd} v(xdut.xcolumn6.xcell14_qb)=0
.ic v(xdut.xcolumn7.xcell14_q)=0 v(xdut.xcolumn7.xcell14_qb)={vdd}
.ic v(xdut.xcolumn8.xcell14_q)={vdd} v(xdut.xcolumn8.xcell14_qb)=0
.ic v(xdut.xcolumn9.xcell14_q)=0 v(xdut.xcolumn9.xcell14_qb)={vdd}
.ic v(xdut.xcolumn10.xcell14_q)={vdd} v(xdut.xcolumn10.xcell14_qb)=0
.ic v(xdut.xcolumn11.xcell14_q)=0 v(xdut.xcolumn11.xcell14_qb)={vdd}
.ic v(xdut.xcolumn12.xcell14_q)={vdd} v(xdut.xcolumn12.xcell14_qb)=0
.ic v(xdut.xcolumn13.xcell14_q)=0 v(xdut.xcolumn13.xcell14_qb)={vdd}
.ic v(xdut.xcolumn14.xcell14_q)={vdd} v(xdut.xcolumn14.xcell14_qb)=0
.ic v(xdut.xcolumn15.xcell14_q)=0 v(xdut.xcolumn15.xcell14_qb)={vdd}
.ic v(xdut.xcolumn0.xcell15_q)=0 v(xdut.xcolumn0.xcell15_qb)={vdd}
.ic v(xdut.xcolumn1.xcell15_q)={vdd} v(xdut.xcolumn1.xcell15_qb)=0
.ic v(xdut.xcolumn2.xcell15_q)=0 v(xdut.xcolumn2.xcell15_qb)={vdd}
.ic v(xdut.xcolumn3.xcell15_q)={vdd} v(xdut.xcolumn3.xcell15_qb)=0
.ic v(xdut.xcolumn4.xcell15_q)=0 v(xdut.xcolumn4.xcell15_qb)={vdd}
.ic v(xdut.xcolumn5.xcell15_q)={vdd} v(xdut.xcolumn5.xcell15_qb)=0
.ic v(xdut.xcolumn6.xcell15_q)=0 v(xdut.xcolumn6.xcell15_qb)={vdd}
.ic v(xdut.xcolumn7.xcell15_q)={vdd} v(xdut.xcolumn7.xcell15_qb)=0
.ic v(xdut.xcolumn8.xcell15_q)=0 v(xdut.xcolumn8.xcell15_qb)={vdd}
.ic v(xdut.xcolumn9.xcell15_q)={vdd} v(xdut.xcolumn9.xcell15_qb)=0
.ic v(xdut.xcolumn10.xcell15_q)=0 v(xdut.xcolumn10.xcell15_qb)={vdd}
.ic v(xdut.xcolumn11.xcell15_q)={vdd} v(xdut.xcolumn11.xcell15_qb)=0
.ic v(xdut.xcolumn12.xcell15_q)=0 v(xdut.xcolumn12.xcell15_qb)={vdd}
.ic v(xdut.xcolumn13.xcell15_q)={vdd} v(xdut.xcolumn13.xcell15_qb)=0
.ic v(xdut.xcolumn14.xcell15_q)=0 v(xdut.xcolumn14.xcell15_qb)={vdd}
.ic v(xdut.xcolumn15.xcell15_q)={vdd} v(xdut.xcolumn15.xcell15_qb)=0

.save v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdda) v(xdut.xcolumn0.xcell0_q) v(xdut.xcolumn1.xcell0_q) v(xdut.xcolumn2.xcell0_q) v(xdut.xcolumn3.xcell0_q) v(xdut.xcolumn4.xcell0_q) v(xdut.xcolumn5.xcell0_q) v(xdut.xcolumn6.xcell0_q) v(xdut.xcolumn7.xcell0_q) v(xdut.xcolumn8.xcell0_q) v(xdut.xcolumn9.xcell0_q) v(xdut.xcolumn10.xcell0_q) v(xdut.xcolumn11.xcell0_q) v(xdut.xcolumn12.xcell0_q) v(xdut.xcolumn13.xcell0_q) v(xdut.xcolumn14.xcell0_q) v(xdut.xcolumn15.xcell0_q) v(xdut.xcolumn0.xcell1_q) v(xdut.xcolumn1.xcell1_q) v(xdut.xcolumn2.xcell1_q) v(xdut.xcolumn3.xcell1_q) v(xdut.xcolumn4.xcell1_q) v(xdut.xcolumn5.xcell1_q) v(xdut.xcolumn6.xcell1_q) v(xdut.xcolumn7.xcell1_q) v(xdut.xcolumn8.xcell1_q) v(xdut.xcolumn9.xcell1_q) v(xdut.xcolumn10.xcell1_q) v(xdut.xcolumn11.xcell1_q) v(xdut.xcolumn12.xcell1_q) v(xdut.xcolumn13.xcell1_q) v(xdut.xcolumn14.xcell1_q) v(xdut.xcolumn15.xcell1_q) v(xdut.xcolumn0.xcell2_q) v(xdut.xcolumn1.xcell2_q) v(xdut.xcolumn2.xcell2_q) v(xdut.xcolumn3.xcell2_q) v(xdut.xcolumn4.xcell2_q) v(xdut.xcolumn5.xcell2_q) v(xdut.xcolumn6.xcell2_q) v(xdut.xcolumn7.xcell2_q) v(xdut.xcolumn8.xcell2_q) v(xdut.xcolumn9.xcell2_q) v(xdut.xcolumn10.xcell2_q) v(xdut.xcolumn11.xcell2_q) v(xdut.xcolumn12.xcell2_q) v(xdut.xcolumn13.xcell2_q) v(xdut.xcolumn14.xcell2_q) v(xdut.xcolumn15.xcell2_q) v(xdut.xcolumn0.xcell3_q) v(xdut.xcolumn1.xcell3_q) v(xdut.xcolumn2.xcell3_q) v(xdut.xcolumn3.xcell3_q) v(xdut.xcolumn4.xcell3_q) v(xdut.xcolumn5.xcell3_q) v(xdut.xcolumn6.xcell3_q) v(xdut.xcolumn7.xcell3_q) v(xdut.xcolumn8.xcell3_q) v(xdut.xcolumn9.xcell3_q) v(xdut.xcolumn10.xcell3_q) v(xdut.xcolumn11.xcell3_q) v(xdut.xcolumn12.xcell3_q) v(xdut.xcolumn13.xcell3_q) v(xdut.xcolumn14.xcell3_q) v(xdut.xcolumn15.xcell3_q) v(xdut.xcolumn0.xcell4_q) v(xdut.xcolumn1.xcell4_q) v(xdut.xcolumn2.xcell4_q) v(xdut.xcolumn3.xcell4_q) v(xdut.xcolumn4.xcell4_q) v(xdut.xcolumn5.xcell4_q) v(xdut.xcolumn6.xcell4_q) v(xdut.xcolumn7.xcell4_q) v(xdut.xcolumn8.xcell4_q) v(xdut.xcolumn9.xcell4_q) v(xdut.xcolumn10.xcell4_q) v(xdut.xcolumn11.xcell4_q) v(xdut.xcolumn12.xcell4_q) v(xdut.xcolumn13.xcell4_q) v(xdut.xcolumn14.xcell4_q) v(xdut.xcolumn15.xcell4_q) v(xdut.xcolumn0.xcell5_q) v(xdut.xcolumn1.xcell5_q) v(xdut.xcolumn2.xcell5_q) v(xdut.xcolumn3.xcell5_q) v(xdut.xcolumn4.xcell5_q) v(xdut.xcolumn5.xcell5_q) v(xdut.xcolumn6.xcell5_q) v(xdut.xcolumn7.xcell5_q) v(xdut.xcolumn8.xcell5_q) v(xdut.xcolumn9.xcell5_q) v(xdut.xcolumn10.xcell5_q) v(xdut.xcolumn11.xcell5_q) v(xdut.xcolumn12.xcell5_q) v(xdut.xcolumn13.xcell5_q) v(xdut.xcolumn14.xcell5_q) v(xdut.xcolumn15.xcell5_q) v(xdut.xcolumn0.xcell6_q) v(xdut.xcolumn1.xcell6_q) v(xdut.xcolumn2.xcell6_q) v(xdut.xcolumn3.xcell6_q) v(xdut.xcolumn4.xcell6_q) v(xdut.xcolumn5.xcell6_q) v(xdut.xcolumn6.xcell6_q) v(xdut.xcolumn7.xcell6_q) v(xdut.xcolumn8.xcell6_q) v(xdut.xcolumn9.xcell6_q) v(xdut.xcolumn10.xcell6_q) v(xdut.xcolumn11.xcell6_q) v(xdut.xcolumn12.xcell6_q) v(xdut.xcolumn13.xcell6_q) v(xdut.xcolumn14.xcell6_q) v(xdut.xcolumn15.xcell6_q) v(xdut.xcolumn0.xcell7_q) v(xdut.xcolumn1.xcell7_q) v(xdut.xcolumn2.xcell7_q) v(xdut.xcolumn3.xcell7_q) v(xdut.xcolumn4.xcell7_q) v(xdut.xcolumn5.xcell7_q) v(xdut.xcolumn6.xcell7_q) v(xdut.xcolumn7.xcell7_q) v(xdut.xcolumn8.xcell7_q) v(xdut.xcolumn9.xcell7_q) v(xdut.xcolumn10.xcell7_q) v(xdut.xcolumn11.xcell7_q) v(xdut.xcolumn12.xcell7_q) v(xdut.xcolumn13.xcell7_q) v(xdut.xcolumn14.xcell7_q) v(xdut.xcolumn15.xcell7_q) v(xdut.xcolumn0.xcell8_q) v(xdut.xcolumn1.xcell8_q) v(xdut.xcolumn2.xcell8_q) v(xdut.xcolumn3.xcell8_q) v(xdut.xcolumn4.xcell8_q) v(xdut.xcolumn5.xcell8_q) v(xdut.xcolumn6.xcell8_q) v(xdut.xcolumn7.xcell8_q) v(xdut.xcolumn8.xcell8_q) v(xdut.xcolumn9.xcell8_q) v(xdut.xcolumn10.xcell8_q) v(xdut.xcolumn11.xcell8_q) v(xdut.xcolumn12.xcell8_q) v(xdut.xcolumn13.xcell8_q) v(xdut.xcolumn14.xcell8_q) v(xdut.xcolumn15.xcell8_q) v(xdut.xcolumn0.xcell9_q) v(xdut.xcolumn1.xcell9_q) v(xdut.xcolumn2.xcell9_q) v(xdut.xcolumn3.xcell9_q) v(xdut.xcolumn4.xcell9_q) v(xdut.xcolumn5.xcell9_q) v(xdut.xcolumn6.xcell9_q) v(xdut.xcolumn7.xcell9_q) v(xdut.xcolumn8.xcell9_q) v(xdut.xcolumn9.xcell9_q) v(xdut.xcolumn10.xcell9_q) v(xdut.xcolumn11.xcell9_q) v(xdut.xcolumn12.xcell9_q) v(xdut.xcolumn13.xcell9_q) v(xdut.xcolumn14.xcell9_q) v(xdut.xcolumn15.xcell9_q) v(xdut.xcolumn0.xcell10_q) v(xdut.xcolumn1.xcell10_q) v(xdut.xcolumn2.xcell10_q) v(xdut.xcolumn3.xcell10_q) v(xdut.xcolumn4.xcell10_q) v(xdut.xcolumn5.xcell10_q) v(xdut.xcolumn6.xcell10_q) v(xdut.xcolumn7.xcell10_q) v(xdut.xcolumn8.xcell10_q) v(xdut.xcolumn9.xcell10_q) v(xdut.xcolumn10.xcell10_q) v(xdut.xcolumn11.xcell10_q) v(xdut.xcolumn12.xcell10_q) v(xdut.xcolumn13.xcell10_q) v(xdut.xcolumn14.xcell10_q) v(xdut.xcolumn15.xcell10_q) v(xdut.xcolumn0.xcell11_q) v(xdut.xcolumn1.xcell11_q) v(xdut.xcolumn2.xcell11_q) v(xdut.xcolumn3.xcell11_q) v(xdut.xcolumn4.xcell11_q) v(xdut.xcolumn5.xcell11_q) v(xdut.xcolumn6.xcell11_q) v(xdut.xcolumn7.xcell11_q) v(xdut.xcolumn8.xcell11_q) v(xdut.xcolumn9.xcell11_q) v(xdut.xcolumn10.xcell11_q) v(xdut.xcolumn11.xcell11_q) v(xdut.xcolumn12.xcell11_q) v(xdut.xcolumn13.xcell11_q) v(xdut.xcolumn14.xcell11_q) v(xdut.xcolumn15.xcell11_q) v(xdut.xcolumn0.xcell12_q) v(xdut.xcolumn1.xcell12_q) v(xdut.xcolumn2.xcell12_q) v(xdut.xcolumn3.xcell12_q) v(xdut.xcolumn4.xcell12_q) v(xdut.xcolumn5.xcell12_q) v(xdut.xcolumn6.xcell12_q) v(xdut.xcolumn7.xcell12_q) v(xdut.xcolumn8.xcell12_q) v(xdut.xcolumn9.xcell12_q) v(xdut.xcolumn10.xcell12_q) v(xdut.xcolumn11.xcell12_q) v(xdut.xcolumn12.xcell12_q) v(xdut.xcolumn13.xcell12_q) v(xdut.xcolumn14.xcell12_q) v(xdut.xcolumn15.xcell12_q) v(xdut.xcolumn0.xcell13_q) v(xdut.xcolumn1.xcell13_q) v(xdut.xcolumn2.xcell13_q) v(xdut.xcolumn3.xcell13_q) v(xdut.xcolumn4.xcell13_q) v(xdut.xcolumn5.xcell13_q) v(xdut.xcolumn6.xcell13_q) v(xdut.xcolumn7.xcell13_q) v(xdut.xcolumn8.xcell13_q) v(xdut.xcolumn9.xcell13_q) v(xdut.xcolumn10.xcell13_q) v(xdut.xcolumn11.xcell13_q) v(xdut.xcolumn12.xcell13_q) v(xdut.xcolumn13.xcell13_q) v(xdut.xcolumn14.xcell13_q) v(xdut.xcolumn15.xcell13_q) v(xdut.xcolumn0.xcell14_q) v(xdut.xcolumn1.xcell14_q) v(xdut.xcolumn2.xcell14_q) v(xdut.xcolumn3.xcell14_q) v(xdut.xcolumn4.xcell14_q) v(xdut.xcolumn5.xcell14_q) v(xdut.xcolumn6.xcell14_q) v(xdut.xcolumn7.xcell14_q) v(xdut.xcolumn8.xcell14_q) v(xdut.xcolumn9.xcell14_q) v(xdut.xcolumn10.xcell14_q) v(xdut.xcolumn11.xcell14_q) v(xdut.xcolumn12.xcell14_q) v(xdut.xcolumn13.xcell14_q) v(xdut.xcolumn14.xcell14_q) v(xdut.xcolumn15.xcell14_q) v(xdut.xcolumn0.xcell15_q) v(xdut.xcolumn1.xcell15_q) v(xdut.xcolumn2.xcell15_q) v(xdut.xcolumn3.xcell15_q) v(xdut.xcolumn4.xcell15_q) v(xdut.xcolumn5.xcell15_q) v(xdut.xcolumn6.xcell15_q) v(xdut.xcolumn7.xcell15_q) v(xdut.xcolumn8.xcell15_q) v(xdut.xcolumn9.xcell15_q) v(xdut.xcolumn10.xcell15_q) v(xdut.xcolumn11.xcell15_q) v(xdut.xcolumn12.xcell15_q) v(xdut.xcolumn13.xcell15_q) v(xdut.xcolumn14.xcell15_q) v(xdut.xcolumn15.xcell15_q)

* long and mostly quiet
.options klu

.control
set num_threads=1
tran 1n 400.0n
meas tran i_vdda avg i(vvdda) from=240.000n to=339.500n
let i_array_na = -i_vdda*1e9
echo "i_array_na = $&i_array_na"
set wr_singlescale
set wr_vecnames
* storage nodes on a 1 ns grid, only their last values are read
linearize
wrdata standby.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdda) v(xdut.xcolumn0.xcell0_q) v(xdut.xcolumn1.xcell0_q) v(xdut.xcolumn2.xcell0_q) v(xdut.xcolumn3.xcell0_q) v(xdut.xcolumn4.xcell0_q) v(xdut.xcolumn5.xcell0_q) v(xdut.xcolumn6.xcell0_q) v(xdut.xcolumn7.xcell0_q) v(xdut.xcolumn8.xcell0_q) v(xdut.xcolumn9.xcell0_q) v(xdut.xcolumn10.xcell0_q) v(xdut.xcolumn11.xcell0_q) v(xdut.xcolumn12.xcell0_q) v(xdut.xcolumn13.xcell0_q) v(xdut.xcolumn14.xcell0_q) v(xdut.xcolumn15.xcell0_q) v(xdut.xcolumn0.xcell1_q) v(xdut.xcolumn1.xcell1_q) v(xdut.xcolumn2.xcell1_q) v(xdut.xcolumn3.xcell1_q) v(xdut.xcolumn4.xcell1_q) v(xdut.xcolumn5.xcell1_q) v(xdut.xcolumn6.xcell1_q) v(xdut.xcolumn7.xcell1_q) v(xdut.xcolumn8.xcell1_q) v(xdut.xcolumn9.xcell1_q) v(xdut.xcolumn10.xcell1_q) v(xdut.xcolumn11.xcell1_q) v(xdut.xcolumn12.xcell1_q) v(xdut.xcolumn13.xcell1_q) v(xdut.xcolumn14.xcell1_q) v(xdut.xcolumn15.xcell1_q) v(xdut.xcolumn0.xcell2_q) v(xdut.xcolumn1.xcell2_q) v(xdut.xcolumn2.xcell2_q) v(xdut.xcolumn3.xcell2_q) v(xdut.xcolumn4.xcell2_q) v(xdut.xcolumn5.xcell2_q) v(xdut.xcolumn6.xcell2_q) v(xdut.xcolumn7.xcell2_q) v(xdut.xcolumn8.xcell2_q) v(xdut.xcolumn9.xcell2_q) v(xdut.xcolumn10.xcell2_q) v(xdut.xcolumn11.xcell2_q) v(xdut.xcolumn12.xcell2_q) v(xdut.xcolumn13.xcell2_q) v(xdut.xcolumn14.xcell2_q) v(xdut.xcolumn15.xcell2_q) v(xdut.xcolumn0.xcell3_q) v(xdut.xcolumn1.xcell3_q) v(xdut.xcolumn2.xcell3_q) v(xdut.xcolumn3.xcell3_q) v(xdut.xcolumn4.xcell3_q) v(xdut.xcolumn5.xcell3_q) v(xdut.xcolumn6.xcell3_q) v(xdut.xcolumn7.xcell3_q) v(xdut.xcolumn8.xcell3_q) v(xdut.xcolumn9.xcell3_q) v(xdut.xcolumn10.xcell3_q) v(xdut.xcolumn11.xcell3_q) v(xdut.xcolumn12.xcell3_q) v(xdut.xcolumn13.xcell3_q) v(xdut.xcolumn14.xcell3_q) v(xdut.xcolumn15.xcell3_q) v(xdut.xcolumn0.xcell4_q) v(xdut.xcolumn1.xcell4_q) v(xdut.xcolumn2.xcell4_q) v(xdut.xcolumn3.xcell4_q) v(xdut.xcolumn4.xcell4_q) v(xdut.xcolumn5.xcell4_q) v(xdut.xcolumn6.xcell4_q) v(xdut.xcolumn7.xcell4_q) v(xdut.xcolumn8.xcell4_q) v(xdut.xcolumn9.xcell4_q) v(xdut.xcolumn10.xcell4_q) v(xdut.xcolumn11.xcell4_q) v(xdut.xcolumn12.xcell4_q) v(xdut.xcolumn13.xcell4_q) v(xdut.xcolumn14.xcell4_q) v(xdut.xcolumn15.xcell4_q) v(xdut.xcolumn0.xcell5_q) v(xdut.xcolumn1.xcell5_q) v(xdut.xcolumn2.xcell5_q) v(xdut.xcolumn3.xcell5_q) v(xdut.xcolumn4.xcell5_q) v(xdut.xcolumn5.xcell5_q) v(xdut.xcolumn6.xcell5_q) v(xdut.xcolumn7.xcell5_q) v(xdut.xcolumn8.xcell5_q) v(xdut.xcolumn9.xcell5_q) v(xdut.xcolumn10.xcell5_q) v(xdut.xcolumn11.xcell5_q) v(xdut.xcolumn12.xcell5_q) v(xdut.xcolumn13.xcell5_q) v(xdut.xcolumn14.xcell5_q) v(xdut.xcolumn15.xcell5_q) v(xdut.xcolumn0.xcell6_q) v(xdut.xcolumn1.xcell6_q) v(xdut.xcolumn2.xcell6_q) v(xdut.xcolumn3.xcell6_q) v(xdut.xcolumn4.xcell6_q) v(xdut.xcolumn5.xcell6_q) v(xdut.xcolumn6.xcell6_q) v(xdut.xcolumn7.xcell6_q) v(xdut.xcolumn8.xcell6_q) v(xdut.xcolumn9.xcell6_q) v(xdut.xcolumn10.xcell6_q) v(xdut.xcolumn11.xcell6_q) v(xdut.xcolumn12.xcell6_q) v(xdut.xcolumn13.xcell6_q) v(xdut.xcolumn14.xcell6_q) v(xdut.xcolumn15.xcell6_q) v(xdut.xcolumn0.xcell7_q) v(xdut.xcolumn1.xcell7_q) v(xdut.xcolumn2.xcell7_q) v(xdut.xcolumn3.xcell7_q) v(xdut.xcolumn4.xcell7_q) v(xdut.xcolumn5.xcell7_q) v(xdut.xcolumn6.xcell7_q) v(xdut.xcolumn7.xcell7_q) v(xdut.xcolumn8.xcell7_q) v(xdut.xcolumn9.xcell7_q) v(xdut.xcolumn10.xcell7_q) v(xdut.xcolumn11.xcell7_q) v(xdut.xcolumn12.xcell7_q) v(xdut.xcolumn13.xcell7_q) v(xdut.xcolumn14.xcell7_q) v(xdut.xcolumn15.xcell7_q) v(xdut.xcolumn0.xcell8_q) v(xdut.xcolumn1.xcell8_q) v(xdut.xcolumn2.xcell8_q) v(xdut.xcolumn3.xcell8_q) v(xdut.xcolumn4.xcell8_q) v(xdut.xcolumn5.xcell8_q) v(xdut.xcolumn6.xcell8_q) v(xdut.xcolumn7.xcell8_q) v(xdut.xcolumn8.xcell8_q) v(xdut.xcolumn9.xcell8_q) v(xdut.xcolumn10.xcell8_q) v(xdut.xcolumn11.xcell8_q) v(xdut.xcolumn12.xcell8_q) v(xdut.xcolumn13.xcell8_q) v(xdut.xcolumn14.xcell8_q) v(xdut.xcolumn15.xcell8_q) v(xdut.xcolumn0.xcell9_q) v(xdut.xcolumn1.xcell9_q) v(xdut.xcolumn2.xcell9_q) v(xdut.xcolumn3.xcell9_q) v(xdut.xcolumn4.xcell9_q) v(xdut.xcolumn5.xcell9_q) v(xdut.xcolumn6.xcell9_q) v(xdut.xcolumn7.xcell9_q) v(xdut.xcolumn8.xcell9_q) v(xdut.xcolumn9.xcell9_q) v(xdut.xcolumn10.xcell9_q) v(xdut.xcolumn11.xcell9_q) v(xdut.xcolumn12.xcell9_q) v(xdut.xcolumn13.xcell9_q) v(xdut.xcolumn14.xcell9_q) v(xdut.xcolumn15.xcell9_q) v(xdut.xcolumn0.xcell10_q) v(xdut.xcolumn1.xcell10_q) v(xdut.xcolumn2.xcell10_q) v(xdut.xcolumn3.xcell10_q) v(xdut.xcolumn4.xcell10_q) v(xdut.xcolumn5.xcell10_q) v(xdut.xcolumn6.xcell10_q) v(xdut.xcolumn7.xcell10_q) v(xdut.xcolumn8.xcell10_q) v(xdut.xcolumn9.xcell10_q) v(xdut.xcolumn10.xcell10_q) v(xdut.xcolumn11.xcell10_q) v(xdut.xcolumn12.xcell10_q) v(xdut.xcolumn13.xcell10_q) v(xdut.xcolumn14.xcell10_q) v(xdut.xcolumn15.xcell10_q) v(xdut.xcolumn0.xcell11_q) v(xdut.xcolumn1.xcell11_q) v(xdut.xcolumn2.xcell11_q) v(xdut.xcolumn3.xcell11_q) v(xdut.xcolumn4.xcell11_q) v(xdut.xcolumn5.xcell11_q) v(xdut.xcolumn6.xcell11_q) v(xdut.xcolumn7.xcell11_q) v(xdut.xcolumn8.xcell11_q) v(xdut.xcolumn9.xcell11_q) v(xdut.xcolumn10.xcell11_q) v(xdut.xcolumn11.xcell11_q) v(xdut.xcolumn12.xcell11_q) v(xdut.xcolumn13.xcell11_q) v(xdut.xcolumn14.xcell11_q) v(xdut.xcolumn15.xcell11_q) v(xdut.xcolumn0.xcell12_q) v(xdut.xcolumn1.xcell12_q) v(xdut.xcolumn2.xcell12_q) v(xdut.xcolumn3.xcell12_q) v(xdut.xcolumn4.xcell12_q) v(xdut.xcolumn5.xcell12_q) v(xdut.xcolumn6.xcell12_q) v(xdut.xcolumn7.xcell12_q) v(xdut.xcolumn8.xcell12_q) v(xdut.xcolumn9.xcell12_q) v(xdut.xcolumn10.xcell12_q) v(xdut.xcolumn11.xcell12_q) v(xdut.xcolumn12.xcell12_q) v(xdut.xcolumn13.xcell12_q) v(xdut.xcolumn14.xcell12_q) v(xdut.xcolumn15.xcell12_q) v(xdut.xcolumn0.xcell13_q) v(xdut.xcolumn1.xcell13_q) v(xdut.xcolumn2.xcell13_q) v(xdut.xcolumn3.xcell13_q) v(xdut.xcolumn4.xcell13_q) v(xdut.xcolumn5.xcell13_q) v(xdut.xcolumn6.xcell13_q) v(xdut.xcolumn7.xcell13_q) v(xdut.xcolumn8.xcell13_q) v(xdut.xcolumn9.xcell13_q) v(xdut.xcolumn10.xcell13_q) v(xdut.xcolumn11.xcell13_q) v(xdut.xcolumn12.xcell13_q) v(xdut.xcolumn13.xcell13_q) v(xdut.xcolumn14.xcell13_q) v(xdut.xcolumn15.xcell13_q) v(xdut.xcolumn0.xcell14_q) v(xdut.xcolumn1.xcell14_q) v(xdut.xcolumn2.xcell14_q) v(xdut.xcolumn3.xcell14_q) v(xdut.xcolumn4.xcell14_q) v(xdut.xcolumn5.xcell14_q) v(xdut.xcolumn6.xcell14_q) v(xdut.xcolumn7.xcell14_q) v(xdut.xcolumn8.xcell14_q) v(xdut.xcolumn9.xcell14_q) v(xdut.xcolumn10.xcell14_q) v(xdut.xcolumn11.xcell14_q) v(xdut.xcolumn12.xcell14_q) v(xdut.xcolumn13.xcell14_q) v(xdut.xcolumn14.xcell14_q) v(xdut.xcolumn15.xcell14_q) v(xdut.xcolumn0.xcell15_q) v(xdut.xcolumn1.xcell15_q) v(xdut.xcolumn2.xcell15_q) v(xdut.xcolumn3.xcell15_q) v(xdut.xcolumn4.xcell15_q) v(xdut.xcolumn5.xcell15_q) v(xdut.xcolumn6.xcell15_q) v(xdut.xcolumn7.xcell15_q) v(xdut.xcolumn8.xcell15_q) v(xdut.xcolumn9.xcell15_q) v(xdut.xcolumn10.xcell15_q) v(xdut.xcolumn11.xcell15_q) v(xdut.xcolumn12.xcell15_q) v(xdut.xcolumn13.xcell15_q) v(xdut.xcolumn14.xcell15_q) v(xdut.xcolumn15.xcell15_q)
.endc
.end

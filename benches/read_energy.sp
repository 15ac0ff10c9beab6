* read_energy: energy of all-zero read cycles from the supplies and inputs, less the quiet leakage
* typed out by benches/gen_benches.py (do not edit by hand)
* Inputs change 0.3 ns after each rising edge of CLK.

.include ../spice/sram_column.spice
.include ../spice/sram256.spice

* supplies
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddp vddp_src 0 {vddp}
rvddp vddp_src vddp 1
vsleep sleep_src 0 0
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
vclk clk_src 0 pwl(0.000n 0 9.925n 0 10.075n {vddp} 14.925n {vddp} 15.075n 0 19.925n 0 20.075n {vddp} 24.925n {vddp} 25.075n 0 29.925n 0 30.075n {vddp} 34.925n {vddp} 35.075n 0 39.925n 0 40.075n {vddp} 44.925n {vddp} 45.075n 0 49.925n 0 50.075n {vddp} 54.925n {vddp} 55.075n 0 59.925n 0 60.075n {vddp} 64.925n {vddp} 65.075n 0 69.925n 0 70.075n {vddp} 74.925n {vddp} 75.075n 0 79.925n 0 80.075n {vddp} 84.925n {vddp} 85.075n 0 89.925n 0 90.075n {vddp} 94.925n {vddp} 95.075n 0)
rclk clk_src clk 100
vce ce_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 90.300n {vddp} 90.450n 0)
rce ce_src ce 100
vwe we_src 0 pwl(0.000n 0)
rwe we_src we 100
va0 a0_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0)
ra0 a0_src a0 100
va1 a1_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp})
ra1 a1_src a1 100
va2 a2_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 20.300n {vddp} 20.450n 0 30.300n 0 30.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0)
ra2 a2_src a2 100
va3 a3_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 20.300n {vddp} 20.450n 0 30.300n 0 30.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp})
ra3 a3_src a3 100
vd0 d0_src 0 pwl(0.000n 0)
rd0 d0_src d0 100
vd1 d1_src 0 pwl(0.000n 0)
rd1 d1_src d1 100
vd2 d2_src 0 pwl(0.000n 0)
rd2 d2_src d2 100
vd3 d3_src 0 pwl(0.000n 0)
rd3 d3_src d3 100
vd4 d4_src 0 pwl(0.000n 0)
rd4 d4_src d4 100
vd5 d5_src 0 pwl(0.000n 0)
rd5 d5_src d5 100
vd6 d6_src 0 pwl(0.000n 0)
rd6 d6_src d6 100
vd7 d7_src 0 pwl(0.000n 0)
rd7 d7_src d7 100
vd8 d8_src 0 pwl(0.000n 0)
rd8 d8_src d8 100
vd9 d9_src 0 pwl(0.000n 0)
rd9 d9_src d9 100
vd10 d10_src 0 pwl(0.000n 0)
rd10 d10_src d10 100
vd11 d11_src 0 pwl(0.000n 0)
rd11 d11_src d11 100
vd12 d12_src 0 pwl(0.000n 0)
rd12 d12_src d12 100
vd13 d13_src 0 pwl(0.000n 0)
rd13 d13_src d13 100
vd14 d14_src 0 pwl(0.000n 0)
rd14 d14_src d14 100
vd15 d15_src 0 pwl(0.000n 0)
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
.ic v(xdut.xcolumn1.xcell3_q)=0 v(xdut.xcolumn1.xcell3_qb)={vdd}
.ic v(xdut.xcolumn2.xcell3_q)=0 v(xdut.xcolumn2.xcell3_qb)={vdd}
.ic v(xdut.xcolumn3.xcell3_q)=0 v(xdut.xcolumn3.xcell3_qb)={vdd}
.ic v(xdut.xcolumn4.xcell3_q)=0 v(xdut.xcolumn4.xcell3_qb)={vdd}
.ic v(xdut.xcolumn5.xcell3_q)=0 v(xdut.xcolumn5.xcell3_qb)={vdd}
.ic v(xdut.xcolumn6.xcell3_q)=0 v(xdut.xcolumn6.xcell3_qb)={vdd}
.ic v(xdut.xcolumn7.xcell3_q)=0 v(xdut.xcolumn7.xcell3_qb)={vdd}
.ic v(xdut.xcolumn8.xcell3_q)=0 v(xdut.xcolumn8.xcell3_qb)={vdd}
.ic v(xdut.xcolumn9.xcell3_q)=0 v(xdut.xcolumn9.xcell3_qb)={vdd}
.ic v(xdut.xcolumn10.xcell3_q)=0 v(xdut.xcolumn10.xcell3_qb)={vdd}
.ic v(xdut.xcolumn11.xcell3_q)=0 v(xdut.xcolumn11.xcell3_qb)={vdd}
.ic v(xdut.xcolumn12.xcell3_q)=0 v(xdut.xcolumn12.xcell3_qb)={vdd}
.ic v(xdut.xcolumn13.xcell3_q)=0 v(xdut.xcolumn13.xcell3_qb)={vdd}
.ic v(xdut.xcolumn14.xcell3_q)=0 v(xdut.xcolumn14.xcell3_qb)={vdd}
.ic v(xdut.xcolumn15.xcell3_q)=0 v(xdut.xcolumn15.xcell3_qb)={vdd}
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
.ic v(xdut.xcolumn0.xcell5_q)=0 v(xdut.xcolumn0.xcell5_qb)={vdd}
.ic v(xdut.xcolumn1.xcell5_q)=0 v(xdut.xcolumn1.xcell5_qb)={vdd}
.ic v(xdut.xcolumn2.xcell5_q)=0 v(xdut.xcolumn2.xcell5_qb)={vdd}
.ic v(xdut.xcolumn3.xcell5_q)=0 v(xdut.xcolumn3.xcell5_qb)={vdd}
.ic v(xdut.xcolumn4.xcell5_q)=0 v(xdut.xcolumn4.xcell5_qb)={vdd}
.ic v(xdut.xcolumn5.xcell5_q)=0 v(xdut.xcolumn5.xcell5_qb)={vdd}
.ic v(xdut.xcolumn6.xcell5_q)=0 v(xdut.xcolumn6.xcell5_qb)={vdd}
.ic v(xdut.xcolumn7.xcell5_q)=0 v(xdut.xcolumn7.xcell5_qb)={vdd}
.ic v(xdut.xcolumn8.xcell5_q)=0 v(xdut.xcolumn8.xcell5_qb)={vdd}
.ic v(xdut.xcolumn9.xcell5_q)=0 v(xdut.xcolumn9.xcell5_qb)={vdd}
.ic v(xdut.xcolumn10.xcell5_q)=0 v(xdut.xcolumn10.xcell5_qb)={vdd}
.ic v(xdut.xcolumn11.xcell5_q)=0 v(xdut.xcolumn11.xcell5_qb)={vdd}
.ic v(xdut.xcolumn12.xcell5_q)=0 v(xdut.xcolumn12.xcell5_qb)={vdd}
.ic v(xdut.xcolumn13.xcell5_q)=0 v(xdut.xcolumn13.xcell5_qb)={vdd}
.ic v(xdut.xcolumn14.xcell5_q)=0 v(xdut.xcolumn14.xcell5_qb)={vdd}
.ic v(xdut.xcolumn15.xcell5_q)=0 v(xdut.xcolumn15.xcell5_qb)={vdd}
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
.ic v(xdut.xcolumn1.xcell10_q)={vdd} v(xdut.xcolumn1.xcell10_qb)=0
.ic v(xdut.xcolumn2.xcell10_q)={vdd} v(xdut.xcolumn2.xcell10_qb)=0
.ic v(xdut.xcolumn3.xcell10_q)={vdd} v(xdut.xcolumn3.xcell10_qb)=0
.ic v(xdut.xcolumn4.xcell10_q)={vdd} v(xdut.xcolumn4.xcell10_qb)=0
.ic v(xdut.xcolumn5.xcell10_q)={vdd} v(xdut.xcolumn5.xcell10_qb)=0
.ic v(xdut.xcolumn6.xcell10_q)={vdd} v(xdut.xcolumn6.xcell10_qb)=0
.ic v(xdut.xcolumn7.xcell10_q)={vdd} v(xdut.xcolumn7.xcell10_qb)=0
.ic v(xdut.xcolumn8.xcell10_q)={vdd} v(xdut.xcolumn8.xcell10_qb)=0
.ic v(xdut.xcolumn9.xcell10_q)={vdd} v(xdut.xcolumn9.xcell10_qb)=0
.ic v(xdut.xcolumn10.xcell10_q)={vdd} v(xdut.xcolumn10.xcell10_qb)=0
.ic v(xdut.xcolumn11.xcell10_q)={vdd} v(xdut.xcolumn11.xcell10_qb)=0
.ic v(xdut.xcolumn12.xcell10_q)={vdd} v(xdut.xcolumn12.xcell10_qb)=0
.ic v(xdut.xcolumn13.xcell10_q)={vdd} v(xdut.xcolumn13.xcell10_qb)=0
.ic v(xdut.xcolumn14.xcell10_q)={vdd} v(xdut.xcolumn14.xcell10_qb)=0
.ic v(xdut.xcolumn15.xcell10_q)={vdd} v(xdut.xcolumn15.xcell10_qb)=0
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
.ic v(xdut.xcolumn0.xcell12_q)=0 v(xdut.xcolumn0.xcell12_qb)={vdd}
.ic v(xdut.xcolumn1.xcell12_q)=0 v(xdut.xcolumn1.xcell12_qb)={vdd}
.ic v(xdut.xcolumn2.xcell12_q)=0 v(xdut.xcolumn2.xcell12_qb)={vdd}
.ic v(xdut.xcolumn3.xcell12_q)=0 v(xdut.xcolumn3.xcell12_qb)={vdd}
.ic v(xdut.xcolumn4.xcell12_q)=0 v(xdut.xcolumn4.xcell12_qb)={vdd}
.ic v(xdut.xcolumn5.xcell12_q)=0 v(xdut.xcolumn5.xcell12_qb)={vdd}
.ic v(xdut.xcolumn6.xcell12_q)=0 v(xdut.xcolumn6.xcell12_qb)={vdd}
.ic v(xdut.xcolumn7.xcell12_q)=0 v(xdut.xcolumn7.xcell12_qb)={vdd}
.ic v(xdut.xcolumn8.xcell12_q)=0 v(xdut.xcolumn8.xcell12_qb)={vdd}
.ic v(xdut.xcolumn9.xcell12_q)=0 v(xdut.xcolumn9.xcell12_qb)={vdd}
.ic v(xdut.xcolumn10.xcell12_q)=0 v(xdut.xcolumn10.xcell12_qb)={vdd}
.ic v(xdut.xcolumn11.xcell12_q)=0 v(xdut.xcolumn11.xcell12_qb)={vdd}
.ic v(xdut.xcolumn12.xcell12_q)=0 v(xdut.xcolumn12.xcell12_qb)={vdd}
.ic v(xdut.xcolumn13.xcell12_q)=0 v(xdut.xcolumn13.xcell12_qb)={vdd}
.ic v(xdut.xcolumn14.xcell12_q)=0 v(xdut.xcolumn14.xcell12_qb)={vdd}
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

.save v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power_vdda) v(power_vddp) v(power_clk) v(power_inputs)

* power meters
bpower_vdda power_vdda 0 v=-v(vdda_src)*i(vvdda)
bpower_vddp power_vddp 0 v=-v(vddp_src)*i(vvddp)
bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)
bpower_inputs power_inputs 0 v=v(vddp_src)*(max(-i(va0), 0) + max(-i(va1), 0) + max(-i(va2), 0) + max(-i(va3), 0))

* more wire on Q, for the second run
.param qwire=0
cwire0 q0 0 {qwire}
cwire1 q1 0 {qwire}
cwire2 q2 0 {qwire}
cwire3 q3 0 {qwire}
cwire4 q4 0 {qwire}
cwire5 q5 0 {qwire}
cwire6 q6 0 {qwire}
cwire7 q7 0 {qwire}
cwire8 q8 0 {qwire}
cwire9 q9 0 {qwire}
cwire10 q10 0 {qwire}
cwire11 q11 0 {qwire}
cwire12 q12 0 {qwire}
cwire13 q13 0 {qwire}
cwire14 q14 0 {qwire}
cwire15 q15 0 {qwire}

.options klu

.control
set num_threads=1
tran 0.5n 110.0n
meas tran p_vdda avg v(power_vdda) from=102.000n to=110.000n
meas tran p_vddp avg v(power_vddp) from=102.000n to=110.000n
meas tran p_clk avg v(power_clk) from=102.000n to=110.000n
meas tran p_inputs avg v(power_inputs) from=102.000n to=110.000n
let p_quiet_nw = (p_vdda + p_vddp + p_clk + p_inputs)*1e9
echo "p_quiet_nw = $&p_quiet_nw"
meas tran w_read_alternate_vdda integ v(power_vdda) from=30.000n to=40.000n
let e_read_alternate_vdda_pj = (w_read_alternate_vdda - p_vdda*10.0e-9)*1e12
echo "e_read_alternate_vdda_pj = $&e_read_alternate_vdda_pj"
meas tran w_read_alternate_vddp integ v(power_vddp) from=30.000n to=40.000n
let e_read_alternate_vddp_pj = (w_read_alternate_vddp - p_vddp*10.0e-9)*1e12
echo "e_read_alternate_vddp_pj = $&e_read_alternate_vddp_pj"
meas tran w_read_alternate_clk integ v(power_clk) from=30.000n to=40.000n
let e_read_alternate_clk_pj = (w_read_alternate_clk - p_clk*10.0e-9)*1e12
echo "e_read_alternate_clk_pj = $&e_read_alternate_clk_pj"
meas tran w_read_alternate_inputs integ v(power_inputs) from=30.000n to=40.000n
let e_read_alternate_inputs_pj = (w_read_alternate_inputs - p_inputs*10.0e-9)*1e12
echo "e_read_alternate_inputs_pj = $&e_read_alternate_inputs_pj"
let e_read_alternate_pj = e_read_alternate_vdda_pj + e_read_alternate_vddp_pj + e_read_alternate_clk_pj + e_read_alternate_inputs_pj
echo "e_read_alternate_pj = $&e_read_alternate_pj"
meas tran w_read_repeat_vdda integ v(power_vdda) from=50.000n to=60.000n
let e_read_repeat_vdda_pj = (w_read_repeat_vdda - p_vdda*10.0e-9)*1e12
echo "e_read_repeat_vdda_pj = $&e_read_repeat_vdda_pj"
meas tran w_read_repeat_vddp integ v(power_vddp) from=50.000n to=60.000n
let e_read_repeat_vddp_pj = (w_read_repeat_vddp - p_vddp*10.0e-9)*1e12
echo "e_read_repeat_vddp_pj = $&e_read_repeat_vddp_pj"
meas tran w_read_repeat_clk integ v(power_clk) from=50.000n to=60.000n
let e_read_repeat_clk_pj = (w_read_repeat_clk - p_clk*10.0e-9)*1e12
echo "e_read_repeat_clk_pj = $&e_read_repeat_clk_pj"
meas tran w_read_repeat_inputs integ v(power_inputs) from=50.000n to=60.000n
let e_read_repeat_inputs_pj = (w_read_repeat_inputs - p_inputs*10.0e-9)*1e12
echo "e_read_repeat_inputs_pj = $&e_read_repeat_inputs_pj"
let e_read_repeat_pj = e_read_repeat_vdda_pj + e_read_repeat_vddp_pj + e_read_repeat_clk_pj + e_read_repeat_inputs_pj
echo "e_read_repeat_pj = $&e_read_repeat_pj"
meas tran w_read_after_ones_vdda integ v(power_vdda) from=80.000n to=90.000n
let e_read_after_ones_vdda_pj = (w_read_after_ones_vdda - p_vdda*10.0e-9)*1e12
echo "e_read_after_ones_vdda_pj = $&e_read_after_ones_vdda_pj"
meas tran w_read_after_ones_vddp integ v(power_vddp) from=80.000n to=90.000n
let e_read_after_ones_vddp_pj = (w_read_after_ones_vddp - p_vddp*10.0e-9)*1e12
echo "e_read_after_ones_vddp_pj = $&e_read_after_ones_vddp_pj"
meas tran w_read_after_ones_clk integ v(power_clk) from=80.000n to=90.000n
let e_read_after_ones_clk_pj = (w_read_after_ones_clk - p_clk*10.0e-9)*1e12
echo "e_read_after_ones_clk_pj = $&e_read_after_ones_clk_pj"
meas tran w_read_after_ones_inputs integ v(power_inputs) from=80.000n to=90.000n
let e_read_after_ones_inputs_pj = (w_read_after_ones_inputs - p_inputs*10.0e-9)*1e12
echo "e_read_after_ones_inputs_pj = $&e_read_after_ones_inputs_pj"
let e_read_after_ones_pj = e_read_after_ones_vdda_pj + e_read_after_ones_vddp_pj + e_read_after_ones_clk_pj + e_read_after_ones_inputs_pj
echo "e_read_after_ones_pj = $&e_read_after_ones_pj"
set wr_singlescale
set wr_vecnames
wrdata read_energy.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power_vdda) v(power_vddp) v(power_clk) v(power_inputs)

* The cases again with more wire on Q. The wire leaks nothing, so the quiet
* leakage of the first run stands.
set quiet_vdda = "$&p_vdda"
set quiet_vddp = "$&p_vddp"
set quiet_clk = "$&p_clk"
set quiet_inputs = "$&p_inputs"
alterparam qwire = 10f
reset
tran 0.5n 90.5n
meas tran w_read_alternate_loaded_vdda integ v(power_vdda) from=30.000n to=40.000n
let e_read_alternate_loaded_vdda_pj = (w_read_alternate_loaded_vdda - ($quiet_vdda)*10.0e-9)*1e12
meas tran w_read_alternate_loaded_vddp integ v(power_vddp) from=30.000n to=40.000n
let e_read_alternate_loaded_vddp_pj = (w_read_alternate_loaded_vddp - ($quiet_vddp)*10.0e-9)*1e12
meas tran w_read_alternate_loaded_clk integ v(power_clk) from=30.000n to=40.000n
let e_read_alternate_loaded_clk_pj = (w_read_alternate_loaded_clk - ($quiet_clk)*10.0e-9)*1e12
meas tran w_read_alternate_loaded_inputs integ v(power_inputs) from=30.000n to=40.000n
let e_read_alternate_loaded_inputs_pj = (w_read_alternate_loaded_inputs - ($quiet_inputs)*10.0e-9)*1e12
let e_read_alternate_loaded_pj = e_read_alternate_loaded_vdda_pj + e_read_alternate_loaded_vddp_pj + e_read_alternate_loaded_clk_pj + e_read_alternate_loaded_inputs_pj
echo "e_read_alternate_loaded_pj = $&e_read_alternate_loaded_pj"
meas tran w_read_repeat_loaded_vdda integ v(power_vdda) from=50.000n to=60.000n
let e_read_repeat_loaded_vdda_pj = (w_read_repeat_loaded_vdda - ($quiet_vdda)*10.0e-9)*1e12
meas tran w_read_repeat_loaded_vddp integ v(power_vddp) from=50.000n to=60.000n
let e_read_repeat_loaded_vddp_pj = (w_read_repeat_loaded_vddp - ($quiet_vddp)*10.0e-9)*1e12
meas tran w_read_repeat_loaded_clk integ v(power_clk) from=50.000n to=60.000n
let e_read_repeat_loaded_clk_pj = (w_read_repeat_loaded_clk - ($quiet_clk)*10.0e-9)*1e12
meas tran w_read_repeat_loaded_inputs integ v(power_inputs) from=50.000n to=60.000n
let e_read_repeat_loaded_inputs_pj = (w_read_repeat_loaded_inputs - ($quiet_inputs)*10.0e-9)*1e12
let e_read_repeat_loaded_pj = e_read_repeat_loaded_vdda_pj + e_read_repeat_loaded_vddp_pj + e_read_repeat_loaded_clk_pj + e_read_repeat_loaded_inputs_pj
echo "e_read_repeat_loaded_pj = $&e_read_repeat_loaded_pj"
meas tran w_read_after_ones_loaded_vdda integ v(power_vdda) from=80.000n to=90.000n
let e_read_after_ones_loaded_vdda_pj = (w_read_after_ones_loaded_vdda - ($quiet_vdda)*10.0e-9)*1e12
meas tran w_read_after_ones_loaded_vddp integ v(power_vddp) from=80.000n to=90.000n
let e_read_after_ones_loaded_vddp_pj = (w_read_after_ones_loaded_vddp - ($quiet_vddp)*10.0e-9)*1e12
meas tran w_read_after_ones_loaded_clk integ v(power_clk) from=80.000n to=90.000n
let e_read_after_ones_loaded_clk_pj = (w_read_after_ones_loaded_clk - ($quiet_clk)*10.0e-9)*1e12
meas tran w_read_after_ones_loaded_inputs integ v(power_inputs) from=80.000n to=90.000n
let e_read_after_ones_loaded_inputs_pj = (w_read_after_ones_loaded_inputs - ($quiet_inputs)*10.0e-9)*1e12
let e_read_after_ones_loaded_pj = e_read_after_ones_loaded_vdda_pj + e_read_after_ones_loaded_vddp_pj + e_read_after_ones_loaded_clk_pj + e_read_after_ones_loaded_inputs_pj
echo "e_read_after_ones_loaded_pj = $&e_read_after_ones_loaded_pj"
wrdata read_energy_loaded.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power_vdda) v(power_vddp) v(power_clk) v(power_inputs)
.endc
.end

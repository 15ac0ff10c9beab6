* read_energy: energy of one all-zero read cycle from the supplies and inputs, less the quiet leakage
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
vclk clk_src 0 pwl(0.000n 0 9.925n 0 10.075n {vddp} 14.925n {vddp} 15.075n 0 19.925n 0 20.075n {vddp} 24.925n {vddp} 25.075n 0 29.925n 0 30.075n {vddp} 34.925n {vddp} 35.075n 0 39.925n 0 40.075n {vddp} 44.925n {vddp} 45.075n 0)
rclk clk_src clk 100
vce ce_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp} 40.300n {vddp} 40.450n 0)
rce ce_src ce 100
vwe we_src 0 pwl(0.000n 0)
rwe we_src we 100
va0 a0_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0)
ra0 a0_src a0 100
va1 a1_src 0 pwl(0.000n 0 10.300n 0 10.450n {vddp})
ra1 a1_src a1 100
va2 a2_src 0 pwl(0.000n 0)
ra2 a2_src a2 100
va3 a3_src 0 pwl(0.000n 0)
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
.ic v(xdut.xcolumn0.xcell0.q)={vdd} v(xdut.xcolumn0.xcell0.qb)=0
.ic v(xdut.xcolumn1.xcell0.q)=0 v(xdut.xcolumn1.xcell0.qb)={vdd}
.ic v(xdut.xcolumn2.xcell0.q)={vdd} v(xdut.xcolumn2.xcell0.qb)=0
.ic v(xdut.xcolumn3.xcell0.q)=0 v(xdut.xcolumn3.xcell0.qb)={vdd}
.ic v(xdut.xcolumn4.xcell0.q)={vdd} v(xdut.xcolumn4.xcell0.qb)=0
.ic v(xdut.xcolumn5.xcell0.q)=0 v(xdut.xcolumn5.xcell0.qb)={vdd}
.ic v(xdut.xcolumn6.xcell0.q)={vdd} v(xdut.xcolumn6.xcell0.qb)=0
.ic v(xdut.xcolumn7.xcell0.q)=0 v(xdut.xcolumn7.xcell0.qb)={vdd}
.ic v(xdut.xcolumn8.xcell0.q)={vdd} v(xdut.xcolumn8.xcell0.qb)=0
.ic v(xdut.xcolumn9.xcell0.q)=0 v(xdut.xcolumn9.xcell0.qb)={vdd}
.ic v(xdut.xcolumn10.xcell0.q)={vdd} v(xdut.xcolumn10.xcell0.qb)=0
.ic v(xdut.xcolumn11.xcell0.q)=0 v(xdut.xcolumn11.xcell0.qb)={vdd}
.ic v(xdut.xcolumn12.xcell0.q)={vdd} v(xdut.xcolumn12.xcell0.qb)=0
.ic v(xdut.xcolumn13.xcell0.q)=0 v(xdut.xcolumn13.xcell0.qb)={vdd}
.ic v(xdut.xcolumn14.xcell0.q)={vdd} v(xdut.xcolumn14.xcell0.qb)=0
.ic v(xdut.xcolumn15.xcell0.q)=0 v(xdut.xcolumn15.xcell0.qb)={vdd}
.ic v(xdut.xcolumn0.xcell1.q)=0 v(xdut.xcolumn0.xcell1.qb)={vdd}
.ic v(xdut.xcolumn1.xcell1.q)={vdd} v(xdut.xcolumn1.xcell1.qb)=0
.ic v(xdut.xcolumn2.xcell1.q)=0 v(xdut.xcolumn2.xcell1.qb)={vdd}
.ic v(xdut.xcolumn3.xcell1.q)={vdd} v(xdut.xcolumn3.xcell1.qb)=0
.ic v(xdut.xcolumn4.xcell1.q)=0 v(xdut.xcolumn4.xcell1.qb)={vdd}
.ic v(xdut.xcolumn5.xcell1.q)={vdd} v(xdut.xcolumn5.xcell1.qb)=0
.ic v(xdut.xcolumn6.xcell1.q)=0 v(xdut.xcolumn6.xcell1.qb)={vdd}
.ic v(xdut.xcolumn7.xcell1.q)={vdd} v(xdut.xcolumn7.xcell1.qb)=0
.ic v(xdut.xcolumn8.xcell1.q)=0 v(xdut.xcolumn8.xcell1.qb)={vdd}
.ic v(xdut.xcolumn9.xcell1.q)={vdd} v(xdut.xcolumn9.xcell1.qb)=0
.ic v(xdut.xcolumn10.xcell1.q)=0 v(xdut.xcolumn10.xcell1.qb)={vdd}
.ic v(xdut.xcolumn11.xcell1.q)={vdd} v(xdut.xcolumn11.xcell1.qb)=0
.ic v(xdut.xcolumn12.xcell1.q)=0 v(xdut.xcolumn12.xcell1.qb)={vdd}
.ic v(xdut.xcolumn13.xcell1.q)={vdd} v(xdut.xcolumn13.xcell1.qb)=0
.ic v(xdut.xcolumn14.xcell1.q)=0 v(xdut.xcolumn14.xcell1.qb)={vdd}
.ic v(xdut.xcolumn15.xcell1.q)={vdd} v(xdut.xcolumn15.xcell1.qb)=0
.ic v(xdut.xcolumn0.xcell2.q)={vdd} v(xdut.xcolumn0.xcell2.qb)=0
.ic v(xdut.xcolumn1.xcell2.q)={vdd} v(xdut.xcolumn1.xcell2.qb)=0
.ic v(xdut.xcolumn2.xcell2.q)={vdd} v(xdut.xcolumn2.xcell2.qb)=0
.ic v(xdut.xcolumn3.xcell2.q)={vdd} v(xdut.xcolumn3.xcell2.qb)=0
.ic v(xdut.xcolumn4.xcell2.q)={vdd} v(xdut.xcolumn4.xcell2.qb)=0
.ic v(xdut.xcolumn5.xcell2.q)={vdd} v(xdut.xcolumn5.xcell2.qb)=0
.ic v(xdut.xcolumn6.xcell2.q)={vdd} v(xdut.xcolumn6.xcell2.qb)=0
.ic v(xdut.xcolumn7.xcell2.q)={vdd} v(xdut.xcolumn7.xcell2.qb)=0
.ic v(xdut.xcolumn8.xcell2.q)={vdd} v(xdut.xcolumn8.xcell2.qb)=0
.ic v(xdut.xcolumn9.xcell2.q)={vdd} v(xdut.xcolumn9.xcell2.qb)=0
.ic v(xdut.xcolumn10.xcell2.q)={vdd} v(xdut.xcolumn10.xcell2.qb)=0
.ic v(xdut.xcolumn11.xcell2.q)={vdd} v(xdut.xcolumn11.xcell2.qb)=0
.ic v(xdut.xcolumn12.xcell2.q)={vdd} v(xdut.xcolumn12.xcell2.qb)=0
.ic v(xdut.xcolumn13.xcell2.q)={vdd} v(xdut.xcolumn13.xcell2.qb)=0
.ic v(xdut.xcolumn14.xcell2.q)={vdd} v(xdut.xcolumn14.xcell2.qb)=0
.ic v(xdut.xcolumn15.xcell2.q)={vdd} v(xdut.xcolumn15.xcell2.qb)=0
.ic v(xdut.xcolumn0.xcell3.q)=0 v(xdut.xcolumn0.xcell3.qb)={vdd}
.ic v(xdut.xcolumn1.xcell3.q)=0 v(xdut.xcolumn1.xcell3.qb)={vdd}
.ic v(xdut.xcolumn2.xcell3.q)=0 v(xdut.xcolumn2.xcell3.qb)={vdd}
.ic v(xdut.xcolumn3.xcell3.q)=0 v(xdut.xcolumn3.xcell3.qb)={vdd}
.ic v(xdut.xcolumn4.xcell3.q)=0 v(xdut.xcolumn4.xcell3.qb)={vdd}
.ic v(xdut.xcolumn5.xcell3.q)=0 v(xdut.xcolumn5.xcell3.qb)={vdd}
.ic v(xdut.xcolumn6.xcell3.q)=0 v(xdut.xcolumn6.xcell3.qb)={vdd}
.ic v(xdut.xcolumn7.xcell3.q)=0 v(xdut.xcolumn7.xcell3.qb)={vdd}
.ic v(xdut.xcolumn8.xcell3.q)=0 v(xdut.xcolumn8.xcell3.qb)={vdd}
.ic v(xdut.xcolumn9.xcell3.q)=0 v(xdut.xcolumn9.xcell3.qb)={vdd}
.ic v(xdut.xcolumn10.xcell3.q)=0 v(xdut.xcolumn10.xcell3.qb)={vdd}
.ic v(xdut.xcolumn11.xcell3.q)=0 v(xdut.xcolumn11.xcell3.qb)={vdd}
.ic v(xdut.xcolumn12.xcell3.q)=0 v(xdut.xcolumn12.xcell3.qb)={vdd}
.ic v(xdut.xcolumn13.xcell3.q)=0 v(xdut.xcolumn13.xcell3.qb)={vdd}
.ic v(xdut.xcolumn14.xcell3.q)=0 v(xdut.xcolumn14.xcell3.qb)={vdd}
.ic v(xdut.xcolumn15.xcell3.q)=0 v(xdut.xcolumn15.xcell3.qb)={vdd}
.ic v(xdut.xcolumn0.xcell4.q)={vdd} v(xdut.xcolumn0.xcell4.qb)=0
.ic v(xdut.xcolumn1.xcell4.q)=0 v(xdut.xcolumn1.xcell4.qb)={vdd}
.ic v(xdut.xcolumn2.xcell4.q)={vdd} v(xdut.xcolumn2.xcell4.qb)=0
.ic v(xdut.xcolumn3.xcell4.q)=0 v(xdut.xcolumn3.xcell4.qb)={vdd}
.ic v(xdut.xcolumn4.xcell4.q)={vdd} v(xdut.xcolumn4.xcell4.qb)=0
.ic v(xdut.xcolumn5.xcell4.q)=0 v(xdut.xcolumn5.xcell4.qb)={vdd}
.ic v(xdut.xcolumn6.xcell4.q)={vdd} v(xdut.xcolumn6.xcell4.qb)=0
.ic v(xdut.xcolumn7.xcell4.q)=0 v(xdut.xcolumn7.xcell4.qb)={vdd}
.ic v(xdut.xcolumn8.xcell4.q)={vdd} v(xdut.xcolumn8.xcell4.qb)=0
.ic v(xdut.xcolumn9.xcell4.q)=0 v(xdut.xcolumn9.xcell4.qb)={vdd}
.ic v(xdut.xcolumn10.xcell4.q)={vdd} v(xdut.xcolumn10.xcell4.qb)=0
.ic v(xdut.xcolumn11.xcell4.q)=0 v(xdut.xcolumn11.xcell4.qb)={vdd}
.ic v(xdut.xcolumn12.xcell4.q)={vdd} v(xdut.xcolumn12.xcell4.qb)=0
.ic v(xdut.xcolumn13.xcell4.q)=0 v(xdut.xcolumn13.xcell4.qb)={vdd}
.ic v(xdut.xcolumn14.xcell4.q)={vdd} v(xdut.xcolumn14.xcell4.qb)=0
.ic v(xdut.xcolumn15.xcell4.q)=0 v(xdut.xcolumn15.xcell4.qb)={vdd}
.ic v(xdut.xcolumn0.xcell5.q)=0 v(xdut.xcolumn0.xcell5.qb)={vdd}
.ic v(xdut.xcolumn1.xcell5.q)={vdd} v(xdut.xcolumn1.xcell5.qb)=0
.ic v(xdut.xcolumn2.xcell5.q)=0 v(xdut.xcolumn2.xcell5.qb)={vdd}
.ic v(xdut.xcolumn3.xcell5.q)={vdd} v(xdut.xcolumn3.xcell5.qb)=0
.ic v(xdut.xcolumn4.xcell5.q)=0 v(xdut.xcolumn4.xcell5.qb)={vdd}
.ic v(xdut.xcolumn5.xcell5.q)={vdd} v(xdut.xcolumn5.xcell5.qb)=0
.ic v(xdut.xcolumn6.xcell5.q)=0 v(xdut.xcolumn6.xcell5.qb)={vdd}
.ic v(xdut.xcolumn7.xcell5.q)={vdd} v(xdut.xcolumn7.xcell5.qb)=0
.ic v(xdut.xcolumn8.xcell5.q)=0 v(xdut.xcolumn8.xcell5.qb)={vdd}
.ic v(xdut.xcolumn9.xcell5.q)={vdd} v(xdut.xcolumn9.xcell5.qb)=0
.ic v(xdut.xcolumn10.xcell5.q)=0 v(xdut.xcolumn10.xcell5.qb)={vdd}
.ic v(xdut.xcolumn11.xcell5.q)={vdd} v(xdut.xcolumn11.xcell5.qb)=0
.ic v(xdut.xcolumn12.xcell5.q)=0 v(xdut.xcolumn12.xcell5.qb)={vdd}
.ic v(xdut.xcolumn13.xcell5.q)={vdd} v(xdut.xcolumn13.xcell5.qb)=0
.ic v(xdut.xcolumn14.xcell5.q)=0 v(xdut.xcolumn14.xcell5.qb)={vdd}
.ic v(xdut.xcolumn15.xcell5.q)={vdd} v(xdut.xcolumn15.xcell5.qb)=0
.ic v(xdut.xcolumn0.xcell6.q)={vdd} v(xdut.xcolumn0.xcell6.qb)=0
.ic v(xdut.xcolumn1.xcell6.q)=0 v(xdut.xcolumn1.xcell6.qb)={vdd}
.ic v(xdut.xcolumn2.xcell6.q)={vdd} v(xdut.xcolumn2.xcell6.qb)=0
.ic v(xdut.xcolumn3.xcell6.q)=0 v(xdut.xcolumn3.xcell6.qb)={vdd}
.ic v(xdut.xcolumn4.xcell6.q)={vdd} v(xdut.xcolumn4.xcell6.qb)=0
.ic v(xdut.xcolumn5.xcell6.q)=0 v(xdut.xcolumn5.xcell6.qb)={vdd}
.ic v(xdut.xcolumn6.xcell6.q)={vdd} v(xdut.xcolumn6.xcell6.qb)=0
.ic v(xdut.xcolumn7.xcell6.q)=0 v(xdut.xcolumn7.xcell6.qb)={vdd}
.ic v(xdut.xcolumn8.xcell6.q)={vdd} v(xdut.xcolumn8.xcell6.qb)=0
.ic v(xdut.xcolumn9.xcell6.q)=0 v(xdut.xcolumn9.xcell6.qb)={vdd}
.ic v(xdut.xcolumn10.xcell6.q)={vdd} v(xdut.xcolumn10.xcell6.qb)=0
.ic v(xdut.xcolumn11.xcell6.q)=0 v(xdut.xcolumn11.xcell6.qb)={vdd}
.ic v(xdut.xcolumn12.xcell6.q)={vdd} v(xdut.xcolumn12.xcell6.qb)=0
.ic v(xdut.xcolumn13.xcell6.q)=0 v(xdut.xcolumn13.xcell6.qb)={vdd}
.ic v(xdut.xcolumn14.xcell6.q)={vdd} v(xdut.xcolumn14.xcell6.qb)=0
.ic v(xdut.xcolumn15.xcell6.q)=0 v(xdut.xcolumn15.xcell6.qb)={vdd}
.ic v(xdut.xcolumn0.xcell7.q)=0 v(xdut.xcolumn0.xcell7.qb)={vdd}
.ic v(xdut.xcolumn1.xcell7.q)={vdd} v(xdut.xcolumn1.xcell7.qb)=0
.ic v(xdut.xcolumn2.xcell7.q)=0 v(xdut.xcolumn2.xcell7.qb)={vdd}
.ic v(xdut.xcolumn3.xcell7.q)={vdd} v(xdut.xcolumn3.xcell7.qb)=0
.ic v(xdut.xcolumn4.xcell7.q)=0 v(xdut.xcolumn4.xcell7.qb)={vdd}
.ic v(xdut.xcolumn5.xcell7.q)={vdd} v(xdut.xcolumn5.xcell7.qb)=0
.ic v(xdut.xcolumn6.xcell7.q)=0 v(xdut.xcolumn6.xcell7.qb)={vdd}
.ic v(xdut.xcolumn7.xcell7.q)={vdd} v(xdut.xcolumn7.xcell7.qb)=0
.ic v(xdut.xcolumn8.xcell7.q)=0 v(xdut.xcolumn8.xcell7.qb)={vdd}
.ic v(xdut.xcolumn9.xcell7.q)={vdd} v(xdut.xcolumn9.xcell7.qb)=0
.ic v(xdut.xcolumn10.xcell7.q)=0 v(xdut.xcolumn10.xcell7.qb)={vdd}
.ic v(xdut.xcolumn11.xcell7.q)={vdd} v(xdut.xcolumn11.xcell7.qb)=0
.ic v(xdut.xcolumn12.xcell7.q)=0 v(xdut.xcolumn12.xcell7.qb)={vdd}
.ic v(xdut.xcolumn13.xcell7.q)={vdd} v(xdut.xcolumn13.xcell7.qb)=0
.ic v(xdut.xcolumn14.xcell7.q)=0 v(xdut.xcolumn14.xcell7.qb)={vdd}
.ic v(xdut.xcolumn15.xcell7.q)={vdd} v(xdut.xcolumn15.xcell7.qb)=0
.ic v(xdut.xcolumn0.xcell8.q)={vdd} v(xdut.xcolumn0.xcell8.qb)=0
.ic v(xdut.xcolumn1.xcell8.q)=0 v(xdut.xcolumn1.xcell8.qb)={vdd}
.ic v(xdut.xcolumn2.xcell8.q)={vdd} v(xdut.xcolumn2.xcell8.qb)=0
.ic v(xdut.xcolumn3.xcell8.q)=0 v(xdut.xcolumn3.xcell8.qb)={vdd}
.ic v(xdut.xcolumn4.xcell8.q)={vdd} v(xdut.xcolumn4.xcell8.qb)=0
.ic v(xdut.xcolumn5.xcell8.q)=0 v(xdut.xcolumn5.xcell8.qb)={vdd}
.ic v(xdut.xcolumn6.xcell8.q)={vdd} v(xdut.xcolumn6.xcell8.qb)=0
.ic v(xdut.xcolumn7.xcell8.q)=0 v(xdut.xcolumn7.xcell8.qb)={vdd}
.ic v(xdut.xcolumn8.xcell8.q)={vdd} v(xdut.xcolumn8.xcell8.qb)=0
.ic v(xdut.xcolumn9.xcell8.q)=0 v(xdut.xcolumn9.xcell8.qb)={vdd}
.ic v(xdut.xcolumn10.xcell8.q)={vdd} v(xdut.xcolumn10.xcell8.qb)=0
.ic v(xdut.xcolumn11.xcell8.q)=0 v(xdut.xcolumn11.xcell8.qb)={vdd}
.ic v(xdut.xcolumn12.xcell8.q)={vdd} v(xdut.xcolumn12.xcell8.qb)=0
.ic v(xdut.xcolumn13.xcell8.q)=0 v(xdut.xcolumn13.xcell8.qb)={vdd}
.ic v(xdut.xcolumn14.xcell8.q)={vdd} v(xdut.xcolumn14.xcell8.qb)=0
.ic v(xdut.xcolumn15.xcell8.q)=0 v(xdut.xcolumn15.xcell8.qb)={vdd}
.ic v(xdut.xcolumn0.xcell9.q)=0 v(xdut.xcolumn0.xcell9.qb)={vdd}
.ic v(xdut.xcolumn1.xcell9.q)={vdd} v(xdut.xcolumn1.xcell9.qb)=0
.ic v(xdut.xcolumn2.xcell9.q)=0 v(xdut.xcolumn2.xcell9.qb)={vdd}
.ic v(xdut.xcolumn3.xcell9.q)={vdd} v(xdut.xcolumn3.xcell9.qb)=0
.ic v(xdut.xcolumn4.xcell9.q)=0 v(xdut.xcolumn4.xcell9.qb)={vdd}
.ic v(xdut.xcolumn5.xcell9.q)={vdd} v(xdut.xcolumn5.xcell9.qb)=0
.ic v(xdut.xcolumn6.xcell9.q)=0 v(xdut.xcolumn6.xcell9.qb)={vdd}
.ic v(xdut.xcolumn7.xcell9.q)={vdd} v(xdut.xcolumn7.xcell9.qb)=0
.ic v(xdut.xcolumn8.xcell9.q)=0 v(xdut.xcolumn8.xcell9.qb)={vdd}
.ic v(xdut.xcolumn9.xcell9.q)={vdd} v(xdut.xcolumn9.xcell9.qb)=0
.ic v(xdut.xcolumn10.xcell9.q)=0 v(xdut.xcolumn10.xcell9.qb)={vdd}
.ic v(xdut.xcolumn11.xcell9.q)={vdd} v(xdut.xcolumn11.xcell9.qb)=0
.ic v(xdut.xcolumn12.xcell9.q)=0 v(xdut.xcolumn12.xcell9.qb)={vdd}
.ic v(xdut.xcolumn13.xcell9.q)={vdd} v(xdut.xcolumn13.xcell9.qb)=0
.ic v(xdut.xcolumn14.xcell9.q)=0 v(xdut.xcolumn14.xcell9.qb)={vdd}
.ic v(xdut.xcolumn15.xcell9.q)={vdd} v(xdut.xcolumn15.xcell9.qb)=0
.ic v(xdut.xcolumn0.xcell10.q)={vdd} v(xdut.xcolumn0.xcell10.qb)=0
.ic v(xdut.xcolumn1.xcell10.q)=0 v(xdut.xcolumn1.xcell10.qb)={vdd}
.ic v(xdut.xcolumn2.xcell10.q)={vdd} v(xdut.xcolumn2.xcell10.qb)=0
.ic v(xdut.xcolumn3.xcell10.q)=0 v(xdut.xcolumn3.xcell10.qb)={vdd}
.ic v(xdut.xcolumn4.xcell10.q)={vdd} v(xdut.xcolumn4.xcell10.qb)=0
.ic v(xdut.xcolumn5.xcell10.q)=0 v(xdut.xcolumn5.xcell10.qb)={vdd}
.ic v(xdut.xcolumn6.xcell10.q)={vdd} v(xdut.xcolumn6.xcell10.qb)=0
.ic v(xdut.xcolumn7.xcell10.q)=0 v(xdut.xcolumn7.xcell10.qb)={vdd}
.ic v(xdut.xcolumn8.xcell10.q)={vdd} v(xdut.xcolumn8.xcell10.qb)=0
.ic v(xdut.xcolumn9.xcell10.q)=0 v(xdut.xcolumn9.xcell10.qb)={vdd}
.ic v(xdut.xcolumn10.xcell10.q)={vdd} v(xdut.xcolumn10.xcell10.qb)=0
.ic v(xdut.xcolumn11.xcell10.q)=0 v(xdut.xcolumn11.xcell10.qb)={vdd}
.ic v(xdut.xcolumn12.xcell10.q)={vdd} v(xdut.xcolumn12.xcell10.qb)=0
.ic v(xdut.xcolumn13.xcell10.q)=0 v(xdut.xcolumn13.xcell10.qb)={vdd}
.ic v(xdut.xcolumn14.xcell10.q)={vdd} v(xdut.xcolumn14.xcell10.qb)=0
.ic v(xdut.xcolumn15.xcell10.q)=0 v(xdut.xcolumn15.xcell10.qb)={vdd}
.ic v(xdut.xcolumn0.xcell11.q)=0 v(xdut.xcolumn0.xcell11.qb)={vdd}
.ic v(xdut.xcolumn1.xcell11.q)={vdd} v(xdut.xcolumn1.xcell11.qb)=0
.ic v(xdut.xcolumn2.xcell11.q)=0 v(xdut.xcolumn2.xcell11.qb)={vdd}
.ic v(xdut.xcolumn3.xcell11.q)={vdd} v(xdut.xcolumn3.xcell11.qb)=0
.ic v(xdut.xcolumn4.xcell11.q)=0 v(xdut.xcolumn4.xcell11.qb)={vdd}
.ic v(xdut.xcolumn5.xcell11.q)={vdd} v(xdut.xcolumn5.xcell11.qb)=0
.ic v(xdut.xcolumn6.xcell11.q)=0 v(xdut.xcolumn6.xcell11.qb)={vdd}
.ic v(xdut.xcolumn7.xcell11.q)={vdd} v(xdut.xcolumn7.xcell11.qb)=0
.ic v(xdut.xcolumn8.xcell11.q)=0 v(xdut.xcolumn8.xcell11.qb)={vdd}
.ic v(xdut.xcolumn9.xcell11.q)={vdd} v(xdut.xcolumn9.xcell11.qb)=0
.ic v(xdut.xcolumn10.xcell11.q)=0 v(xdut.xcolumn10.xcell11.qb)={vdd}
.ic v(xdut.xcolumn11.xcell11.q)={vdd} v(xdut.xcolumn11.xcell11.qb)=0
.ic v(xdut.xcolumn12.xcell11.q)=0 v(xdut.xcolumn12.xcell11.qb)={vdd}
.ic v(xdut.xcolumn13.xcell11.q)={vdd} v(xdut.xcolumn13.xcell11.qb)=0
.ic v(xdut.xcolumn14.xcell11.q)=0 v(xdut.xcolumn14.xcell11.qb)={vdd}
.ic v(xdut.xcolumn15.xcell11.q)={vdd} v(xdut.xcolumn15.xcell11.qb)=0
.ic v(xdut.xcolumn0.xcell12.q)={vdd} v(xdut.xcolumn0.xcell12.qb)=0
.ic v(xdut.xcolumn1.xcell12.q)=0 v(xdut.xcolumn1.xcell12.qb)={vdd}
.ic v(xdut.xcolumn2.xcell12.q)={vdd} v(xdut.xcolumn2.xcell12.qb)=0
.ic v(xdut.xcolumn3.xcell12.q)=0 v(xdut.xcolumn3.xcell12.qb)={vdd}
.ic v(xdut.xcolumn4.xcell12.q)={vdd} v(xdut.xcolumn4.xcell12.qb)=0
.ic v(xdut.xcolumn5.xcell12.q)=0 v(xdut.xcolumn5.xcell12.qb)={vdd}
.ic v(xdut.xcolumn6.xcell12.q)={vdd} v(xdut.xcolumn6.xcell12.qb)=0
.ic v(xdut.xcolumn7.xcell12.q)=0 v(xdut.xcolumn7.xcell12.qb)={vdd}
.ic v(xdut.xcolumn8.xcell12.q)={vdd} v(xdut.xcolumn8.xcell12.qb)=0
.ic v(xdut.xcolumn9.xcell12.q)=0 v(xdut.xcolumn9.xcell12.qb)={vdd}
.ic v(xdut.xcolumn10.xcell12.q)={vdd} v(xdut.xcolumn10.xcell12.qb)=0
.ic v(xdut.xcolumn11.xcell12.q)=0 v(xdut.xcolumn11.xcell12.qb)={vdd}
.ic v(xdut.xcolumn12.xcell12.q)={vdd} v(xdut.xcolumn12.xcell12.qb)=0
.ic v(xdut.xcolumn13.xcell12.q)=0 v(xdut.xcolumn13.xcell12.qb)={vdd}
.ic v(xdut.xcolumn14.xcell12.q)={vdd} v(xdut.xcolumn14.xcell12.qb)=0
.ic v(xdut.xcolumn15.xcell12.q)=0 v(xdut.xcolumn15.xcell12.qb)={vdd}
.ic v(xdut.xcolumn0.xcell13.q)=0 v(xdut.xcolumn0.xcell13.qb)={vdd}
.ic v(xdut.xcolumn1.xcell13.q)={vdd} v(xdut.xcolumn1.xcell13.qb)=0
.ic v(xdut.xcolumn2.xcell13.q)=0 v(xdut.xcolumn2.xcell13.qb)={vdd}
.ic v(xdut.xcolumn3.xcell13.q)={vdd} v(xdut.xcolumn3.xcell13.qb)=0
.ic v(xdut.xcolumn4.xcell13.q)=0 v(xdut.xcolumn4.xcell13.qb)={vdd}
.ic v(xdut.xcolumn5.xcell13.q)={vdd} v(xdut.xcolumn5.xcell13.qb)=0
.ic v(xdut.xcolumn6.xcell13.q)=0 v(xdut.xcolumn6.xcell13.qb)={vdd}
.ic v(xdut.xcolumn7.xcell13.q)={vdd} v(xdut.xcolumn7.xcell13.qb)=0
.ic v(xdut.xcolumn8.xcell13.q)=0 v(xdut.xcolumn8.xcell13.qb)={vdd}
.ic v(xdut.xcolumn9.xcell13.q)={vdd} v(xdut.xcolumn9.xcell13.qb)=0
.ic v(xdut.xcolumn10.xcell13.q)=0 v(xdut.xcolumn10.xcell13.qb)={vdd}
.ic v(xdut.xcolumn11.xcell13.q)={vdd} v(xdut.xcolumn11.xcell13.qb)=0
.ic v(xdut.xcolumn12.xcell13.q)=0 v(xdut.xcolumn12.xcell13.qb)={vdd}
.ic v(xdut.xcolumn13.xcell13.q)={vdd} v(xdut.xcolumn13.xcell13.qb)=0
.ic v(xdut.xcolumn14.xcell13.q)=0 v(xdut.xcolumn14.xcell13.qb)={vdd}
.ic v(xdut.xcolumn15.xcell13.q)={vdd} v(xdut.xcolumn15.xcell13.qb)=0
.ic v(xdut.xcolumn0.xcell14.q)={vdd} v(xdut.xcolumn0.xcell14.qb)=0
.ic v(xdut.xcolumn1.xcell14.q)=0 v(xdut.xcolumn1.xcell14.qb)={vdd}
.ic v(xdut.xcolumn2.xcell14.q)={vdd} v(xdut.xcolumn2.xcell14.qb)=0
.ic v(xdut.xcolumn3.xcell14.q)=0 v(xdut.xcolumn3.xcell14.qb)={vdd}
.ic v(xdut.xcolumn4.xcell14.q)={vdd} v(xdut.xcolumn4.xcell14.qb)=0
.ic v(xdut.xcolumn5.xcell14.q)=0 v(xdut.xcolumn5.xcell14.qb)={vdd}
.ic v(xdut.xcolumn6.xcell14.q)={vdd} v(xdut.xcolumn6.xcell14.qb)=0
.ic v(xdut.xcolumn7.xcell14.q)=0 v(xdut.xcolumn7.xcell14.qb)={vdd}
.ic v(xdut.xcolumn8.xcell14.q)={vdd} v(xdut.xcolumn8.xcell14.qb)=0
.ic v(xdut.xcolumn9.xcell14.q)=0 v(xdut.xcolumn9.xcell14.qb)={vdd}
.ic v(xdut.xcolumn10.xcell14.q)={vdd} v(xdut.xcolumn10.xcell14.qb)=0
.ic v(xdut.xcolumn11.xcell14.q)=0 v(xdut.xcolumn11.xcell14.qb)={vdd}
.ic v(xdut.xcolumn12.xcell14.q)={vdd} v(xdut.xcolumn12.xcell14.qb)=0
.ic v(xdut.xcolumn13.xcell14.q)=0 v(xdut.xcolumn13.xcell14.qb)={vdd}
.ic v(xdut.xcolumn14.xcell14.q)={vdd} v(xdut.xcolumn14.xcell14.qb)=0
.ic v(xdut.xcolumn15.xcell14.q)=0 v(xdut.xcolumn15.xcell14.qb)={vdd}
.ic v(xdut.xcolumn0.xcell15.q)=0 v(xdut.xcolumn0.xcell15.qb)={vdd}
.ic v(xdut.xcolumn1.xcell15.q)={vdd} v(xdut.xcolumn1.xcell15.qb)=0
.ic v(xdut.xcolumn2.xcell15.q)=0 v(xdut.xcolumn2.xcell15.qb)={vdd}
.ic v(xdut.xcolumn3.xcell15.q)={vdd} v(xdut.xcolumn3.xcell15.qb)=0
.ic v(xdut.xcolumn4.xcell15.q)=0 v(xdut.xcolumn4.xcell15.qb)={vdd}
.ic v(xdut.xcolumn5.xcell15.q)={vdd} v(xdut.xcolumn5.xcell15.qb)=0
.ic v(xdut.xcolumn6.xcell15.q)=0 v(xdut.xcolumn6.xcell15.qb)={vdd}
.ic v(xdut.xcolumn7.xcell15.q)={vdd} v(xdut.xcolumn7.xcell15.qb)=0
.ic v(xdut.xcolumn8.xcell15.q)=0 v(xdut.xcolumn8.xcell15.qb)={vdd}
.ic v(xdut.xcolumn9.xcell15.q)={vdd} v(xdut.xcolumn9.xcell15.qb)=0
.ic v(xdut.xcolumn10.xcell15.q)=0 v(xdut.xcolumn10.xcell15.qb)={vdd}
.ic v(xdut.xcolumn11.xcell15.q)={vdd} v(xdut.xcolumn11.xcell15.qb)=0
.ic v(xdut.xcolumn12.xcell15.q)=0 v(xdut.xcolumn12.xcell15.qb)={vdd}
.ic v(xdut.xcolumn13.xcell15.q)={vdd} v(xdut.xcolumn13.xcell15.qb)=0
.ic v(xdut.xcolumn14.xcell15.q)=0 v(xdut.xcolumn14.xcell15.qb)={vdd}
.ic v(xdut.xcolumn15.xcell15.q)={vdd} v(xdut.xcolumn15.xcell15.qb)=0

.save v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power) v(power_clk) v(power_a0)

* power meter
bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)
bpower_a0 power_a0 0 v=v(vddp_src)*max(-i(va0), 0)
bpower power 0 v=-(v(vdda_src)*i(vvdda) + v(vddp_src)*i(vvddp)) + v(power_clk) + v(power_a0)

.control
set num_threads=1
tran 0.5n 60.0n
meas tran e_cycle integ v(power) from=30.000n to=40.000n
meas tran p_quiet avg v(power) from=52.000n to=60.000n
let e_read_pj = (e_cycle - p_quiet*10.0e-9)*1e12
let p_quiet_nw = p_quiet*1e9
echo "e_read_pj = $&e_read_pj"
echo "p_quiet_nw = $&p_quiet_nw"
meas tran e_clk integ v(power_clk) from=30.000n to=40.000n
let e_clk_pj = e_clk*1e12
echo "e_clk_pj = $&e_clk_pj"
meas tran e_a0 integ v(power_a0) from=30.000n to=40.000n
let e_a0_pj = e_a0*1e12
echo "e_a0_pj = $&e_a0_pj"
set wr_singlescale
set wr_vecnames
wrdata read_energy.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(power) v(power_clk) v(power_a0)
.endc
.end

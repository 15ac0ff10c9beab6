* function: checkerboard and inverse in march order, then writes read back at once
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
vclk clk_src 0 pulse(0 {vddp} 9.925n 0.15n 0.15n 4.850n 10.0n)
rclk clk_src clk 100
vce ce_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp})
rce ce_src ce 100
vwe we_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 190.300n {vddp} 190.450n 0 200.300n 0 200.450n {vddp} 210.300n {vddp} 210.450n 0 220.300n 0 220.450n {vddp} 230.300n {vddp} 230.450n 0 240.300n 0 240.450n {vddp} 250.300n {vddp} 250.450n 0 260.300n 0 260.450n {vddp} 270.300n {vddp} 270.450n 0 280.300n 0 280.450n {vddp} 290.300n {vddp} 290.450n 0 300.300n 0 300.450n {vddp} 310.300n {vddp} 310.450n 0 320.300n 0 320.450n {vddp} 330.300n {vddp} 330.450n 0 340.300n 0 340.450n {vddp} 350.300n {vddp} 350.450n 0 360.300n 0 360.450n {vddp} 370.300n {vddp} 370.450n 0 380.300n 0 380.450n {vddp} 390.300n {vddp} 390.450n 0 400.300n 0 400.450n {vddp} 410.300n {vddp} 410.450n 0 420.300n 0 420.450n {vddp} 430.300n {vddp} 430.450n 0 440.300n 0 440.450n {vddp} 450.300n {vddp} 450.450n 0 460.300n 0 460.450n {vddp} 470.300n {vddp} 470.450n 0 480.300n 0 480.450n {vddp} 490.300n {vddp} 490.450n 0 500.300n 0 500.450n {vddp} 510.300n {vddp} 510.450n 0 670.300n 0 670.450n {vddp} 680.300n {vddp} 680.450n 0)
rwe we_src we 100
va0 a0_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0 670.300n 0 670.450n {vddp})
ra0 a0_src a0 100
va1 a1_src 0 pwl(0.000n 0 40.300n 0 40.450n {vddp} 60.300n {vddp} 60.450n 0 80.300n 0 80.450n {vddp} 100.300n {vddp} 100.450n 0 120.300n 0 120.450n {vddp} 140.300n {vddp} 140.450n 0 160.300n 0 160.450n {vddp} 190.300n {vddp} 190.450n 0 230.300n 0 230.450n {vddp} 270.300n {vddp} 270.450n 0 310.300n 0 310.450n {vddp} 350.300n {vddp} 350.450n 0 390.300n 0 390.450n {vddp} 430.300n {vddp} 430.450n 0 470.300n 0 470.450n {vddp} 530.300n {vddp} 530.450n 0 550.300n 0 550.450n {vddp} 570.300n {vddp} 570.450n 0 590.300n 0 590.450n {vddp} 610.300n {vddp} 610.450n 0 630.300n 0 630.450n {vddp} 650.300n {vddp} 650.450n 0)
ra1 a1_src a1 100
va2 a2_src 0 pwl(0.000n 0 60.300n 0 60.450n {vddp} 100.300n {vddp} 100.450n 0 140.300n 0 140.450n {vddp} 190.300n {vddp} 190.450n 0 270.300n 0 270.450n {vddp} 350.300n {vddp} 350.450n 0 430.300n 0 430.450n {vddp} 550.300n {vddp} 550.450n 0 590.300n 0 590.450n {vddp} 630.300n {vddp} 630.450n 0)
ra2 a2_src a2 100
va3 a3_src 0 pwl(0.000n 0 100.300n 0 100.450n {vddp} 190.300n {vddp} 190.450n 0 350.300n 0 350.450n {vddp} 590.300n {vddp} 590.450n 0)
ra3 a3_src a3 100
vd0 d0_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd0 d0_src d0 100
vd1 d1_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd1 d1_src d1 100
vd2 d2_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd2 d2_src d2 100
vd3 d3_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd3 d3_src d3 100
vd4 d4_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd4 d4_src d4 100
vd5 d5_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd5 d5_src d5 100
vd6 d6_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd6 d6_src d6 100
vd7 d7_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd7 d7_src d7 100
vd8 d8_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd8 d8_src d8 100
vd9 d9_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd9 d9_src d9 100
vd10 d10_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd10 d10_src d10 100
vd11 d11_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd11 d11_src d11 100
vd12 d12_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd12 d12_src d12 100
vd13 d13_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd13 d13_src d13 100
vd14 d14_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd14 d14_src d14 100
vd15 d15_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0 670.300n 0 670.450n {vddp})
rd15 d15_src d15 100

* array contents
.ic v(xdut.xcolumn0.xcell0.q)=0 v(xdut.xcolumn0.xcell0.qb)={vdd}
.ic v(xdut.xcolumn1.xcell0.q)={vdd} v(xdut.xcolumn1.xcell0.qb)=0
.ic v(xdut.xcolumn2.xcell0.q)=0 v(xdut.xcolumn2.xcell0.qb)={vdd}
.ic v(xdut.xcolumn3.xcell0.q)={vdd} v(xdut.xcolumn3.xcell0.qb)=0
.ic v(xdut.xcolumn4.xcell0.q)=0 v(xdut.xcolumn4.xcell0.qb)={vdd}
.ic v(xdut.xcolumn5.xcell0.q)={vdd} v(xdut.xcolumn5.xcell0.qb)=0
.ic v(xdut.xcolumn6.xcell0.q)=0 v(xdut.xcolumn6.xcell0.qb)={vdd}
.ic v(xdut.xcolumn7.xcell0.q)={vdd} v(xdut.xcolumn7.xcell0.qb)=0
.ic v(xdut.xcolumn8.xcell0.q)=0 v(xdut.xcolumn8.xcell0.qb)={vdd}
.ic v(xdut.xcolumn9.xcell0.q)={vdd} v(xdut.xcolumn9.xcell0.qb)=0
.ic v(xdut.xcolumn10.xcell0.q)=0 v(xdut.xcolumn10.xcell0.qb)={vdd}
.ic v(xdut.xcolumn11.xcell0.q)={vdd} v(xdut.xcolumn11.xcell0.qb)=0
.ic v(xdut.xcolumn12.xcell0.q)=0 v(xdut.xcolumn12.xcell0.qb)={vdd}
.ic v(xdut.xcolumn13.xcell0.q)={vdd} v(xdut.xcolumn13.xcell0.qb)=0
.ic v(xdut.xcolumn14.xcell0.q)=0 v(xdut.xcolumn14.xcell0.qb)={vdd}
.ic v(xdut.xcolumn15.xcell0.q)={vdd} v(xdut.xcolumn15.xcell0.qb)=0
.ic v(xdut.xcolumn0.xcell1.q)={vdd} v(xdut.xcolumn0.xcell1.qb)=0
.ic v(xdut.xcolumn1.xcell1.q)=0 v(xdut.xcolumn1.xcell1.qb)={vdd}
.ic v(xdut.xcolumn2.xcell1.q)={vdd} v(xdut.xcolumn2.xcell1.qb)=0
.ic v(xdut.xcolumn3.xcell1.q)=0 v(xdut.xcolumn3.xcell1.qb)={vdd}
.ic v(xdut.xcolumn4.xcell1.q)={vdd} v(xdut.xcolumn4.xcell1.qb)=0
.ic v(xdut.xcolumn5.xcell1.q)=0 v(xdut.xcolumn5.xcell1.qb)={vdd}
.ic v(xdut.xcolumn6.xcell1.q)={vdd} v(xdut.xcolumn6.xcell1.qb)=0
.ic v(xdut.xcolumn7.xcell1.q)=0 v(xdut.xcolumn7.xcell1.qb)={vdd}
.ic v(xdut.xcolumn8.xcell1.q)={vdd} v(xdut.xcolumn8.xcell1.qb)=0
.ic v(xdut.xcolumn9.xcell1.q)=0 v(xdut.xcolumn9.xcell1.qb)={vdd}
.ic v(xdut.xcolumn10.xcell1.q)={vdd} v(xdut.xcolumn10.xcell1.qb)=0
.ic v(xdut.xcolumn11.xcell1.q)=0 v(xdut.xcolumn11.xcell1.qb)={vdd}
.ic v(xdut.xcolumn12.xcell1.q)={vdd} v(xdut.xcolumn12.xcell1.qb)=0
.ic v(xdut.xcolumn13.xcell1.q)=0 v(xdut.xcolumn13.xcell1.qb)={vdd}
.ic v(xdut.xcolumn14.xcell1.q)={vdd} v(xdut.xcolumn14.xcell1.qb)=0
.ic v(xdut.xcolumn15.xcell1.q)=0 v(xdut.xcolumn15.xcell1.qb)={vdd}
.ic v(xdut.xcolumn0.xcell2.q)=0 v(xdut.xcolumn0.xcell2.qb)={vdd}
.ic v(xdut.xcolumn1.xcell2.q)={vdd} v(xdut.xcolumn1.xcell2.qb)=0
.ic v(xdut.xcolumn2.xcell2.q)=0 v(xdut.xcolumn2.xcell2.qb)={vdd}
.ic v(xdut.xcolumn3.xcell2.q)={vdd} v(xdut.xcolumn3.xcell2.qb)=0
.ic v(xdut.xcolumn4.xcell2.q)=0 v(xdut.xcolumn4.xcell2.qb)={vdd}
.ic v(xdut.xcolumn5.xcell2.q)={vdd} v(xdut.xcolumn5.xcell2.qb)=0
.ic v(xdut.xcolumn6.xcell2.q)=0 v(xdut.xcolumn6.xcell2.qb)={vdd}
.ic v(xdut.xcolumn7.xcell2.q)={vdd} v(xdut.xcolumn7.xcell2.qb)=0
.ic v(xdut.xcolumn8.xcell2.q)=0 v(xdut.xcolumn8.xcell2.qb)={vdd}
.ic v(xdut.xcolumn9.xcell2.q)={vdd} v(xdut.xcolumn9.xcell2.qb)=0
.ic v(xdut.xcolumn10.xcell2.q)=0 v(xdut.xcolumn10.xcell2.qb)={vdd}
.ic v(xdut.xcolumn11.xcell2.q)={vdd} v(xdut.xcolumn11.xcell2.qb)=0
.ic v(xdut.xcolumn12.xcell2.q)=0 v(xdut.xcolumn12.xcell2.qb)={vdd}
.ic v(xdut.xcolumn13.xcell2.q)={vdd} v(xdut.xcolumn13.xcell2.qb)=0
.ic v(xdut.xcolumn14.xcell2.q)=0 v(xdut.xcolumn14.xcell2.qb)={vdd}
.ic v(xdut.xcolumn15.xcell2.q)={vdd} v(xdut.xcolumn15.xcell2.qb)=0
.ic v(xdut.xcolumn0.xcell3.q)={vdd} v(xdut.xcolumn0.xcell3.qb)=0
.ic v(xdut.xcolumn1.xcell3.q)=0 v(xdut.xcolumn1.xcell3.qb)={vdd}
.ic v(xdut.xcolumn2.xcell3.q)={vdd} v(xdut.xcolumn2.xcell3.qb)=0
.ic v(xdut.xcolumn3.xcell3.q)=0 v(xdut.xcolumn3.xcell3.qb)={vdd}
.ic v(xdut.xcolumn4.xcell3.q)={vdd} v(xdut.xcolumn4.xcell3.qb)=0
.ic v(xdut.xcolumn5.xcell3.q)=0 v(xdut.xcolumn5.xcell3.qb)={vdd}
.ic v(xdut.xcolumn6.xcell3.q)={vdd} v(xdut.xcolumn6.xcell3.qb)=0
.ic v(xdut.xcolumn7.xcell3.q)=0 v(xdut.xcolumn7.xcell3.qb)={vdd}
.ic v(xdut.xcolumn8.xcell3.q)={vdd} v(xdut.xcolumn8.xcell3.qb)=0
.ic v(xdut.xcolumn9.xcell3.q)=0 v(xdut.xcolumn9.xcell3.qb)={vdd}
.ic v(xdut.xcolumn10.xcell3.q)={vdd} v(xdut.xcolumn10.xcell3.qb)=0
.ic v(xdut.xcolumn11.xcell3.q)=0 v(xdut.xcolumn11.xcell3.qb)={vdd}
.ic v(xdut.xcolumn12.xcell3.q)={vdd} v(xdut.xcolumn12.xcell3.qb)=0
.ic v(xdut.xcolumn13.xcell3.q)=0 v(xdut.xcolumn13.xcell3.qb)={vdd}
.ic v(xdut.xcolumn14.xcell3.q)={vdd} v(xdut.xcolumn14.xcell3.qb)=0
.ic v(xdut.xcolumn15.xcell3.q)=0 v(xdut.xcolumn15.xcell3.qb)={vdd}
.ic v(xdut.xcolumn0.xcell4.q)=0 v(xdut.xcolumn0.xcell4.qb)={vdd}
.ic v(xdut.xcolumn1.xcell4.q)={vdd} v(xdut.xcolumn1.xcell4.qb)=0
.ic v(xdut.xcolumn2.xcell4.q)=0 v(xdut.xcolumn2.xcell4.qb)={vdd}
.ic v(xdut.xcolumn3.xcell4.q)={vdd} v(xdut.xcolumn3.xcell4.qb)=0
.ic v(xdut.xcolumn4.xcell4.q)=0 v(xdut.xcolumn4.xcell4.qb)={vdd}
.ic v(xdut.xcolumn5.xcell4.q)={vdd} v(xdut.xcolumn5.xcell4.qb)=0
.ic v(xdut.xcolumn6.xcell4.q)=0 v(xdut.xcolumn6.xcell4.qb)={vdd}
.ic v(xdut.xcolumn7.xcell4.q)={vdd} v(xdut.xcolumn7.xcell4.qb)=0
.ic v(xdut.xcolumn8.xcell4.q)=0 v(xdut.xcolumn8.xcell4.qb)={vdd}
.ic v(xdut.xcolumn9.xcell4.q)={vdd} v(xdut.xcolumn9.xcell4.qb)=0
.ic v(xdut.xcolumn10.xcell4.q)=0 v(xdut.xcolumn10.xcell4.qb)={vdd}
.ic v(xdut.xcolumn11.xcell4.q)={vdd} v(xdut.xcolumn11.xcell4.qb)=0
.ic v(xdut.xcolumn12.xcell4.q)=0 v(xdut.xcolumn12.xcell4.qb)={vdd}
.ic v(xdut.xcolumn13.xcell4.q)={vdd} v(xdut.xcolumn13.xcell4.qb)=0
.ic v(xdut.xcolumn14.xcell4.q)=0 v(xdut.xcolumn14.xcell4.qb)={vdd}
.ic v(xdut.xcolumn15.xcell4.q)={vdd} v(xdut.xcolumn15.xcell4.qb)=0
.ic v(xdut.xcolumn0.xcell5.q)={vdd} v(xdut.xcolumn0.xcell5.qb)=0
.ic v(xdut.xcolumn1.xcell5.q)=0 v(xdut.xcolumn1.xcell5.qb)={vdd}
.ic v(xdut.xcolumn2.xcell5.q)={vdd} v(xdut.xcolumn2.xcell5.qb)=0
.ic v(xdut.xcolumn3.xcell5.q)=0 v(xdut.xcolumn3.xcell5.qb)={vdd}
.ic v(xdut.xcolumn4.xcell5.q)={vdd} v(xdut.xcolumn4.xcell5.qb)=0
.ic v(xdut.xcolumn5.xcell5.q)=0 v(xdut.xcolumn5.xcell5.qb)={vdd}
.ic v(xdut.xcolumn6.xcell5.q)={vdd} v(xdut.xcolumn6.xcell5.qb)=0
.ic v(xdut.xcolumn7.xcell5.q)=0 v(xdut.xcolumn7.xcell5.qb)={vdd}
.ic v(xdut.xcolumn8.xcell5.q)={vdd} v(xdut.xcolumn8.xcell5.qb)=0
.ic v(xdut.xcolumn9.xcell5.q)=0 v(xdut.xcolumn9.xcell5.qb)={vdd}
.ic v(xdut.xcolumn10.xcell5.q)={vdd} v(xdut.xcolumn10.xcell5.qb)=0
.ic v(xdut.xcolumn11.xcell5.q)=0 v(xdut.xcolumn11.xcell5.qb)={vdd}
.ic v(xdut.xcolumn12.xcell5.q)={vdd} v(xdut.xcolumn12.xcell5.qb)=0
.ic v(xdut.xcolumn13.xcell5.q)=0 v(xdut.xcolumn13.xcell5.qb)={vdd}
.ic v(xdut.xcolumn14.xcell5.q)={vdd} v(xdut.xcolumn14.xcell5.qb)=0
.ic v(xdut.xcolumn15.xcell5.q)=0 v(xdut.xcolumn15.xcell5.qb)={vdd}
.ic v(xdut.xcolumn0.xcell6.q)=0 v(xdut.xcolumn0.xcell6.qb)={vdd}
.ic v(xdut.xcolumn1.xcell6.q)={vdd} v(xdut.xcolumn1.xcell6.qb)=0
.ic v(xdut.xcolumn2.xcell6.q)=0 v(xdut.xcolumn2.xcell6.qb)={vdd}
.ic v(xdut.xcolumn3.xcell6.q)={vdd} v(xdut.xcolumn3.xcell6.qb)=0
.ic v(xdut.xcolumn4.xcell6.q)=0 v(xdut.xcolumn4.xcell6.qb)={vdd}
.ic v(xdut.xcolumn5.xcell6.q)={vdd} v(xdut.xcolumn5.xcell6.qb)=0
.ic v(xdut.xcolumn6.xcell6.q)=0 v(xdut.xcolumn6.xcell6.qb)={vdd}
.ic v(xdut.xcolumn7.xcell6.q)={vdd} v(xdut.xcolumn7.xcell6.qb)=0
.ic v(xdut.xcolumn8.xcell6.q)=0 v(xdut.xcolumn8.xcell6.qb)={vdd}
.ic v(xdut.xcolumn9.xcell6.q)={vdd} v(xdut.xcolumn9.xcell6.qb)=0
.ic v(xdut.xcolumn10.xcell6.q)=0 v(xdut.xcolumn10.xcell6.qb)={vdd}
.ic v(xdut.xcolumn11.xcell6.q)={vdd} v(xdut.xcolumn11.xcell6.qb)=0
.ic v(xdut.xcolumn12.xcell6.q)=0 v(xdut.xcolumn12.xcell6.qb)={vdd}
.ic v(xdut.xcolumn13.xcell6.q)={vdd} v(xdut.xcolumn13.xcell6.qb)=0
.ic v(xdut.xcolumn14.xcell6.q)=0 v(xdut.xcolumn14.xcell6.qb)={vdd}
.ic v(xdut.xcolumn15.xcell6.q)={vdd} v(xdut.xcolumn15.xcell6.qb)=0
.ic v(xdut.xcolumn0.xcell7.q)={vdd} v(xdut.xcolumn0.xcell7.qb)=0
.ic v(xdut.xcolumn1.xcell7.q)=0 v(xdut.xcolumn1.xcell7.qb)={vdd}
.ic v(xdut.xcolumn2.xcell7.q)={vdd} v(xdut.xcolumn2.xcell7.qb)=0
.ic v(xdut.xcolumn3.xcell7.q)=0 v(xdut.xcolumn3.xcell7.qb)={vdd}
.ic v(xdut.xcolumn4.xcell7.q)={vdd} v(xdut.xcolumn4.xcell7.qb)=0
.ic v(xdut.xcolumn5.xcell7.q)=0 v(xdut.xcolumn5.xcell7.qb)={vdd}
.ic v(xdut.xcolumn6.xcell7.q)={vdd} v(xdut.xcolumn6.xcell7.qb)=0
.ic v(xdut.xcolumn7.xcell7.q)=0 v(xdut.xcolumn7.xcell7.qb)={vdd}
.ic v(xdut.xcolumn8.xcell7.q)={vdd} v(xdut.xcolumn8.xcell7.qb)=0
.ic v(xdut.xcolumn9.xcell7.q)=0 v(xdut.xcolumn9.xcell7.qb)={vdd}
.ic v(xdut.xcolumn10.xcell7.q)={vdd} v(xdut.xcolumn10.xcell7.qb)=0
.ic v(xdut.xcolumn11.xcell7.q)=0 v(xdut.xcolumn11.xcell7.qb)={vdd}
.ic v(xdut.xcolumn12.xcell7.q)={vdd} v(xdut.xcolumn12.xcell7.qb)=0
.ic v(xdut.xcolumn13.xcell7.q)=0 v(xdut.xcolumn13.xcell7.qb)={vdd}
.ic v(xdut.xcolumn14.xcell7.q)={vdd} v(xdut.xcolumn14.xcell7.qb)=0
.ic v(xdut.xcolumn15.xcell7.q)=0 v(xdut.xcolumn15.xcell7.qb)={vdd}
.ic v(xdut.xcolumn0.xcell8.q)=0 v(xdut.xcolumn0.xcell8.qb)={vdd}
.ic v(xdut.xcolumn1.xcell8.q)={vdd} v(xdut.xcolumn1.xcell8.qb)=0
.ic v(xdut.xcolumn2.xcell8.q)=0 v(xdut.xcolumn2.xcell8.qb)={vdd}
.ic v(xdut.xcolumn3.xcell8.q)={vdd} v(xdut.xcolumn3.xcell8.qb)=0
.ic v(xdut.xcolumn4.xcell8.q)=0 v(xdut.xcolumn4.xcell8.qb)={vdd}
.ic v(xdut.xcolumn5.xcell8.q)={vdd} v(xdut.xcolumn5.xcell8.qb)=0
.ic v(xdut.xcolumn6.xcell8.q)=0 v(xdut.xcolumn6.xcell8.qb)={vdd}
.ic v(xdut.xcolumn7.xcell8.q)={vdd} v(xdut.xcolumn7.xcell8.qb)=0
.ic v(xdut.xcolumn8.xcell8.q)=0 v(xdut.xcolumn8.xcell8.qb)={vdd}
.ic v(xdut.xcolumn9.xcell8.q)={vdd} v(xdut.xcolumn9.xcell8.qb)=0
.ic v(xdut.xcolumn10.xcell8.q)=0 v(xdut.xcolumn10.xcell8.qb)={vdd}
.ic v(xdut.xcolumn11.xcell8.q)={vdd} v(xdut.xcolumn11.xcell8.qb)=0
.ic v(xdut.xcolumn12.xcell8.q)=0 v(xdut.xcolumn12.xcell8.qb)={vdd}
.ic v(xdut.xcolumn13.xcell8.q)={vdd} v(xdut.xcolumn13.xcell8.qb)=0
.ic v(xdut.xcolumn14.xcell8.q)=0 v(xdut.xcolumn14.xcell8.qb)={vdd}
.ic v(xdut.xcolumn15.xcell8.q)={vdd} v(xdut.xcolumn15.xcell8.qb)=0
.ic v(xdut.xcolumn0.xcell9.q)={vdd} v(xdut.xcolumn0.xcell9.qb)=0
.ic v(xdut.xcolumn1.xcell9.q)=0 v(xdut.xcolumn1.xcell9.qb)={vdd}
.ic v(xdut.xcolumn2.xcell9.q)={vdd} v(xdut.xcolumn2.xcell9.qb)=0
.ic v(xdut.xcolumn3.xcell9.q)=0 v(xdut.xcolumn3.xcell9.qb)={vdd}
.ic v(xdut.xcolumn4.xcell9.q)={vdd} v(xdut.xcolumn4.xcell9.qb)=0
.ic v(xdut.xcolumn5.xcell9.q)=0 v(xdut.xcolumn5.xcell9.qb)={vdd}
.ic v(xdut.xcolumn6.xcell9.q)={vdd} v(xdut.xcolumn6.xcell9.qb)=0
.ic v(xdut.xcolumn7.xcell9.q)=0 v(xdut.xcolumn7.xcell9.qb)={vdd}
.ic v(xdut.xcolumn8.xcell9.q)={vdd} v(xdut.xcolumn8.xcell9.qb)=0
.ic v(xdut.xcolumn9.xcell9.q)=0 v(xdut.xcolumn9.xcell9.qb)={vdd}
.ic v(xdut.xcolumn10.xcell9.q)={vdd} v(xdut.xcolumn10.xcell9.qb)=0
.ic v(xdut.xcolumn11.xcell9.q)=0 v(xdut.xcolumn11.xcell9.qb)={vdd}
.ic v(xdut.xcolumn12.xcell9.q)={vdd} v(xdut.xcolumn12.xcell9.qb)=0
.ic v(xdut.xcolumn13.xcell9.q)=0 v(xdut.xcolumn13.xcell9.qb)={vdd}
.ic v(xdut.xcolumn14.xcell9.q)={vdd} v(xdut.xcolumn14.xcell9.qb)=0
.ic v(xdut.xcolumn15.xcell9.q)=0 v(xdut.xcolumn15.xcell9.qb)={vdd}
.ic v(xdut.xcolumn0.xcell10.q)=0 v(xdut.xcolumn0.xcell10.qb)={vdd}
.ic v(xdut.xcolumn1.xcell10.q)={vdd} v(xdut.xcolumn1.xcell10.qb)=0
.ic v(xdut.xcolumn2.xcell10.q)=0 v(xdut.xcolumn2.xcell10.qb)={vdd}
.ic v(xdut.xcolumn3.xcell10.q)={vdd} v(xdut.xcolumn3.xcell10.qb)=0
.ic v(xdut.xcolumn4.xcell10.q)=0 v(xdut.xcolumn4.xcell10.qb)={vdd}
.ic v(xdut.xcolumn5.xcell10.q)={vdd} v(xdut.xcolumn5.xcell10.qb)=0
.ic v(xdut.xcolumn6.xcell10.q)=0 v(xdut.xcolumn6.xcell10.qb)={vdd}
.ic v(xdut.xcolumn7.xcell10.q)={vdd} v(xdut.xcolumn7.xcell10.qb)=0
.ic v(xdut.xcolumn8.xcell10.q)=0 v(xdut.xcolumn8.xcell10.qb)={vdd}
.ic v(xdut.xcolumn9.xcell10.q)={vdd} v(xdut.xcolumn9.xcell10.qb)=0
.ic v(xdut.xcolumn10.xcell10.q)=0 v(xdut.xcolumn10.xcell10.qb)={vdd}
.ic v(xdut.xcolumn11.xcell10.q)={vdd} v(xdut.xcolumn11.xcell10.qb)=0
.ic v(xdut.xcolumn12.xcell10.q)=0 v(xdut.xcolumn12.xcell10.qb)={vdd}
.ic v(xdut.xcolumn13.xcell10.q)={vdd} v(xdut.xcolumn13.xcell10.qb)=0
.ic v(xdut.xcolumn14.xcell10.q)=0 v(xdut.xcolumn14.xcell10.qb)={vdd}
.ic v(xdut.xcolumn15.xcell10.q)={vdd} v(xdut.xcolumn15.xcell10.qb)=0
.ic v(xdut.xcolumn0.xcell11.q)={vdd} v(xdut.xcolumn0.xcell11.qb)=0
.ic v(xdut.xcolumn1.xcell11.q)=0 v(xdut.xcolumn1.xcell11.qb)={vdd}
.ic v(xdut.xcolumn2.xcell11.q)={vdd} v(xdut.xcolumn2.xcell11.qb)=0
.ic v(xdut.xcolumn3.xcell11.q)=0 v(xdut.xcolumn3.xcell11.qb)={vdd}
.ic v(xdut.xcolumn4.xcell11.q)={vdd} v(xdut.xcolumn4.xcell11.qb)=0
.ic v(xdut.xcolumn5.xcell11.q)=0 v(xdut.xcolumn5.xcell11.qb)={vdd}
.ic v(xdut.xcolumn6.xcell11.q)={vdd} v(xdut.xcolumn6.xcell11.qb)=0
.ic v(xdut.xcolumn7.xcell11.q)=0 v(xdut.xcolumn7.xcell11.qb)={vdd}
.ic v(xdut.xcolumn8.xcell11.q)={vdd} v(xdut.xcolumn8.xcell11.qb)=0
.ic v(xdut.xcolumn9.xcell11.q)=0 v(xdut.xcolumn9.xcell11.qb)={vdd}
.ic v(xdut.xcolumn10.xcell11.q)={vdd} v(xdut.xcolumn10.xcell11.qb)=0
.ic v(xdut.xcolumn11.xcell11.q)=0 v(xdut.xcolumn11.xcell11.qb)={vdd}
.ic v(xdut.xcolumn12.xcell11.q)={vdd} v(xdut.xcolumn12.xcell11.qb)=0
.ic v(xdut.xcolumn13.xcell11.q)=0 v(xdut.xcolumn13.xcell11.qb)={vdd}
.ic v(xdut.xcolumn14.xcell11.q)={vdd} v(xdut.xcolumn14.xcell11.qb)=0
.ic v(xdut.xcolumn15.xcell11.q)=0 v(xdut.xcolumn15.xcell11.qb)={vdd}
.ic v(xdut.xcolumn0.xcell12.q)=0 v(xdut.xcolumn0.xcell12.qb)={vdd}
.ic v(xdut.xcolumn1.xcell12.q)={vdd} v(xdut.xcolumn1.xcell12.qb)=0
.ic v(xdut.xcolumn2.xcell12.q)=0 v(xdut.xcolumn2.xcell12.qb)={vdd}
.ic v(xdut.xcolumn3.xcell12.q)={vdd} v(xdut.xcolumn3.xcell12.qb)=0
.ic v(xdut.xcolumn4.xcell12.q)=0 v(xdut.xcolumn4.xcell12.qb)={vdd}
.ic v(xdut.xcolumn5.xcell12.q)={vdd} v(xdut.xcolumn5.xcell12.qb)=0
.ic v(xdut.xcolumn6.xcell12.q)=0 v(xdut.xcolumn6.xcell12.qb)={vdd}
.ic v(xdut.xcolumn7.xcell12.q)={vdd} v(xdut.xcolumn7.xcell12.qb)=0
.ic v(xdut.xcolumn8.xcell12.q)=0 v(xdut.xcolumn8.xcell12.qb)={vdd}
.ic v(xdut.xcolumn9.xcell12.q)={vdd} v(xdut.xcolumn9.xcell12.qb)=0
.ic v(xdut.xcolumn10.xcell12.q)=0 v(xdut.xcolumn10.xcell12.qb)={vdd}
.ic v(xdut.xcolumn11.xcell12.q)={vdd} v(xdut.xcolumn11.xcell12.qb)=0
.ic v(xdut.xcolumn12.xcell12.q)=0 v(xdut.xcolumn12.xcell12.qb)={vdd}
.ic v(xdut.xcolumn13.xcell12.q)={vdd} v(xdut.xcolumn13.xcell12.qb)=0
.ic v(xdut.xcolumn14.xcell12.q)=0 v(xdut.xcolumn14.xcell12.qb)={vdd}
.ic v(xdut.xcolumn15.xcell12.q)={vdd} v(xdut.xcolumn15.xcell12.qb)=0
.ic v(xdut.xcolumn0.xcell13.q)={vdd} v(xdut.xcolumn0.xcell13.qb)=0
.ic v(xdut.xcolumn1.xcell13.q)=0 v(xdut.xcolumn1.xcell13.qb)={vdd}
.ic v(xdut.xcolumn2.xcell13.q)={vdd} v(xdut.xcolumn2.xcell13.qb)=0
.ic v(xdut.xcolumn3.xcell13.q)=0 v(xdut.xcolumn3.xcell13.qb)={vdd}
.ic v(xdut.xcolumn4.xcell13.q)={vdd} v(xdut.xcolumn4.xcell13.qb)=0
.ic v(xdut.xcolumn5.xcell13.q)=0 v(xdut.xcolumn5.xcell13.qb)={vdd}
.ic v(xdut.xcolumn6.xcell13.q)={vdd} v(xdut.xcolumn6.xcell13.qb)=0
.ic v(xdut.xcolumn7.xcell13.q)=0 v(xdut.xcolumn7.xcell13.qb)={vdd}
.ic v(xdut.xcolumn8.xcell13.q)={vdd} v(xdut.xcolumn8.xcell13.qb)=0
.ic v(xdut.xcolumn9.xcell13.q)=0 v(xdut.xcolumn9.xcell13.qb)={vdd}
.ic v(xdut.xcolumn10.xcell13.q)={vdd} v(xdut.xcolumn10.xcell13.qb)=0
.ic v(xdut.xcolumn11.xcell13.q)=0 v(xdut.xcolumn11.xcell13.qb)={vdd}
.ic v(xdut.xcolumn12.xcell13.q)={vdd} v(xdut.xcolumn12.xcell13.qb)=0
.ic v(xdut.xcolumn13.xcell13.q)=0 v(xdut.xcolumn13.xcell13.qb)={vdd}
.ic v(xdut.xcolumn14.xcell13.q)={vdd} v(xdut.xcolumn14.xcell13.qb)=0
.ic v(xdut.xcolumn15.xcell13.q)=0 v(xdut.xcolumn15.xcell13.qb)={vdd}
.ic v(xdut.xcolumn0.xcell14.q)=0 v(xdut.xcolumn0.xcell14.qb)={vdd}
.ic v(xdut.xcolumn1.xcell14.q)={vdd} v(xdut.xcolumn1.xcell14.qb)=0
.ic v(xdut.xcolumn2.xcell14.q)=0 v(xdut.xcolumn2.xcell14.qb)={vdd}
.ic v(xdut.xcolumn3.xcell14.q)={vdd} v(xdut.xcolumn3.xcell14.qb)=0
.ic v(xdut.xcolumn4.xcell14.q)=0 v(xdut.xcolumn4.xcell14.qb)={vdd}
.ic v(xdut.xcolumn5.xcell14.q)={vdd} v(xdut.xcolumn5.xcell14.qb)=0
.ic v(xdut.xcolumn6.xcell14.q)=0 v(xdut.xcolumn6.xcell14.qb)={vdd}
.ic v(xdut.xcolumn7.xcell14.q)={vdd} v(xdut.xcolumn7.xcell14.qb)=0
.ic v(xdut.xcolumn8.xcell14.q)=0 v(xdut.xcolumn8.xcell14.qb)={vdd}
.ic v(xdut.xcolumn9.xcell14.q)={vdd} v(xdut.xcolumn9.xcell14.qb)=0
.ic v(xdut.xcolumn10.xcell14.q)=0 v(xdut.xcolumn10.xcell14.qb)={vdd}
.ic v(xdut.xcolumn11.xcell14.q)={vdd} v(xdut.xcolumn11.xcell14.qb)=0
.ic v(xdut.xcolumn12.xcell14.q)=0 v(xdut.xcolumn12.xcell14.qb)={vdd}
.ic v(xdut.xcolumn13.xcell14.q)={vdd} v(xdut.xcolumn13.xcell14.qb)=0
.ic v(xdut.xcolumn14.xcell14.q)=0 v(xdut.xcolumn14.xcell14.qb)={vdd}
.ic v(xdut.xcolumn15.xcell14.q)={vdd} v(xdut.xcolumn15.xcell14.qb)=0
.ic v(xdut.xcolumn0.xcell15.q)={vdd} v(xdut.xcolumn0.xcell15.qb)=0
.ic v(xdut.xcolumn1.xcell15.q)=0 v(xdut.xcolumn1.xcell15.qb)={vdd}
.ic v(xdut.xcolumn2.xcell15.q)={vdd} v(xdut.xcolumn2.xcell15.qb)=0
.ic v(xdut.xcolumn3.xcell15.q)=0 v(xdut.xcolumn3.xcell15.qb)={vdd}
.ic v(xdut.xcolumn4.xcell15.q)={vdd} v(xdut.xcolumn4.xcell15.qb)=0
.ic v(xdut.xcolumn5.xcell15.q)=0 v(xdut.xcolumn5.xcell15.qb)={vdd}
.ic v(xdut.xcolumn6.xcell15.q)={vdd} v(xdut.xcolumn6.xcell15.qb)=0
.ic v(xdut.xcolumn7.xcell15.q)=0 v(xdut.xcolumn7.xcell15.qb)={vdd}
.ic v(xdut.xcolumn8.xcell15.q)={vdd} v(xdut.xcolumn8.xcell15.qb)=0
.ic v(xdut.xcolumn9.xcell15.q)=0 v(xdut.xcolumn9.xcell15.qb)={vdd}
.ic v(xdut.xcolumn10.xcell15.q)={vdd} v(xdut.xcolumn10.xcell15.qb)=0
.ic v(xdut.xcolumn11.xcell15.q)=0 v(xdut.xcolumn11.xcell15.qb)={vdd}
.ic v(xdut.xcolumn12.xcell15.q)={vdd} v(xdut.xcolumn12.xcell15.qb)=0
.ic v(xdut.xcolumn13.xcell15.q)=0 v(xdut.xcolumn13.xcell15.qb)={vdd}
.ic v(xdut.xcolumn14.xcell15.q)={vdd} v(xdut.xcolumn14.xcell15.qb)=0
.ic v(xdut.xcolumn15.xcell15.q)=0 v(xdut.xcolumn15.xcell15.qb)={vdd}

.save v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

.options klu

.control
set num_threads=1
if $temp < 0
  option chgtol=2e-14
else
  option chgtol=3e-14
end
tran 1n 700.5n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.endc
.end

* model block: wordline, sense and write pulse times of the extracted column
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@

* Cycles start at 1 and 11 ns: write 0 into row 15 (holding 1), then read it.
* Inputs change 0.3 ns after each rising edge. Q starts at 1, as after a read
* of a 1.
vclk clk_source 0 pulse(0 {vddp} 0.925n 150p 150p 4.85n 10n)
rclk clk_source clk 50
vce ce_source 0 {vddp}
rce ce_source ce 100
vwe we_source 0 pwl(0 {vddp} 1.3n {vddp} 1.45n 0)
rwe we_source we 100
vhigh_address high_address_source 0 {vddp}
ra0 high_address_source a0 100
ra1 high_address_source a1 100
ra2 high_address_source a2 100
ra3 high_address_source a3 100
vd d_source 0 0
rd d_source d 100

.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0
.ic v(q)={vddp}

.save v(clk) v(vdda) v(vddp) v(wwl15) v(rwl15) v(xcolumn.rbl) v(q) v(xcolumn.xcell15_q) v(xcolumn.xcell15_qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

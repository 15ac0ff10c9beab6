* model block: read access of the extracted column, row 15 right after row 14 holding the opposite bit
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@

* Cycles start at 1 and 11 ns: read row 14, then row 15. Inputs change
* 0.3 ns after each rising edge.
vclk clk_source 0 pulse(0 {vddp} 0.925n 150p 150p 4.85n 10n)
rclk clk_source clk 50
vce ce_source 0 {vddp}
rce ce_source ce 100
vwe we_source 0 0
rwe we_source we 100
va0 a0_source 0 pwl(0 0 1.3n 0 1.45n {vddp})
ra0 a0_source a0 100
vhigh_address high_address_source 0 {vddp}
ra1 high_address_source a1 100
ra2 high_address_source a2 100
ra3 high_address_source a3 100
vd d_source 0 0
rd d_source d 100

.ic v(xcolumn.xcell14_q)=@Q14@ v(xcolumn.xcell14_qb)=@QB14@
.ic v(xcolumn.xcell15_q)=@Q15@ v(xcolumn.xcell15_qb)=@QB15@

.save v(clk) v(vddp) v(q) v(xcolumn.rbl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

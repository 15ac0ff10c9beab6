* model block: RBL level at which the extracted column's sense output switches
.include @HEADER@
.include @NETLIST@

* SAE is high and the precharge device off. The sweep source on RBL takes
* the keeper's current. The cells hold 0 through their own write ports
* (WWL high, D low and its latch open).
vvdda vdda 0 {vdd}
vvddp vddp 0 {vddp}
vpch_b pch_b 0 {vddp}
vsae sae 0 {vddp}
vdgate_n dgate_n 0 0
vd d 0 0
vwwl wwl 0 {vdd}

* cell rails held at VDDA, with no row supply in front
xcolumn
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ pch_b sae dgate_n d q vddp vddp 0 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

vrbl xcolumn.rbl 0 {vddp}

.nodeset v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd}
.nodeset v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vdd}
.nodeset v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd}
.nodeset v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vdd}
.nodeset v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd}
.nodeset v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
.nodeset v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd}
.nodeset v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vdd}
.nodeset v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd}
.nodeset v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vdd}
.nodeset v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd}
.nodeset v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vdd}
.nodeset v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd}
.nodeset v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vdd}
.nodeset v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.nodeset v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vdd}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

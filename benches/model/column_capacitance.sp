* model block: small-signal capacitance of the extracted column's RBL, or of one cell's QB
.include @HEADER@
.include @NETLIST@

* The column is precharged with every RWL low and the precharge device off.
* The cells hold 0 through their own write ports (WWL high, D low and its latch
* open), and .nodeset steers the operating point there. Either alone left some
* cells at 1 or metastable. WWL15 stays low when QB of cell 15 is probed, and
* the probe holds that cell. The probe is the only source on the node, and its
* AC current gives the node's admittance.
vvdda vdda 0 {vdd}
vvddp vddp 0 {vddp}
vpch_b pch_b 0 {vddp}
vsae sae 0 0
vdgate_n dgate_n 0 0
vd d 0 0
vwwl wwl 0 {vdd}

* cell rails held at VDDA, with no row supply in front
xcolumn
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl @WWL15@
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ pch_b sae dgate_n d q vddp vddp 0 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

* probe on xcolumn.rbl or xcolumn.xcell15_qb
vprobe @NODE@ 0 dc @LEVEL@ ac 1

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
@NODESETS@

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

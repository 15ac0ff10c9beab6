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

* probe on xcolumn.rbl or xcolumn.xcell15.qb
vprobe @NODE@ 0 dc @LEVEL@ ac 1

.nodeset v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.nodeset v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.nodeset v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.nodeset v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.nodeset v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.nodeset v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.nodeset v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.nodeset v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.nodeset v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.nodeset v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.nodeset v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.nodeset v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.nodeset v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.nodeset v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.nodeset v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.nodeset v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
@NODESETS@

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

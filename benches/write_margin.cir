* write_margin: one write cycle into row 15 of the column, through the macro's own control
* The deck that includes this sets vddw, vssw, wwl_high and data (1 writes a 1).
* sram256/write_margin.py then alters the DC levels of vvddw, vvssw and
* vvdda_row from trial to trial.

* The default sparse solver loses the operating point of some mismatch samples
* at sf and -40 C (timestep too small at VDDP), where KLU finds it.
.options klu

* The 50 ps largest step of the transient holds the thresholds, so reltol can
* be ten times looser than the project's without moving them.
.options reltol=1e-3

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* trial levels, already in the operating point
vvddw vddw_source 0 {vddw}
rvddw vddw_source vddw 1
vvssw vssw_source 0 {vssw}
rvssw vssw_source vssw 1

* Row driver 15 has a VDDA pin of its own, which sets the WWL level.
vvdda_row vdda_row_source 0 {wwl_high}
rvdda_row vdda_row_source vdda_row 1

* clock, low in the operating point, rising at 0.5 ns and falling 5 ns later
vclk clk_source 0 pulse(0 {vddp} 0.5n 150p 150p 4.85n 10n)
rclk clk_source clk 50

* write to row 15 (A = 1111)
vcontrol_inputs inputs_source 0 {vddp}
rce inputs_source ce 100
rwe inputs_source we 100
ra0 inputs_source a0 100
ra1 inputs_source a1 100
ra2 inputs_source a2 100
ra3 inputs_source a3 100
vdata data_source 0 {vddp*data}
rdata data_source d 100
vsleep sleep_source 0 0
rsleep sleep_source sleep 100

* control, decode and row driver 15
xcontrol clk ce we a0 a1 a2 a3 al0 al1 al2 al3 rph_b wph_b pch_b sae dgate_n vddp 0 sram_control
xpredecode_low al0 al1 pa0 pa1 pa2 pa3 vddp 0 predecoder
xpredecode_high al2 al3 pb0 pb1 pb2 pb3 vddp 0 predecoder
xrow15 pa3 pb3 rph_b wph_b sleep rwl15 wwl15 vddp vdda_row 0 row_driver

* the wordline wire across the other 15 columns (1.17 fF on WWL and 0.91 fF
* on RWL in each extracted column) and its stub from the row driver
xwwl_wire wwl15 0 cparasitic c=18f
xrwl_wire rwl15 0 cparasitic c=14f

* column, with the wordlines of rows 0 to 14 tied low
xcolumn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ pch_b sae dgate_n d q vdda vddp vddw vssw 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

* the other 15 cells on WWL15, holding and written 0
vother other_source 0 0
rother other_source wbl_other 100
xload1 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload2 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload3 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload4 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload5 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload6 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload7 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload8 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload9 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload10 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload11 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload12 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload13 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload14 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell
xload15 wwl15 wbl_other 0 vddp vdda 0 sram7t_cell

* rows 0 to 14 of the column hold 0
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd}
.ic v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vdd}
.ic v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd}
.ic v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vdd}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd}
.ic v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd}
.ic v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vdd}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd}
.ic v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vdd}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd}
.ic v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vdd}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd}
.ic v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vdd}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.ic v(xload1.q)=0 v(xload1.qb)={vdd}
.ic v(xload2.q)=0 v(xload2.qb)={vdd}
.ic v(xload3.q)=0 v(xload3.qb)={vdd}
.ic v(xload4.q)=0 v(xload4.qb)={vdd}
.ic v(xload5.q)=0 v(xload5.qb)={vdd}
.ic v(xload6.q)=0 v(xload6.qb)={vdd}
.ic v(xload7.q)=0 v(xload7.qb)={vdd}
.ic v(xload8.q)=0 v(xload8.qb)={vdd}
.ic v(xload9.q)=0 v(xload9.qb)={vdd}
.ic v(xload10.q)=0 v(xload10.qb)={vdd}
.ic v(xload11.q)=0 v(xload11.qb)={vdd}
.ic v(xload12.q)=0 v(xload12.qb)={vdd}
.ic v(xload13.q)=0 v(xload13.qb)={vdd}
.ic v(xload14.q)=0 v(xload14.qb)={vdd}
.ic v(xload15.q)=0 v(xload15.qb)={vdd}

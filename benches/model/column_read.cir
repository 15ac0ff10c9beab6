* model block circuit: one extracted column behind the macro's control, decode and rows 14 and 15
* Included by column_timing.sp and column_access.sp, which add the inputs and
* the stored values.

.options klu

* The 25 ps largest step holds the times, so reltol can be ten times looser
* than the project's. The times move by about 1 ps at tt and the run takes
* half the CPU.
.options reltol=1e-3

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1
vsleep sleep_source 0 0
rsleep sleep_source sleep 100

* control, decode and the drivers of rows 14 and 15
xcontrol clk ce we a0 a1 a2 a3 al0 al1 al2 al3 rph_b wph_b pch_b sae dgate_n vddp 0 sram_control
xpredecode_low al0 al1 pa0 pa1 pa2 pa3 vddp 0 predecoder
xpredecode_high al2 al3 pb0 pb1 pb2 pb3 vddp 0 predecoder
xrow14 pa2 pb3 rph_b wph_b sleep rwl14 wwl14 vddp vdda 0 row_driver
xrow15 pa3 pb3 rph_b wph_b sleep rwl15 wwl15 vddp vdda 0 row_driver

* control and predecode wires of the macro
xcrph_b rph_b 0 cparasitic c=18f
xcwph_b wph_b 0 cparasitic c=18f
xcpch_b pch_b 0 cparasitic c=2f
xcsae sae 0 cparasitic c=2f
xcdgate_n dgate_n 0 cparasitic c=2f
xcpa0 pa0 0 cparasitic c=18f
xcpa1 pa1 0 cparasitic c=18f
xcpa2 pa2 0 cparasitic c=18f
xcpa3 pa3 0 cparasitic c=18f
xcpb0 pb0 0 cparasitic c=18f
xcpb1 pb1 0 cparasitic c=18f
xcpb2 pb2 0 cparasitic c=18f
xcpb3 pb3 0 cparasitic c=18f

* wordline wires across the other 15 columns, as estimated from the drawn pitch
xwwl14_wire wwl14 0 cparasitic c=18f
xrwl14_wire rwl14 0 cparasitic c=14f
xwwl15_wire wwl15 0 cparasitic c=18f
xrwl15_wire rwl15 0 cparasitic c=14f

* column, with the wordlines of rows 0 to 13 tied low
xcolumn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl14 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ pch_b sae dgate_n d q vdda vddp vddp 0 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

* the other 15 cells on row 15, with their bitlines held through 100 ohm. Row
* 14 is read only to set Q, so its cells are left out.
vother other_source 0 0
rother other_source wbl_other 100
vother_rbl other_rbl_source 0 {vddp}
rother_rbl other_rbl_source rbl_other 100
xload15_1 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_2 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_3 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_4 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_5 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_6 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_7 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_8 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_9 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_10 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_11 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_12 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_13 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_14 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell
xload15_15 wwl15 wbl_other rwl15 rbl_other vdda 0 sram7t_cell

* The load cells start as a checkerboard, and a write to row 15 writes them 0.
.ic v(xload15_1.q)=0 v(xload15_1.qb)={vdd}
.ic v(xload15_2.q)={vdd} v(xload15_2.qb)=0
.ic v(xload15_3.q)=0 v(xload15_3.qb)={vdd}
.ic v(xload15_4.q)={vdd} v(xload15_4.qb)=0
.ic v(xload15_5.q)=0 v(xload15_5.qb)={vdd}
.ic v(xload15_6.q)={vdd} v(xload15_6.qb)=0
.ic v(xload15_7.q)=0 v(xload15_7.qb)={vdd}
.ic v(xload15_8.q)={vdd} v(xload15_8.qb)=0
.ic v(xload15_9.q)=0 v(xload15_9.qb)={vdd}
.ic v(xload15_10.q)={vdd} v(xload15_10.qb)=0
.ic v(xload15_11.q)=0 v(xload15_11.qb)={vdd}
.ic v(xload15_12.q)={vdd} v(xload15_12.qb)=0
.ic v(xload15_13.q)=0 v(xload15_13.qb)={vdd}
.ic v(xload15_14.q)={vdd} v(xload15_14.qb)=0
.ic v(xload15_15.q)=0 v(xload15_15.qb)={vdd}

* rows 0 to 13 of the column hold 0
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

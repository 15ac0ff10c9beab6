* model block circuit: one extracted column behind the macro's control, decode and row drivers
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

* control, decode and the 16 row drivers, as in the macro
xcontrol clk ce we a0 a1 a2 a3 al0 al1 al2 al3 rph_b wph_b pch_b sae dgate_n vddp 0 sram_control
xpredecode_low al0 al1 pa0 pa1 pa2 pa3 vddp 0 predecoder
xpredecode_high al2 al3 pb0 pb1 pb2 pb3 vddp 0 predecoder
xrow0 pa0 pb0 rph_b wph_b sleep rwl0 wwl0 vddp vdda 0 row_driver
xrow1 pa1 pb0 rph_b wph_b sleep rwl1 wwl1 vddp vdda 0 row_driver
xrow2 pa2 pb0 rph_b wph_b sleep rwl2 wwl2 vddp vdda 0 row_driver
xrow3 pa3 pb0 rph_b wph_b sleep rwl3 wwl3 vddp vdda 0 row_driver
xrow4 pa0 pb1 rph_b wph_b sleep rwl4 wwl4 vddp vdda 0 row_driver
xrow5 pa1 pb1 rph_b wph_b sleep rwl5 wwl5 vddp vdda 0 row_driver
xrow6 pa2 pb1 rph_b wph_b sleep rwl6 wwl6 vddp vdda 0 row_driver
xrow7 pa3 pb1 rph_b wph_b sleep rwl7 wwl7 vddp vdda 0 row_driver
xrow8 pa0 pb2 rph_b wph_b sleep rwl8 wwl8 vddp vdda 0 row_driver
xrow9 pa1 pb2 rph_b wph_b sleep rwl9 wwl9 vddp vdda 0 row_driver
xrow10 pa2 pb2 rph_b wph_b sleep rwl10 wwl10 vddp vdda 0 row_driver
xrow11 pa3 pb2 rph_b wph_b sleep rwl11 wwl11 vddp vdda 0 row_driver
xrow12 pa0 pb3 rph_b wph_b sleep rwl12 wwl12 vddp vdda 0 row_driver
xrow13 pa1 pb3 rph_b wph_b sleep rwl13 wwl13 vddp vdda 0 row_driver
xrow14 pa2 pb3 rph_b wph_b sleep rwl14 wwl14 vddp vdda 0 row_driver
xrow15 pa3 pb3 rph_b wph_b sleep rwl15 wwl15 vddp vdda 0 row_driver

* control and predecode wires of the macro, along the 16 row drivers at the
* drawn cell's 3.36 um row pitch
xcrph_b rph_b 0 cparasitic c=10f
xcwph_b wph_b 0 cparasitic c=10f
xcpa0 pa0 0 cparasitic c=10f
xcpa1 pa1 0 cparasitic c=10f
xcpa2 pa2 0 cparasitic c=10f
xcpa3 pa3 0 cparasitic c=10f
xcpb0 pb0 0 cparasitic c=10f
xcpb1 pb1 0 cparasitic c=10f
xcpb2 pb2 0 cparasitic c=10f
xcpb3 pb3 0 cparasitic c=10f

* the column controls across the other 15 columns: their extracted wire (0.95,
* 1.92 and 1.14 fF each) and gates (1.4 fF of precharge, 3.2 fF of sense or
* data latch), and a 2 fF stub
xcpch_b pch_b 0 cparasitic c=37f
xcsae sae 0 cparasitic c=79f
xcdgate_n dgate_n 0 cparasitic c=67f

* Rows 0 to 14 carry the wire across the other 15 columns (23 fF on RWL and
* 17 fF on WWL, 1.50 and 1.15 fF a column in the extracted column) and 15
* cells' gates (12 and 75 fF). Row 15 carries its wire and the other 15 cells
* of the row.
xrwl0_load rwl0 0 cparasitic c=35f
xwwl0_load wwl0 0 cparasitic c=92f
xrwl1_load rwl1 0 cparasitic c=35f
xwwl1_load wwl1 0 cparasitic c=92f
xrwl2_load rwl2 0 cparasitic c=35f
xwwl2_load wwl2 0 cparasitic c=92f
xrwl3_load rwl3 0 cparasitic c=35f
xwwl3_load wwl3 0 cparasitic c=92f
xrwl4_load rwl4 0 cparasitic c=35f
xwwl4_load wwl4 0 cparasitic c=92f
xrwl5_load rwl5 0 cparasitic c=35f
xwwl5_load wwl5 0 cparasitic c=92f
xrwl6_load rwl6 0 cparasitic c=35f
xwwl6_load wwl6 0 cparasitic c=92f
xrwl7_load rwl7 0 cparasitic c=35f
xwwl7_load wwl7 0 cparasitic c=92f
xrwl8_load rwl8 0 cparasitic c=35f
xwwl8_load wwl8 0 cparasitic c=92f
xrwl9_load rwl9 0 cparasitic c=35f
xwwl9_load wwl9 0 cparasitic c=92f
xrwl10_load rwl10 0 cparasitic c=35f
xwwl10_load wwl10 0 cparasitic c=92f
xrwl11_load rwl11 0 cparasitic c=35f
xwwl11_load wwl11 0 cparasitic c=92f
xrwl12_load rwl12 0 cparasitic c=35f
xwwl12_load wwl12 0 cparasitic c=92f
xrwl13_load rwl13 0 cparasitic c=35f
xwwl13_load wwl13 0 cparasitic c=92f
xrwl14_load rwl14 0 cparasitic c=35f
xwwl14_load wwl14 0 cparasitic c=92f
xwwl15_wire wwl15 0 cparasitic c=17f
xrwl15_wire rwl15 0 cparasitic c=23f

* column
* cell rails held at VDDA, with no row supply in front
xcolumn
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ pch_b sae dgate_n d q vddp vddp 0 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

* the other 15 cells on row 15, with their bitlines held through 100 ohm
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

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

* the row's wires across the other 15 extracted columns (1.15 fF of WWL and
* 1.50 fF of RWL and of VDDC in each) and their stubs from the row driver
xwwl_wire wwl15 0 cparasitic c=18f
xrwl_wire rwl15 0 cparasitic c=23f

* row 15's own supply, on the array's VDDA
xsupply15 wwl15 sleep vddc15 vdda 0 row_supply
xvddc_wire vddc15 0 cparasitic c=23f

* column, with the wordlines of rows 0 to 14 tied low and their rails on VDDA
xcolumn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vddc15
+ pch_b sae dgate_n d q vddp vddw vssw 0 sram_column
xq_load q_b q vddp 0 sg13g2_inv_1

* The other 15 cells of row 15, on WWL15 and VDDC15, and the storage nodes of
* rows 0 to 14 come from sram256/write_margin.py, which sets each one's old and
* new value for the word under test.

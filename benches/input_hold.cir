* input_hold: one write cycle of row 15, with D changing after the CLK edge
* sram256/input_hold.py alters the delays of vdata_rise and vdata_fall from
* trial to trial. Both start beyond the run, which is the reference cycle.

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* clock, low in the operating point, 50 % at 1.5 ns rising and 6.5 ns falling
vclk clk_source 0 pulse(0 {vddp} 1.425n 150p 150p 4.85n 10n)
rclk clk_source clk 100

* Writes to row 15 back to back. CE and WE stay high after the edge because
* WRITE_NEXT low would pull DGATE_N up early, so this is the latest close.
vcontrol_inputs inputs_source 0 {vddp}
rce inputs_source ce 100
rwe inputs_source we 100
ra0 inputs_source a0 100
ra1 inputs_source a1 100
ra2 inputs_source a2 100
ra3 inputs_source a3 100
vsleep sleep_source 0 0
rsleep sleep_source sleep 100

* data: one column holds a 0 while D rises, the other a 1 while D falls
vdata_rise data_rise_source 0 pulse(0 {vddp} 100n 150p 150p 10n 20n)
rdata_rise data_rise_source d_rise 100
vdata_fall data_fall_source 0 pulse({vddp} 0 100n 150p 150p 10n 20n)
rdata_fall data_fall_source d_fall 100

* control, decode and row driver 15
xcontrol clk ce we a0 a1 a2 a3 al0 al1 al2 al3 rph_b wph_b pch_b sae dgate_n vddp 0 sram_control
xpredecode_low al0 al1 pa0 pa1 pa2 pa3 vddp 0 predecoder
xpredecode_high al2 al3 pb0 pb1 pb2 pb3 vddp 0 predecoder
xrow15 pa3 pb3 rph_b wph_b sleep rwl15 wwl15 vddp vdda 0 row_driver

* wire loads of the control bench
xcpa3 pa3 0 cparasitic c=10f
xcpb3 pb3 0 cparasitic c=10f
xcrph rph_b 0 cparasitic c=10f
xcwph wph_b 0 cparasitic c=10f
xcpch pch_b 0 cparasitic c=40f
xcsae sae 0 cparasitic c=84f
xcwwl wwl15 0 cparasitic c=18f
xcrwl rwl15 0 cparasitic c=24f

* DGATE_N: the wire of 16 columns and a 2 fF stub (20.2 fF) and the gates of
* the 14 data latches that are not simulated (3.2 fF each)
xcdgate dgate_n 0 cparasitic c=65f

* the two data latches and WBL drivers under test
xdriver_rise d_rise dgate_n wbl_rise vddp vddp 0 0 wbl_driver
xdriver_fall d_fall dgate_n wbl_fall vddp vddp 0 0 wbl_driver

* WBL loads: the extracted column's 15 fF of wire, 15 cells with their
* ports closed, and the row 15 cell with its port open, which starts from the
* other bit so that the write fights it
xcwbl_rise wbl_rise 0 cparasitic c=15f
xcwbl_fall wbl_fall 0 cparasitic c=15f
xcell_rise0 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise1 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise2 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise3 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise4 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise5 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise6 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise7 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise8 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise9 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise10 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise11 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise12 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise13 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise14 0 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_rise15 wwl15 wbl_rise 0 vddp vdda 0 sram7t_cell
xcell_fall0 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall1 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall2 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall3 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall4 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall5 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall6 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall7 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall8 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall9 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall10 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall11 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall12 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall13 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall14 0 wbl_fall 0 vddp vdda 0 sram7t_cell
xcell_fall15 wwl15 wbl_fall 0 vddp vdda 0 sram7t_cell
.ic v(xcell_rise0.q)=0 v(xcell_rise0.qb)={vdd}
.ic v(xcell_rise1.q)=0 v(xcell_rise1.qb)={vdd}
.ic v(xcell_rise2.q)=0 v(xcell_rise2.qb)={vdd}
.ic v(xcell_rise3.q)=0 v(xcell_rise3.qb)={vdd}
.ic v(xcell_rise4.q)=0 v(xcell_rise4.qb)={vdd}
.ic v(xcell_rise5.q)=0 v(xcell_rise5.qb)={vdd}
.ic v(xcell_rise6.q)=0 v(xcell_rise6.qb)={vdd}
.ic v(xcell_rise7.q)=0 v(xcell_rise7.qb)={vdd}
.ic v(xcell_rise8.q)=0 v(xcell_rise8.qb)={vdd}
.ic v(xcell_rise9.q)=0 v(xcell_rise9.qb)={vdd}
.ic v(xcell_rise10.q)=0 v(xcell_rise10.qb)={vdd}
.ic v(xcell_rise11.q)=0 v(xcell_rise11.qb)={vdd}
.ic v(xcell_rise12.q)=0 v(xcell_rise12.qb)={vdd}
.ic v(xcell_rise13.q)=0 v(xcell_rise13.qb)={vdd}
.ic v(xcell_rise14.q)=0 v(xcell_rise14.qb)={vdd}
.ic v(xcell_fall0.q)=0 v(xcell_fall0.qb)={vdd}
.ic v(xcell_fall1.q)=0 v(xcell_fall1.qb)={vdd}
.ic v(xcell_fall2.q)=0 v(xcell_fall2.qb)={vdd}
.ic v(xcell_fall3.q)=0 v(xcell_fall3.qb)={vdd}
.ic v(xcell_fall4.q)=0 v(xcell_fall4.qb)={vdd}
.ic v(xcell_fall5.q)=0 v(xcell_fall5.qb)={vdd}
.ic v(xcell_fall6.q)=0 v(xcell_fall6.qb)={vdd}
.ic v(xcell_fall7.q)=0 v(xcell_fall7.qb)={vdd}
.ic v(xcell_fall8.q)=0 v(xcell_fall8.qb)={vdd}
.ic v(xcell_fall9.q)=0 v(xcell_fall9.qb)={vdd}
.ic v(xcell_fall10.q)=0 v(xcell_fall10.qb)={vdd}
.ic v(xcell_fall11.q)=0 v(xcell_fall11.qb)={vdd}
.ic v(xcell_fall12.q)=0 v(xcell_fall12.qb)={vdd}
.ic v(xcell_fall13.q)=0 v(xcell_fall13.qb)={vdd}
.ic v(xcell_fall14.q)=0 v(xcell_fall14.qb)={vdd}
.ic v(xcell_rise15.q)={vdd} v(xcell_rise15.qb)=0
.ic v(xcell_fall15.q)=0 v(xcell_fall15.qb)={vdd}

* model block: the cell's inverters and write port at DC, one sweep for all
.include @HEADER@
.include @NETLIST@

* The cell's inner devices can't be reached through its pins, so
* sram256.blocks builds test subcircuits from the device lines of sram7t_cell
* in the netlist: cell_qb_inverter (MPB and MNB, their drains on pins of their
* own), cell_q_inverter (MPL and MNL), and cell_write_path (MNW, MPL and MNL
* behind the column's own WBL driver, whose supply, VDDW for a 1 and VSSW for
* a 0, sets the WBL level as the write margins define it). The gates of MPB,
* MNB and MNG load Q and QB only in transients, so they are left out at DC.
@CELL_SUBCIRCUITS@

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vsweep sweep 0 0

* QB inverter currents with QB held at half supply, Q swept
vpull_up qb_up half 0
vpull_down qb_down half 0
xqb_currents sweep qb_up qb_down vdd 0 cell_qb_inverter

* transfer curves, each inverter alone
xq_vtc sweep q_out vdd 0 cell_q_inverter
xqb_vtc sweep qb_out qb_out vdd 0 cell_qb_inverter

* Q against VDDW with WWL high and QB high (MNL against MNW)
xwrite_high vdd vdd sweep 0 q_high vdd vdd 0 cell_write_path
* Q against WWL with VDDW high and QB high
xwrite_wwl sweep vdd vdd 0 q_wwl vdd vdd 0 cell_write_path
* Q against VSSW with WWL high and QB low (MPL on)
xwrite_low vdd 0 vdd sweep q_low 0 vdd 0 cell_write_path

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

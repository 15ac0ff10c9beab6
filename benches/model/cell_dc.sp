* model block: the cell's inverters and write port at DC, one sweep for all
.include @HEADER@
.include @NETLIST@

* The test subcircuits copy the device lines of the sram7t_cell schematic
* (models, sizes and instance parameters), because its inner devices cannot be
* reached through the cell's pins. Keep them in step with the schematic.

* QB inverter, with the drains of MPB and MNB on pins of their own
.subckt cell_qb_inverter q qb_up qb_down vdd vss
XMPB qb_up q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNB qb_down q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends cell_qb_inverter

* Q inverter
.subckt cell_q_inverter qb q vdd vss
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMNL q qb vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
.ends cell_q_inverter

* Write port and Q inverter behind the column's own WBL driver, whose supply
* (VDDW for a 1, VSSW for a 0) sets the WBL level as the write margins define
* it. The driver's output stage drops part of that level under the cell's
* current. The gates of MPB, MNB and MNG load Q and QB only in transients, so
* they are left out at DC.
.subckt cell_write_path wwl d vddw vssw q qb vdd vss
xdriver d vss wbl vdd vddw vssw vss wbl_driver
XMNW wbl wwl q vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMNL q qb vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
.ends cell_write_path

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

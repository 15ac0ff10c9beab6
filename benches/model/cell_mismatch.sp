* model block: switching thresholds of the cell's inverters, 32 copies with the kit's mismatch
* The header is a copy of the corner header with the kit's MOS mismatch
* sections (mos_ss_mismatch for mos_ss), which only the mismatch blocks use.
.include @HEADER@
.include @NETLIST@

* the cell's inverters, built from its device lines in the netlist
@CELL_SUBCIRCUITS@

* QB inverters run at the corner's supply with QB held at half of it, and
* the transfer curves at 1.08 V. Every copy draws its own mismatch.
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vlow_supply vdd_low 0 1.08
vsweep sweep 0 0
vsweep_low sweep_low 0 0
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

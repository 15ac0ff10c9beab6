* model block: switching thresholds of the cell's inverters, 32 copies with the kit's mismatch
* The header is a copy of the corner header with the kit's MOS mismatch
* sections (mos_ss_mismatch for mos_ss), which only the mismatch blocks use.
.include @HEADER@
.include @NETLIST@

* device lines copied from the sram7t_cell schematic
.subckt cell_qb_inverter q qb_up qb_down vdd vss
XMPB qb_up q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNB qb_down q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends cell_qb_inverter

.subckt cell_q_inverter qb q vdd vss
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMNL q qb vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
.ends cell_q_inverter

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

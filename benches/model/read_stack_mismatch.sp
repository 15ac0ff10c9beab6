* model block: read stack current of 32 cells holding 0, with the kit's mismatch
* The header is a copy of the corner header with the kit's MOS mismatch
* sections (mos_ss_mismatch for mos_ss), which only the mismatch blocks use.
.include @HEADER@
.include @NETLIST@

* Every copy draws its own mismatch, and each has a meter of its own on RBL.
vsupply vdd 0 {vdd}
vwwl wwl 0 {vdd}
vwbl wbl 0 0
vrwl rwl 0 {vdd}
vrbl rbl 0 0
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

* model block: read stack current of one cell holding 0, against RBL
.include @HEADER@
.include @NETLIST@

* The cell holds 0 through its own write port (WWL high, WBL low).
vsupply vdd 0 {vdd}
vwwl wwl 0 {vdd}
vwbl wbl 0 0
vrwl rwl 0 {vdd}
vrbl rbl 0 0
xcell wwl wbl rwl rbl vdd 0 sram7t_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end

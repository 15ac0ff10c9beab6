* hold_snm: butterfly of the 7T cell in hold
* Each inverter's transfer curve is swept with the other one's output node
* forced through a 1 mOhm switch resistor, and the loop is opened by making
* that resistor 1 TOhm for the other sweep. The same mismatch draw serves both.

xcell wwl wbl rwl rbl vdd 0 sram7t_cell
vvdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 0
vrbl rbl 0 {vdd}
.csparam vsupply={vdd}

* forcing sources on the storage nodes
vq fq 0 0
vqb fqb 0 0
rq fq xcell.q 1e12
rqb fqb xcell.qb 1e12

.control
set num_threads=1
option gmin=1e-15

* QB inverter: force Q, read QB
alter rq resistance=1e-3
alter rqb resistance=1e12
dc vq 0 $&vsupply 2m
wrdata qb_inverter.txt v(xcell.qb)

* Q inverter: force QB, read Q
alter rq resistance=1e12
alter rqb resistance=1e-3
dc vqb 0 $&vsupply 2m
wrdata q_inverter.txt v(xcell.q)

.endc
.end

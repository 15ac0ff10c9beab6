* hold_snm_ret: butterfly of the 7T cell in hold at its row's retention level

* The row of the row_supply_retention bench gives VDDC_ret for this corner and
* sample. The cell under test then runs on its own source at that level, with
* WWL, RWL, WBL and RBL low as in standby, and its two transfer curves are
* swept as in the hold_snm bench, with the same mismatch draw.
.csparam vsupply={vdd}

.include retention_row.inc

* cell under test
xtest 0 0 0 0 vtest 0 sram7t_cell
vtest vtest 0 {vdd}
vq fq 0 0
vqb fqb 0 0
rq fq xtest.q 1e12
rqb fqb xtest.qb 1e12

.control
set num_threads=1

save i(vmeter) v(vddc)
dc vs 0 1 20m
let current = i(vmeter)
let rail = v(vddc)
let cross = -1
let vddc_ret_v = -1
meas dc cross when current=0 cross=last
if cross > 0
  meas dc vddc_ret_v find rail at=$&cross
end

if vddc_ret_v < 0.1 or vddc_ret_v > vsupply
  echo "error: no VDDC_ret from the DC sweep"
else
  echo "vddc_ret_v = $&vddc_ret_v"
  set level = $&vddc_ret_v
  alter vtest dc=$level
  option gmin=1e-15
  save v(xtest.q) v(xtest.qb)

  * QB inverter: force Q, read QB
  alter rq resistance=1e-3
  alter rqb resistance=1e12
  dc vq 0 $level 4m
  wrdata qb_inverter.txt v(xtest.qb)

  * Q inverter: force QB, read Q
  alter rq resistance=1e12
  alter rqb resistance=1e-3
  dc vqb 0 $level 4m
  wrdata q_inverter.txt v(xtest.q)
end
.endc
.end

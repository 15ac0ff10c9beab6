* hold_snm_ret: butterfly of the 7T cell in hold at its row's retention level

* A row in standby (SLEEP high, VDDP off, WBL and RBL low) with every cell
* holding a 1, the word that gave the lowest VDDC_ret, gives VDDC_ret for this
* corner and sample, by the DC sweep of the row_supply bench. The cell under
* test then runs on its own source at that level, with WWL, RWL, WBL and RBL
* low as in standby, and its two transfer curves are swept as in the hold_snm
* bench, with the same mismatch draw.
.csparam vsupply={vdd}

* row in standby
vvdda vdda 0 {vdd}
vsleep sleep 0 {vdd}
xdriver 0 0 0 0 sleep rwl wwl 0 vdda 0 row_driver
xsupply wwl sleep vddc vdda 0 row_supply
xwire_vddc vddc 0 cparasitic c=24.5f
xcell0 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell1 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell2 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell3 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell4 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell5 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell6 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell7 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell8 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell9 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell10 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell11 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell12 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell13 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell14 wwl 0 rwl 0 vddc 0 sram7t_cell
xcell15 wwl 0 rwl 0 vddc 0 sram7t_cell

* holds that fade out by s = 0.1, and the forced rail
vs s 0 0
vmeter vddc force 0
bforce force 0 v={vdd} - max(0, v(s) - 0.1)/0.9*({vdd} - 0.05)
bq0 xcell0.q 0 i=1e-3*(v(xcell0.q) - v(force))*max(0, 1 - 10*v(s))
bqb0 xcell0.qb 0 i=1e-3*v(xcell0.qb)*max(0, 1 - 10*v(s))
bq1 xcell1.q 0 i=1e-3*(v(xcell1.q) - v(force))*max(0, 1 - 10*v(s))
bqb1 xcell1.qb 0 i=1e-3*v(xcell1.qb)*max(0, 1 - 10*v(s))
bq2 xcell2.q 0 i=1e-3*(v(xcell2.q) - v(force))*max(0, 1 - 10*v(s))
bqb2 xcell2.qb 0 i=1e-3*v(xcell2.qb)*max(0, 1 - 10*v(s))
bq3 xcell3.q 0 i=1e-3*(v(xcell3.q) - v(force))*max(0, 1 - 10*v(s))
bqb3 xcell3.qb 0 i=1e-3*v(xcell3.qb)*max(0, 1 - 10*v(s))
bq4 xcell4.q 0 i=1e-3*(v(xcell4.q) - v(force))*max(0, 1 - 10*v(s))
bqb4 xcell4.qb 0 i=1e-3*v(xcell4.qb)*max(0, 1 - 10*v(s))
bq5 xcell5.q 0 i=1e-3*(v(xcell5.q) - v(force))*max(0, 1 - 10*v(s))
bqb5 xcell5.qb 0 i=1e-3*v(xcell5.qb)*max(0, 1 - 10*v(s))
bq6 xcell6.q 0 i=1e-3*(v(xcell6.q) - v(force))*max(0, 1 - 10*v(s))
bqb6 xcell6.qb 0 i=1e-3*v(xcell6.qb)*max(0, 1 - 10*v(s))
bq7 xcell7.q 0 i=1e-3*(v(xcell7.q) - v(force))*max(0, 1 - 10*v(s))
bqb7 xcell7.qb 0 i=1e-3*v(xcell7.qb)*max(0, 1 - 10*v(s))
bq8 xcell8.q 0 i=1e-3*(v(xcell8.q) - v(force))*max(0, 1 - 10*v(s))
bqb8 xcell8.qb 0 i=1e-3*v(xcell8.qb)*max(0, 1 - 10*v(s))
bq9 xcell9.q 0 i=1e-3*(v(xcell9.q) - v(force))*max(0, 1 - 10*v(s))
bqb9 xcell9.qb 0 i=1e-3*v(xcell9.qb)*max(0, 1 - 10*v(s))
bq10 xcell10.q 0 i=1e-3*(v(xcell10.q) - v(force))*max(0, 1 - 10*v(s))
bqb10 xcell10.qb 0 i=1e-3*v(xcell10.qb)*max(0, 1 - 10*v(s))
bq11 xcell11.q 0 i=1e-3*(v(xcell11.q) - v(force))*max(0, 1 - 10*v(s))
bqb11 xcell11.qb 0 i=1e-3*v(xcell11.qb)*max(0, 1 - 10*v(s))
bq12 xcell12.q 0 i=1e-3*(v(xcell12.q) - v(force))*max(0, 1 - 10*v(s))
bqb12 xcell12.qb 0 i=1e-3*v(xcell12.qb)*max(0, 1 - 10*v(s))
bq13 xcell13.q 0 i=1e-3*(v(xcell13.q) - v(force))*max(0, 1 - 10*v(s))
bqb13 xcell13.qb 0 i=1e-3*v(xcell13.qb)*max(0, 1 - 10*v(s))
bq14 xcell14.q 0 i=1e-3*(v(xcell14.q) - v(force))*max(0, 1 - 10*v(s))
bqb14 xcell14.qb 0 i=1e-3*v(xcell14.qb)*max(0, 1 - 10*v(s))
bq15 xcell15.q 0 i=1e-3*(v(xcell15.q) - v(force))*max(0, 1 - 10*v(s))
bqb15 xcell15.qb 0 i=1e-3*v(xcell15.qb)*max(0, 1 - 10*v(s))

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

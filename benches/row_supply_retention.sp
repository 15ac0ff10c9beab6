* row_supply_retention: VDDC_ret of one row in standby, and its cells at that level

* SLEEP high, VDDP off, WBL and RBL low, every cell holding a 1, the word that
* gave the lowest VDDC_ret. The level settles in microseconds, so it comes from
* a DC sweep of s: up to s = 0.1 a fading current holds each storage node at
* its word and the rail at VDDA, then the forced rail falls towards 0.05 V,
* and VDDC_ret is where the forcing meter's current changes sign. Plain
* nodesets left cells half-way or in the wrong state.
.csparam vsupply={vdd}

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

.control
set num_threads=1

save i(vmeter) v(vddc) i(vvdda) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
dc vs 0 1 4m
let current = i(vmeter)
let rail = v(vddc)
let supply_current = -i(vvdda)
let cross = -1
let vddc_ret_v = -1
let i_row = -1
meas dc cross when current=0 cross=last
if cross < 0
  echo "error: no VDDC_ret from the DC sweep"
else
  meas dc vddc_ret_v find rail at=$&cross
  meas dc i_row find supply_current at=$&cross

  * a cell is wrong unless Q stands above QB by half the rail
  let retention_row_errors = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xcell{$column}.q)
    let qb = v(xcell{$column}.qb)
    let q_level = -10
    let qb_level = -10
    meas dc q_level find q at=$&cross
    meas dc qb_level find qb at=$&cross
    if q_level < qb_level + 0.5*vddc_ret_v
      let retention_row_errors = retention_row_errors + 1
    end
  end
  let i_row_na = i_row*1e9
  print vddc_ret_v i_row_na retention_row_errors
end
.endc
.end

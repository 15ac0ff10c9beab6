* row_supply_retention: VDDC_ret of one row in standby, and its cells at that level

* Every cell holds a 1, the word that gave the lowest VDDC_ret. The level
* settles in microseconds, so it comes from a DC sweep. Plain nodesets left
* cells half-way or in the wrong state.
.csparam vsupply={vdd}

.include retention_row.inc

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

* row_supply: VDDC of one row through writes with 16 cells flipping, none flipping, and under SLEEP

* Each cycle stands for a clock that rises at 5 ns. WPH_B falls just after the
* rise and returns at the falling edge, so WWL is high for about 4.85 ns.
* Two transients start from a row of ones. The first writes zeros into it, so
* every cell flips. The second writes ones, so none flips, and then writes
* them again with the row supply's SLEEP high. These two words put VDDC_low
* furthest apart: cells that lose a 1 drain the rail through NW and PL, and
* cells that keep one feed it.
.param period=10n edge=0.15n
.param wph_on=5.2n wph_width={4.85n-edge}
.param sleep_on=12n flip_stop=11.5n
.csparam period={period}
.csparam vsupply={vdd}
.csparam data_high={vddp}
.csparam sleep_on={sleep_on}
.csparam flip_stop={flip_stop}

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* row driver of a selected row, phases from the control
xdriver pa pb rph_b wph_b driver_sleep rwl wwl vddp vdda 0 row_driver
vselect select_source 0 {vddp}
rpa select_source pa 100
rpb select_source pb 100
vrph rph_source 0 {vddp}
rrph rph_source rph_b 100
vwph wph_source 0 pulse({vddp} 0 {wph_on-edge/2} {edge} {edge} {wph_width} {period} 2)
rwph wph_source wph_b 100
xwire_wph wph_b 0 cparasitic c=10f

* The row driver's SLEEP stays low, so that WWL still pulses while the row
* supply alone sees SLEEP. In the macro both share one net.
vdriver_sleep driver_sleep_source 0 0
rdriver_sleep driver_sleep_source driver_sleep 100
vsleep sleep_source 0 pwl(0 0 {sleep_on-edge/2} 0 {sleep_on+edge/2} {vdd})
rsleep sleep_source sleep 100

xsupply wwl sleep vddc vdda 0 row_supply

* row wires: 16 extracted columns at 1.15 fF (WWL) and 1.50 fF (VDDC, RWL),
* and the 0.5 fF stub from the driver
xwire_wwl wwl 0 cparasitic c=18.9f
xwire_vddc vddc 0 cparasitic c=24.5f
xwire_rwl rwl 0 cparasitic c=24.5f

* Write drivers, each through 1 kOhm into its own WBL. The data source is
* set to VDDP before the second transient.
vdata data 0 0
vrbl rbl 0 {vddp}

xcell0 wwl wbl0 rwl rbl vddc 0 sram7t_cell
xcell1 wwl wbl1 rwl rbl vddc 0 sram7t_cell
xcell2 wwl wbl2 rwl rbl vddc 0 sram7t_cell
xcell3 wwl wbl3 rwl rbl vddc 0 sram7t_cell
xcell4 wwl wbl4 rwl rbl vddc 0 sram7t_cell
xcell5 wwl wbl5 rwl rbl vddc 0 sram7t_cell
xcell6 wwl wbl6 rwl rbl vddc 0 sram7t_cell
xcell7 wwl wbl7 rwl rbl vddc 0 sram7t_cell
xcell8 wwl wbl8 rwl rbl vddc 0 sram7t_cell
xcell9 wwl wbl9 rwl rbl vddc 0 sram7t_cell
xcell10 wwl wbl10 rwl rbl vddc 0 sram7t_cell
xcell11 wwl wbl11 rwl rbl vddc 0 sram7t_cell
xcell12 wwl wbl12 rwl rbl vddc 0 sram7t_cell
xcell13 wwl wbl13 rwl rbl vddc 0 sram7t_cell
xcell14 wwl wbl14 rwl rbl vddc 0 sram7t_cell
xcell15 wwl wbl15 rwl rbl vddc 0 sram7t_cell

rwbl0 data wbl0 1k
rwbl1 data wbl1 1k
rwbl2 data wbl2 1k
rwbl3 data wbl3 1k
rwbl4 data wbl4 1k
rwbl5 data wbl5 1k
rwbl6 data wbl6 1k
rwbl7 data wbl7 1k
rwbl8 data wbl8 1k
rwbl9 data wbl9 1k
rwbl10 data wbl10 1k
rwbl11 data wbl11 1k
rwbl12 data wbl12 1k
rwbl13 data wbl13 1k
rwbl14 data wbl14 1k
rwbl15 data wbl15 1k

* a row of ones at the start of both transients
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1

save v(wwl) v(vddc) v(vdda) v(xsupply.collapse) v(sleep)
+ v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q)
+ v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)

* Each write is timed from the collapse window: COLLAPSE (the enable of the pull-down)
* rising through half of VDDA to falling through it. VDDC_low is taken at 90 %
* of that window, and its drift from 70 % shows whether it settled.
set missing = 0
foreach run 0 1
  if $run eq 0
    tran 10p $&flip_stop
    let expected = 0
  else
    alter vdata dc=$&data_high
    tran 10p 20.5n
    let expected = 1
  end
  let half = vsupply/2
  let missing = $missing

  let t_wwl_rise = -1
  let t_wwl_fall = -1
  let t_on = -1
  let t_off = -1
  meas tran t_wwl_rise when v(wwl)=$&half rise=1
  meas tran t_on when v(xsupply.collapse)=$&half rise=1
  if t_wwl_rise < 0 or t_on < 0
    let missing = missing + 1
  else
    meas tran t_wwl_fall when v(wwl)=$&half fall=1 td=$&t_wwl_rise
    meas tran t_off when v(xsupply.collapse)=$&half fall=1 td=$&t_on
  end
  if t_wwl_fall < 0 or t_off < 0
    let missing = missing + 1
  else
    let t_sample = t_on + 0.9*(t_off - t_on)
    let t_early = t_on + 0.7*(t_off - t_on)
    let level = -10
    let level_early = -10
    let rail = -10
    meas tran level find v(vddc) at=$&t_sample
    meas tran level_early find v(vddc) at=$&t_early
    meas tran rail find v(vdda) at=$&t_sample
    let fall_level = rail - 0.9*(rail - level)
    let back_level = 0.95*rail
    let t_fallen = -1
    let t_back = -1
    let overshoot = -10
    let rise_start = t_wwl_rise - 0.5n
    meas tran overshoot max v(vddc) from=$&rise_start to=$&t_sample
    meas tran t_fallen when v(vddc)=$&fall_level fall=1 td=$&t_wwl_rise
    meas tran t_back when v(vddc)=$&back_level rise=1 td=$&t_off
    if level < -1 or level_early < -1 or rail < -1 or overshoot < -1 or t_fallen < 0 or t_back < 0
      let missing = missing + 1
    end
    let drift = abs(level_early - level)*1e3
    let collapse = (t_fallen - t_wwl_rise)*1e9
    let return = (t_back - t_off)*1e9
    let before_fall = (t_wwl_fall - t_back)*1e9
    set level_$run = $&level
    set drift_$run = $&drift
    set collapse_$run = $&collapse
    set return_$run = $&return
    set before_fall_$run = $&before_fall
    let above = (overshoot - rail)*1e3
    set above_$run = $&above
  end

  * stored word after the write
  let check = flip_stop - 0.1n
  let errors = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q_value = -10
    meas tran q_value find v(xcell{$column}.q) at=$&check
    if q_value < -1
      let missing = missing + 1
    end
    if (q_value gt half) ne expected
      let errors = errors + 1
    end
  end
  set errors_$run = $&errors
  set missing = $&missing
end

* second cycle of the second transient, row supply in SLEEP. The header is
* off there and the rail drifts towards VDDC_ret over microseconds, so the dip
* is taken from the rail's level when the window opens.
let sleep_start = sleep_on + 1n
let sleep_stop = 20.5n
let wwl_peak = -10
let sleep_dip = -10
meas tran wwl_peak max v(wwl) from=$&sleep_start to=$&sleep_stop
let sleep_level = -10
meas tran sleep_level find v(vddc) at=$&sleep_start
let droop = sleep_level - v(vddc)
meas tran sleep_dip max droop from=$&sleep_start to=$&sleep_stop
let missing = $missing
if wwl_peak < 0.9*vsupply or sleep_dip < -1
  let missing = missing + 1
end

let bit_errors_flip = $errors_0
let bit_errors_hold = $errors_1
let row_supply_bit_errors = bit_errors_flip + bit_errors_hold
print bit_errors_flip bit_errors_hold row_supply_bit_errors
if missing > 0
  echo "error: $&missing measurements failed"
else
  let vddc_low_flip_v = $level_0
  let vddc_low_hold_v = $level_1
  let vddc_low_spread_mv = abs(vddc_low_flip_v - vddc_low_hold_v)*1e3
  let vddc_drift_flip_mv = $drift_0
  let vddc_drift_hold_mv = $drift_1
  let t_collapse_flip_ns = $collapse_0
  let t_collapse_hold_ns = $collapse_1
  let t_return_flip_ns = $return_0
  let t_return_hold_ns = $return_1
  let t_return_before_wwl_fall_flip_ns = $before_fall_0
  let t_return_before_wwl_fall_hold_ns = $before_fall_1
  let t_collapse_ns = t_collapse_flip_ns
  if t_collapse_hold_ns > t_collapse_ns
    let t_collapse_ns = t_collapse_hold_ns
  end
  let t_return_ns = t_return_flip_ns
  if t_return_hold_ns > t_return_ns
    let t_return_ns = t_return_hold_ns
  end
  let t_return_before_wwl_fall_ns = t_return_before_wwl_fall_flip_ns
  if t_return_before_wwl_fall_hold_ns < t_return_before_wwl_fall_ns
    let t_return_before_wwl_fall_ns = t_return_before_wwl_fall_hold_ns
  end
  let sleep_collapse_mv = sleep_dip*1e3

  * VDDC above VDDA as WWL rises, before the pull-down holds the rail
  let vddc_overshoot_mv = $above_0
  if $above_1 > vddc_overshoot_mv
    let vddc_overshoot_mv = $above_1
  end
  print vddc_low_flip_v vddc_low_hold_v vddc_low_spread_mv vddc_drift_flip_mv vddc_drift_hold_mv
  print t_collapse_flip_ns t_collapse_hold_ns t_return_flip_ns t_return_hold_ns
  print t_return_before_wwl_fall_flip_ns t_return_before_wwl_fall_hold_ns
  print t_collapse_ns t_return_ns t_return_before_wwl_fall_ns sleep_collapse_mv vddc_overshoot_mv
end
.endc
.end

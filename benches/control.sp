* control: clock phases, decoding and wordlines of the macro

* supplies, VDDP ramped up under SLEEP first
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 pwl(0 0 20n {vddp})
rvddp vddp_source vddp 1
vsleep sleep_source 0 pwl(0 {vdd} 40.925n {vdd} 41.075n 0)
rsleep sleep_source sleep 100

* clock, 10 ns, rising 50 % crossings at 5 ns + 10 ns * k
vclk clk_source 0 pulse(0 {vddp} 4.925n 0.15n 0.15n 4.85n 10n)
rclk clk_source clk 100

* inputs change 0.3 ns after each rising edge, which is the hold time under test
* cycles: sleep, sleep, wake, wake, write 14, read 15, read 0, CE low, write 15
vce ce_source 0 pwl(0 {vddp} 15.225n {vddp} 15.375n 0 35.225n 0 35.375n {vddp} 65.225n {vddp} 65.375n 0 75.225n 0 75.375n {vddp})
rce ce_source ce 100
vwe we_source 0 pwl(0 {vddp} 45.225n {vddp} 45.375n 0 65.225n 0 65.375n {vddp} 85.225n {vddp} 85.375n 0)
rwe we_source we 100
va0 a0_source 0 pwl(0 {vddp} 35.225n {vddp} 35.375n 0 45.225n 0 45.375n {vddp} 55.225n {vddp} 55.375n 0 75.225n 0 75.375n {vddp} 85.225n {vddp} 85.375n 0)
ra0 a0_source a0 100
va1 a1_source 0 pwl(0 {vddp} 55.225n {vddp} 55.375n 0 65.225n 0 65.375n {vddp} 85.225n {vddp} 85.375n 0)
ra1 a1_source a1 100
va2 a2_source 0 pwl(0 {vddp} 55.225n {vddp} 55.375n 0 75.225n 0 75.375n {vddp} 85.225n {vddp} 85.375n 0)
ra2 a2_source a2 100
va3 a3_source 0 pwl(0 {vddp} 55.225n {vddp} 55.375n 0 65.225n 0 65.375n {vddp} 85.225n {vddp} 85.375n 0)
ra3 a3_source a3 100

* control and decode
xcontrol clk ce we a0 a1 a2 a3 al0 al1 al2 al3 rph_b wph_b pch_b sae dgate_n vddp 0 sram_control
xpredecode_low al0 al1 pa0 pa1 pa2 pa3 vddp 0 predecoder
xpredecode_high al2 al3 pb0 pb1 pb2 pb3 vddp 0 predecoder
xrow0 pa0 pb0 rph_b wph_b sleep rwl0 wwl0 vddp vdda 0 row_driver
xrow1 pa1 pb0 rph_b wph_b sleep rwl1 wwl1 vddp vdda 0 row_driver
xrow2 pa2 pb0 rph_b wph_b sleep rwl2 wwl2 vddp vdda 0 row_driver
xrow3 pa3 pb0 rph_b wph_b sleep rwl3 wwl3 vddp vdda 0 row_driver
xrow4 pa0 pb1 rph_b wph_b sleep rwl4 wwl4 vddp vdda 0 row_driver
xrow5 pa1 pb1 rph_b wph_b sleep rwl5 wwl5 vddp vdda 0 row_driver
xrow6 pa2 pb1 rph_b wph_b sleep rwl6 wwl6 vddp vdda 0 row_driver
xrow7 pa3 pb1 rph_b wph_b sleep rwl7 wwl7 vddp vdda 0 row_driver
xrow8 pa0 pb2 rph_b wph_b sleep rwl8 wwl8 vddp vdda 0 row_driver
xrow9 pa1 pb2 rph_b wph_b sleep rwl9 wwl9 vddp vdda 0 row_driver
xrow10 pa2 pb2 rph_b wph_b sleep rwl10 wwl10 vddp vdda 0 row_driver
xrow11 pa3 pb2 rph_b wph_b sleep rwl11 wwl11 vddp vdda 0 row_driver
xrow12 pa0 pb3 rph_b wph_b sleep rwl12 wwl12 vddp vdda 0 row_driver
xrow13 pa1 pb3 rph_b wph_b sleep rwl13 wwl13 vddp vdda 0 row_driver
xrow14 pa2 pb3 rph_b wph_b sleep rwl14 wwl14 vddp vdda 0 row_driver
xrow15 pa3 pb3 rph_b wph_b sleep rwl15 wwl15 vddp vdda 0 row_driver

* wire loads, about 0.18 fF/um: predecode and phase lines along the 16 row
* drivers at the drawn cell's 3.36 um row pitch, 54 um
xcpa0 pa0 0 cparasitic c=10f
xcpb0 pb0 0 cparasitic c=10f
xcpa1 pa1 0 cparasitic c=10f
xcpb1 pb1 0 cparasitic c=10f
xcpa2 pa2 0 cparasitic c=10f
xcpb2 pb2 0 cparasitic c=10f
xcpa3 pa3 0 cparasitic c=10f
xcpb3 pb3 0 cparasitic c=10f
xcrph rph_b 0 cparasitic c=10f
xcwph wph_b 0 cparasitic c=10f

* column loads: the wire of 16 extracted columns (0.95, 1.92 and 1.14 fF each)
* and a 2 fF stub, plus 16 precharge gates (1.4 fF), sense latch gates
* (3.2 fF) or data latch gates (3.2 fF)
xcpch pch_b 0 cparasitic c=40f
xcsae sae 0 cparasitic c=84f
xcdgate dgate_n 0 cparasitic c=71f

* rows 0 and 15 carry 16 cells each, on one shared pair of bitlines
rwbl wbl 0 100
rrbl vddp rbl 100
xcell0_0 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_1 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_2 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_3 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_4 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_5 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_6 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_7 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_8 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_9 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_10 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_11 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_12 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_13 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_14 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcell0_15 wwl0 wbl rwl0 rbl vdda 0 sram7t_cell
xcrwl0 rwl0 0 cparasitic c=24f
xcwwl0 wwl0 0 cparasitic c=18f
xcell15_0 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_1 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_2 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_3 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_4 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_5 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_6 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_7 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_8 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_9 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_10 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_11 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_12 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_13 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_14 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcell15_15 wwl15 wbl rwl15 rbl vdda 0 sram7t_cell
xcrwl15 rwl15 0 cparasitic c=24f
xcwwl15 wwl15 0 cparasitic c=18f
* row 15 holds ones, so the last write flips every cell, and row 0 holds zeros
.ic v(xcell15_0.qb)=0 v(xcell15_1.qb)=0 v(xcell15_2.qb)=0 v(xcell15_3.qb)=0 v(xcell15_4.qb)=0 v(xcell15_5.qb)=0 v(xcell15_6.qb)=0 v(xcell15_7.qb)=0
.ic v(xcell15_8.qb)=0 v(xcell15_9.qb)=0 v(xcell15_10.qb)=0 v(xcell15_11.qb)=0 v(xcell15_12.qb)=0 v(xcell15_13.qb)=0 v(xcell15_14.qb)=0 v(xcell15_15.qb)=0
.ic v(xcell0_0.q)=0 v(xcell0_1.q)=0 v(xcell0_2.q)=0 v(xcell0_3.q)=0 v(xcell0_4.q)=0 v(xcell0_5.q)=0 v(xcell0_6.q)=0 v(xcell0_7.q)=0
.ic v(xcell0_8.q)=0 v(xcell0_9.q)=0 v(xcell0_10.q)=0 v(xcell0_11.q)=0 v(xcell0_12.q)=0 v(xcell0_13.q)=0 v(xcell0_14.q)=0 v(xcell0_15.q)=0

* rows 1 to 14: the wire of 16 extracted columns (24 fF on RWL, 18 fF on WWL)
* plus 16 gates, 13 fF on RWL and 80 fF on WWL
xcrwl1 rwl1 0 cparasitic c=37f
xcwwl1 wwl1 0 cparasitic c=98f
xcrwl2 rwl2 0 cparasitic c=37f
xcwwl2 wwl2 0 cparasitic c=98f
xcrwl3 rwl3 0 cparasitic c=37f
xcwwl3 wwl3 0 cparasitic c=98f
xcrwl4 rwl4 0 cparasitic c=37f
xcwwl4 wwl4 0 cparasitic c=98f
xcrwl5 rwl5 0 cparasitic c=37f
xcwwl5 wwl5 0 cparasitic c=98f
xcrwl6 rwl6 0 cparasitic c=37f
xcwwl6 wwl6 0 cparasitic c=98f
xcrwl7 rwl7 0 cparasitic c=37f
xcwwl7 wwl7 0 cparasitic c=98f
xcrwl8 rwl8 0 cparasitic c=37f
xcwwl8 wwl8 0 cparasitic c=98f
xcrwl9 rwl9 0 cparasitic c=37f
xcwwl9 wwl9 0 cparasitic c=98f
xcrwl10 rwl10 0 cparasitic c=37f
xcwwl10 wwl10 0 cparasitic c=98f
xcrwl11 rwl11 0 cparasitic c=37f
xcwwl11 wwl11 0 cparasitic c=98f
xcrwl12 rwl12 0 cparasitic c=37f
xcwwl12 wwl12 0 cparasitic c=98f
xcrwl13 rwl13 0 cparasitic c=37f
xcwwl13 wwl13 0 cparasitic c=98f
xcrwl14 rwl14 0 cparasitic c=37f
xcwwl14 wwl14 0 cparasitic c=98f

.csparam vddp_half={vddp/2}
.csparam vddp_low={0.1*vddp}
.csparam vddp_high={0.9*vddp}
.csparam vdda_half={vdd/2}
.csparam vdda_low={0.1*vdd}
.csparam vdda_high={0.9*vdd}
.save v(clk) v(xcontrol.gate_n) v(pch_b) v(rph_b) v(wph_b) v(sae) v(dgate_n) v(sleep) v(vddp) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)

.control
set num_threads=1
tran 0.1n 94n

* wordlines and data latch gate, one window per cycle from the first wake-up edge
compose edges values 25n 35n 45n 55n 65n 75n 85n
compose read_row values 99 99 99 15 0 99 99
compose write_row values 99 99 14 99 99 99 15
let wordline_errors = 0
let unselected_max = 0
let dgate_errors = 0
let k = 0
while k < 7
  let window_start = edges[k] - 3n
  let window_end = edges[k] + 7n
  let inside = (time ge window_start) and (time le window_end)

  let selected = read_row[k]
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let row = $r
    let line_max = vecmax(v(rwl$r) * inside)
    if row = selected
      if line_max < vddp_high
        let wordline_errors = wordline_errors + 1
      end
    else
      if line_max > 0.2
        let wordline_errors = wordline_errors + 1
      end
      if line_max > unselected_max
        let unselected_max = line_max
      end
    end
  end

  let selected = write_row[k]
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let row = $r
    let line_max = vecmax(v(wwl$r) * inside)
    if row = selected
      if line_max < vdda_high
        let wordline_errors = wordline_errors + 1
      end
    else
      if line_max > 0.2
        let wordline_errors = wordline_errors + 1
      end
      if line_max > unselected_max
        let unselected_max = line_max
      end
    end
  end

  * DGATE_N must fall in the low phase ahead of a write and only then
  let low_start = edges[k] - 5n
  let inside = (time ge low_start) and (time le edges[k])
  let dgate_min = vecmin(v(dgate_n) * inside + (1 - inside) * 10)
  if selected = 99
    if dgate_min < vddp_high
      let dgate_errors = dgate_errors + 1
    end
  else
    if dgate_min > vddp_low
      let dgate_errors = dgate_errors + 1
    end
  end
  let k = k + 1
end

* SLEEP clamp while VDDP ramps with CE and WE high
let sleep_errors = 0
let sleep_wwl_max = 0
let inside = time le 40n
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line_max = vecmax(v(wwl$r) * inside)
  if line_max > 0.2
    let sleep_errors = sleep_errors + 1
  end
  if line_max > sleep_wwl_max
    let sleep_wwl_max = line_max
  end
end

* edge order in the read and write cycles
let t_clk_rwl = 0
let t_clk_wwl = 0
let wwl_width = 1
let t_wl_off_to_pch = 1
let t_pch_off_to_rwl = 1
let t_latch_close = 0
let t_latch_to_wl = 1
let t_pch_to_latch_open = 1
let t_dgate_close = 0
let t_sae_off_to_pch = 1

compose line_edges values 45n 55n 65n 85n
compose line_writes values 1 0 0 1
let n = 0
foreach line wwl14 rwl15 rwl0 wwl15
  let edge = line_edges[n]
  let writing = line_writes[n]
  let before = edge - 1n
  if writing
    let line_half = vdda_half
    let line_low = vdda_low
  else
    let line_half = vddp_half
    let line_low = vddp_low
  end
  meas tran t_clk when v(clk)=vddp_half rise=1 td=$&before
  meas tran t_gate when v(xcontrol.gate_n)=vddp_half rise=1 td=$&before
  meas tran t_pch_off when v(pch_b)=vddp_half rise=1 td=$&before
  meas tran t_line_on when v($line)=$&line_half rise=1 td=$&before
  meas tran t_line_end when v($line)=$&line_half fall=1 td=$&before
  meas tran t_line_low when v($line)=$&line_low fall=1 td=$&before
  meas tran t_pch_on when v(pch_b)=vddp_half fall=1 td=$&edge
  meas tran t_open when v(xcontrol.gate_n)=vddp_half fall=1 td=$&edge

  if writing
    if t_line_on - t_clk > t_clk_wwl
      let t_clk_wwl = t_line_on - t_clk
    end
    if t_line_end - t_line_on < wwl_width
      let wwl_width = t_line_end - t_line_on
    end
    meas tran t_dgate when v(dgate_n)=vddp_half rise=1 td=$&before
    if t_dgate - t_clk > t_dgate_close
      let t_dgate_close = t_dgate - t_clk
    end
  else
    if t_line_on - t_clk > t_clk_rwl
      let t_clk_rwl = t_line_on - t_clk
    end
    if t_line_on - t_pch_off < t_pch_off_to_rwl
      let t_pch_off_to_rwl = t_line_on - t_pch_off
    end
    meas tran t_sae_off when v(sae)=vddp_half fall=1 td=$&edge
    if t_pch_on - t_sae_off < t_sae_off_to_pch
      let t_sae_off_to_pch = t_pch_on - t_sae_off
    end
  end

  if t_pch_on - t_line_low < t_wl_off_to_pch
    let t_wl_off_to_pch = t_pch_on - t_line_low
  end
  if t_line_on - t_gate < t_latch_to_wl
    let t_latch_to_wl = t_line_on - t_gate
  end
  if t_gate - t_clk > t_latch_close
    let t_latch_close = t_gate - t_clk
  end
  if t_open - t_pch_on < t_pch_to_latch_open
    let t_pch_to_latch_open = t_open - t_pch_on
  end
  let n = n + 1
end

* CE-low cycle, latches only
meas tran t_clk when v(clk)=vddp_half rise=1 td=74n
meas tran t_gate when v(xcontrol.gate_n)=vddp_half rise=1 td=74n
meas tran t_pch_on when v(pch_b)=vddp_half fall=1 td=75n
meas tran t_open when v(xcontrol.gate_n)=vddp_half fall=1 td=75n
if t_gate - t_clk > t_latch_close
  let t_latch_close = t_gate - t_clk
end
if t_open - t_pch_on < t_pch_to_latch_open
  let t_pch_to_latch_open = t_open - t_pch_on
end

let t_clk_rwl_ns = t_clk_rwl * 1e9
let t_clk_wwl_ns = t_clk_wwl * 1e9
let wwl_width_ns = wwl_width * 1e9
let t_wl_off_to_pch_ns = t_wl_off_to_pch * 1e9
let t_pch_off_to_rwl_ns = t_pch_off_to_rwl * 1e9
let t_pch_to_latch_open_ns = t_pch_to_latch_open * 1e9
let t_sae_off_to_pch_ns = t_sae_off_to_pch * 1e9
let t_latch_close_ns = t_latch_close * 1e9
let t_dgate_close_ns = t_dgate_close * 1e9
let t_latch_to_wl_ns = t_latch_to_wl * 1e9
echo t_clk_rwl_ns = $&t_clk_rwl_ns
echo t_clk_wwl_ns = $&t_clk_wwl_ns
echo wwl_width_ns = $&wwl_width_ns
echo t_wl_off_to_pch_ns = $&t_wl_off_to_pch_ns
echo t_pch_off_to_rwl_ns = $&t_pch_off_to_rwl_ns
echo t_pch_to_latch_open_ns = $&t_pch_to_latch_open_ns
echo t_sae_off_to_pch_ns = $&t_sae_off_to_pch_ns
echo t_latch_close_ns = $&t_latch_close_ns
echo t_dgate_close_ns = $&t_dgate_close_ns
echo t_latch_to_wl_ns = $&t_latch_to_wl_ns
echo wordline_errors = $&wordline_errors
echo unselected_wl_max_v = $&unselected_max
echo dgate_errors = $&dgate_errors
echo sleep_wwl_errors = $&sleep_errors
echo sleep_wwl_max_v = $&sleep_wwl_max
.endc
.end

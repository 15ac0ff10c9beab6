* sram_column: a 0 and a 1 written into one row against opposite data, and read back

.include ../spice/sram_column.spice

* There is no clock here. Each 10 ns cycle stands for a clock that rises at 5 ns,
* and the phase edges keep the control's order. At the rise the data latch closes,
* precharge turns off and SAE rises, then the wordline opens. At the fall the
* wordline and SAE drop, then precharge turns on, then the data latch opens.
.param period=10n edge=0.15n target=6
.param wl_on=5.4n wl_off=10.1n wl_width={wl_off-wl_on-edge}
.param pch_off=5.1n pch_on=10.4n
.param sae_on=5.1n sae_off=10.1n
.param data_open=0.6n data_close=5.05n data_change=0.8n
.csparam vsupply={vddp}
.csparam period={period}
.csparam target={target}

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* cell rails held at VDDA, with no row supply in front
xcolumn
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ pch_b sae dgate_n d q vddp vddp 0 0 sram_column

* Q load: a kit gate and a short wire
xload q_b q vddp 0 sg13g2_inv_1
xwire_q q 0 cparasitic c=5f

* Every cell starts at 0, so the first writes of 1 are real flips and not
* the settling of a metastable operating point.
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd}
.ic v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vdd}
.ic v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd}
.ic v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vdd}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd}
.ic v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd}
.ic v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vdd}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd}
.ic v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vdd}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd}
.ic v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vdd}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd}
.ic v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vdd}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vdd}

* Cycles 0-15 write every row, 16-31 read them, 32-47 write the inverse and
* 48-63 read again. Each wordline pulses in the high phase of its cycle in both halves.
vwwl0 wwl0_source 0 pulse(0 {vdd} {0*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl0 wwl0_source wwl0 200
vwwl1 wwl1_source 0 pulse(0 {vdd} {1*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl1 wwl1_source wwl1 200
vwwl2 wwl2_source 0 pulse(0 {vdd} {2*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl2 wwl2_source wwl2 200
vwwl3 wwl3_source 0 pulse(0 {vdd} {3*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl3 wwl3_source wwl3 200
vwwl4 wwl4_source 0 pulse(0 {vdd} {4*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl4 wwl4_source wwl4 200
vwwl5 wwl5_source 0 pulse(0 {vdd} {5*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl5 wwl5_source wwl5 200
vwwl6 wwl6_source 0 pulse(0 {vdd} {6*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl6 wwl6_source wwl6 200
vwwl7 wwl7_source 0 pulse(0 {vdd} {7*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl7 wwl7_source wwl7 200
vwwl8 wwl8_source 0 pulse(0 {vdd} {8*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl8 wwl8_source wwl8 200
vwwl9 wwl9_source 0 pulse(0 {vdd} {9*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl9 wwl9_source wwl9 200
vwwl10 wwl10_source 0 pulse(0 {vdd} {10*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl10 wwl10_source wwl10 200
vwwl11 wwl11_source 0 pulse(0 {vdd} {11*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl11 wwl11_source wwl11 200
vwwl12 wwl12_source 0 pulse(0 {vdd} {12*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl12 wwl12_source wwl12 200
vwwl13 wwl13_source 0 pulse(0 {vdd} {13*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl13 wwl13_source wwl13 200
vwwl14 wwl14_source 0 pulse(0 {vdd} {14*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl14 wwl14_source wwl14 200
vwwl15 wwl15_source 0 pulse(0 {vdd} {15*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rwwl15 wwl15_source wwl15 200
vrwl0 rwl0_source 0 pulse(0 {vddp} {16*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl0 rwl0_source rwl0 200
vrwl1 rwl1_source 0 pulse(0 {vddp} {17*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl1 rwl1_source rwl1 200
vrwl2 rwl2_source 0 pulse(0 {vddp} {18*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl2 rwl2_source rwl2 200
vrwl3 rwl3_source 0 pulse(0 {vddp} {19*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl3 rwl3_source rwl3 200
vrwl4 rwl4_source 0 pulse(0 {vddp} {20*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl4 rwl4_source rwl4 200
vrwl5 rwl5_source 0 pulse(0 {vddp} {21*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl5 rwl5_source rwl5 200
vrwl6 rwl6_source 0 pulse(0 {vddp} {22*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl6 rwl6_source rwl6 200
vrwl7 rwl7_source 0 pulse(0 {vddp} {23*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl7 rwl7_source rwl7 200
vrwl8 rwl8_source 0 pulse(0 {vddp} {24*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl8 rwl8_source rwl8 200
vrwl9 rwl9_source 0 pulse(0 {vddp} {25*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl9 rwl9_source rwl9 200
vrwl10 rwl10_source 0 pulse(0 {vddp} {26*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl10 rwl10_source rwl10 200
vrwl11 rwl11_source 0 pulse(0 {vddp} {27*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl11 rwl11_source rwl11 200
vrwl12 rwl12_source 0 pulse(0 {vddp} {28*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl12 rwl12_source rwl12 200
vrwl13 rwl13_source 0 pulse(0 {vddp} {29*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl13 rwl13_source rwl13 200
vrwl14 rwl14_source 0 pulse(0 {vddp} {30*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl14 rwl14_source rwl14 200
vrwl15 rwl15_source 0 pulse(0 {vddp} {31*period+wl_on-edge/2} {edge} {edge} {wl_width} {32*period} 2)
rrwl15 rwl15_source rwl15 200

* precharge off in every high phase
vpch pch_source 0 pulse(0 {vddp} {pch_off-edge/2} {edge} {edge} {pch_on-pch_off-edge} {period})
rpch pch_source pch_b 100

* Output latches open in the read cycles only. Two pulse trains in series give
* the two bursts of 16.
vsae_first sae_a 0 pulse(0 {vddp} {16*period+sae_on-edge/2} {edge} {edge} {sae_off-sae_on-edge} {period} 16)
vsae_second sae_b sae_a pulse(0 {vddp} {48*period+sae_on-edge/2} {edge} {edge} {sae_off-sae_on-edge} {period} 16)
rsae sae_b sae 100

* data latch open in the low phase of the write cycles
vdgate_first dgate_a 0 pulse({vddp} 0 {data_open-edge/2} {edge} {edge} {data_close-data_open-edge} {period} 16)
vdgate_second dgate_b dgate_a pulse(0 {-vddp} {32*period+data_open-edge/2} {edge} {edge} {data_close-data_open-edge} {period} 16)
rdgate dgate_b dgate_n 100

* D is 1 for every row but the target in the first writes, and the inverse in the second
vd d_source 0 pwl(
+ 0 {vddp}
+ {target*period+data_change} {vddp} {target*period+data_change+edge} 0
+ {(target+1)*period+data_change} 0 {(target+1)*period+data_change+edge} {vddp}
+ {32*period+data_change} {vddp} {32*period+data_change+edge} 0
+ {(32+target)*period+data_change} 0 {(32+target)*period+data_change+edge} {vddp}
+ {(33+target)*period+data_change} {vddp} {(33+target)*period+data_change+edge} 0)
rd d_source d 100

* spare sense stage for the trip point, swept in DC
xtrip trip_rbl 0 trip_so trip_q vddp 0 rbl_sense
vtrip trip_rbl 0 {vddp}

.control
set num_threads=1

* sense trip point
let half = vsupply/2
dc vtrip 0 $&vsupply 1m
let trip_found = -1
meas dc trip_found when v(trip_so)=$&half
set trip = $&trip_found

save v(q) v(xcolumn.so) v(xcolumn.rbl) v(xcolumn.wbl) v(pch_b) v(d) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 0.1n 645n

let half = vsupply/2
let high = 0.95*vsupply
let bit_errors = 0
let missing = 0
let worst_rwl_so = 0
let worst_so_q = 0
let worst_precharge = 0
let rbl_lowest = vsupply
let full_discharges = 0
let sense_trip_v = $trip
if sense_trip_v < 0
  let missing = missing + 1
end

foreach phase 0 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cycle = 16 + 32*$phase + $row
    let stored = ($row ne target)
    if $phase eq 1
      let stored = 1 - stored
    end
    let rise_edge = cycle*period + period/2
    let fall_edge = (cycle + 1)*period
    let sample = fall_edge + 4e-9

    * read value, sampled in the next low phase after precharge
    let q_value = -10
    meas tran q_value find v(q) at=$&sample
    if q_value < -1
      let missing = missing + 1
    end
    let bit = q_value gt half
    if bit ne stored
      let bit_errors = bit_errors + 1
    end

    if stored eq 0
      * stored 0: RWL to SO, SO to Q, then precharge from the bottom
      let t_rwl = -1
      let t_so = -1
      let t_q = -1
      meas tran t_rwl when v(rwl$row)=$&half rise=1 td=$&rise_edge
      meas tran t_so when v(xcolumn.so)=$&half rise=1 td=$&rise_edge
      if t_so > 0
        meas tran t_q when v(q)=$&half fall=1 td=$&t_so
      end
      if t_rwl < 0 or t_so < 0 or t_q < 0 or t_q > fall_edge
        let missing = missing + 1
      else
        if t_so - t_rwl > worst_rwl_so
          let worst_rwl_so = t_so - t_rwl
        end
        if t_q - t_so > worst_so_q
          let worst_so_q = t_q - t_so
        end
      end

      let t_pch = -1
      let t_full = -1
      let rbl_end = 10
      meas tran rbl_end find v(xcolumn.rbl) at=$&fall_edge
      meas tran t_pch when v(pch_b)=$&half fall=1 td=$&fall_edge
      if t_pch > 0
        meas tran t_full when v(xcolumn.rbl)=$&high rise=1 td=$&t_pch
      end
      if rbl_end < 0.1*vsupply and t_pch > 0 and t_full > 0
        let full_discharges = full_discharges + 1
        if t_full - t_pch > worst_precharge
          let worst_precharge = t_full - t_pch
        end
      end
    else
      * stored 1: the keeper holds RBL against the other rows
      let rbl_min = -10
      meas tran rbl_min min v(xcolumn.rbl) from=$&rise_edge to=$&fall_edge
      if rbl_min < -1
        let missing = missing + 1
      end
      if rbl_min < rbl_lowest
        let rbl_lowest = rbl_min
      end
    end
  end
end

* WBL swing, from D to 90 % of the swing, both directions
let t_d = -1
let t_wbl = -1
let wbl_low = 0.1*vsupply
let wbl_high = 0.9*vsupply
let write_fall = target*period
let write_rise = (target + 1)*period
meas tran t_d when v(d)=$&half fall=1 td=$&write_fall
meas tran t_wbl when v(xcolumn.wbl)=$&wbl_low fall=1 td=$&write_fall
let worst_wbl = t_wbl - t_d
if t_d < 0 or t_wbl < 0
  let missing = missing + 1
end
let t_d = -1
let t_wbl = -1
meas tran t_d when v(d)=$&half rise=1 td=$&write_rise
meas tran t_wbl when v(xcolumn.wbl)=$&wbl_high rise=1 td=$&write_rise
if t_wbl - t_d > worst_wbl
  let worst_wbl = t_wbl - t_d
end
if t_d < 0 or t_wbl < 0
  let missing = missing + 1
end

if full_discharges < 1
  let missing = missing + 1
end

print bit_errors
if missing > 0
  echo "error: $&missing measurements failed"
else
  let t_rwl_so_ns = worst_rwl_so*1e9
  let t_so_q_ns = worst_so_q*1e9
  let t_precharge_ns = worst_precharge*1e9
  let t_wbl_ns = worst_wbl*1e9
  let rbl_droop_mv = (vsupply - rbl_lowest)*1e3
  let rbl_margin_mv = (rbl_lowest - sense_trip_v)*1e3
  print t_rwl_so_ns t_so_q_ns t_precharge_ns t_wbl_ns
  print rbl_droop_mv rbl_margin_mv sense_trip_v
end
.endc
.end

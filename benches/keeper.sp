* keeper: RBL against 15 leaking read stacks through one high phase, row 15 holding a 1

.include ../spice/sram_column.spice

* One cycle as in the column bench: the clock would rise at 5 ns, precharge
* turns off and SAE rises, then RWL15 opens until the falling edge at 10 ns.
.param edge=0.15n
.param wl_on=5.4n wl_off=10.1n pch_off=5.1n sae_on=5.1n
.csparam vsupply={vddp}
.csparam window_start={wl_on}
.csparam window_stop={wl_off}

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* cell rails held at VDDA, with no row supply in front
xcolumn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ pch_b sae dgate_n d q vddp vddp 0 0 sram_column

* Q load
xload q_b q vddp 0 sg13g2_inv_1
xwire_q q 0 cparasitic c=5f

* controls
vrwl rwl_source 0 pwl(0 0 {wl_on-edge/2} 0 {wl_on+edge/2} {vdd})
rrwl rwl_source rwl15 200
vpch pch_source 0 pwl(0 0 {pch_off-edge/2} 0 {pch_off+edge/2} {vddp})
rpch pch_source pch_b 100
vsae sae_source 0 pwl(0 0 {sae_on-edge/2} 0 {sae_on+edge/2} {vddp})
rsae sae_source sae 100
vdgate dgate_source 0 {vddp}
rdgate dgate_source dgate_n 100
vd d_source 0 0
rd d_source d 100

* rows 0 to 14 hold 0, so their read stacks leak into RBL; row 15 holds 1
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
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0

* The trip point is that of the column's own sense stage, with its own mismatch:
* after the transient the switch closes and RBL is swept in DC.
vtrip trip_rbl 0 {vddp}
rtrip trip_rbl xcolumn.rbl 1e12

.control
set num_threads=1

save v(xcolumn.rbl) v(xcolumn.so) v(q) v(rwl15)
tran 50p 10.5n
let rbl_min = -10
let q_end = -10
meas tran rbl_min min v(xcolumn.rbl) from=$&window_start to=$&window_stop
meas tran q_end find v(q) at=$&window_stop
set rbl_lowest = $&rbl_min
set q_last = $&q_end

* sense trip point, RBL forced
alter rtrip 1m
dc vtrip 0 $&vsupply 1m
let half = vsupply/2
let trip_found = -1
meas dc trip_found when v(xcolumn.so)=$&half
let sense_trip_v = trip_found
let rbl_min = $rbl_lowest
let q_end = $q_last

if sense_trip_v < 0 or rbl_min < -1 or q_end < -1
  echo "error: a keeper measurement failed"
else
  let keeper_read_errors = q_end lt half
  let rbl_margin_mv = (rbl_min - sense_trip_v)*1e3
  print rbl_margin_mv sense_trip_v keeper_read_errors
end
.endc
.end

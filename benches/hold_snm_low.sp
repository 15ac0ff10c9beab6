* hold_snm_low: butterfly of the 7T cell in hold on its row's collapsed supply

* One write of the whole row gives VDDC_low for this corner and sample, as in
* the row_supply bench. The cell under test is xcell0 of that row. Its supply
* pin then moves from the rail to a source set to VDDC_low, and the two
* transfer curves are swept as in the hold_snm bench, with the same mismatch draw.
.param period=10n edge=0.15n
.param wph_on=5.2n wph_width={4.85n-edge}
.csparam vsupply={vdd}

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvddp vddp_source 0 {vddp}
rvddp vddp_source vddp 1

* row driver of a selected row, one write pulse
xdriver pa pb rph_b wph_b sleep rwl wwl vddp vdda 0 row_driver
vselect select_source 0 {vddp}
rpa select_source pa 100
rpb select_source pb 100
vrph rph_source 0 {vddp}
rrph rph_source rph_b 100
vwph wph_source 0 pulse({vddp} 0 {wph_on-edge/2} {edge} {edge} {wph_width} {period} 1)
rwph wph_source wph_b 100
xwire_wph wph_b 0 cparasitic c=10f
vsleep sleep_source 0 0
rsleep sleep_source sleep 100

xsupply wwl sleep vddc vdda 0 row_supply

* row wires: 16 extracted columns and the stub, as in the row_supply bench
xwire_wwl wwl 0 cparasitic c=18.9f
xwire_vddc vddc 0 cparasitic c=24.5f
xwire_rwl rwl 0 cparasitic c=24.5f

* write drivers, a word of zeros
vdata data 0 0
vrbl rbl 0 {vddp}

* cell under test, on the rail through a switch resistor
xcell0 wwl wbl0 rwl rbl vdd_test 0 sram7t_cell
rrail vddc vdd_test 1e-3
vtest test_source 0 {vdd}
rtest test_source vdd_test 1e12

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

* Zeros written into a row of ones gave the lowest VDDC_low in the
* row_supply bench, because every cell that loses a 1 drains the rail.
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

* forcing sources on the storage nodes of the cell under test
vq fq 0 0
vqb fqb 0 0
rq fq xcell0.q 1e12
rqb fqb xcell0.qb 1e12

.control
set num_threads=1

* VDDC_low at 90 % of the collapse window
save v(wwl) v(vddc) v(xsupply.collapse)
* A 50 ps largest step gives the level of a 10 ps one within 0.1 mV at a
* quarter less CPU time, since the rail has settled where it is taken.
tran 50p 10.5n
let half = vsupply/2
let t_on = -1
let t_off = -1
let level = -10
meas tran t_on when v(xsupply.collapse)=$&half rise=1
if t_on > 0
  meas tran t_off when v(xsupply.collapse)=$&half fall=1 td=$&t_on
end
if t_off > 0
  let t_sample = t_on + 0.9*(t_off - t_on)
  meas tran level find v(vddc) at=$&t_sample
end
let vddc_low_v = level

if vddc_low_v < 0.1 or vddc_low_v > vsupply
  echo "error: no VDDC_low from the write transient"
else
  echo "vddc_low_v = $&vddc_low_v"
  set low = $&vddc_low_v

  * cell under test on its own source at VDDC_low, WWL low
  alter rrail resistance=1e12
  alter rtest resistance=1e-3
  alter vtest dc=$low
  option gmin=1e-15
  save v(xcell0.q) v(xcell0.qb)

  * QB inverter: force Q, read QB
  alter rq resistance=1e-3
  alter rqb resistance=1e12
  dc vq 0 $low 2m
  wrdata qb_inverter.txt v(xcell0.qb)

  * Q inverter: force QB, read Q
  alter rq resistance=1e12
  alter rqb resistance=1e-3
  dc vqb 0 $low 2m
  wrdata q_inverter.txt v(xcell0.q)
end
.endc
.end

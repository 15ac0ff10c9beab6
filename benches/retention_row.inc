* One row in standby for the VDDC_ret search: SLEEP high, VDDP off, WBL and
* RBL low, every cell holding a 1. Up to s = 0.1 a fading current holds each
* storage node at its word and the rail at VDDA, then the forced rail falls
* towards 0.05 V. VDDC_ret is where vmeter's current changes sign.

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

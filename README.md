# sram256

sram256 is a 256-bit synchronous SRAM macro for the always-on domain of
sensor-interface chips on IHP SG13G2. It stores 16 words of 16 bits in a 16 by
16 array of read-decoupled seven-transistor cells and runs from 1.08 to 1.32 V
over -40 to 105 C. The array and the write wordline drivers sit on the
always-on supply VDDA, and the periphery on VDDP, which can be switched off in
standby while the cells keep their data.

Each cell is a latch with a single-ended NMOS write port from the write bitline
WBL, and a two-transistor read stack that discharges a separate read bitline
RBL. A read never touches the latch, so the cell needs no read margin, and
writing a 1 through the NMOS port is what sets its sizes.

The cell's two pull-ups and their n-well sit on a supply of the row's own,
VDDC, which a row supply beside each row driver holds at VDDA. When a row is
written, its row supply collapses VDDC for the first part of the WWL pulse, to
a level set by a pair of diodes (about 0.52 V at ss and 0.75 V at ff), so that
the QB inverter's pull-up no longer fights the write of a 1. A delay of the
row's own WWL then brings VDDC back to VDDA while WWL is still high, and a 0
is written on the full rail. This is the write assist.

In standby, SLEEP puts every row supply in its retention state. The header and
the floor diode turn off, and a stack of three NMOS diodes from VDDA holds
VDDC where it passes the row's own leakage, at VDDC_ret (0.51 to 0.69 V over
the corners for one row holding all ones). The cells keep their word on the
lower rail and leak less, and VDDC is back at VDDA within 0.7 ns of SLEEP's
fall.

```
            A[3:0] CE WE CLK                      D[15:0]
                 |                                   |
          +--------------+   AL[1:0], AL[3:2]  +------------+
          | sram_control |----------+          | wbl_driver |  x16, data latch and WBL driver
          +--------------+          |          +------------+
            | RPH_B WPH_B     +------------+          | WBL
            | PCH_B SAE       | predecoder | x2       |
            | DGATE_N         +------------+   +---------------+
            |                       | PA, PB   |  16 x 16      |
            +------------->  +------------+    |  sram7t_cell  |
                SLEEP ---->  | row_driver |--->|  array        |
                             +------------+ x16|               |
                              RWL (VDDP)  |    |               |
                              WWL (VDDA)  v    |               |
                             +------------+    |               |
                             | row_supply |--->|               |
                             +------------+ x16+---------------+
                              VDDC (VDDA)           | RBL
                                             +---------------+
                                             | rbl_precharge |  x16, precharge and keeper
                                             | rbl_sense     |  x16, skewed inverter and output latch
                                             +---------------+
                                                    |
                                                 Q[15:0]
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on 26 December
2026 at commit c9fb6ce (`signoff run` on signoff/sram256.toml and on
signoff/column.toml), unless the row names another run. That run ended with
exit 0 and SIGNOFF OPEN on both configurations: every row was met or on the
open list, and all five planted faults of signoff/sram256.toml and both of
signoff/column.toml were caught. It took 294.9 CPU minutes on a slower
machine than the runs before it (see CI time).

The column is drawn with the write assist's cell, and every bench that holds
it simulates its extracted netlist (Magic, capacitance only). The control,
predecoders, row drivers and row supplies, and the cell in its own benches,
are xschem schematics. The read_access, read_energy, write_energy and standby
benches hold 16 columns. The function bench holds three: the march drives the
even bits alike and the odd bits alike, and its single-bit write moves bit 15
alone, so one column stands for each even bit, one for each odd bit, and one
for bit 15, and the load of each on the wordlines, row rails, column controls
and VDDP is drawn once for every bit that it stands for (spice/gen_sram256.py).
Against the whole macro's march in the CI run of 29aac32, every Q and wordline
edge of that bench was within 8 ps at each corner (design failures, "Function
bench too costly with the row supplies"). Rows with samples take 30 mismatch
samples with fixed seeds and give the worst unless the limit says otherwise.
Rows at the split run with VDDA at 1.08 V and VDDP 50 mV under it, the worst
that the interface allows. Rows marked 105 C run at ss, 1.08 V and 105 C, the
others at ss at -40 C.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_typical, function | 0 bits | 0 bits at each corner | tt, ss, ff, sf, fs | function |
| wordline_errors | 0 lines | 0 lines at each corner | every corner | function |
| column_function | 0 bits | 0 bits at each corner | every corner | column |
| read_access | at most 5 ns | 1.551 ns (-40 C), 1.687 ns (105 C), each Q on one sg13g2_inv_1 input | ss, 1.08 V | read_access |
| write1_margin | at least 50 mV | 396.6 mV | ss, -40 C | write_margin |
| write0_margin | at least 200 mV | 295.3 mV | ss, -40 C | write_margin |
| write1_margin_split, _hot | at least 50 mV | 396.0 mV (-40 C), 581.1 mV (105 C) | ss, split | write_margin_split |
| write0_margin_split, _hot | at least 262 mV | 273.6 mV (-40 C), 289.7 mV (105 C) | ss, split | write_margin_split |
| write1_wordline_margin | mean less 3 sigma at least 100 mV | 28.1 mV, missed (open) | ss, split | write_margin_split |
| write1_wordline_margin_hot | mean less 3 sigma at least 100 mV | 253.6 mV | ss, split, 105 C | write_margin_split |
| write1_wordline_margin_sf | mean less 3 sigma at least 100 mV | 83.1 mV, missed (open) | sf, split | wordline_margin |
| hold_snm, hold_snm_target | at least 100 mV, and 200 mV | 214.8 mV (ff) | every corner at 1.08 V | hold_snm |
| hold_snm_low | at least 100 mV | 127.4 mV (fs) | every corner, at VDDC_low | hold_snm_low |
| hold_snm_ret | at least 100 mV | 119.5 mV (fs) | every corner, at VDDC_ret | hold_snm_ret |
| vddc_low_spread, _hot | at most 30 mV | 26.6 mV (ff), 12.9 mV at 105 C | every corner, and 105 C | row_supply |
| vddc_return, _hot | at least 0.5 ns | 1.149 ns (ss), 1.261 ns at 105 C | every corner, and 105 C | row_supply |
| row_supply_bit_errors, _hot | 0 bits | 0 bits at each corner | every corner, and 105 C | row_supply |
| sleep_collapse, _hot | at most 100 mV | 31.3 mV (ff), 2.2 mV at 105 C | every corner, and 105 C | row_supply |
| retention_row_errors, _hot | 0 cells | 0 cells at each corner | every corner, and 105 C | row_supply_retention |
| standby_leakage | at most 250 nA | 24.2 nA | tt | standby |
| standby_target | at most 40 nA | 24.2 nA | tt | standby |
| standby_hot_retention | at most 3000 nA | 3162 nA, missed (open) | ff, 1.32 V, 105 C | standby |
| standby_leakage_hot (stretch), standby_hot_target | at most 1000 nA | 3162 nA, missed (open) | ff, 1.32 V, 105 C | standby |
| standby_drift | at most 5 mV | 0.55 mV (ff) | every corner | standby |
| retention_errors | 0 cells | 0 cells at each corner | every corner | standby |
| read_energy | at most 2 pJ | 1.909 pJ, the worst of three all-zero reads (below), the CLK driver's included, each Q on one sg13g2_inv_1 input | tt | read_energy |
| read_energy_word_errors | 0 bits | 0 bits | tt | read_energy |
| write_energy | at most 2 pJ | 2.919 pJ, missed (open) | tt | write_energy |
| write_energy_hot (stretch) | at most 2 pJ | 3.991 pJ, missed (printed) | ff, 1.32 V, 105 C | write_energy |
| write_energy_word_errors | 0 bits | 0 bits | tt, ff | write_energy |
| keeper_hold | at least 100 mV | 426 mV (sf) | every corner | column |
| keeper_hold_mismatch | at least 100 mV | 439 mV (fs) | ff and fs, 105 C | keeper |
| input_hold | at most 0.3 ns | 0.126 ns (ss) | every corner | input_hold |
| input_hold_split | at most 0.3 ns | 0.146 ns (ss) | ss, sf, fs, split | input_hold |
| data_gate_close | at most 0.3 ns | 0.204 ns (ss) | every corner | control |
| sense_latch_before_precharge | at least 0.1 ns | 0.417 ns (ff) | every corner | control |
| wordline_before_precharge | at least 0.1 ns | 0.224 ns (sf) | every corner | control |
| model_agreement | at most 15 % | 0.4 to 3.0 % (fs worst) | every corner | model, against the extracted column |
| bist_bench, bist_reset | 0 checks, 0 outputs | 0, 0 | | bist, bist_reset |
| bist_route, bist_period, bist_derate | 0, at most 10 ns, at least 5 % | 0 violations, 10 ns, 5 % | | bist_flow |
| bist setup and hold slack | at least 0 ns | setup 2.70 (slow), 4.06 (fast), hold 0.46 (slow), 0.20 (fast) | slow and fast Liberty | bist_flow |

signoff notes that two of the 150 hold_snm_ret runs (ss, samples 16 and 24)
found their operating point only through ngspice's transient fallback, so a
node may float. Their margins, 247.8 and 240.0 mV, lie within the 223.7 to
247.8 mV of the 30 samples at ss. Starting the forced rail lower, nodesets on
the inner nodes of the row supply and the row driver, and a shunt resistance
were each tried by hand on single samples, and none of them removed the
fallback from every sample.

The read_energy bench reads all-zero words through the whole macro at tt and
takes each read's cycle from rising edge to rising edge, so that it also holds
the latching and decoding of the next address. An all-zero word read between
reads of an all-one word whose address differs in all four bits takes 1.909 pJ,
the row's figure. An all-zero word read after another one whose address
differs in all four bits takes 1.758 pJ, and one read twice at the same
address 1.584 pJ. With 10 fF more on each Q the three take 1.920, 1.757 and
1.585 pJ. SAE opens the output latches only at the end of the phase delay
line, 0.14 ns after SO rises for a stored 0 at tt, so a bit that reads 0 after
a 0 leaves Q where it is (at most 26 mV of movement at the five corners and at
ss, 105 C, in runs by hand with one column standing for the 16 bits). The
same wait sets the read access at ss, which is longer at 105 C than at -40 C
because the long-channel delay line is slower when hot (design failures,
"Read energy over 2 pJ for an all-zero word read after another").

The write margins are the WBL driver supply that the search moves. The bench
also prints the WBL level at the moment the cell flips, which is what the
specification defines. Over the 30 samples at ss, -40 C it is 484.2 to 574.4
mV on a write of 1 and 295.6 to 330.7 mV on a write of 0, against 396.6 to
430.3 and 295.3 to 329.1 mV for the supply, so the supply figures are on the
safe side.

Against the schematic column of the CI run of 6c43abc (with the wire loads of
the column before the assist, and PB 0.15 um wide), the macro on the
extracted column has 5 mV less wordline margin at ss and 8 mV less at sf,
16 mV less write-0 margin at the split and 0.10 ns more read access at ss,
-40 C, and drew 0.09 pJ more for a read and 8 nA more in standby at tt, with
the headers on. Runs that take the extracted wiring apart put the write-0
loss on the storage nodes' wiring and the read's on RBL and RWL (design
failures, "Write-0 margin lost on the extracted column" and "Read access
slower on the extracted column"). On the first drawing, with PB still 0.15 um
wide, the write-0 margin at the split was 249.5 mV against the 262 mV that
its row holds. PB is now 0.2 um wide.

The write assist lifted the wordline margin at ss with VDDP 50 mV low from
7.1 mV to 30.1 mV on the schematic column and 25.1 mV on the extracted one,
but the 100 mV that it aimed for is out of its reach, because the write of a 1
at ss is limited by how fast NB discharges QB with its gate at NW's pass
level, which the collapse does not raise (design failures, "Write assist: the
window of the cell against its collapsed rail" and "Wordline margin at ss
stays short of 100 mV"). At 105 C the same search gives 253.6 mV.
The collapse's delay is an rhigh resistor into a gate capacitance, whose
value falls as the devices slow down when hot, so the collapse lasts about as
long at both ends of the temperature range (design failures, "Collapse grew
with temperature").

Most of what the retention state leaves is the cells' own leakage, at ff the
off current of the pull-downs NB and NL. NB and NW stay 3 um wide and NL 1.5
um long for the write of a 1 at ss. Standby is 24.2 nA at tt, under the 40 nA
target and under the 79 nA of the latch bank that the macro replaces, but
3162 nA at ff, 1.32 V and 105 C, over the 3 uA target and the 1 uA stretch
figure (design failures, "Standby current outside the cells' rails" and
"Standby at ff stays above 3 uA"). In that run VDDC_ret of the 16 rows was
0.56 to 0.74 V over the five corners, and it drifted by at most 0.55 mV (ff)
over the measured window.

A write of a full inverse word takes 2.919 pJ at tt, over the 2 pJ that the
write energy is held to. VDDP gives 2.08 pJ of it, VDDA 0.72 pJ, CLK 0.07 pJ
and the moving inputs 0.05 pJ. A rewrite of the same word takes 1.65 pJ, so
the 16 WBLs that change, loaded by the drains of NW, take about 1.1 pJ from
VDDP. The row supply's two diodes conduct against each other for the whole
collapse, and cutting that path moved the collapsed level with the data by far
more than vddc_low_spread allows (design failures, "Crowbar of the collapse
pair" and "Write energy over 2 pJ").

The planted read-stack fault (fault_circuit_1) is caught again: the model
takes the read stack from the schematic cell, which carries the slip, and is
judged against the extracted column, drawn from the unpatched layout, so
model_agreement rose to 16.0 to 19.4 % over the five corners. The read
access now holds the wait for SAE, so the same slip is a smaller share of it
than before (21.8 to 31.3 % in the CI run of 74c99df).

The model (sram256/model.py) is fitted at each corner from block runs in the
model bench. It still describes the macro before the write assist, with no
VDDC_low or VDDC_ret (signoff/pending). It has no term of its own for the wait
for SAE, which its sense delay, fitted at each corner, holds at that corner's
supply and temperature. The March C- self-test controller
(rtl/bist_march.sv) catches each of the 36 faults injected into the
behavioural memory, and the stock OpenROAD flow routes it at 10 ns with
positive slack at both corners (flow/bist_flow.py).

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice with its shared library libngspice (the write_margin bench runs it
inside Python), xschem, Magic, Icarus Verilog, Yosys with its slang front end,
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3
with numpy, scipy, matplotlib, pytest, cocotb and the klayout module, and
`signoff`, the sign-off command that judges every figure against the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Build the netlists and simulate the whole macro at the typical corner (the
march of the function bench, 861 s at tt in the CI run of c9fb6ce):

    make sim-typical

Run the tests (unit tests of the measurements, the layout and its rule
script, then `signoff run` on every configuration in `signoff/`, then the open
items):

    make test

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Interface

| Port | Direction | Supply | Function |
|---|---|---|---|
| CLK | in | VDDP | low phase: input latches open, decode and WBL settle, RBL precharges. High phase: latches hold, one wordline opens |
| CE | in | VDDP | chip enable, no wordline opens when it is low at the rising edge |
| WE | in | VDDP | 1 writes D to word A, 0 reads word A to Q |
| A[3:0] | in | VDDP | word address |
| D[15:0] | in | VDDP | write data |
| Q[15:0] | out | VDDP | read data, valid by the access time and held until the next read. The access and energy figures are for one sg13g2_inv_1 input on each Q. More capacitance on Q slows the access and adds to the energy of a read that changes Q |
| SLEEP | in | VDDA | 1 holds every WWL low, so VDDP can be switched off or ramped, and puts every row supply in its retention state |
| VDDA | supply | | array and WWL drivers, always on |
| VDDP | supply | | periphery, from 1.08 V up to VDDA and at most 50 mV below it, off in standby |
| VSS | ground | | |

A, CE, WE and D must be stable from the setup time before CLK rises until
0.3 ns after CLK's rising 50 % crossing (the hold time). CLK must stay high
for at least 4.85 ns, the high phase at which every write bench runs. A write
takes most of it, and ss at -40 C is the slower end. At ss and 1.08 V with
VDDP 50 mV low, the cell flips up to 3.32 ns after WWL rises when a 0 is
written at -40 C, and up to 3.13 ns at 105 C (30 samples of
write_margin_split). The row supply must be back at least 0.5 ns before WWL
falls, and it is back 1.15 ns before at -40 C and 1.26 ns before at 105 C
(row_supply). The benches change every input exactly 0.3 ns after each rising
edge.

Standby is entered by holding CE low for one full cycle after the last write,
then raising SLEEP and switching VDDP off. SLEEP puts every row supply in its
retention state at once. Wake-up raises VDDP, runs two clock cycles with CE
low, then lowers SLEEP, and SLEEP must stay high until VDDP is back and those
two cycles have run. The first access may come at the first rising edge of
CLK at least 8 ns after SLEEP falls. The standby bench writes at that edge,
and at every corner each row's VDDC is back at 95 % of VDDA within 0.64 ns of
SLEEP's fall.

While VDDP is off, CLK, CE, WE, A and D may sit at any steady level from 0 V
to VDDA, because SLEEP holds every WWL low and RWL has no supply. The standby
bench parks every one of them at VDDA (CLK held high) for the measured window.
Before the retention state, that drew 126 nA at tt against 116 nA with all of
them at 0 V (schematic runs by hand). The retention state was not run with
the inputs at 0 V.

## Layout

One column (sram_column) is drawn in Magic Tcl, one script a block in
layout/, and `make layout` writes each block and the column into build/layout.
The 16 cells stand in mirrored pairs above the precharge, the sense stage and
the write driver: neighbouring rows share either the VSS rail, the contacts of
NB and NL on it and the substrate tie, or the contacts of NW on WBL. Each row
has its own VDDC rail on Metal3 across the column, which leaves the column at
its left edge for the row's supply. The column is 5.00 um wide and 79.46 um
tall, 397.3 um2 (the `sram_column.area_um2` figure of `signoff run
signoff/column.toml`), against 126.37 um and 631.85 um2 before the write
assist.

| Block | Height | Contents |
|---|---|---|
| sram7t_cell, 16 times | 3.36 um | the cell, with its n-well on the row's VDDC in a band between NB and NW, its well tie, and a substrate tie on the VSS edge shared with the mirrored row |
| rbl_precharge | 6.00 um | precharge device and the long-gate keeper, in a VDDP n-well |
| rbl_sense | 5.82 um | skewed inverter, SAE inverter and the clocked-CMOS output latch |
| wbl_driver | 13.60 um | the kit latch sg13g2_dllrq_1, placed from the kit's own layout and turned by 90 degrees, and the WBL driver in an n-well of its own on VDDW |

![The cell: NB at the foot on the VSS edge, the VDDC n-well with PB and PL, NW on the WBL edge at the top; NL and the read stack on the right](doc/sram7t_cell.png)

The cell is 5.00 by 3.36 um, 16.80 um2 at its pitch (18.95 um2 as signoff
measures its bounding box, which holds the shared contacts and the tie that
reach past the pitch), against 5.00 by 6.30 um before the write assist and
the aim of 15 um2. Its wells sit on the rows' own VDDC, 1.94 um apart across
a VSS edge and 2.94 um across a WBL edge, more than the 1.8 um that the kit
asks between wells of two nets; the height is set by NL's 1.5 um channel and
the read stack above it (design failures, "Cell redrawn for the write
assist").

The write driver is taller than the others because its VDDW n-well must stay
1.8 um from the VDDP n-well of the latch, and the 5.00 um pitch leaves no room
beside the turned latch. Signals that run along the column use Metal2 at fixed
tracks, those that run across the 16 columns use Metal3 (the wordlines, the
VDDC rails, PCH_B, SAE and DGATE_N), and two Metal4 straps carry VSS down the
whole column and VDDP down the periphery, with a via stack on every VSS rail.
WBL and RBL change track at the foot of the array, where a Metal2 jog joins
the cells' tracks to the periphery's.

| Net | Layer | x in the column (um) |
|---|---|---|
| WBL | Metal2 | 0.75 to 0.95 in the array, 0.25 to 0.45 in the periphery |
| D | Metal2 | 1.00 to 1.20 |
| VSS | Metal4 | 1.50 to 2.00 |
| SO | Metal2 | 2.40 to 2.60 |
| VDDP (periphery) | Metal4 | 3.00 to 3.50 |
| RBL | Metal2 | 3.55 to 3.75 in the array, 3.70 to 3.90 in the periphery |
| Q | Metal2 | 4.40 to 4.60 |

| Line across the row | Layer | y in an upright row (um) |
|---|---|---|
| VDDC | Metal3 | 0.85 to 1.15 |
| RWL | Metal3 | 1.85 to 2.06 |
| WWL | Metal3 | 2.75 to 2.96 |

![The foot of the column: write driver, sense stage, precharge and the first cells](doc/sram_column_foot.png)

Each block and the column have zero errors in the kit's KLayout DRC deck and
match their schematics in LVS, and every bench that holds the column
simulates its extracted netlist (Magic, capacitance only). From it, RBL
carries 14.9 fF of wiring, WBL 14.9 fF, and in each column one WWL 1.15 fF,
one RWL 1.50 fF and one VDDC rail 1.50 fF; each storage node carries about
1.5 fF, which costs write-0 margin (design failures, "Write-0 margin lost on
the extracted column"). The wire loads that stay in spice/gen_sram256.py are
estimated from the drawn pitch: the phase and predecode lines run along 16 row
drivers at the 3.36 um row pitch (10 fF each), and only short stubs are left
on the wordlines, the VDDC rails and the column controls, whose runs across
the columns are extracted.

The whole macro is estimated at about 0.008 mm2 from the column: 16 columns
make an 80 um by 79.5 um core (6,357 um2), and the row drivers, row supplies,
predecoders and control, not drawn yet, are taken as a 20 um strip beside it
(1,589 um2).

Our own script (sram256/layout_rules.py, `make layout-rules`) measures two
rules of the kit again on the column: LU.b, that every part of an N+ area
outside an n-well lies within 20 um of a substrate tie with a contact, and the
spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The column has no
violation of either, and its farthest N+ point is 5.08 um from a tie. The
script is stricter than the kit's deck in two places, found on small test
layouts: the deck reports no gap between two lines that are both wide, and it
passes an N+ area when any part of it is within reach of a tie, even one
without a contact. signoff can't run the script as a bench (see
signoff/pending), so CI runs it through make and fails on any violation.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of
the project, and the check named must then fail.

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| fault_layout | precharge_via.patch | the via from the precharge and keeper drains to the RBL track is left out of layout/rbl_precharge.tcl | lvs of rbl_precharge and sram_column (signoff/column.toml) |
| fault_layout_2 | ng_gate_link.patch | the poly that joins NG's gate to NL's gate in layout/sram7t_cell.tcl starts 0.05 um short of NL's gate, so NG's gate floats | lvs of sram7t_cell and sram_column (signoff/column.toml); the kit's DRC also fails on it (Gat.b), in a `signoff run --only drc,lvs` on a patched copy |
| fault_circuit_2 | pullup_gate.patch | the gate label of the cell's PL pull-up reads Q in place of QB, so PL is diode-connected | hold_snm, 0 mV against 100 (signoff/sram256.toml) |
| fault_circuit_1 | read_stack_width.patch | the cell's QB-gated read device MNG is drawn 0.15 by 0.3 um, the pull-up's size, in place of 0.6 by 0.13 um | model_agreement, through the model bench (signoff/sram256.toml) |
| fault_assist | collapse_tap.patch | the row supply's NAND3 takes its delayed input from the second delay inverter in place of the third, so VDDC collapses late and is still down when WWL falls | vddc_return, VDDC back 1.17 ns after WWL falls at ss (row_supply bench, signoff/sram256.toml) |
| fault_retention | retention_diode.patch | the gate of MNRET1, the top device of the row supply's retention stack, is labelled SLEEP_B in place of VDDA, so the stack is off in standby and no diode holds VDDC | retention_row_errors, 16 cells lost at tt, ff and fs (row_supply_retention bench, signoff/sram256.toml) |
| fault_logic | compare_width.patch | the self-test controller's compare vector is one bit short, so a miscompare on bit 15 never sets fail | bist_bench, the stuck-at-1 on bit 15 of word 15 goes uncaught (signoff/sram256.toml) |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | the column (hand-written) and the top level (typed out by `gen_sram256.py`) |
| layout/ | the drawn blocks and the column as Magic Tcl scripts, and the plot script for the layout figures |
| benches/ | ngspice testbenches; the macro benches are typed out by `gen_benches.py`; design studies that split a bench's supply current by block or device (`make energy-split`, `make standby-split`) |
| sram256/ | the measurements that the benches run (noise margin, searches, access time, bit and wordline errors), the layout rule script, the timing and margin model with its block runs and records, and the behavioural memory of the logic benches |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's configuration, constraints and script for the stock OpenROAD flow |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the locked limits and the list of open items |
| study/ | the corner crossings, a configuration run outside CI by `make crossings`, the write assist's window sweep on one cell (assist_window.py, run by hand), and the extracted column's margins with its wiring taken apart (extraction_split.py, `make extraction-split`) |
| doc/ | datasheet with its plots and results by corner (`make datasheet-plots`), model records (`make model-records`), design review, design failures, layout plots (`make layout-plots`) |
| tests/ | unit tests of the measurements, the model and the rule script, the controller's cocotb bench and reset test (tests/bist), and the planted faults |

## CI time

The clean-clone run of `.ci/run` at commit c9fb6ce, with an empty HOME and
CI=true, took 100.7 minutes of wall time on 8 cores with at most 3 sign-off
runs at once, and 294.9 CPU minutes (user 17506 s, system 187 s, from
/usr/bin/time). That is over the 200 CPU minutes that a run may take, and on
2 cores of the same machine the run would need about 150 minutes, over the
120 that CI allows. The machine was slower than the one of the earlier runs:
the benches that this commit left alone took 176.8 CPU minutes against 101.1
in the run of 74c99df, 1.75 times as long, so the run would take about 169
CPU minutes at that run's speed, against 168.4 for the run of 88469a6. Each
bench's share below is the sum of its runs' times (from the times of each run
folder's files), in the run of c9fb6ce and in the run of 74c99df. The planted
faults of signoff/sram256.toml took 276 s of wall time more, most of it the
model bench again at five corners.

| Bench | Runs | CPU minutes, c9fb6ce | CPU minutes, 74c99df |
|---|---|---|---|
| write_margin_split | 60 | 76.6 | 41.2 |
| function | 5 | 73.8 | 41.4 |
| write_margin | 30 | 23.3 | 12.2 |
| standby | 5 | 22.2 | 14.0 |
| wordline_margin | 30 | 17.7 | 10.5 |
| read_energy | 1 | 11.6 | 3.2 |
| input_hold | 8 | 9.7 | 4.7 |
| hold_snm_low | 150 | 7.6 | 5.9 |
| hold_snm_ret | 150 | 7.0 | 4.7 |
| model | 5 | 5.9 | 3.5 |
| read_access | 2 | 5.7 | 3.5 |
| control | 5 | 5.5 | 2.8 |
| write_energy | 2 | 4.7 | 3.5 |
| keeper | 60 | 3.9 | 2.4 |
| column | 5 | 3.0 | 2.2 |
| bist_flow | 1 | 2.7 | 1.6 |
| hold_snm | 150 | 2.0 | 1.0 |
| row_supply | 6 | 0.8 | 0.5 |
| row_supply_retention | 6 | 0.2 | 0.1 |
| bist, bist_reset | 2 | 0.1 | 0.1 |

The read_energy bench now runs three read cases and runs them again with more
wire on Q, 110 ns and then 90.5 ns of the whole macro against 60 ns before,
so it took 11.6 CPU minutes, about 6.6 at the speed of the run of 74c99df.
The function bench took 861 s at tt against 495 s there.

Each bench's time limit in `signoff/sram256.toml` is about twice its longest
run on a loaded machine: 20 minutes for function, 10 for standby, the model and
the flow, 8 for write_margin_split, and 5 for the other margin benches, the
write energy bench, the hold-time bench and the logic benches. The other
benches keep the default of 30: read_energy takes about 12 minutes, and the
rest under 3.

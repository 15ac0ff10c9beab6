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
                             +------------+ x16+---------------+
                              RWL (VDDP)            | RBL
                              WWL (VDDA)     +---------------+
                                             | rbl_precharge |  x16, precharge and keeper
                                             | rbl_sense     |  x16, skewed inverter and output latch
                                             +---------------+
                                                    |
                                                 Q[15:0]
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on 24 December
2026 at commit 2666fce (`signoff run`), simulated on the schematic: the xschem
netlists of the leaf cells, the hand-written and generated SPICE above them,
and the kit's wire-load capacitors. No block is drawn yet, so no figure comes
from an extracted layout, and the model is not built. The rows that the
specification puts on the extracted column (read_access, write1_margin,
write0_margin) name the cell sram_column and pass on its schematic until it is
drawn. Rows with samples take 30 mismatch samples with fixed seeds, and give
the worst unless the limit says otherwise.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt | function |
| function | 0 bits | 0 bits at each corner | tt, ss, ff, sf, fs | function |
| wordline_errors | 0 lines | 0 lines at each corner | tt, ss, ff, sf, fs | function |
| read_access | at most 5 ns | 1.145 ns (-40 C), 1.101 ns (105 C) | ss, 1.08 V | read_access |
| write1_margin | at least 50 mV | 338 mV | ss, -40 C | write_margin |
| write0_margin | at least 200 mV | 262 mV | ss, -40 C | write_margin |
| write1_wordline_margin | mean less 3 sigma at least 10 mV | 19.8 mV (ss), 70.3 mV (sf) | ss and sf, -40 C | write_margin |
| hold_snm | at least 100 mV | 193 mV (ff), 231 mV (fs), 316 mV (tt), 380 mV (sf), 415 mV (ss) | every corner at 1.08 V | hold_snm |
| standby_leakage | at most 250 nA | 126 nA | tt | standby |
| standby_leakage_hot (stretch) | at most 1000 nA | 4321 nA, missed | ff, 1.32 V, 105 C | standby |
| retention_errors | 0 cells | 0 cells at each corner | tt, ss, ff, sf, fs | standby |
| read_energy | at most 2 pJ | 1.637 pJ | tt | read_energy |
| read_energy_word_errors | 0 bits | 0 bits | tt | read_energy |
| keeper_hold | at least 100 mV | 426 mV (sf) | every corner | column |
| keeper_hold_mismatch | at least 100 mV | 431 mV | ff and fs, 105 C | keeper |

The wordline search now resolves 2 mV (it resolved 10.8 mV before), which is
most of the rise of the ss figure from 12.8 mV. The worst write-1 margin at ss
fell from 388 to 338 mV (sample 14) in the same change, which also moved the
control's timing and the search, and the two causes were not separated. The
Q=0 lobe sets the hold margin at fs and ff, 105 C. The block benches hold the
timing of the control at every corner: the data latches, the last input
latches to close, close 0.195 ns after CLK rises at ss (against the 0.3 ns hold
time), and the wordlines are below 10 % at least 0.31 ns before precharge
starts (ff).

Every binding row on the schematic is met. Read energy came down from 2.53 pJ
with the output latch, row driver and control changes described in the design
failures, and what is left is mostly the full swing of the 16 RBLs. The stretch
leakage at ff stays missed. Rows not met, and parts not built yet, are listed
in `signoff/pending`, which CI prints.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice with its shared library libngspice (the write_margin bench runs it
inside Python), xschem, Python 3 with numpy and pytest, and `signoff`, the
sign-off command that judges every figure against the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Build the netlists and simulate the whole macro at the typical corner (the
march of the function bench, about 25 minutes):

    make sim-typical

Run the tests (unit tests of the measurements, then `signoff run` on every
configuration in `signoff/`, then the open items):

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
| Q[15:0] | out | VDDP | read data, valid by the access time and held until the next read |
| SLEEP | in | VDDA | 1 holds every WWL low, so VDDP can be switched off or ramped |
| VDDA | supply | | array and WWL drivers, always on |
| VDDP | supply | | periphery, at most 50 mV below VDDA, off in standby |
| VSS | ground | | |

A, CE, WE and D must be stable from the setup time before CLK rises until
0.3 ns after CLK's rising 50 % crossing (the hold time). The benches change
every input exactly 0.3 ns after each rising edge. Standby is entered by
holding CE low for one full cycle after the last write, then raising SLEEP and
switching VDDP off. Wake-up raises VDDP, runs two clock cycles with CE low,
then lowers SLEEP.

While VDDP is off, CLK, CE, WE, A and D may sit at any steady level from 0 V
to VDDA, because SLEEP holds every WWL low and RWL has no supply. The standby
bench parks every one of them at VDDA (CLK held high) for the measured window,
which draws 126 nA at tt against 116 nA with all of them at 0 V (the first
from `signoff sim` of the standby bench, the second from the same deck with
its input sources at 0 V, run by hand, both on the schematic). SLEEP itself must stay
high until VDDP is back and two cycles have run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | the column (hand-written) and the top level (typed out by `gen_sram256.py`) |
| benches/ | ngspice testbenches; the macro benches are typed out by `gen_benches.py`; design studies that split a bench's supply current by block or device |
| sram256/ | the measurements that the benches run (noise margin, searches, access time, bit and wordline errors) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| study/ | the corner crossings, a configuration run outside CI by `make crossings` |
| doc/ | design review, design failures |
| tests/ | unit tests of the measurements |

## CI time

The clean-clone run of `.ci/run` at commit 2666fce, with an empty HOME and
CI=true, ended with exit 0 and SIGNOFF OPEN in 22.8 minutes of wall time on
8 cores. It took 178 CPU minutes (user 10643 s, system 38 s, from
/usr/bin/time), against an aim of 180, so a 2-core machine needs about 90
minutes. Each bench's share below is the sum of its runs' times in that run
(one ngspice process a run).

| Bench | Runs | CPU minutes |
|---|---|---|
| function | 5 | 94.6 |
| write_margin | 60 | 47.3 |
| standby | 5 | 14.9 |
| read_access | 2 | 5.4 |
| control | 5 | 5.1 |
| column | 5 | 3.6 |
| keeper | 60 | 3.3 |
| read_energy | 1 | 2.6 |
| hold_snm | 150 | 1.5 |

The function bench runs at 142 to 152 timepoints a cycle, against 244 to 276
before its charge tolerance was set (see the design failures), and write_margin
runs about 22 transients a sample in one ngspice process. Each bench's time
limit in `signoff/sram256.toml` is about twice its longest run on a loaded
machine: 60 minutes for function, 10 for standby and 5 for write_margin. The
other benches take under 3 minutes and keep the default of 30.

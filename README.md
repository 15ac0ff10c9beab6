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

Figures from `signoff sim` runs of the schematic (xschem netlists of the leaf
cells, hand-written and generated SPICE above them, kit wire-load capacitors),
with the bench and corner named. No block is drawn yet, so no figure comes from
an extracted layout, and the model is not built. The full table at every
corner is written by `signoff run` into `build/signoff/sram256/`.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed in `signoff/pending`, which
CI prints.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice, xschem, Python 3 with numpy and pytest, and `signoff`, the
sign-off command that judges every figure against the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Build the netlists and simulate the whole macro at the typical corner (the
march of the function bench, about 20 minutes):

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

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | the column (hand-written) and the top level (typed out by `gen_sram256.py`) |
| benches/ | ngspice testbenches; the macro benches are typed out by `gen_benches.py` |
| sram256/ | the measurements that the benches run (noise margin, bisection, access time, bit and wordline errors) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, design failures |
| tests/ | unit tests of the measurements |

## CI time

CI_TIME

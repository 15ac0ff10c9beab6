sram256 datasheet
=================

sram256 is a 256-bit synchronous SRAM macro on IHP SG13G2 for the always-on
domain of sensor-interface chips. It holds 16 words of 16 bits in a 16 by 16
array of read-decoupled seven-transistor cells, and runs from 1.08 to 1.32 V
over -40 to 105 C. The array and the write wordline drivers sit on the
always-on supply VDDA. The periphery sits on VDDP, which can be switched off in
standby while the cells keep their data.

Each cell is a latch written through one NMOS device from the write bitline
WBL. A two-transistor stack, gated by the cell's QB node and the read
wordline, discharges a separate read bitline RBL, so a read never disturbs the
latch. A skewed inverter senses RBL, and a clocked output latch drives Q.

The cell's pull-ups sit on a supply of their row's own, VDDC, which a row
supply beside each row driver holds at VDDA. A write collapses the written
row's VDDC for the first part of the WWL pulse, to a level set by two diodes
(about 0.52 V at ss and 0.75 V at ff), so that the QB inverter's pull-up no
longer fights the write of a 1, and brings it back to VDDA while WWL is still
high, so that a 0 is written on the full rail. In standby, SLEEP puts each row
supply in a retention state that holds VDDC at VDDC_ret, where a stack of
three NMOS diodes from VDDA passes the row's own leakage.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Function
   * - CLK
     - in
     - VDDP
     - low phase: input latches open, decode and WBL settle, RBL precharges; high phase: latches hold, one wordline opens
   * - CE
     - in
     - VDDP
     - chip enable; no wordline opens when it is low at the rising edge
   * - WE
     - in
     - VDDP
     - 1 writes D to word A, 0 reads word A to Q
   * - A[3:0]
     - in
     - VDDP
     - word address
   * - D[15:0]
     - in
     - VDDP
     - write data
   * - Q[15:0]
     - out
     - VDDP
     - read data, valid by the access time and held until the next read. The access and energy figures are for one sg13g2_inv_1 input on each Q. More capacitance on Q slows the access and adds to the energy of a read that changes Q
   * - SLEEP
     - in
     - VDDA
     - 1 holds every WWL low, so VDDP can be switched off or ramped
   * - VDDA
     - supply
     -
     - array and WWL drivers, always on
   * - VDDP
     - supply
     -
     - periphery, from 1.08 V up to VDDA and at most 50 mV below it, off in standby
   * - VSS
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA
     - 1.08 to 1.32 V
   * - VDDP
     - 1.08 V up to VDDA, and at most 50 mV below VDDA; 0 V in standby
   * - Temperature
     - -40 to 105 C
   * - Clock period
     - 10 ns, the period of every bench

Timing
------

The macro latches A, CE, WE and D while CLK is high and opens one wordline in
that phase. A read puts the word on Q within the access time after the rising
edge. Q then holds until the next read, so a read can be sampled at the next
rising edge.

.. code-block:: text

              setup                hold 0.3 ns
            |<------>|             |<->|
   CLK  ____/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾‾\_________
   A, D ==X=====================X=========================
   CE, WE   (stable from CLK falling to 0.3 ns after CLK rises)
   Q    ===========================X=====================
                                   |<--->|
                                   access

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - Setup of A, CE, WE, D
     - stable by the falling edge of CLK
     - the input latches are transparent while CLK is low; every bench changes the inputs 9.7 ns before the edge, and no shorter setup was simulated
   * - Hold of A, CE, WE, D
     - 0.3 ns after CLK's rising 50 % crossing
     - a D change later than 0.146 ns after the edge no longer reaches WBL, at ss with VDDP 50 mV under VDDA, the worst case (input_hold bench, schematic, nominal devices)
   * - CLK high
     - at least 4.85 ns
     - the high phase of every write bench, set at ss, 1.08 V and -40 C with VDDP 50 mV low, the slower end: the 0 flips up to 3.32 ns after WWL rises there and 3.13 ns at 105 C, and VDDC is back 1.15 ns before WWL falls (write_margin_split and row_supply, CI run of c9fb6ce)
   * - First access after SLEEP falls
     - at least 8 ns, at a rising edge of CLK
     - every row's VDDC is back at 95 % of VDDA within 0.64 ns of SLEEP's fall at every corner (standby bench, CI run of 74c99df)
   * - Access, CLK to Q
     - at most 5 ns (specification)
     - 1.551 ns at ss, 1.08 V and -40 C, and 1.687 ns at 105 C, on the 16 extracted columns, each Q on one sg13g2_inv_1 input (CI run of c9fb6ce)
   * - Cycle
     - 10 ns
     - every bench runs at 10 ns

Standby
-------

Standby is entered by holding CE low for one full cycle after the last write,
then raising SLEEP and switching VDDP off. Wake-up raises VDDP, runs two clock
cycles with CE low, then lowers SLEEP, and the first access may come at the
first rising edge of CLK 8 ns or more after SLEEP falls. While VDDP is off,
CLK, CE, WE, A and D may sit at any steady level from 0 V to VDDA, because
SLEEP holds every WWL low and RWL has no supply.

SLEEP turns off each row supply's header and floor diode, and a stack of three
NMOS diodes from VDDA holds the row's VDDC at VDDC_ret, where the stack passes
the row's own leakage. The level follows the NMOS corner, because the row's
leakage is mostly the off current of the cells' NMOS devices, and it is lowest
at fs. The standby bench starts each row at the VDDC_ret of a DC run of its
own deck, parks the inputs at VDDA, and then wakes the macro with CE and WE
high and inverted data during the VDDP ramp, writes one row at the first edge
after SLEEP falls and enters standby again. No cell changed at any corner.
Figures from the CI run of 74c99df, the macro on 16 extracted columns, the hold
margin on the schematic cell at the level of a schematic row holding all ones
(row_supply_retention and hold_snm_ret, worst of 30 samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDC_ret, macro
     - VDDC_ret, one row of ones
     - Standby current
     - Hold margin at VDDC_ret
     - VDDC back after SLEEP falls
   * - tt
     - 0.72 V
     - 0.69 V
     - 24.2 nA
     - 243.9 mV
     - 0.38 ns
   * - ss
     - 0.57 V
     - 0.61 V
     - 0.30 nA
     - 223.7 mV
     - 0.64 ns
   * - ff
     - 0.73 to 0.74 V
     - 0.67 V
     - 3162 nA
     - 167.9 mV
     - 0.26 ns
   * - sf
     - 0.61 V
     - 0.66 V
     - 0.85 nA
     - 264.6 mV
     - 0.45 ns
   * - fs
     - 0.56 V
     - 0.51 V
     - 1148 nA
     - 119.5 mV
     - 0.51 ns

At ss and sf, -40 C, the standby bench needs a shunt of 1e13 ohm on every
node to find its operating point, and the shunts draw about 0.1 nA of the
figures there. At tt they added 0.11 nA against a shunt of 1e15 ohm, which
converges only warm. The macro's VDDC_ret at ss, 0.57 V, sits below the 0.61
V of the single row, which has no shunts. We suspect the shunts are part of
the difference, but the two were not run apart.

At tt the macro draws 24.2 nA in standby, against the specification's 250 nA
and the 40 nA target of the retention state. At ff, 1.32 V and 105 C it draws
3162 nA, which misses both the 3 uA target and the 1 uA stretch figure.
Most of it is the off current of the cells' pull-downs NB and NL, which the
write of a 1 sizes (the split by device is in the design failures).

.. image:: standby.png

The plot is of the macro before the write assist, with every VDDC at VDDA
(`make standby-temperature`, run by signoff sim on the sources of commit
fb4fda4): standby grew from 73 nA at -40 C to 880 nA at 105 C at tt and 1.2 V.
It was not made again for the retention state.

Read energy
-----------

The read_energy bench reads all-zero words through the macro on 16 extracted
columns at tt, each Q on one sg13g2_inv_1 input, and takes each read's cycle
from rising edge to rising edge, less the quiet leakage. That cycle also
latches and decodes the next address. Figures from the CI run of c9fb6ce, in
pJ:

.. list-table::
   :header-rows: 1

   * - Read
     - VDDA
     - VDDP
     - CLK
     - Inputs
     - Total
     - Total, 10 fF more on each Q
   * - all-zero word between reads of an all-one word, four address bits changing
     - 0.000
     - 1.826
     - 0.075
     - 0.008
     - 1.909
     - 1.920
   * - all-zero word after another, four address bits changing
     - 0.000
     - 1.675
     - 0.075
     - 0.008
     - 1.758
     - 1.757
   * - all-zero word read twice at one address
     - 0.001
     - 1.507
     - 0.076
     - 0.000
     - 1.584
     - 1.585

Each is within the 2 pJ of the specification. The read after an all-one word
costs most, because every bit of Q falls. In the other two Q stays low, so
more wire on Q costs nothing there.

Write energy
------------

The write_energy bench writes a full inverse word and then the same word
again into one row of the macro on 16 extracted columns, and splits each
cycle's energy by supply, less the quiet leakage. Figures from the CI run of
c9fb6ce, in pJ:

.. list-table::
   :header-rows: 1

   * - Cycle, corner
     - VDDA
     - VDDP
     - CLK
     - Inputs
     - Total
   * - full inverse word, tt
     - 0.72
     - 2.08
     - 0.07
     - 0.05
     - 2.92
   * - full inverse word, ff
     - 1.19
     - 2.65
     - 0.09
     - 0.06
     - 3.99
   * - rewrite, tt
     - 0.57
     - 1.00
     - 0.08
     - 0.01
     - 1.65
   * - rewrite, ff
     - 0.97
     - 1.32
     - 0.10
     - 0.01
     - 2.40

The full inverse word at tt misses the 2 pJ that the write energy is held to.
Most of VDDP's share is the 16 WBLs that change, each loaded by 16 NW drains
3 um wide. VDDA's share drives WWL and the row supply's collapse, whose two
diodes conduct against each other while it lasts (design failures, "Write
energy over 2 pJ").

Results
-------

The results below and their plots are those of the macro before the write
assist, on the column drawn for that cell (CI run of 41fd32f). The column is
now redrawn for the assist: the assisted macro's results on it, from the CI
run of 301b342, are in the README, and its area is below.

Every figure in this section comes from the clean-clone CI run of commit
41fd32f on 25 December 2026 (`signoff run` on signoff/sram256.toml, SIGNOFF
PASS, and on signoff/column.toml), unless it names another run. The column is
drawn, and every bench that holds it simulates its extracted netlist (Magic,
capacitance only). The control, predecoders, row drivers and the cell in its
own bench are xschem schematics with the kit's wire-load capacitors. Rows with
samples take 30 mismatch samples with fixed seeds, and give the worst unless
the limit says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
     - Source
   * - function
     - 0 bits
     - 0 bits at every corner
     - tt, ss, ff, fs, sf
     - extracted columns
   * - read_access
     - at most 5 ns
     - 1.216 ns (-40 C), 1.178 ns (105 C)
     - ss, 1.08 V
     - extracted columns
   * - write1_margin
     - at least 50 mV
     - 244.7 mV, worst of 30
     - ss, 1.08 V, -40 C
     - extracted column
   * - write0_margin
     - at least 200 mV
     - 261.6 mV, worst of 30
     - ss, 1.08 V, -40 C
     - extracted column
   * - write1_wordline_margin
     - mean less 3 sigma at least 10 mV
     - 10.26 mV (ss), 62.5 mV (sf)
     - ss and sf, -40 C
     - extracted column
   * - hold_snm
     - at least 100 mV
     - 193.3 mV, worst of 30 (ff)
     - every corner, 1.08 V
     - schematic cell
   * - standby_leakage
     - at most 250 nA
     - 135 nA
     - tt
     - extracted columns
   * - standby_leakage_hot (stretch)
     - at most 1000 nA
     - 4313 nA, missed
     - ff, 1.32 V, 105 C
     - extracted columns
   * - read_energy
     - at most 2 pJ
     - 1.745 pJ, an all-zero word read right after an all-one word, one address bit changing
     - tt
     - extracted columns
   * - model_agreement
     - at most 15 %
     - 0.4 to 4.8 % (worst at fs)
     - every corner
     - model against one extracted column
   * - keeper_hold_mismatch
     - at least 100 mV
     - 437 mV, worst of 30
     - ff and fs
     - extracted column
   * - input_hold
     - at most 0.3 ns
     - 0.204 ns
     - ss
     - schematic control

By corner
~~~~~~~~~

Every row below is the worst over the run's samples at that corner, from the
same run. The macro rows (function, wordline and retention errors) simulate
the 16 extracted columns with the decoder and control as schematics, the
keeper rows the extracted column alone, the control rows the control,
predecoders and row drivers as schematics, and hold_snm the schematic cell.

.. include:: corner_results.rst

Read access
~~~~~~~~~~~

.. image:: access.png

The model (lines) takes read access as the wordline delay to the RWL's 50 %
point, the RBL discharge down to the sense trip point, and the sense and latch
delay. The discharge integrates the read stack's current over the RWL's rising
edge, with the stack's current fitted over supply and temperature and RBL's
capacitance taken from the extracted column. The points are transistor runs:
squares for the whole macro at ss, circles for one extracted column
at each corner's own supply and temperature, read in the model bench. The
tables over 1.08 to 1.32 V and -40 to 105 C are in the model records.

The model's lines, the circles and the table below come from the model bench of
the same CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Extracted column (ns)
     - Difference
   * - tt, 1.2 V, 27 C
     - 0.766
     - 0.745
     - 2.9 %
   * - ss, 1.08 V, -40 C
     - 1.252
     - 1.243
     - 0.7 %
   * - ff, 1.32 V, 105 C
     - 0.540
     - 0.521
     - 3.7 %
   * - fs, 1.08 V, 105 C
     - 0.982
     - 0.938
     - 4.8 %
   * - sf, 1.08 V, -40 C
     - 0.973
     - 0.969
     - 0.4 %

At ss the one column reads in 1.243 ns against 1.216 ns for the whole macro
of extracted columns, so the lumped loads of the other columns are about 2 %
pessimistic. Over the whole range the model's slowest access is 1.269 ns (ss,
1.08 V, 27 C), and at 3 sigma of read-stack mismatch it is 1.282 ns at ss and
-40 C.

Write and hold margins
~~~~~~~~~~~~~~~~~~~~~~

.. image:: write_margins.png

.. image:: butterfly.png

The histogram holds the 30 mismatch samples of the write_margin bench on the
extracted column. The model's write margins come from the WBL driver's supply
level at which NW's pass level reaches the QB inverter's trip point, the Q
level at which the inverter moves QB by half the supply within the WWL pulse,
moved by the trip point's mismatch spread. At ss and nominal matching the
model gives 387 mV on write 1, 260 mV on write 0 and 33 mV on the wordline
(model bench of the CI run), against 430, 278 and 40 mV from the write_margin
bench at nominal matching (signoff sim with no samples, on the sources of
commit eded3e0, whose write_margin bench is the CI run's). Write 1 is a
cliff. Once the trip point nears the highest level that NW can pass, the
margin falls fast, and the model puts the write-1 and wordline limits at 4 to
5 sigma (the model records). The butterfly is the worst of the 150 hold
samples of the CI run. The model's hold margin at 1.08 V is 187 mV at 3 sigma
at ff, the worst corner.

Area
----

The cell of the write assist is 5.00 by 3.36 um (16.80 um2 at its pitch,
18.95 um2 as signoff measures its bounding box), and the column drawn with it
5.00 by 79.46 um (397.3 um2), against 5.00 by 126.37 um (631.85 um2) before
the assist. Sixteen columns make an 80 by 79.5 um core, and with a 20 um
strip for the row drivers, row supplies, predecoders and control, which are
not drawn yet, the macro comes to about 0.008 mm2.

.. image:: sram7t_cell.png

.. image:: sram_column.png

Self-test
---------

rtl/bist_march.sv runs March C- over the 16 words, {up(w0); up(r0,w1);
up(r1,w0); down(r0,w1); down(r1,w0); up(r0)}, once for each of five data
backgrounds (0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, each with its inverse
through the w1 operations), so that coupling between any two bits of a word is
reached. It issues one access every cycle and compares Q at the second rising
edge after the access leaves it. A run takes 802 cycles from start to done.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro's CLK
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a run when idle
   * - ce, we, a[3:0], d[15:0]
     - out
     - to the macro, from registers on the rising edge
   * - q[15:0]
     - in
     - from the macro
   * - done
     - out
     - set when the last read has been compared
   * - fail
     - out
     - set on the first miscompare, held to the end of the run
   * - fail_address[3:0], fail_bit[3:0]
     - out
     - word and lowest failing bit of the first miscompare

Its outputs to the macro must change no earlier than the macro's 0.3 ns hold
time after CLK rises, and settle before CLK falls. The flow script
(flow/bist_flow.py) constrains them so, with set_output_delay -min -0.3 and
-max 5.0 against the 10 ns clock, and takes Q with an input delay of up to
5 ns, the specification's access limit.

In the CI run the controller, routed by the stock flow at a 10 ns clock with a
5 % derate, had no router violation, a worst setup slack of 2.70 ns (slow
Liberty, 1.08 V and 125 C) and 4.06 ns (fast, 1.32 V and -40 C), and a worst
hold slack of 0.46 ns (slow) and 0.20 ns (fast). The flow's hold repair adds
buffers on the outputs to the macro and on Q, because Q's minimum input delay
is taken as 0 ns. The cocotb bench had 0 failed checks, and the reset test
left no output unknown.

The cocotb bench runs the controller in Icarus against the behavioural memory
(sram256/memory.py), whose Q follows a read by the model's access time at tt,
1.2 V and 27 C, and which refuses any input that changes within 0.3 ns after
CLK rises. A wrapper delays the controller's outputs by 1 ns, standing for the
routed path, which the flow holds to at least 0.3 ns. The same build with no
delay is refused by the memory's hold check, as it must be.

.. list-table::
   :header-rows: 1

   * - Fault injected
     - Cases
     - Caught
   * - stuck-at 0 and 1, four cells
     - 4
     - 4
   * - transition, 0 to 1 and 1 to 0
     - 2
     - 2
   * - inversion coupling, both edges, both directions, neighbouring bits of a word and the same bit of neighbouring words
     - 8
     - 8
   * - idempotent coupling, as above, setting 0 and setting 1
     - 16
     - 16
   * - address decoder: an address that reaches no word, another word, or two words (read as AND and as OR)
     - 6
     - 6

No injected fault is a known miss of March C- with these backgrounds. The
bench prints the whole table, with the first failing address and bit of each
case.

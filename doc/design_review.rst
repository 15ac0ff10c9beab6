Design review
=============

The plan of the macro was reviewed before design work by readers who had only
the requirements and the plan, and who worked concrete cases through it. Each
finding below was fixed in the plan before the blocks were drawn. The table
gives the case that failed, its severity, the fix and the bench or run that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the address registered at the rising edge and the phases taken
       straight from CLK, the previous row's select is still asserted for 0.5
       to 1 ns after the edge, so back-to-back writes of 0x5555 and 0xAAAA
       overwrite half the bits of the previous row, and back-to-back reads
       drain RBL through the wrong row.
     - serious
     - Inputs pass through latches that are transparent while CLK is low, so
       decode and WBL settle before the edge. At the falling edge the
       wordlines close first, then precharge turns on, then the latches open.
     - function bench (wordline_errors and the march order) at every corner;
       read_access reads row 15 right after row 14.
   * - DR2
     - Writing a 1 through one NMOS at ss, 1.08 V and -40 C: the access device
       passes only about 0.5 V, near the QB inverter's trip point, so a cell
       may not write, and lowering the trip point costs the Q=0 hold lobe at
       105 C.
     - serious
     - The cell is sized for a low QB trip point (wide NB, weak PB) and a
       weak, long NL. The window is measured at its own corners, 30 samples
       each. A collapsed row supply is kept in reserve if the window closes.
     - write_margin at ss (and the cell study at sf), hold_snm at every
       corner; results in the section below.
   * - DR3
     - A WWL driven from VDDP cannot write a 1 when VDDP sits below VDDA,
       because the pass level falls with the gate while the trip point rises
       with the cell supply.
     - serious
     - The WWL stage of the row driver is powered from VDDA. VDDP is at most
       50 mV under VDDA.
     - write_margin bisects the WBL high level, which is VDDP.
   * - DR4
     - A checkerboard written as 16-bit words sees no fault on A[3:1]: a
       latch of A[3] fed from A[2] maps each word onto a row of the same
       parity, which holds the expected word.
     - serious
     - March order: write ascending, read and write the inverse ascending,
       read descending.
     - function bench; a unit test of the march against an aliased address
       map; a run with the alias planted in a copy (section below).
   * - DR5
     - A row driver without its SLEEP clamp can write while VDDP ramps, and
       the only standby row (leakage) still passes. Wake-up ran at two
       corners with a 200 ps ramp, which hides the half-powered window.
     - serious
     - retention_errors is a row at every corner, and VDDP ramps over three
       clock cycles with CE and WE high and inverted D.
     - standby bench at every corner.
   * - DR6
     - The CI budget counted the function bench alone. Standby, the model at
       five corners, 150 hold runs, 30 write-margin samples and the fault
       reruns bring the total near the 30-minute aim.
     - serious
     - Every bench and fault run is budgeted, no fault is aimed at the
       function bench, and each bench's minutes follow the measured
       timepoints a cycle.
     - the CI run, whose wall time the README records.
   * - DR7
     - The column's write driver ran rail to rail, so no bench could set a
       WBL level without an ideal source against the driver, and read_access
       had neither predecoder nor the real RWL load.
     - serious
     - The driver's last stage sits on VDDW and VSSW ports. write_margin has
       the control, predecoders and row driver 15 in front. read_access runs
       on the whole macro.
     - write_margin and read_access benches.
   * - DR8
     - With NG gated by QB, a stored 1 leaves RBL high and SO low, and a latch
       that passes SO gives Q = 0. Every bit reads complemented, and a
       checkerboard test passes anyway, because the complement of the
       checkerboard is its inverse.
     - minor
     - The output latch inverts SO. The polarity is fixed in the datasheet.
     - function bench compares every bit with the word written, and the
       march reads a word before its inverse is written.
   * - DR9
     - A NAND2 predecoder feeding a NAND2 row gate: the row gate sees two
       active-low lines, and address 0 opens nine rows.
     - minor
     - The predecoder is a NAND2 followed by an inverter, so its lines are
       active high.
     - function bench, wordline_errors.
   * - DR10
     - The output latch opens while RBL is still precharged, so a 0 read after
       a 0 pulses Q high, and a first crossing gives a short, false access
       time.
     - minor
     - The access time is the last crossing of Q before the falling edge, with
       the latched value checked.
     - read_access bench and its unit tests.
   * - DR11
     - The write-1 margin as defined is a cliff: above about 0.5 V on WBL the
       passed level is capped at VDD less a threshold, so the row prints about
       600 mV for any cell that writes at all.
     - minor
     - write1_wordline_margin_mv (VDDA less the lowest WWL level that still
       writes a 1) is printed beside it and carried in the model.
     - write_margin bench.
   * - DR12
     - With WBL following D every cycle, a read that brings new D swings 16
       WBLs, which with full RBL swings and the input latches breaks the 2 pJ
       read energy.
     - minor
     - The data latches open only in write cycles, so WBL moves only when a
       write is coming.
     - read_energy bench; the function bench changes D in its read cycles.

Cell window
-----------

The cell was sized for writing a 1 at -40 C (see the design failures), and its
window is bounded by four corners. The figures below come from the CI run of
24 December 2026, on the schematic at 1.08 V with 30 mismatch samples each.
Writing is measured by the write_margin bench through the macro's own control,
decode and column on row 15, and holding by the hold_snm bench. Runs of the
write_margin bench alone before that, with the sparse solver, gave the same
figures at ss and within 1 mV at sf, where one sample had lost its operating
point (see the design failures).

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Worst of 30
     - Mean
     - Sigma
   * - ss, -40 C
     - write-1 margin
     - 388 mV
     - 440 mV
     - 21 mV
   * - ss, -40 C
     - write-1 wordline margin
     - 23 mV
     - 44 mV
     - 10 mV
   * - ss, -40 C
     - write-1 flip time
     - 2.55 ns
     - 2.09 ns
     - 0.23 ns
   * - ss, -40 C
     - write-0 margin
     - 262 mV
     - 278 mV
     - 9 mV
   * - ss, -40 C
     - write-0 flip time
     - 1.03 ns
     - 0.98 ns
     - 0.03 ns
   * - sf, -40 C
     - write-1 margin
     - 515 mV
     - 527 mV
     - 8 mV
   * - sf, -40 C
     - write-1 wordline margin
     - 77 mV
     - 92 mV
     - 10 mV
   * - sf, -40 C
     - write-1 flip time
     - 1.34 ns
     - 1.18 ns
     - 0.09 ns
   * - sf, -40 C
     - write-0 margin
     - 262 mV
     - 279 mV
     - 9 mV
   * - sf, -40 C
     - write-0 flip time
     - 0.80 ns
     - 0.76 ns
     - 0.02 ns
   * - fs, 105 C
     - hold noise margin, Q=0 lobe
     - 231 mV
     - 241 mV
     - 6 mV
   * - ff, 105 C
     - hold noise margin, Q=0 lobe
     - 193 mV
     - 205 mV
     - 6 mV

The write-1 margin is far above its 50 mV limit at ss, but as the review
expected it is a cliff. The wordline margin shows how close the cell is, since
VDDA only 44 mV below nominal stops the write of an average cell. We therefore
hold the wordline margin as a row of its own at ss and sf (see the second
review below). The write-0 flip time stays near 1 ns, well inside the 4.5 ns
high phase. The hold margin at the hot corners is set by the Q=0 lobe, which
pays for the low QB trip point, and it keeps 93 mV above its 100 mV limit.

Address alias run
-----------------

The function bench was run once at tt on a copy of the project in which the
latch of A[3] takes A[2] as its input (the patch in ``tests/faults``). The march
counted 128 bits wrong and 64 wordline errors, where the unpatched schematic
gives none, so the march order of DR4 sees an alias on the upper address bits
that a plain checkerboard misses.

Second review
-------------

A second reading of the plan and the specification worked four more cases
through it. Each held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - A controller writes a word and raises SLEEP at the next edge. SLEEP
       reaches the WWL gate about 0.3 ns after that edge, before the cell has
       flipped, so the word keeps its old value or only part of the new one.
       The standby bench loaded its data by ``.ic`` and never saw it.
     - serious
     - Standby entry needs one full cycle with CE low after the last write
       before SLEEP rises (Interface section of the README). The standby
       bench now starts row 5 with the inverse word, writes 0x0FF0 through
       the pins, runs one CE-low cycle and then raises SLEEP.
     - standby bench, retention_errors at every corner (0 cells at tt).
   * - DR14
     - The 50 mV write-1 limit gives no warning of unwritable cells, because
       the margin jumps from several hundred mV to nothing. With 1% of cells
       failing, 30 samples pass most of the time while most macros hold an
       unwritable cell.
     - serious
     - write1_wordline_margin is a binding row at ss and sf with 30 samples.
       Its mean less three sigma must be at least 10 mV, the sigma measured
       at ss, so the mean stays four sigma above zero.
     - write_margin bench, row write1_wordline_margin (12.8 mV at ss and
       62.0 mV at sf in the CI run).
   * - DR15
     - The collapsed row supply of the write assist has no pull-down. A
       single bit written from 0 to 1 among fifteen unchanged bits can't
       discharge the row supply in one cycle, so the assist is missing
       exactly where it is needed. The benches hide it, since every
       inverse checkerboard write has eight cells going from 1 to 0.
     - serious
     - The assist is not built. Its rule is an active pull-down of VDDC to a
       level that does not depend on the data, write_margin loaded with the
       fifteen unchanged cells on VDDC, and a single-bit 0-to-1 write in the
       function bench.
     - the write assist's row on the pending list.
   * - DR16
     - The plan gave a setup time only. Logic on the same clock changes A, D
       and WE about 0.2 ns after the edge, while the input latches close
       some time after it, so a write can land in the wrong row.
     - serious
     - The macro's hold time is 0.3 ns after CLK rises. Every bench changes
       its inputs exactly 0.3 ns after each rising edge, and the control
       bench times the data latches, the last to close, against it. The
       self-test controller's outputs must be constrained with it.
     - control bench, row input_hold at every corner; function bench; the
       flow script's constraint set_output_delay -min -0.3 on the
       controller's outputs, rows bist_hold_slow and bist_hold_fast (CI run
       of 41fd32f: 0.46 and 0.20 ns).

Review of the first cut
-----------------------

The first cut (the whole macro on the schematic, every bench in CI) was read
as netlists, benches and CI figures, and three cases outside the project's
benches were simulated on its netlists: random words at the ff process, 1.08 V
and 105 C and at sf, a single-bit 0-to-1 write among fifteen unchanged bits,
and reads after a standby cycle at sf, fs and ff at 1.08 V. Every bit came back
right. The findings below were fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - An all-zero read drew 2.53 pJ at tt against 2 pJ, and an all-ones
       read's high phase alone about 1 pJ, so most of a read was overhead that
       every cycle pays.
     - serious
     - Energy measured by block group (design failures), then the kit
       tristate output latch replaced by a minimum clocked-CMOS latch, the RWL
       drivers narrowed, the phase delay line rebuilt from two long-channel
       stages and the clock inverter halved. 1.64 pJ at tt.
     - read_energy at tt; read_access at ss; control and function benches at
       every corner.
   * - DR18
     - read_energy printed an energy without checking the word that was read,
       so a read that returned the wrong word would still pass.
     - minor
     - The bench's post step reads Q late in the all-zero read and prints the
       wrong bits as word_errors, in the row read_energy_word_errors (maximum
       0).
     - read_energy; unit tests of the check with one, two and sixteen wrong
       bits and a late word.
   * - DR19
     - CI used about 320 CPU minutes, which a 2-core machine can't finish
       inside CI's 120 minutes, with the drawn column, the model, the flow and
       four faults still to come.
     - serious
     - write_margin runs one ngspice process a sample, the function deck
       sets its charge tolerance (design failures), and the keeper's
       mismatch samples run on a one-cycle bench rather than the 64-cycle
       column bench. With the column drawn, the sf half of the wordline
       margin runs the WWL search alone. The block benches and the two short
       macro benches step no finer than their measurements need, and at most
       4 runs go at once.
     - the README's CI time section: 178 CPU minutes on the schematic, 189
       with the extracted columns, and 176 with the model, the self-test
       controller and all four planted faults (CI run of 41fd32f), of which
       about 166 are the benches before the model.
   * - DR20
     - The wordline-margin bisection resolved 10.8 mV against a row whose
       minimum is 10 mV, so a cell at 12 mV and one at 2 mV read the same.
     - minor
     - The bisection resolves 2 mV or finer.
     - write_margin, and its unit tests.
   * - DR21
     - Rows that the specification puts on the extracted column were judged
       on a schematic with nothing in the limits to say which.
     - minor
     - The limits name the cell sram_column on read_access, both write
       margins and model_agreement, and sram7t_cell on hold_snm. The macro's
       configuration lists sram_column as a cell with its schematic until it
       is drawn.
     - signoff's cell check on those rows.
   * - DR22
     - Nothing said what the inputs may do while VDDP is off, and the standby
       bench held them at one mixed level.
     - minor
     - The interface allows any steady level from 0 V to VDDA while VDDP is
       off. The standby bench parks every input and CLK at VDDA, the costlier
       end (126 nA at tt, against 116 nA at 0 V).
     - standby, at every corner.
   * - DR23
     - sram256/ had two crossing finders and two checks of the time axis at
       different depths, and the function deck repeated the common deck
       writer, so a fix to one copy would miss the other.
     - minor
     - One crossing finder and one time-axis check in sram256/waveform.py,
       and the function deck is written by the common deck writer.
     - unit tests of the measurements; the generated-deck test.

Review of the release
---------------------

The release was read again as netlists, benches, model code and records, with
the wordline search run at two supply splits. Its findings were fixed while
the write assist was built. DR30 and DR31 belong to the model and are fixed
where the model is rebuilt for the assisted macro.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - With VDDP 50 mV under VDDA, which the interface allows, the wordline
       margin at ss, 1.08 V, -40 C fell from 10.26 to 7.13 mV (mean less 3
       sigma of 30 samples) against its 10 mV minimum, because WBL high comes
       from VDDP and no bench moved VDDP.
     - serious
     - The interface states VDDP's range (1.08 V up to VDDA, at most 50 mV
       under it). Both write margins and the wordline searches run at VDDA
       1.08 V and VDDP 1.03 V, at ss and sf, and the write assist raises the
       wordline margin.
     - write_margin_split (ss) and wordline_margin (sf) at the split, 30
       samples each.
   * - DR30
     - The model's read access takes its wordline and sense delays from a read
       of the same extracted column that it is judged against, so only the
       RBL discharge is modelled.
     - serious
     - Not fixed yet. The wordline delay is to be fitted from the control and
       row-driver block and the sense delay from the sense stage on a ramped
       RBL, with a planted fault that doubles the model's RBL capacitance.
     - signoff/pending, until the model is rebuilt for the assisted macro.
   * - DR31
     - The model's write-margin sigma shifts only the QB trip point, from the
       inverters' mismatch, and leaves out NW and NL.
     - serious
     - Not fixed yet. The sigma is to come from the whole write path, and to
       agree with the 30 samples of the wordline search within 25 %.
     - signoff/pending, until the model is rebuilt for the assisted macro.
   * - DR32
     - The read-energy meter left out the charge drawn through CLK (about
       0.07 pJ).
     - minor
     - The meter adds the CLK source's power to VDDA's and VDDP's.
     - read_energy at tt.
   * - DR33
     - The hold time was taken at DGATE_N's 50 % crossing, not where the data
       latch stops sampling, and never with VDDP under VDDA.
     - minor
     - A search of the latest D change after CLK rises that still reaches
       WBL in that write cycle, both edges of D, at every corner and at the
       split.
     - input_hold and input_hold_split.
   * - DR34
     - The write margins were reported as the driver supply that the search
       moves, while the specification defines them on the WBL level.
     - minor
     - The bench also prints the WBL level at the moment the cell flips
       (write1_wbl_margin_mv, write0_wbl_margin_mv). The rows stay on the
       supply, which is the safe side.
     - write_margin and write_margin_split.
   * - DR35
     - t_sae_off_to_pch_ns, the ordering that protects Q at the falling edge,
       was printed but held by no row.
     - minor
     - Row sense_latch_before_precharge, at least 0.1 ns.
     - control, at every corner.
   * - DR36
     - The interface gave no minimum CLK high time, although the WWL pulse is
       the high phase and a 1 took up to 2.55 ns to write at ss.
     - minor
     - The interface states it from the write benches. With the write assist
       a 0 is written after the row supply's return, about 3.1 ns after WWL
       rises at ss.
     - write_margin (t_write0_flip_ns, t_write1_flip_ns) and row_supply
       (vddc_return).

Review of the write assist
--------------------------

The assisted macro was read again as netlists and benches, with short runs of
the row supply and the write margins at ss, 1.08 V and 105 C, and a trial of
the retention level with every VDDC forced from a source. Its three findings,
DR37 to DR39, were fixed with the retention state of the row supply.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR37
     - At ss, 1.08 V and 105 C the row supply's delay of long-channel
       inverters was slowest: VDDC came back only 0.457 ns before WWL fell
       (row: 0.5 ns), one of six samples wrote a 0 only to 257.5 mV (row:
       262 mV), and the 0 flipped up to 4.03 ns after WWL rose, while ss ran
       only at -40 C.
     - serious
     - The delay is now an rhigh resistor into a PMOS gate capacitance. The
       resistor's value falls as the devices slow down, so the collapse lasts
       about 2.0 ns at ss, -40 C and 1.9 ns at 105 C. The row supply's rows and
       the write rows at the split also run at ss, 105 C, and the minimum CLK
       high time is stated from the slower end.
     - row_supply and row_supply_retention at ss, 105 C (the ``_hot`` rows);
       write_margin_split at ss, 105 C, 30 samples.
   * - DR38
     - The floor diode and the NMOS diode stack conduct against each other for
       the whole collapse (458 to 562 fC a write at ff), and no bench gave the
       energy of a write. When WWL rose, VDDC floated above VDDA before the
       pull-down held it.
     - serious (budget)
     - A write_energy bench gives a full inverse word and a rewrite, split by
       supply. The header now turns off just after the pull-down is on, which
       keeps the rail within about 30 mV of VDDA as WWL rises. The static path
       is not cut: at half the widths the level moved by 49 mV with the data,
       and with the floor left out by 147 mV (row: 30 mV), because the
       stiffness that holds the level against the cells' own currents comes
       from that current (design failures, "Crowbar of the collapse pair" and
       "Write energy over 2 pJ").
     - write_energy at tt (row) and ff (printed); vddc_overshoot_mv printed by
       row_supply; signoff/pending.
   * - DR39
     - With every VDDC forced to 0.5 to 0.6 V, standby at tt fell only to 59
       to 62 nA, because 32.5 nA came from VDDA outside the cells' rails.
     - serious
     - The split by device placed it in the WWL stage of the row drivers: the
       4 um PMOS of the row select and the phase had their n-well on VDDA and
       their gates at 0 V with VDDP off (about 20 nA at tt). Their well now
       sits on the stack's own node. Under SLEEP the header and the floor are
       off and a stack of three NMOS diodes holds each VDDC at VDDC_ret. At ff
       the periphery's share is cut further by a longer SLEEP device in the
       row driver and a narrower off device under the header's gate (design
       failures, "Standby current outside the cells' rails" and "Standby at ff
       stays above 3 uA").
     - standby in the retention state at every corner (standby_target at tt,
       standby_hot_retention at ff), hold_snm_ret, the split by device
       (``make standby-split``).
   * - DR40
     - An all-zero read after another drew 2.17 pJ, because SAE opened the
       output latches before RBL fell.
     - serious
     - SAE now waits for the phase delay line, and the predecoder and row
       NAND2 are smaller.
     - read_energy, worst of three cases.

Corner crossings
----------------

Each block's shortest bench was run once, outside CI, with nominal devices at
the crossings that the supply, temperature and wire-load ranges allow beyond
the sign-off corners (``make crossings``, study/crossings.toml, on the
schematic). ss_bcs is the slow process at 1.08 V and -40 C with the fast wire
loads, ff_low the fast process at 1.08 V and 105 C, and ff_wcs the fast process
at 1.32 V and 105 C with the slow wire loads. The ss corner is given beside
them.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Figure
     - ss
     - ss_bcs
     - ff_low
     - ff_wcs
   * - hold_snm (cell)
     - hold margin
     - 424 mV
     - 424 mV
     - 204 mV
     - 214 mV
   * - keeper (precharge, sense)
     - RBL above trip
     - 480 mV
     - 480 mV
     - 390 mV
     - 457 mV
   * - column (cell, precharge, sense, driver)
     - bits wrong
     - 0
     - 0
     - 0
     - 0
   * - column
     - keeper margin
     - 479 mV
     - 479 mV
     - 390 mV
     - 457 mV
   * - column, extracted
     - bits wrong
     - 0
     - 0
     - 0
     - 0
   * - column, extracted
     - keeper margin
     - 479 mV
     - 479 mV
     - 391 mV
     - 457 mV
   * - column, extracted
     - SO to Q
     - 0.288 ns
     - 0.271 ns
     - 0.181 ns
     - 0.135 ns
   * - control (control, predecoders, row drivers)
     - wordline errors
     - 0
     - 0
     - 0
     - 0
   * - control
     - data latches closed after CLK
     - 0.195 ns
     - 0.183 ns
     - 0.126 ns
     - 0.103 ns
   * - control
     - wordlines low before precharge
     - 0.381 ns
     - 0.390 ns
     - 0.388 ns
     - 0.303 ns
   * - read_access (macro)
     - access, -40 C and 105 C
     - 1.15, 1.10 ns
     - 1.09, 1.05 ns
     - 0.67, 0.66 ns
     - 0.46, 0.49 ns
   * - write_margin (cell through its periphery)
     - write-1, write-0, wordline margin
     - 439, 278, 46 mV
     - 439, 278, 46 mV
     - 743, 262, 500 mV
     - 969, 289, 726 mV

The rows marked extracted come from the same study run again on the drawn
column (``signoff sim study/crossings.toml column``), with its extracted
netlist in place of the schematic. Its capacitances are Magic's nominal ones,
which do not follow the wire-load corner, so ss and ss_bcs differ there only
through the bench's own wire load on Q.

Every block works at every crossing and holds its rows. The fast process at
low supply and 105 C is the weakest point for both the hold margin and the
keeper, as expected, and both keep more than 100 mV above their limits. No
crossing needed a mend, so none became a row of its own.

Design failures
===============

Each entry gives what failed, why, and what changed. Figures come from
schematic runs (ngspice on the xschem netlists) unless an entry says otherwise.

Cell does not write a 1 at ss and sf, -40 C
-------------------------------------------

With the first sizing (NW 1u/0.13u, NB 1u/0.13u, NL 0.15u/3u, PB 0.15u/0.5u)
the column bench wrote no 1 at ss or sf, 1.08 V, -40 C. With WWL at 1.08 V and
WBL at 1.067 V, Q settled at 0.44 V, while the QB inverter trips at 0.49 V
(0.50 V at sf), so the loop never regenerated. This is the write-1 hazard of
the design review (DR2): the NMOS access device passes about VDD less a
body-affected threshold, and the trip point of the QB inverter sits near the
NMOS threshold at the cold slow corner.

Three sizings were tried in a cell deck with the macro's WWL pulse (4.5 ns
through 300 ohm into 20 fF), the cell written to 0 through its own port first,
nominal models:

.. list-table::
   :header-rows: 1

   * - Attempt
     - NW, NB width
     - Write 1 at ss -40 C
     - Lowest WBL that writes, ss
     - Lowest WWL that writes, ss
   * - 1
     - 1u, 1u
     - fails
     - none
     - none
   * - 2
     - 2u, 2u
     - 3.4 ns
     - 0.90 V
     - 1.074 V
   * - 3
     - 3u, 3u
     - 1.6 ns
     - 0.52 V
     - 1.031 V

Attempt 3 is the cell now. A longer NL (6u) made the flip slower and moved the
lowest WWL level by less than 1 mV, and a 4u NB gained 12 mV of wordline
margin, so the remaining lever is the collapsed row supply of the write assist.
The hold margin at 1.08 V with attempt 3 is 193 mV worst of 30 samples at ff
105 C (hold_snm bench).

Cell decks that started from .ic gave false writes
--------------------------------------------------

The first sizing sweep set the storage nodes by ``.ic`` on names inside the
cell's subcircuit, where Q and QB were in fact ports, so ngspice ignored the
initial conditions with a warning. With ``uic`` the cell started from ground and
settled to 1 on its own, and without it the operating point sat at the
metastable point. Every sizing seemed to write. Cell decks now write the
opposite value through the cell's own port before the write under test and
check that it held, and the macro benches name the storage nodes by their full
path (``xdut.xcolumn0.xcell0.q``), which signoff refuses to ignore.

Data latches opened at the start of a read after a write
--------------------------------------------------------

The first control opened the data latches from the latched WE alone. In a read
that followed a write, WE's latch still held a 1 for the first 0.5 ns of the low
phase, so DGATE_N fell for about 0.5 ns and WBL could follow D in a read cycle,
which costs energy and breaks the rule that WBL moves only before a write. The
control now also takes CE and WE at the pins into DGATE_N (a NAND4 of CLK_B,
the precharge-on signal, WE's latch and CE and WE at the pins). The control
bench counts such openings as dgate_errors.

Output latch too slow with a kit D latch
----------------------------------------

With ``sg13g2_dlhr_1`` as the output latch (taking its Q_N output), SO to Q took
0.44 ns at ss, -40 C, against an aim of 0.3 ns. The latch is now a tristate
inverter (``sg13g2_einvn_2``) that passes SO to Q while SAE is high, with an
inverter and a second tristate inverter holding Q while SAE is low. SO to Q is
now 0.11 ns at ss, -40 C (column bench).

Sense trip point below 0.7 VDD at ss
------------------------------------

The skewed inverter was meant to trip near 0.7 VDD. At ss, -40 C and 1.08 V a
PMOS whose gate sits 0.3 V below its source is below threshold, so no sizing
reaches that point. With a 2u PMOS over two stacked 0.15u NMOS the trip point is
0.60 V at ss, -40 C and 0.72 V at tt, so RBL must fall about 0.48 V rather than
0.35 V. RWL to SO is still 0.43 ns at ss, -40 C, against an aim of 0.6 ns.

Function bench stopped at ss with a timestep too small
------------------------------------------------------

To shorten the march, the function bench first ran with reltol at 1e-3 and the
KLU solver. At tt this took a third of the time, but at ss, -40 C ngspice
stopped at 16 ns with a timestep too small at VDDA. A 10 pF decoupling capacitor
on the supplies, gmin, method=trap and reltol at 5e-4 all stopped at the same
place. The long macro benches now keep reltol at 1e-4 and use KLU, which ran
that stretch at ss in 29 s.

Read energy over the limit
--------------------------

The read of an all-zero word draws 2.53 pJ at tt against the specification's
2 pJ (read_energy bench on the schematic, in the CI run). The bench first let CE
fall after the read and kept its address, so its cycle held no decode of a new
address and read 2.46 pJ. It now reads row 2 before and after row 3, as a stream
of reads alternating two rows does, and the cycle from the read's rising edge to
the next holds the read, the recharge of its RBLs and one decode. An earlier run that
gave 2.41 pJ, with the columns on a supply of their own, put 1.46 pJ in the
16 columns and 0.95 pJ in the control, decoders and row drivers, of which 0.31 pJ is drawn by a cycle with CE low. Each RBL swings the
full supply, because RWL stays open for the whole high phase, which is 0.58 pJ,
and the precharge phase draws about 0.4 pJ more than that. The fix that the
architecture plans is a replica column that ends the read wordline once the
sense stage has switched. It is not built yet, so the row stays open.

Write-margin run lost its operating point at sf
-----------------------------------------------

At sf, -40 C, sample 12 of the write_margin bench stopped in its first step
with a timestep too small at VDDP, after gmin and source stepping and the
transient operating point had all failed. The other 29 samples ran. The same
deck with ``.options klu`` found the operating point, and so did the first
write-1 and write-0 steps of all 30 samples at ss and at sf. The write_margin
circuit now uses KLU, as the macro benches do, and all 30 samples at sf ran in
the CI run.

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

The read of an all-zero word drew 2.53 pJ at tt against the specification's
2 pJ (read_energy bench on the schematic, in the CI run of the first cut). An
all-ones read, which swings no RBL, already drew about 1 pJ in its high phase,
so most of the cycle was overhead that every read pays. To see where it went,
the read_energy run at tt was repeated with each group of blocks on a supply
source of its own (``make energy-split``, benches/energy_split.py, on the
schematic). The Q loads of the bench draw the rest of the bench's figure
(0.07 pJ).

.. list-table::
   :header-rows: 1

   * - Group
     - First cut (pJ)
     - Now (pJ)
   * - control: input latches
     - 0.103
     - 0.103
   * - control: clock inverter
     - 0.063
     - 0.055
   * - control: latch gate GATE_N
     - 0.065
     - 0.065
   * - control: read phase RPH_B
     - 0.183
     - 0.131
   * - control: sense enable SAE
     - 0.227
     - 0.071
   * - control: phase delay line
     - 0.108
     - 0.033
   * - control: precharge PCH_B
     - 0.110
     - 0.109
   * - predecoders
     - 0.062
     - 0.062
   * - row drivers, RWL stage
     - 0.081
     - 0.072
   * - precharge and sense inverter (RBL swing)
     - 0.900
     - 0.782
   * - output latches
     - 0.565
     - 0.087
   * - sum of the groups
     - 2.468
     - 1.569
   * - whole read, bench figure
     - 2.53
     - 1.64

The write phase, WWL stage, data gate, write drivers and array cells draw
under 1 fJ each in a read. Four changes took the read to 1.64 pJ:

- The output latch was two kit tristate inverters (``sg13g2_einvn_2``) and two
  inverters. Each einvn_2 switches its own enable inverter and 3.7 um of gate
  on every SAE edge, 35 fJ a column a cycle. It is now a clocked-CMOS latch of
  minimum devices with one local SAE_B inverter, which also cuts the SAE line
  from 0.23 to 0.07 pJ and the load on SO.
- The RWL pull-up pair in each row driver went from 3u to 1.5u and the RWL
  pull-down from 1u to 0.5u, because RPH_B swings the gates of all 16 rows in
  every read. RWL still rises 0.47 ns after CLK at ss (control bench).
- The eleven kit inverters of the phase delay line became two long-channel
  stages (0.6u length) and one inverter. They are slower than the old line at
  every corner (0.40 ns against 0.23 ns at ff), so the wordlines are further
  below 10 % when precharge starts (0.31 ns at ff, was 0.15 ns).
- The clock inverter went from inv_8 to inv_4 (8 fJ). The data latches now
  close 0.195 ns after CLK at ss, 24 ps later, against the 0.3 ns hold time.

Read access at ss moved from 0.985 to 1.15 ns, the keeper margin is
unchanged, and the control's timing rows hold at every corner. What is left is
mostly the RBLs, which swing the full supply because RWL stays open for the
whole high phase (about 34 fF a column with the sense inverter's gate). A
replica column that ends the read wordline early would cut that term, and is
left for a later revision, because the limit is met with 0.36 pJ to spare and
the extracted column will first show the real RBL capacitance.

Write-margin run lost its operating point at sf
-----------------------------------------------

At sf, -40 C, sample 12 of the write_margin bench stopped in its first step
with a timestep too small at VDDP, after gmin and source stepping and the
transient operating point had all failed. The other 29 samples ran. The same
deck with ``.options klu`` found the operating point, and so did the first
write-1 and write-0 steps of all 30 samples at ss and at sf. The write_margin
circuit now uses KLU, as the macro benches do, and all 30 samples at sf ran in
the CI run.

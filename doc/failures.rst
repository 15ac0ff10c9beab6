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
now 0.11 ns at ss, -40 C (column bench). For read energy the einvn_2 pair was
later replaced by a clocked-CMOS latch of minimum devices, which takes 0.25 ns
at ss (column bench in the CI run), still inside the 0.3 ns aim.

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

Function bench lost its step at ss after the read-energy changes
----------------------------------------------------------------

With the read-energy changes in, the function bench at ss stopped at 312.7 ns,
2.7 ns into a write cycle, with a timestep too small at VDDA, where the first
cut had run through. The circuit wrote and read every bit at the other four
corners, so this is the step control, not the design. Every node of the macro
holds less than ngspice's default charge tolerance (chgtol, 1e-14 C), so the
step was held to reltol times chgtol, a few electrons, and 30 % of the
timepoints were rejected. Short runs of the march with other settings stopped
within 2 ns of the first edge at ss: chgtol at 1e-13 or 1e-12, the VDDA source
resistance at 10 ohm, 100 pF of decoupling on both supplies, and cshunt at
1e-17 F. chgtol at 3e-14 and the trapezoidal method both ran the whole march at
all five corners with no bit or wordline error. The function deck now sets
chgtol to 3e-14, which took 1040 to 1140 s of CPU a corner against 1830 to
2060 s before (plain ngspice on copies of signoff's run folders, other runs
sharing the machine). The other macro benches keep the default.

Standby current over the stretch figure at ff
---------------------------------------------

The array draws 126 nA from VDDA in standby at tt (limit 250 nA) but 4.32 uA
at ff, 1.32 V and 105 C, against the stretch figure of 1 uA, which is printed
and gates nothing. One standby run at each corner was repeated with a 0 V meter
on each device of the 256 cells and on the WWL stage of the 16 row drivers
(``make standby-split``, benches/standby_split.py, on the schematic, window of
the standby bench). The groups drawn from VDDA add up to the bench's figure at
both corners.

.. list-table::
   :header-rows: 1

   * - Device (all cells or row drivers)
     - tt (nA)
     - ff (nA)
   * - PL pull-up, from VDDA
     - 29
     - 1513
   * - PB pull-up, from VDDA
     - 70
     - 2431
   * - WWL stage PMOS (MPWS, MPWR, MPWP), from VDDA
     - 27
     - 378
   * - NL pull-down, to VSS
     - 60
     - 1757
   * - NB pull-down, to VSS
     - 27
     - 2012
   * - NW, to WBL
     - 18
     - 138
   * - read stack NR, to RBL
     - 18
     - 5
   * - WWL stage NMOS, to VSS
     - 2
     - 363
   * - bench figure i_array_na
     - 126
     - 4321

At tt the current is spread over the cell. More than half of it flows through
the pull-down that is on (NL in cells holding 0, NB in cells holding 1). That
node has no other path from VDDA, so the current comes in through the gates,
and it barely changes with temperature. At ff subthreshold leakage takes over.
NB, 3u wide at minimum length for the write of a 1 and off in every cell
holding 0, sinks 1.8 uA of the 4.3 uA on its own, and NL another 1.8 uA. The
row drivers' off SLEEP devices draw 0.38 uA. The stretch figure stays printed
as missed. Cutting it needs either a longer NB, which costs the write-1 margin
at ss, or the collapsed cell supply of the write assist, which the
specification leaves to later work.

Write-margin run lost its operating point at sf
-----------------------------------------------

At sf, -40 C, sample 12 of the write_margin bench stopped in its first step
with a timestep too small at VDDP, after gmin and source stepping and the
transient operating point had all failed. The other 29 samples ran. The same
deck with ``.options klu`` found the operating point, and so did the first
write-1 and write-0 steps of all 30 samples at ss and at sf. The write_margin
circuit now uses KLU, as the macro benches do, and all 30 samples at sf ran in
the CI run.

Edge supply stacks of the array too close to the wordlines
----------------------------------------------------------

The first column script put the same 0.40 um via stack on every VSS rail of
the array, centred on the rail. The rails at the bottom and top ends of the
array belong to one cell only and are 0.30 um tall, so the stack's Metal3 pad
came 0.19 um from the WWL of the end cell (M3.b asks for 0.21 um). Magic's DRC
in the script found it. The end stacks now sit 0.08 um off the rail's centre,
away from the wordline, on Metal1 grown 0.15 um past the rail, and the column
is clean in Magic and in the kit's deck.

A column saved by an earlier run was placed over itself
-------------------------------------------------------

``load sram_column -force`` in the column script loads the column that an
earlier run saved into build/layout, so a second ``make layout`` placed every
block a second time over the first and Magic refused it ("Can't place a cell
on an exact copy of itself"). The script now deletes the saved column before
it starts. The leaf scripts only paint, which gives the same cell on every run.

Function bench stops at -40 C on the extracted columns
------------------------------------------------------

With the 16 columns extracted, the function deck at chgtol 3e-14 stopped with a
timestep too small at VDDA at ss (452.6 ns into the march) and sf (71.7 ns),
both at -40 C, and ran through at tt, ff and fs. Both stops fell inside the
high phase of a write cycle. The settings below were tried on copies of the
CI run's folders (plain ngspice, the same extracted netlist):

.. list-table::
   :header-rows: 1

   * - Setting, on top of chgtol 3e-14 unless stated
     - ss
     - sf
   * - none (the CI run)
     - stops at 452.6 ns
     - stops at 71.7 ns
   * - itl4 100, gmin 1e-11, newtrunc or cshunt 1e-17
     - not run
     - stops at 71.1 to 71.7 ns
   * - largest step 0.3 ns
     - stops at 62.8 ns
     - runs to 120 ns (short run)
   * - reltol 1e-3 with the 0.3 ns step
     - stops at 102.7 ns
     - stops at 65.7 ns
   * - rshunt 1e10 ohm
     - stops at 13.2 ns
     - runs to 100 ns (short run)
   * - trapezoidal method
     - stops at 152.7 ns
     - runs to 100 ns (short run)
   * - VDDA source resistance 0.1 ohm
     - stops at 13.2 ns
     - not run
   * - coupling capacitors of the columns removed (a diagnosis only)
     - stops at 6.3 ns
     - not run
   * - vntol 1e-5 and abstol 1e-10
     - not run
     - stops at 101.7 ns
   * - reltol 5e-5
     - stops at 13.2 ns
     - not run
   * - chgtol 5e-14
     - not run
     - stops at 31.5 ns
   * - chgtol 2e-14
     - stops at 13.8 ns
     - not run
   * - chgtol 1.5e-14 with reltol 1e-3
     - stops at 13.2 ns
     - not run
   * - chgtol 1e-14 (the default)
     - not run
     - runs to 120 ns (short run), with 1.6 times the timepoints a ns of 3e-14
   * - chgtol 1.5e-14
     - whole march, no error
     - whole march, no error

Removing the coupling capacitors made it worse, so the stop comes from the
transistors with their drawn junctions at -40 C, not from the wiring. The
stops move with any change of the step sequence, which is why a short run
that passes proves little. Set to 1.5e-14, chgtol ran the whole march at all five
corners with no bit or wordline error, at 192 to 194 timepoints a cycle at the
cold corners and 175 to 187 at the warm ones, against 145 before. The function
deck now picks chgtol by the corner's temperature in its control block: 1.5e-14
below 0 C, and 3e-14 above, where the CI run of the extracted columns went
through at all three warm corners.

Looser tolerance on the function bench stops at the warm corners
----------------------------------------------------------------

To cut the function bench's CPU time, the deck was run with reltol 1e-3 in its
control block at tt, ff and fs (copies of the CI run's folders of f8aa43f).
ff and fs stopped with a timestep too small at VDDA, at 35.5 ns and 76.1 ns.
The run at tt was stopped by hand once the other two had failed. The deck keeps
the project's reltol of 1e-4. The time went instead from the block benches,
whose largest step was finer than their measurements need (commit fb4fda4).

Model read access 16 % short at ss
----------------------------------

The first fit added the RBL discharge at the stack's full current to the
wordline delay taken at the RWL's 50 % point. That gave 0.625 ns at tt and
1.020 ns at ss against 0.719 and 1.210 ns on the extracted column, 16 % short
at ss. RWL rises in 0.29 ns (tt) to 0.42 ns (ss) from 10 % to 90 %, and the
stack conducts only above about 0.72 V, so most of RBL's swing happens on the
ramp at a rising current. The model now takes the RWL rise time from the
same block run and integrates the stack current over the ramp. It agrees
within 0.3 % to 5 % at the five corners.

Model write-0 margin 90 mV above the transistors
------------------------------------------------

The first write-path block drove WBL from a bench source, and the model gave a
write-0 margin of 367 mV at ss against 278 mV from the write_margin bench at
nominal matching. In the bench the level is set by VSSW behind the column's
WBL driver. At VSSW 0.30 V the cell's pull-up current through NW lifts WBL to
0.46 V, and with MNW's source that high Q settles at 0.74 V, so the write
fails. The block now holds the column's own WBL driver between the swept
supply and the cell, and gives 260 mV at ss.

Planted read-stack fault hidden by the wordline load
----------------------------------------------------

The first planted model fault drew MNR, the RWL-gated device, at 0.15 um. The
model's stack current halved, but the 15 schematic cells that load RWL15 in the
column benches also lost gate area, so RWL rose faster in both the model's
block and the extracted column's read. The model then missed by 12.9 % at tt,
inside the 15 % row. The fault now draws MNG, gated by QB and off the
wordline, with the pull-up's 0.15 by 0.3 um size, and the model misses by 26 %
(ss) and 31 % (tt).

Write assist: the window of the cell against its collapsed rail
---------------------------------------------------------------

Before the row supply was sized, the window was measured on one cell with an
ideal rail standing in for it (study/assist_window.py, run by hand outside CI,
nominal ss and sf models at -40 C, VDDA 1.08 V, WBL high 1.03 V, the macro's
4.85 ns WWL pulse through 300 ohm into 20 fF). Four collapse timings were
tried, each against VDDC_low and the n-well bias: one step over the whole
pulse, two steps (VDDC at VDDA for the first 1 ns, then collapsed until WWL
falls), early (collapsed from the start, back at VDDA 1 ns before WWL falls)
and a window (collapsed from 1 ns to 1 ns before WWL falls). The table gives
the wordline margin and the write-0 margin, in mV, for the cell before the
assist with its n-well on VDDA.

.. list-table::
   :header-rows: 1

   * - VDDC_low
     - one step, ss
     - two steps, ss
     - early, ss
     - window, ss
     - early, sf
   * - 1.08 V (no collapse)
     - 54 / 410
     - 54 / 410
     - 54 / 410
     - 54 / 410
     - 100 / 410
   * - 0.9 V
     - 64 / 290
     - 62 / 338
     -
     -
     -
   * - 0.8 V
     - 66 / 185
     - 62 / 314
     - 66 / 322
     - 64 / 362
     - 136 / 378
   * - 0.7 V
     - 66 / 81
     - 62 / 306
     - 68 / 322
     - 64 / 362
     - 138 / 370
   * - 0.6 V
     - 66 / none
     - 62 / 306
     - 68 / 322
     - 64 / 354
     - 138 / 370

A collapse over the whole pulse costs the write of a 0 as the design review
predicted (185 mV at 0.8 V and nothing below 0.65 V), while every timing that
brings the rail back with WWL still high keeps it above 300 mV at any depth,
because the 0 is then written on the full rail. With the n-well on VDDC the
wordline margin was 2 to 8 mV higher (72 mV early at 0.7 V, ss), and the
write-0 margin the same. We chose the early collapse: it gives the most
wordline margin, needs one delay of the row's own WWL, and leaves the row to
regenerate with WBL still driving, so no cell is left on VDDC_low when WWL
falls. The n-well goes on VDDC, so the cell keeps its six ports and the well
needs no tie of its own. The depth hardly matters below 0.8 V.

The sweep also shows what the collapse cannot do. At ss, -40 C the wordline
margin gains only 14 mV, because the write of a 1 there is limited by how fast
NB discharges QB from Q at NW's pass level, about 0.47 V against an NMOS
threshold near 0.55 V. A weaker PB no longer matters once the rail is below
about 0.85 V. At sf, where PB is strong, the gain is 38 mV.

Leaner cell writes no 1 at ss
-----------------------------

The assist was meant to let NB, NW and NL shrink. Every leaner cell tried in
the window study but one needed a boosted wordline at ss (negative wordline
margin). The n-well was on VDDA, the rail at 0.8 V with the early collapse,
except attempt 1 (0.7 V over the whole pulse) and attempt 5 (0.7 V, early):

.. list-table::
   :header-rows: 1

   * - Attempt
     - NW, NB, NL (um)
     - Wordline margin, ss
     - Wordline margin, sf
   * - 1
     - 0.6/0.13, 0.6/0.13, 0.15/0.3
     - -158 mV
     - -66 mV
   * - 2
     - 1.5/0.13, 1.5/0.13, 0.15/0.5
     - -24 mV
     - 48 mV
   * - 3
     - 1/0.13, 2/0.13, 0.15/0.3
     - -64 mV
     - 12 mV
   * - 4
     - 2/0.13, 1.5/0.13, 0.15/0.3
     - -6 mV
     - 66 mV
   * - 5
     - 2/0.13, 4/0.13, 0.15/0.3
     - 16 mV
     - 92 mV

Only NL can shrink. Its gate sits on the collapsed rail while a 1 is written,
so its length no longer sets the fight with NW. With the n-well on VDDC and
the early collapse at 0.7 V, 0.15/1.5 um came within 2 mV of 0.15/3 um (72 mV
at ss, 144 mV at sf), while 0.15/1 um lost 4 mV at ss and 0.15/0.5 um (n-well
on VDDA) 18 mV. The cell now has NL at
0.15/1.5 um and keeps NW and NB at 3 um. So the cell's area, its standby
current and its wordline margin at ss stay close to what they were, and the
targets of the assist for them (100 mV of wordline margin at ss and sf, 50 nA
at tt, the 1 uA stretch figure at ff) are not reached by the collapse alone.
The lever left is the pass level itself, a WWL boosted above VDDA. With NW
at 3 um the WWL load is what it was, so the row driver's WWL stage keeps its
sizes too.

Row supply level depended on the data
-------------------------------------

The first row supply collapsed the rail with a 1 um NMOS diode against a
1 um PMOS diode, and the three delay inverters had 2 um gates. The rail was
still falling when the header came back, so its level depended on the cells:
a row of 16 cells that all flipped sat 70 to 95 mV lower than one where none
did, because the QB nodes of cells that hold their 0 are tied to the rail
through PB and slow its fall. The return also came after WWL fell at ss. With
5 um and 10 um diodes and 1.3 um delay gates a deck of one row supply and 16
cells written 0 to 1 against 16 holding 0 put the two levels 8 to 22 mV apart.
The row_supply bench's harder pair of words (zeros written into a row of ones,
against ones written again) still gave 56.5 mV at ss, and after a full inverse
word the 2 um header brought VDDC back only 0.25 ns before WWL fell at fs. The
diodes are now 8 and 16 um and the header 4 um: 23.8 mV apart at worst (ff),
and back 1.12 ns or more before WWL falls (CI run of 29aac32).

Wordline margin at ss stays short of 100 mV
-------------------------------------------

The write assist was to lift the wordline margin to 100 mV (mean less 3 sigma
of 30 samples) at ss and sf with VDDP 50 mV under VDDA. With the row supply in
the macro's write_margin bench (VDDA 1.08 V, VDDP 1.03 V, -40 C) three designs
were run at nominal matching:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Wordline margin, ss
     - Write-0 margin, ss
   * - 1
     - early collapse, delay inverters 0.15/1.3 um, NB 3 um (the design)
     - 58 mV
     - 298 mV
   * - 2
     - delay inverters 0.15/2 um, so the rail stays down about 1 ns longer
     - 54 mV
     - 129 mV
   * - 3
     - NB 4 um
     - 64 mV
     - 290 mV

A longer collapse leaves too little of the pulse to write a 0 on the full
rail and gains nothing for the 1, and a wider NB gains 6 mV for a third more
gate area and off current. The design keeps attempt 1, which the later cut of
the row supply's leakage in hold took to 54 mV. Over 30 samples it
gives 30.1 mV at ss and 87.1 mV at sf (mean less 3 sigma, CI run of 29aac32),
against 7.1 mV at ss before the assist. As the window study showed, the write of a 1 at ss is
limited by NB's current with its gate at NW's pass level, which no change of
the rail raises.

Function bench stops at VDDA with the row supplies
--------------------------------------------------

With the row supplies in the macro, the function deck stopped in its first
idle cycle with a timestep too small at VDDA, at tt as well as the cold
corners, whatever the charge tolerance, solver, gmin or integration method.
The deck set no initial contents, and the operating point left every latch
half-way between its states, drawing 1.07 mA from VDDA through the headers,
so each rail sat 34 mV under VDDA until the cells resolved in the transient.
Before the assist the cells sat on VDDA itself and the operating point found
stored states. The deck now starts every cell from the inverse of its first
write (.ic on Q and QB), as the other macro benches do.

Model bench's node capacitance on the leaner NL
-----------------------------------------------

The model bench's QB capacitance probe takes B/(2 pi f) at the lowest of its
frequencies where G is a tenth of B or less, and checks it against the next
one up. With NL's gate halved, QB's capacitance fell and that point moved to
31.6 GHz, where the next point (100 GHz) read 2.8 % less and the bench
stopped. The sweep now takes four points a decade in place of two, so the
value and its check lie a quarter decade apart, and the model bench runs at
tt with the model 2.5 % from the schematic column.

Row supplies leaked 0.76 uA at ff
---------------------------------

The first standby run at ff, 1.32 V and 105 C with the row supplies gave
5181 nA, of which the cells and row drivers were 4425 nA (standby split by
device, benches/standby_split.py on that run) and the 16 row supplies the
remaining 756 nA, about 47 nA each. Four devices sat off across the full
supply in hold: the 2 um enable switch under the collapse diode, the 2 um
PMOS of the inverter that drives COLLAPSE, and the NMOS of the first and
third delay inverters, 0.15 by 1.3 um, which leaked about 10 nA each (a DC
run of one row supply in hold). The switch is now two 5 um devices in series,
that PMOS 0.3 um long, and the two delay NMOS 0.13 um long, with the middle
inverter's PMOS 2.5 um long to keep the delay. Standby at ff fell to 4660 nA
(standby bench, schematic), and VDDC_low, its spread and the return time moved
by 3 mV, 5 mV and 0.2 ns at most. The slower COLLAPSE driver costs 2 mV of
wordline margin at ss against a 0.13 um PMOS.

Standby stays above its targets
-------------------------------

The write assist was also to bring standby with the headers on to 50 nA at tt
and under the 1 uA stretch figure at ff, 1.32 V and 105 C. Three changes were
run on the schematic macro (standby bench, with the standby split by device on
the same runs):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ff
   * - 1
     - NL 0.15/3 um to 0.15/1.5 um, with the row supplies added
     - 110 nA
     - 5181 nA
   * - 2
     - the row supplies' leakage in hold cut (switch stacked, COLLAPSE driver and delay reshaped)
     - 109 nA
     - 4660 nA
   * - 3
     - NB or NW narrower than 3 um (window study)
     - not run
     - not run

Attempt 3 was not simulated for standby, because no such cell writes a 1 at
ss. At tt most of the current is gate leakage of the wide NB and NW and the
pull-ups' leakage (73 nA of 110 nA through PL and PB), and at ff the off
current of NB and NL (2.0 and 1.9 uA). Note that at ff, 105 C a narrow NMOS
leaks more when it is longer: 0.15/0.13 um leaks 1.1 nA and 0.15/1.5 um about
10 nA (nominal ff models, 1.32 V), so a long NL buys nothing in hold. The
retention state of the row supply, which lowers every VDDC in standby, is the
lever left for both figures.

Function bench too costly with the row supplies
-----------------------------------------------

With the row supplies the function deck takes 160 timepoints a cycle at tt and
216 at ss, against 142 at tt before the assist (schematic, 69 cycles), which
put the whole CI run near 230 CPU minutes. Two looser settings were tried on
the whole march:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - trtol 15 (default 7), on top of the deck's charge tolerance
     - 18 % fewer timepoints in the first 150 ns at tt with every Q level the same, but the march stopped with a timestep too small at VDDA at tt (292 ns), ss (43 ns) and fs (213 ns)
   * - chgtol 3e-14 at ss, in place of 1.5e-14
     - stopped with a timestep too small at VDDA at 73 ns
   * - chgtol 2e-14 at ss and sf, in place of 1.5e-14
     - whole march at both, no bit or wordline error, 194 timepoints a cycle at ss against 216

The deck then set chgtol 2e-14 below 0 C only; the grouped deck below sets it at every
corner. The first two are not used. The room came from the write-margin benches instead (100 ps
steps and the second wordline search started next to the first, from 55 to
42 s a sample at ss), from the hold margin at VDDC_low (50 ps steps), from
dropping a second write-then-read of a whole row that the march already holds
(cycles 50 and 51), and from running at most 3 sign-off runs at once.

That run (the clean-clone CI run of 29aac32) still took 236.9 CPU minutes, of
which the function bench took 119.8. The bench now runs a bit-slice that keeps
the whole macro's node voltages. The march drives every even bit alike and
every odd bit alike, and the single-bit write moves bit 15 alone, so
sram256.cycles.column_groups finds three groups. spice/gen_sram256.py then
types out the macro with one column for each group. Each shared line of a
group's column (the 16 WWL, RWL and VDDC lines, PCH_B, SAE, DGATE_N and VDDP)
goes through a 10 mOhm sense resistor, and a voltage-controlled source across
the resistor draws the column's current once more for each other bit of the
group. That is 1,047 transistors and 9 latch cells in place of 2,776 and 22
(counted in the typed-out netlists of the leaves, the column and both tops).
Three slips on the way:

.. list-table::
   :header-rows: 1

   * - Slip
     - Seen
     - Cause and fix
   * - a zero-volt source in series as the current sense, with a current-controlled copy
     - the operating point failed at every corner, singular matrix at the first VDDC sense source's branch (KLU); the same deck without KLU ran
     - KLU's pivots on the source's branch; a 10 mOhm sense resistor with a voltage-controlled copy runs with KLU, and drops a few microvolts at the largest currents
   * - the other bits' Q tied to the group column's Q by zero-volt sources
     - every Q edge 0.2 to 0.38 ns later than in the whole macro (ss, tt, ff, sf), and odd Q with one edge fewer
     - the group column drove the Q loads of all its bits; each other Q now follows through a unit-gain voltage source, so only its own load hangs on the column
   * - chgtol 3e-14 at the warm corners, as in the whole macro
     - stopped with a timestep too small at VDDA at fs (292.7 ns) and ff (491.7 ns); a 1 ohm sense resistor stopped at ff at 511.7 ns, the exact sources without KLU at 91.7 ns
     - the deck sets chgtol 2e-14 at every corner, which runs the whole march at all five with no bit or wordline error, at 178 to 194 timepoints a cycle

Checked against the whole macro: the function.txt of the grouped deck with
chgtol 2e-14 at each corner (`signoff sim` of the function bench at ss and sf,
plain ngspice copies of its run folders at tt, ff and fs) against that of the
CI run of 29aac32, on the same schematic netlists. At every corner each Q and
wordline crosses 50 % of its supply the same number of times, within 8 ps of
the whole macro, and the saved levels 9 ns into each cycle agree within 19 uV.
Runs repeated on the same deck gave byte-identical waveforms. The grouped run
took 440 to 550 CPU s a corner, five at once (`signoff sim`), against 1,309 to
1,592 s for the whole macro in the CI run. A column that no group shares, such
as bit 15's, is simulated on its own; a stimulus that drove every bit apart
would give 16 groups and the whole macro again.

Cell redrawn for the write assist: 16.8 um2 against the aim of 15
---------------------------------------------------------------------

The leaner cell was redrawn with a VDDC rail for each row (layout/
sram7t_cell.tcl), aiming at half the height of the cell before the assist
and at most 15 um2. It came to 5.00 by 3.36 um at its pitch, 16.80 um2
(18.95 um2 as signoff measures the bounding box, which holds the shared
contacts and the substrate tie that reach past the pitch), against 5.00 by
6.30 um before. The n-wells sit on each row's VDDC, so the wells of two rows
must be 1.8 um apart (NW.b1). That cost no height: the well is a band in the
middle of the cell, with NB (3 um, gate along the row) between it and the VSS
edge and NW (3 um) between it and the WBL edge, and the rows mirrored about
those edges, so two rows' wells are 1.94 um apart across a VSS edge and 2.94
um across a WBL edge. What sets the height is NL, 1.5 um long: it runs up
from the shared VSS contact on the edge to its drain at 2.09 um, and the read
stack sits above it, 0.21 um higher, with the gate contact of NR on its upper
side. The contacts of NR in two mirrored rows must then stay 0.18 um apart
across the WBL edge. Two earlier floorplans were dropped on paper: the read
stack beside NB, and the read stack with its gates along the row beside NW.
Both put the gate contacts of NB, NG, NR or NW on the same line at the
cell's side, where a contact of the next column stands 0.03 to 0.1 um too
close.

Write-0 margin lost on the extracted column
-------------------------------------------

On the first drawing of the cell (PB 0.15 by 0.5 um, as on the schematic)
the 16 extracted columns gave a write-0 margin at ss with VDDP 50 mV low of
249.5 mV, worst of 30 samples, against the 262 mV that the row holds
(`signoff sim` of write_margin_split; 30 samples from 249.5 to 305.8 mV, in
steps of the search's 8 mV). With nominal devices the margin was 281.6 mV.
study/extraction_split.py (`make extraction-split`) runs the same bench at
nominal devices on the extracted column with its wire capacitance taken
apart, and on the schematic column (no wire load in the cells' nodes):

.. list-table::
   :header-rows: 1

   * - Column
     - Write-0 margin
     - Wordline margin
   * - schematic
     - 289.7 mV
     - 54 mV
   * - extracted devices, no wire capacitance
     - 297.7 mV
     - 60 mV
   * - the bitlines' wiring alone
     - 297.7 mV
     - 60 mV
   * - the VDDC rails' wiring alone
     - 297.7 mV
     - 60 mV
   * - the wordlines' wiring alone
     - 297.7 mV
     - 60 mV
   * - the storage nodes' wiring alone
     - 273.6 mV
     - 52 mV
   * - all but the VDDC rails
     - 273.6 mV
     - 52 mV
   * - the whole extraction
     - 281.6 mV
     - 52 mV

The junctions of the drawn devices cost nothing: they are smaller than the
model's own estimate for the schematic, which gains 8 mV. The bitlines, the
wordlines and the VDDC rails cost nothing either, and with everything else
in place the rails' coupling to the storage nodes gives back 8 mV. The storage nodes' wiring
costs 24 mV of write-0 margin and 8 mV of wordline margin. Dropping only the
capacitance between QB and VSS (0.88 fF a cell, against 1.47 fF for all of
QB's wiring) gave 297.7 mV again, while dropping Q to QB (0.2 fF) changed
nothing and dropping the nodes' coupling to WBL lost one step (273.6 mV). A 0 is written while the row sits on VDDC_low, and PB
lifts QB from there; the pulse has a fixed length, so each femtofarad on QB
costs margin. About half of QB's capacitance to the substrate is the poly of
NL's gate (its 0.18 um ends beside a 1.5 um channel) and of NG's gate, with
the Metal1 from NB's drains across the cell to them: taking those off QB in a
trial extraction of the cell took 0.46 fF from it.

Two changes were tried on nominal devices. Routing QB to NL's gate over the
n-well in place of along NB's drains moved 0.14 fF from VSS to VDDC and Q,
and left the margin at 281.6 mV. A stronger PB gave 289.7 mV at 0.15 by
0.4 um, 297.7 mV at 0.15 by 0.35 um and 297.7 mV at 0.2 by 0.5 um, while the
wordline margin went from 52 to 54 mV at ss and stayed at 108 to 110 mV at sf
(108 mV on the first drawing). The cell now has PB at 0.2 by 0.5 um, which
keeps its gate length and adds gate area, where a shorter PB would match
worse: 273.6 to 321.9 mV over 30 samples at ss with VDDP 50 mV
low, and the hold margin at 1.08 V rose from 205.4 to 214.8 mV at ff, the
worst corner before (`signoff sim` of hold_snm at ff and fs, 30 samples
each).

Read access slower on the extracted column
------------------------------------------

Read access at ss, 1.08 V and -40 C came to 1.338 ns on the 16 extracted
columns (CI run of 301b342), against
1.236 ns on the schematic column with the wire loads of the column before the
assist (CI run of 6c43abc). It still meets the 5 ns limit. The same read run
folder, with the column's wire capacitance taken apart by
`python3 study/extraction_split.py --deck RUN_FOLDER --post sram256.access`
(ngspice on each variant, then the bench's own post step):

.. list-table::
   :header-rows: 1

   * - Column
     - Read access
   * - extracted devices, no wire capacitance
     - 0.741 ns
   * - the storage nodes' wiring alone
     - 0.782 ns
   * - the bitlines' wiring alone (RBL 14.9 fF, WBL 14.9 fF)
     - 1.037 ns
   * - the wordlines' wiring alone (1.50 fF of RWL and 1.15 fF of WWL a column)
     - 1.131 ns
   * - the whole extraction
     - 1.338 ns

RBL's wiring and RWL's are what a read waits for. The column before the assist
carried about the same RBL (14.3 fF) and a lighter RWL (0.9 fF a column). Of
RWL's 1.50 fF a column, 0.38 fF is to RBL (the Metal2 riser from NR's gate
contact down to the Metal3 line runs 0.225 um from RBL's track), 0.32 fF to
the row's WWL and 0.31 fF to its VDDC rail.

Wordlines coupled to each other on the first drawing
----------------------------------------------------

The first drawing put the three Metal3 lines of a row 0.24 to 0.26 um apart
near the WBL edge, so that RWL ran 0.24 um from the mirrored row's RWL. The
extracted RWL carried 2.41 fF a column (1.15 fF of it to the neighbouring
RWL, 0.89 fF to its own WWL), against 0.9 fF in the cell before the assist,
and with the control bench's wordline loads taken from it the last wordline
fell only 0.045 ns before the precharge came back at ss, against the 0.1 ns
that wordline_before_precharge asks (`signoff sim` of the control bench).
The lines are now spread over the cell's height, VDDC at 0.85 um, RWL at
1.85 um and WWL at 2.75 um, each 0.69 um or more from the next and from the
mirrored row's: RWL carries 1.50 fF a column, WWL 1.15 fF, and the wordline
falls 0.225 ns before the precharge at ss.

Retention level too low with PMOS diodes
----------------------------------------

The retention state holds each row's VDDC where a diode from VDDA passes the
row's own leakage. We tried the candidates in a DC sweep of one row in
standby (16 schematic cells, the row driver and the row supply, SLEEP high,
VDDP off), the method that the row_supply_retention bench now uses, run by
hand at the five corners. VDDC_ret in volts, cells holding 0x0FF0 unless said:

.. list-table::
   :header-rows: 1

   * - Diode
     - tt
     - ss
     - ff
     - sf
     - fs
   * - one PMOS, 0.15/2 um
     - 0.897
     - 0.763
     - 0.852
     - 0.842
     - 0.586
   * - two PMOS in series, 0.15/1 um
     - 0.618
     - 0.518
     - 0.548
     - 0.667
     - 0.244, word lost
   * - one NMOS from VDDA, 0.15/1 um
     - 0.961
     - 0.800
     - 1.024
     - 0.820
     - 0.815
   * - three NMOS, 1/1 um
     - 0.669
     - 0.559
     - 0.668
     - 0.600
     - 0.498
   * - three NMOS, 1.5/1 um, every cell holding 1
     - 0.689
     - 0.612
     - 0.672
     - 0.655
     - 0.513

The row's leakage is mostly the off current of the cells' NMOS devices, so a PMOS diode
does not follow it: at fs (fast NMOS, slow PMOS, 105 C) the two PMOS diodes
let the rail fall to 0.24 V and the cells lost their word. A stack of NMOS
diodes follows the NMOS corner, and the level is lowest at fs, where the hot,
fast NMOS leak most. A word of all ones gave the lowest level (0.475 V at fs
with 1 um devices), and the hold margin at 0.5 V is 114.7 mV at fs, worst of
30 samples (hold_snm at vdd 0.5 V, run by hand), so the stack is 1.5 um wide,
which keeps VDDC_ret at 0.51 V or more.

Floor switched by its gate lagged the falling rail
--------------------------------------------------

The floor diode must be off under SLEEP, or its 16 um would hold the rail
within 0.2 V of VDDA. The first cut passed its gate from VDDC through a 1 um
NMOS and pulled it to VDDA under SLEEP. At ss, -40 C that switch has little
overdrive near 0.5 V, the gate stayed behind the falling rail, and the floor
was weaker than a diode. VDDC_low fell from 0.52 to 0.45 V and its spread
rose to 46.6 mV at ss and 32.3 mV at sf, against the 30 mV of
vddc_low_spread (row_supply bench at the five corners, `signoff sim`). A
switch in series with the floor's source instead keeps the floor a diode: at
8 um its drop took VDDC_low at ff 25 mV lower and the spread to 33.2 mV, and
at 16 um the spread is 27.3 mV at ff and VDDC_low 0.69 V.

Macro's operating point lost with the retention diode
-----------------------------------------------------

With the stack of three NMOS diodes in every row supply, the function bench
stopped at ss, -40 C before its first step: gmin and source stepping and the
transient operating point all failed (`signoff sim` of the function bench at
ss). While VDDC sits at VDDA the stack carries no current, and its two inner
nodes have no defined level at -40 C. The same deck without the stack
converged at once. Two minimum PMOS switches now hold the inner nodes at VDDA
while SLEEP is low, and the function bench runs its whole march at ss and ff
again with 0 bits wrong.

The switches are a cure for the simulator's operating point more than for
the circuit, and they are not free. With RET2 held at VDDA, MNRET3 alone is a
diode from VDDA into the collapsed rail, and it passes 5 uA at ss and 14 uA at
ff while VDDC sits at VDDC_low (DC runs of the stack alone, by hand). A copy
without MPRETB, run by hand with `signoff sim`, still found the function
bench's operating point at ss and wrote and read 0 bits wrong, and its full
inverse word took 2.936 pJ at tt against 2.943 pJ. VDDC_low fell by about 4 mV
at each corner and vddc_low_spread rose from 26.6 to 27.2 mV at ff, against
30 mV. The switches stay, since the energy saved is 0.25 % of a write and the
spread would lose part of its margin.

Collapse grew with temperature
------------------------------

The collapse window came from three inverters of long-channel devices, whose
current falls with mobility as the temperature rises. At ss the window
(COLLAPSE high) lasted 1.94 ns at -40 C and 2.81 ns at 105 C, so VDDC came
back only 0.457 ns before WWL fell at 105 C, against the 0.5 ns of
vddc_return, and at the split one of six samples wrote a 0 only to 257.5 mV
against the 262 mV of write0_margin_split. The delay is now set by an rhigh
resistor (0.5/19 um) into a PMOS gate capacitance. The resistor's value falls
by about a quarter from -40 to 105 C, which offsets the slower devices, and a
long PMOS stage adds a share that grows when hot. Runs of the row_supply and
write_margin_split benches on the schematic row supply (`signoff sim`, by
hand):

.. list-table::
   :header-rows: 1

   * - Figure, ss
     - before, -40 C
     - before, 105 C
     - now, -40 C
     - now, 105 C
   * - window, 16 bits flipping
     - 1.944 ns
     - 2.808 ns
     - 2.031 ns
     - 1.920 ns
   * - VDDC back before WWL falls
     - 1.190 ns
     - 0.457 ns
     - 1.113 ns
     - 1.306 ns
   * - write-0 margin at the split, nominal
     - 297.7 mV
     - 273.6 mV
     - 297.7 mV
     - 305.8 mV
   * - write-0 margin at the split, 6 samples
     - not run
     - 257.5 to 289.7 mV
     - not run
     - 297.7 to 313.8 mV
   * - 0 flips after WWL rises, 6 samples
     - not run
     - 3.72 to 4.03 ns
     - not run
     - 3.01 to 3.26 ns

The resistor follows the kit's resistor corners, which are typical at sf, so
the window at sf shortened by 0.11 ns and the nominal wordline margin there
fell by one search step, from 110 to 108 mV.

Crowbar of the collapse pair
----------------------------

The floor diode and the NMOS diode stack set VDDC_low by their ratio, so both
conduct for the whole collapse. The write_energy bench gives 0.56 pJ from
VDDA at tt for a rewrite of the same word, and its run with both diodes and
the switch under them at half their widths drew 2.784 pJ for the full inverse
word against 2.955 pJ, so the pair costs about 0.3 pJ a write at tt. At half
the widths, though, the rail moved with the data: vddc_low_spread was 30.5 mV
at tt, 31.5 mV at ss, 49.2 mV at ff, 17.4 mV at sf and 37.7 mV at fs
(row_supply bench), against 30 mV.

The level has to hold against the cells' own currents: a cell that loses a 1
drains the rail through PL while NW pulls Q down, and a cell that keeps a 1
feeds it through PL from Q, which NW holds near WWL less a threshold. Sixteen
cells draw or feed a few microamperes each, so the rail needs a conductance
of a few millisiemens to stay within 30 mV, and a pair of diodes gets it only
from its standing current. One level set without it was simulated: the floor
diode left out, so that the NMOS diode stack pulls the rail down until its
current dies near a threshold. The full inverse word then took 2.767 pJ at tt
(0.53 pJ from VDDA against 0.70 pJ), but the level depended on the data and
on the corner: VDDC_low was 0.34 to 0.52 V over the five corners, and
vddc_low_spread 147.4 mV at ff and 61.1 mV at ss, 105 C (`signoff sim` of the
write_energy and row_supply benches on a copy with the floor removed from the
netlist). A charge-sharing capacitor or a pull-down cut once the rail settles
leaves the rail to the same currents, tens of microamperes into about 40 fF.
Those two were not simulated. The static path therefore stays, and its cost
is in the write energy (see "Write energy over 2 pJ").

When WWL rises the cells couple the edge into the rail. With the header's
gate driven as hard as the pull-down's enable, VDDC rose 41 mV above VDDA at
ss before the pull-down held it. The header's gate now rises through a 1 um
PMOS, so the header turns off just after the pull-down is on, and the rise
is 29 mV (vddc_overshoot_mv of the row_supply bench at ss).

Standby current outside the cells' rails
----------------------------------------

With every VDDC forced to 0.5 to 0.6 V, standby at tt fell only to 59 to 62
nA, and 32.5 nA of it came from VDDA outside the cells' rails. The standby
bench was run again with a 0 V meter on every supply terminal of the row
drivers, the row supplies and the cells (``make standby-split``,
benches/standby_split.py, 16 extracted columns, the schematic periphery, run
by hand). With the headers on (sources of ca22bac), in nA:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ff
   * - the headers: the cells, and MNDIODE, the collapse pull-down, to VSS
       (2.4 and 92)
     - 82.7
     - 4126
   * - MPWR, MPWP (WWL stage of the row drivers)
     - 11.4, 8.3
     - 10.1, 10.6
   * - MPWS (SLEEP device of the WWL stage)
     - 6.9
     - 357
   * - the row supplies' logic (MPDLY1, MPG1, MPG3, MPCOL, MPSLP, MPDLY3,
       the header's gate)
     - 7.4
     - 136
   * - sum (the CI run of ddd139c: 116.3 and 4649)
     - 116.7
     - 4640

MPWR and MPWP had their n-well on VDDA, with their gates at 0 V while VDDP
is off and MPWS cutting the stack off, so about 20 nA at tt went from the
well into their gates. Their well now sits on the stack's own node WT. In the
retention state, with that well moved (sources of d3ff73a), in nA:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ff
   * - cells from VDDC (PL, PB)
     - 21.5 (9.6, 11.9)
     - 2817 (1554, 1263)
   * - fed by: the retention stack MNRET1 to MNRET3
     - 17.9
     - 1976
   * - fed by: the floor's switch MPFLOORSW, off
     - 3.0
     - 673
   * - fed by: the header MPHEAD, off
     - 1.2
     - 248
   * - MNDIODE, the collapse pull-down, to VSS
     - 0.6
     - 81
   * - MPWS, off
     - 2.1
     - 405
   * - MPHG2 (the header's gate held at VDDA)
     - 1.0
     - 124
   * - the row supplies' other logic
     - 1.1
     - 106
   * - total, the bench's figure
     - 26.3
     - 3530

The rows marked 'fed by' supply VDDC, that is the cells and MNDIODE, and the
total adds the cells, MNDIODE and the rows below it. The cells' current
leaves through NL (10.5 and 1467 nA) and NB (10.2 and 1252
nA) to VSS, and through NW's drain to WBL (0.6 and 99 nA).

Standby at ff stays above 3 uA
------------------------------

At ff, 1.32 V and 105 C, the retention state's target is 3 uA. Three
attempts, each a `signoff sim` of the standby bench at ff on the 16 extracted
columns, the last two on copies with the netlists changed:

1. The retention state itself took standby from 4649 nA (headers on, CI run
   of ddd139c) to 3530 nA, with VDDC_ret at 0.70 to 0.73 V. The cells' off
   current falls only through DIBL as their rail falls, by about a third here.
2. MPWS, the row driver's SLEEP device, 0.2 um long in place of 0.13 um: 3230
   nA. The write of a 1 at ss, -40 C then flipped 45 ps later, with the same
   write margins and wordline margin at the split (write_margin_split,
   nominal devices).
3. MPWS as in 2, and MNHG2, the off device under the header's gate, 1 um wide
   in place of 2 um: 3162 nA. This is the design now, and the row_supply
   rows stay met at the five corners and at ss, 105 C (vddc_low_spread 26.6 mV at
   ff, vddc_return 1.15 ns at ss). The same with the floor's switch 0.2 um
   long drew 3136 nA, but a longer switch weakens the floor in the collapse
   and moved the level by 33.2 mV at ff when it was made 8 um wide (see
   "Floor switched by its gate lagged the falling rail"), so it stays 0.13 um.

What is left is the cells' own 2.8 uA at VDDC_ret. It leaves through the
pull-downs, 1467 nA through NL and 1252 nA through NB, and 99 nA through NW
to WBL. Each pull-down carries its own off current when its output is high
and its pull-up's when it is low, so this split does not part the two, but
the earlier split at 1.32 V put 2.0 uA on NB's and 1.9 uA on NL's off current
(see "Standby stays above its targets"). NB is 3 um wide and NL 1.5 um long
for the write of a 1 at ss. At ff, 105 C a long narrow NMOS leaks more than a
short one, so a shorter NL would leak less, but it would also be stronger
against the write of a 1, and it was not tried. A lower VDDC_ret at ff alone
would need a retention level that follows the PMOS corner as well. At fs,
where the stack sets the lowest level (0.51 V), the hold margin at VDDC_ret
is 119.5 mV, worst of 30 samples (hold_snm_ret, CI run of 74c99df).

Write energy over 2 pJ
----------------------

The write_energy bench writes a full inverse word and then the same word
again through the whole macro at tt, on the 16 extracted columns. In the CI
run of 74c99df the full inverse word took 2.943 pJ, against 2 pJ. VDDP gave
2.11 pJ of it, VDDA 0.72 pJ, CLK 0.07 pJ and the moving inputs 0.05 pJ. The
rewrite took 1.64 pJ, 0.99 pJ of it from VDDP, so the 16 WBLs that change,
each with 14.9 fF of wire and the drains of 16 NW devices 3 um wide, take
about 1.1 pJ, and VDDP alone is over 2 pJ. The two attempts below ran before
that CI run, when the full inverse word took 2.945 to 2.955 pJ (`signoff sim`
of the bench at tt).

Two attempts on the row supply's share:

1. The collapse pair at half its widths: 2.784 pJ, but vddc_low_spread 49.2
   mV at ff (see "Crowbar of the collapse pair").
2. The floor diode left out: 2.767 pJ, and vddc_low_spread 147.4 mV at ff
   (same entry).

Neither reaches 2 pJ, since VDDP's share alone is over it. A third attempt
would have to cut the WBL's load, that is NW's width, which the write of a 1
at ss needs, and it was not made.

Read energy over 2 pJ for an all-zero word read after another
--------------------------------------------------------------

The read_energy bench used to read one all-zero word only right after a read
of an all-one word, with one address bit changing, and drew 1.837 pJ at tt
(CI run of 74c99df). The specification holds the read of an all-zero word to
2 pJ whatever was read before it and wherever it lies, so the bench now runs
three cases through the whole macro at tt on the 16 extracted columns, each
one cycle long from rising edge to rising edge, which also latches and
decodes the next address:

- alternate: row 3 between reads of row 12, both all zero, with all four
  address bits changing;
- repeat: row 12 read after itself;
- after_ones: row 5, all zero, between reads of row 10, all one, with all
  four address bits changing.

On the circuit before the fix they drew 2.169, 1.896 and 2.020 pJ
(`signoff sim` of the bench at tt), and 2.308 and 2.038 pJ for the first two
with 10 fF more on each Q. Two costs added up.

1. SAE came from RPH_B through one inverter, so the output latches opened
   0.28 ns after CLK at tt, while RBL was still precharged and SO low. The
   clocked inverter drove Q high, and Q fell again once RBL passed the trip
   point and SO rose 0.43 ns later. A 0 read after a 0 so charged Q, its load
   and the hold loop's QI once more in every bit.
2. The read's own cycle latches and decodes the next address. With all four
   bits changing, the input latches, both predecoders and two row NAND2 gates
   drew about 0.26 pJ more than in the repeat case.

Three attempts, each a `signoff sim` of the bench at tt unless it says
otherwise:

1. SAE from a NOR2 of RPH_B and RPH_B delayed by two long-channel inverters
   of its own (0.6 um long). No bit that reads 0 moved Q by more than 25 mV at
   tt, ss, ff, sf and ss at 105 C, in runs by hand of the bench's cycles on
   the macro with one column standing for the 16 bits, as in the function
   bench (2.169 and 1.895 pJ there before the fix). There it drew 1.874 pJ
   for alternate and 1.600 pJ for repeat.
2. SAE from a NOR2 of RPH_B and PHASE_OFF, the end of the delay line that
   already holds precharge off until the wordlines are low. It gives the same
   wait for 16 fJ less, since the line switches in every read anyway: 1.858,
   1.585 and 1.841 pJ, with after_ones then still on one changing address
   bit. With all four bits changing, after_ones drew 2.026 pJ (one column
   for the 16 bits, by hand).
3. As 2, with the predecoder's devices at about a third of their widths (0.3
   um in the NAND2 gates, 0.6 and 0.3 um at the outputs) and the row NAND2 at
   half (0.5 um): 1.758, 1.584 and 1.909 pJ. This is the design now.

The decode has the whole low phase. With the smaller devices the P lines and
every RS_B are within 10 % of their levels 7.4 ns into the cycle at ss,
-40 C, and 7.6 ns at 105 C, 2.4 ns before the next edge (one column for the
16 bits, by hand). A read of an all-zero word after another no longer moves
Q, so 10 fF more on each Q leaves those two cases where they are. The RWL
stage of the row driver at 1 um in place of 1.5 um took another 0.02 pJ off
(by hand), but a slower RWL delays SO against the unchanged SAE, so it was
left as it is.

The repeat of make energy-split on the schematic column (so without the
extracted wiring) gives the alternate case by block group:

.. list-table::
   :header-rows: 1

   * - Group
     - Before (pJ)
     - Now (pJ)
   * - control: input latches
     - 0.178
     - 0.158
   * - control: read phase RPH_B
     - 0.129
     - 0.128
   * - control: sense enable SAE and phase delay line
     - 0.077
     - 0.090
   * - control: clock, GATE_N and PCH_B
     - 0.216
     - 0.216
   * - predecoders
     - 0.142
     - 0.069
   * - row drivers, RWL stage
     - 0.063
     - 0.057
   * - precharge and sense inverter
     - 0.473
     - 0.471
   * - output latches
     - 0.223
     - 0.040
   * - Q loads, CLK and address pins of the bench
     - 0.133
     - 0.083
   * - whole read cycle
     - 1.634
     - 1.314

A read now waits for the delay line, which is slower when hot: read access at
ss went from 1.338 to 1.551 ns at -40 C and from 1.294 to 1.687 ns at 105 C
(read_access bench). The control rows hold at every corner, and
sense_latch_before_precharge and wordline_before_precharge gained a little,
because PHASE_OFF carries one more gate. The model's sense delay is fitted at
each corner from the column's Q after RBL passes the trip point, so it holds
the wait for SAE at the corner's own supply and temperature, and model
agreement is 0.4 to 3.0 % (model bench at the five corners). The model has no
term of its own for SAE, so its 3 sigma access adds the read stack's spread
to a wait that it does not lengthen, which errs on the slow side.

The write benches hold the same control and decode. Against the CI run of
74c99df, the CI run of c9fb6ce moved the write rows by a few mV
(write1_wordline_margin 28.1 mV at ss against 25.5 mV, write0_margin_split at
105 C 289.7 mV against 297.7 mV) and took the full inverse word's write
energy from 2.943 to 2.919 pJ.

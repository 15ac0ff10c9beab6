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

Primitives
==========

The matched devices of the op-amp and the integrator are drawn by Magic Tcl
generators on the kit's technology. Each generator writes one cell per
``.mag`` file under ``build/layout/``, the cell's SPICE subcircuit (the
schematic that LVS compares) and an xschem symbol. The unit devices come from
the kit's own generator (``sg13g2::sg13_lv_nmos_draw`` and
``sg13g2::sg13_lv_pmos_draw``) with one finger each, no vias and a single gate
contact on top. Placement, dummies, wiring, ports and rings are ours.
``layout/primitives/build.tcl`` draws the cells that the sign-off
configuration ``signoff/primitives.toml`` judges.

Differential pair
-----------------

``pair::build NAME DEVICE W L UNITS PATTERN`` draws two devices A and B of
``UNITS`` units each, with a common source.

* The pattern is ``ABBA`` for one row or ``ABBA/BAAB`` for two. Each row of
  the pattern is repeated until both devices have their units, so
  ``ABBA/BAAB`` with 8 units gives ``ABBAABBA`` over ``BAABBAAB``.
* Every row has a dummy unit at each end, of the same W and L. Its gate,
  drain and source are joined in metal1 and taken to the bulk net B.
* Each row has its own metal2 tracks: the two gate tracks above it, and the
  source, the two drain tracks and B below it. Drain and source strips run
  down in metal1 to their tracks and the gate pads run up.
* The tracks of all rows meet at six metal3 straps on the left, which carry
  the port labels in the order ``DA DB GA GB S B``.
* A guard ring (p for NMOS, n for PMOS) encloses the array 1 um away, and the
  B tracks run on into its right side.

The op-amp input pair is drawn as ``pair`` (sg13_lv_nmos, 8 units of
5/0.5 um a device, so W/L = 40/0.5 um, ``ABBA/BAAB``). ``pair_p1``
(sg13_lv_pmos, 4 units of 4/1 um, one ``ABBA`` row) exercises the PMOS and
single-row paths and is checked for drc and lvs only.

Guard ring
----------

``guard_ring::draw NAME KIND X1 Y1 X2 Y2`` draws a closed ring around a clear
box. Kind ``p`` is a pSD substrate tie (psubdiff with a contact strip and
metal1), kind ``n`` an n-well tap (nsubdiff in an n-well that covers the whole
inside). A ring with no device cannot be compared by LVS, because its
schematic would hold nothing. The cells ``ring_p`` and ``ring_n`` are
therefore a ring around one 2/0.5 um device whose terminals are ports (D, G,
S and the ring as B).

Layout checker
--------------

``checks/layout.tcl`` proves what extraction cannot. It reads the flattened
layout (``build/check/CELL/CELL_flat.mag``) and Magic's extraction of the same
flattened cell (``CELL_flat.ext``), both written by ``layout/flatten.tcl``.
The two files must carry one timestamp. Every device of the extraction must
sit on one gate region of the layout, with the l and w of the drawn gate, and
every gate region must hold one device, so a cut or stale extraction fails.
A diffusion terminal whose perimeter is below twice the square root of its
area marks a device line cut inside its last field.

* Centroid: the units of a member are the devices with a diffusion terminal
  on its net. All members have the same number of units, and every unit has
  the same model, W, L and finger count. Two members on one net, or one
  device on two members, fail. The gate centroids of all members then
  coincide within 5 nm in x and in y.
* Dummies: a row is a line of units of one size along their current (x for
  vertical gate stripes, y for horizontal ones, and for a square gate the
  direction of the sides that its diffusion abuts), so a block of another
  size on the same line is a row of its own. A row is cut wherever a spacing
  exceeds twice the smallest one, and within a row every spacing must equal
  the pitch within 5 nm. Both ends must be off devices (gate on the bulk, or
  gate and both diffusions on one net) with no terminal on a net named in a
  centroid group. A diode-connected unit is therefore never a dummy.
* Ring: the tap layer is flood-filled from outside (8-connected, so a corner
  touch leaks), and no gate may be reached.

``make check-layout`` runs it on ``pair``, ``pair_p1``, ``ring_p`` and
``ring_n``. Magic writes a flattened cell in lambda (10 nm) and leaves out the
``magscale`` line when every coordinate is even, and the checker doubles such
coordinates.

Characterisation
----------------

``benches/pair_offset.sp`` holds both drains at 0.7 V, sinks 400 uA from the
source and moves GB until the two drain currents are equal. The offset is
v(GB) - v(GA). The loop's drive is clamped to 0.1 V, because an unclamped
loop with mismatch settles near -12 V, where gate-induced drain leakage of
side B balances the currents. ``tests/pair_offset.test`` runs the bench on
stand-ins with a planted 1 mV offset on either side and a 3 mV offset, and
the bench reads them within 1 uV.

The limit of the mismatch row follows from A_VT = 3.9 mV um on 20 um2 a
device: sigma of the difference is 1.23 mV and 3 sigma 3.7 mV, under the
5 mV limit with room for the 11 % uncertainty of 40 samples.

Sign-off figures
----------------

All figures below come from one ``signoff run signoff/primitives.toml`` at
commit 52083ec, which ended in SIGNOFF PASS (drc, lvs, pex, spec, lock and
the three faults passed, lef, rebuilt and goals were not applicable).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - pair systematic offset, worst of 7 corners (ff_fastrc)
     - -0.45 uV
     - within +/- 100 uV
   * - pair systematic offset, tt
     - -0.44 uV
     -
   * - pair offset, mean +/- 3 sigma over 40 samples at tt
     - -3.05 to +3.62 mV
     - at most 5 mV
   * - pair area
     - 506 um2
     -
   * - pair wiring capacitance (rc extraction, 168 resistors)
     - 71.6 fF
     -
   * - pair_p1, ring_p, ring_n area
     - 329, 18.8, 24.1 um2
     -

The 40 samples give a sigma of 1.11 mV about a mean of 0.29 mV, against
1.23 mV from A_VT by hand, so the sample sigma lies within 10 % of the hand
value.

Reset switch
------------

``reset_switch::build NAME W L NMOS_UNITS PMOS_UNITS`` draws a CMOS
transmission gate between A and Z, the reset switch across C_INT.

* The NMOS units (gate CK) form one row and the PMOS units (gate CKB) a
  second row above it. Each unit is one finger of W/L, at most 5 um wide.
* Each row has a dummy unit at both ends, of the same W and L. Its gate,
  drain and source are joined in metal1 and taken to the bulk of its row.
* The left strip of every unit runs down to the A track and the right strip
  to the Z track, both in metal2 below the row. The gate pads run up to a
  gate track above it.
* Metal3 straps at the left join the tracks. The A and Z straps cross both
  rings to join the two rows.
* A p ring on VSS encloses the NMOS row. An n ring on VDD encloses the PMOS
  row, and its n-well covers the whole inside. The n-well is 1 um from the
  p ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - A, Z
     - switch terminals
   * - CK
     - NMOS gates, high to close the switch
   * - CKB
     - PMOS gates, low to close the switch
   * - VDD
     - n ring, n-well and PMOS dummies
   * - VSS
     - p ring, substrate and NMOS dummies

The characterised cell ``reset_switch`` has 10 NMOS and 13 PMOS units of
5/0.13 um (W = 50 um and 65 um).

Sizing
~~~~~~

C_INT and the load (1.25 pF + 0.5 pF) must fall to 1/4096 of a full-scale
step within the 15 ns reset window, so R_on may be at most
15 ns / (ln 4096 x 1.75 pF) = 1030 Ohm at mid-supply (0.65 V) at every
corner. The input current held on R_IN through reset leaves C_INT charged to
that current times R_on, which is 25 uV of differential residue per ohm at
full scale. We therefore size well below the limit.

At 0.65 V the NMOS has little overdrive (its threshold is 0.494 V with
0.65 V of source-bulk bias at tt), and the PMOS carries most of the current.
When the switch opens, each side alone leaves about 28 fC on Z, the NMOS
negative and the PMOS positive. The net charge is their small difference,
set by the ratio of PMOS to NMOS units, and 13 PMOS units against 10 NMOS
units centre it. The table compares three sizes at that ratio over the seven
corners.

.. list-table::
   :header-rows: 1

   * - NMOS/PMOS units
     - R_on
     - Residue at the worst R_on
     - q_inj_fc
   * - 5/7
     - 139 to 455 Ohm
     - 11.4 mV
     - +0.29 to +1.30 fC
   * - 10/13 (characterised)
     - 79 to 247 Ohm
     - 6.2 mV
     - -1.43 to +0.43 fC
   * - 20/26
     - 48 to 133 Ohm
     - 3.3 mV
     - -2.60 to +0.82 fC

We chose 10/13. Its R_on stays at a quarter of the limit at ss, and the net
injection stays within 1.5 fC at every corner. Doubling the switch about
halves the residue, but it nearly doubles the corner spread of the injection and
doubles the junction capacitance on both op-amp nodes. R_on at ss then falls
only to 133 Ohm, of which the wiring is 18 Ohm (115 Ohm with the extracted
wiring resistors shorted). The integrator's simulation of the held-input
case makes the final choice. The 5/7 and 20/26 rows come from
``signoff sim signoff/primitives.toml reset_switch`` at commit b39fdd3, with
the unit counts in ``build.tcl`` changed for the run and not kept.

Bench
~~~~~

``benches/reset_switch.sp`` holds two instances of the cell.

* On-resistance: CK at vdd and CKB at 0, A at 0.65 V and Z swept from
  0.649 V to 0.651 V. ``ron_ohm`` is the 2 mV span over the change of
  current. The run fails unless the current at zero offset is under 1 % of
  the step, the two half steps agree within 1 %, and VDD supplies under
  1 uA.
* Charge injection: A is held at 0.65 V by an ideal source and Z sits on
  1.25 pF. CK falls and CKB rises at 1 ns with 50 ps edges, far inside the
  1 ns non-overlap of the clock. ``q_inj_fc`` is 1.25 pF times the change of
  Z between 0.9 ns and 4 ns. The run fails unless Z starts within 0.1 mV of
  0.65 V and moves by less than 80 uV (0.1 fC) in the last nanosecond.

The edge time matters little. On the extracted cell at tt, ``q_inj_fc`` is
-0.477 fC with 20 ps edges, -0.478 fC with 50 ps, -0.485 fC with 200 ps and
-0.516 fC with 1 ns (the signoff run's tt deck with the edges changed).

The row ``reset_injection`` allows +/-12.5 fC, which is 10 mV on C_INT, the
same 10 mV by which the loop bench lets the output common mode stray from
VOCM.

``tests/reset_switch.test`` runs the bench on stand-ins
(``tests/cases/reset_switch/``). An ideal 500 Ohm cell reads 500.0 Ohm, and
an ideal switch with 10 fF kicked by CKB or CK reads +11.904 or -11.904 fC
against 11.905 fC by hand. Stand-ins just inside and just past each
operating-point limit pass and fail the run. The generated subcircuit is
compared device by device with Magic's extraction of the drawn cell.

Both figures were also compared with a hand calculation.

* R_on: one unit conducts 343 uS (NMOS) or 426 uS (PMOS) with 1 mV across it
  at mid-supply (``doc/study/reset_switch_unit.sp`` at tt, with the
  extracted-layout model). Ten and thirteen of them in parallel give
  111.5 Ohm. The bench reads 110.9 Ohm on the extracted tt netlist with its
  wiring resistors shorted, and 126.7 Ohm with them.
* Injection: overlap charge after turn-off plus half the channel charge gives
  -20.8 fC for the 10 NMOS units alone and +31.5 fC for the 13 PMOS units
  alone. The bench reads -28.2 fC and +27.5 fC on those two stand-ins. The
  hand value leaves out fringe capacitance and the bias dependence of the
  overlap, and runs low on the NMOS side, where overlap dominates.

``make check-reset_switch`` runs the layout checker with ``-dummies -ring p
-ring n``. The dummy check passes (2 rows, 27 devices). Both ring checks fail
today, because the checker still demands that each ring enclose every gate of
the cell, and each ring holds only one row.

Sign-off figures of the switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All figures below come from one ``signoff run signoff/primitives.toml`` at
commit b39fdd3, which ended in SIGNOFF PASS (drc, lvs, pex, spec and faults
passed, lock, lef, rebuilt and goals were not applicable).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - R_on, worst of 7 corners (ss_slowrc and ss_fastrc)
     - 247.2 Ohm
     - at most 1030 Ohm
   * - R_on, tt
     - 126.7 Ohm
     -
   * - R_on, ff_fastrc and ff_slowrc
     - 79.1 Ohm
     -
   * - injected charge, worst of 7 corners (fs_lowr_highc)
     - -1.43 fC
     - within +/- 12.5 fC
   * - injected charge, tt
     - -0.48 fC
     -
   * - injected charge, sf_highr_lowc
     - +0.43 fC
     -
   * - area
     - 575.6 um2
     -
   * - wiring capacitance (rc extraction, 268 resistors)
     - 66.2 fF
     -

The fault ``reset_switch_undersized`` (a fifth of the units, 2 NMOS and 2
PMOS) fails the row ``reset_ron`` with 1383 Ohm at ss_slowrc, and
``reset_switch_dummy_on`` (the last column of each row wired as a unit)
fails the dummy check.

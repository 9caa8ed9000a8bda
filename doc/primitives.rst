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

Besides MOS devices the checker reads rppd resistors (the ppolyres body is
their region) and cap_cmim capacitors (the mimcap plate with its contact).
Any other resistor or capacitor model fails, so a device the checker cannot
judge is never passed over.

* Centroid: the units of a MOS member are the devices with a diffusion
  terminal on its net, and those of a cap_cmim member the units with a plate
  on it. An rppd member is every resistor joined to its net through
  resistors, so a series chain counts as one member. All members have the
  same number of units, or the ratio given as ``NET:COUNT`` (a mirror is
  checked as ``-centroid "G:1 DA:20"``), and every unit has the same model,
  W, L and finger count. Two members on one net, two rppd members joined
  through resistors, or one device on two members fail, as does a member
  unit that is off. The centroids of all members then coincide within 5 nm
  in x and in y. For a capacitor array both plate groups are given, because
  a unit with its top plate right and its bottom plate on the other
  capacitor shows only in the bottom group.
* Unit order: ``-order "A:NET B:NET"`` reads the cell property ``pattern``,
  which the generator writes with the letters of its members, D for a dummy
  and ``/`` between rows from the bottom. The checker reads the letters of
  every device of the unit size, rows from the bottom and units from the
  left, and the two strings must be equal. A cell with no such property, a
  pattern with other characters, or a pattern letter that the option does
  not name fails. ``layout/flatten.tcl`` copies the property to the
  flattened cell, because Magic's flatten drops it.
* Dummies: a row is a line of units of one size. MOS units line up along
  their current (x for vertical gate stripes, y for horizontal ones, and for
  a square gate the direction of the sides that its diffusion abuts), rppd
  strips across it, and cap_cmim units both ways, so a capacitor array needs
  a whole ring of dummy units. A block of another size on the same line is a
  row of its own. A row is cut wherever a spacing exceeds twice the smallest
  one, and within a row every spacing must equal the pitch within 5 nm. Both
  ends must be off devices with no terminal on a net named in a centroid
  group. A MOS device is off with its gate on the bulk, or with gate and both
  diffusions on one net, so a diode-connected unit is never a dummy. An rppd
  or cap_cmim is off with both terminals on one net.
* Ring: the tap layer is flood-filled from outside (8-connected, so a corner
  touch leaks), and no gate may be reached. The p ring must enclose every
  NMOS, rppd and cap_cmim, and the n ring every PMOS. A transmission gate is
  therefore checked with ``-ring p -ring n``, and a ring with no device of
  its kind inside the cell fails.

``make check-layout`` runs the checker on every cell of
``signoff/primitives.toml``. Magic writes a flattened cell in lambda (10 nm)
and leaves out the ``magscale`` line when every coordinate is even, and the
checker doubles such coordinates.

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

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

Current mirror
--------------

``mirror::build NAME DEVICE W L COUNTS PATTERN`` draws a reference R and one
or more outputs A, B and so on from one unit device, with a common source.

* ``COUNTS`` gives the units of each letter (``{R 1 A 20}``). The pattern
  holds R and the output letters (any capital but D and R), with ``/``
  between rows. Every row is repeated the same number of times until each
  letter has its count, and counts that do not fill the pattern that way
  stop the build.
* The reference drain and every gate are the net G, the output drains DA, DB
  and so on, the sources S and the dummies and ring B. The ports follow in
  that order.
* Every row ends in a dummy unit on B, as in the pair.
* Each row has a metal2 gate track above it and, below it, tracks for S, the
  reference drain, each output drain and B. The reference drain has a track
  of its own, so no DC current flows in the gate wiring and every gate sees
  one voltage.
* The wires that carry the output current are wide. The row source tracks
  are 1.2 um and the output drain tracks 0.6 um, their metal3 straps 1.5 um
  and 1 um, and they meet through via2 arrays. The port labels sit halfway
  up the straps.
* The cell property ``pattern`` holds the drawn order with D for the
  dummies, rows from the bottom, for the checker's unit order.

The op-amp tail mirror is drawn as ``tail_mirror`` (sg13_lv_nmos, 5/1 um
units, 1 reference unit and 20 output units in ``AAAAAAA/AAARAAA/AAAAAAA``),
so 20 uA in gives 400 uA out of a 100/1 um tail. The tail count divides by
4 for the quarter-tail fault. The single reference unit sits in the middle
of the 3 by 7 block, so both centroids fall on one point.
``make check-tail_mirror`` runs the checker with ``-centroid "G:1 DA:20"
-order "R:G A:DA" -dummies -ring p``.
``mirror_p1`` (sg13_lv_pmos, 4/1 um units, 2 reference units and 4 units each
of A and B in one ``BARABBARAB`` row) exercises the PMOS, single-row and
two-output paths and is checked for drc, lvs and our own layout checks only.

``benches/mirror_ratio.sp`` feeds 20 uA from VDD into G and holds DA at
v(G) with a controlled source, so the reference and the output have the
same Vds and the figure is the layout's ratio error rather than
channel-length modulation. One DC sweep gives three points: the nominal
one, the output drain 10 mV higher, and the reference current 1 % higher.

* ``error_pct`` is 100 (I_out / (20 I_ref) - 1) at the nominal point.
* The output gds comes from the drain step, and its gm from the current step
  less gds. The run fails unless gm/gds is at least 10, which the unit
  reaches near Vds = 2 ID/gm = 0.17 V at all five MOS corners (the bench
  holds it at 0.34 to 0.43 V).
* ``gm_id`` is the reference's gm/ID, from the current step less a
  twentieth of the output gds.
* The deck runs with reltol = 1e-6, because the default of 1e-3 leaves the
  small steps unresolved.

``tests/mirror.test`` runs the bench on stand-ins of the kit unit (two
reference units read -50 %, 21 output units +5 %) and on square-law sources
whose gm/ID and gm/gds have a closed form, and checks that gm/gds of 10.5
passes and 9.5 fails.

The limit of the mismatch row follows from A_VT = 3.9 mV um and gm/ID =
11.2 of the reference at tt (``gm_id`` of the bench, 11.23 on the schematic
and 11.14 after extraction).

.. list-table::
   :header-rows: 1

   * - Step
     - Value
   * - sigma(dI/I) = 11.2 x 3.9 mV um x sqrt(1/5 um2 + 1/100 um2)
     - 2.00 %
   * - 3 sigma
     - 6.00 %
   * - upper bound of a 40-sample sigma at 99 % confidence, sqrt(62.43/39)
       from the chi-square quantile of 39 degrees of freedom
     - 1.265
   * - limit, 6.00 % x 1.265
     - 7.6 %

Mirror figures
~~~~~~~~~~~~~~

All figures below come from one ``signoff run signoff/primitives.toml`` at
commit d8768a7, which ended in SIGNOFF PASS (drc, lvs, pex, spec and the four
faults passed, lock, lef, rebuilt and goals were not applicable).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - tail_mirror systematic ratio error, worst of 7 corners (ff_fastrc)
     - -0.085 %
     - within +/- 0.5 %
   * - tail_mirror systematic ratio error, best of 7 corners (ss_slowrc)
     - -0.079 %
     -
   * - tail_mirror ratio error, mean +/- 3 sigma over 40 samples at tt
     - -6.55 to +6.80 %
     - within +/- 7.6 %
   * - tail_mirror area
     - 895 um2
     -
   * - tail_mirror wiring capacitance (rc extraction)
     - 104.8 fF
     -
   * - mirror_p1 area
     - 455 um2
     -

The 40 samples give a sigma of 2.23 % about a mean of 0.13 %, 11 % above
the 2.00 % from A_VT by hand. Output gm/gds lies between 24.9 and 26.9 over
the corners (``signoff sim signoff/primitives.toml mirror_ratio``).

The systematic error comes from the wiring. An ngspice operating point of
``build/extracted/tail_mirror.spice`` at tt, with 20 uA into G and DA held at
v(G), puts the unit sources 0.53 to 0.68 mV above the S pin. The mean
output Vgs lies 41 uV below the reference's, and the mean output Vds
0.69 mV below it, which gives about -0.05 % and -0.03 %.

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

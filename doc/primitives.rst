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

``pair::build NAME DEVICE W L UNITS PATTERN ?CONNECTION?`` draws two devices A
and B of ``UNITS`` units each. The connection is ``source`` (common source,
the default), ``gate`` (common gate, for the M2 cascodes) or ``neither``.

.. list-table::
   :header-rows: 1

   * - Connection
     - Ports
     - Tracks below each row, above it
   * - source
     - ``DA DB GA GB S B``
     - S DA DB B, GA GB
   * - gate
     - ``DA DB G SA SB B``
     - SA SB DA DB B, G
   * - neither
     - ``DA DB GA GB SA SB B``
     - SA SB DA DB B, GA GB

The source connection draws the same cell as before the argument existed, so
``pair`` and ``pair_p1`` are unchanged. ``pair_n1`` (sg13_lv_nmos, 2 units of
2/0.5 um, ``ABBA``) exercises the neither connection and is held to our
layout checks only.

* The pattern is ``ABBA`` for one row or ``ABBA/BAAB`` for two. Each row of
  the pattern is repeated until both devices have their units, so
  ``ABBA/BAAB`` with 8 units gives ``ABBAABBA`` over ``BAABBAAB``.
* Every row has a dummy unit at each end, of the same W and L. Its gate,
  drain and source are joined in metal1 and taken to the bulk net B.
* Each row has its own metal2 tracks: the two gate tracks above it, and the
  source, the two drain tracks and B below it. Drain and source strips run
  down in metal1 to their tracks and the gate pads run up.
* The tracks of all rows meet at metal3 straps on the left, one a port, which
  carry the port labels.
* A guard ring (p for NMOS, n for PMOS) encloses the array 1 um away, and the
  B tracks run on into its right side.

The op-amp input pair is drawn as ``pair`` (sg13_lv_nmos, 8 units of
5/0.5 um a device, so W/L = 40/0.5 um, ``ABBA/BAAB``). ``pair_p1``
(sg13_lv_pmos, 4 units of 4/1 um, one ``ABBA`` row) exercises the PMOS and
single-row paths and is checked for drc and lvs only.

Pair offset bench
~~~~~~~~~~~~~~~~~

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

Pair figures
~~~~~~~~~~~~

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
  and 1 um, and they meet through via2 arrays.
* S and every output drain have a strap at each side of the array, the right
  one the mirror image of the left one about the middle column, so each of
  their row tracks is fed from both ends. A metal4 bus joins the two straps
  of each such net through via3 arrays, 70 nm wide for each unit it feeds,
  at least 0.6 um and at most 4 um. The buses lie one above the other about
  half the strap height.
* The ports of S and the output drains sit on metal3 pads in the middle of
  their buses, above the middle column, so both straps draw their current
  over equal lengths of bus. G and B keep their labels halfway up their
  left straps.
* The cell property ``pattern`` holds the drawn order with D for the
  dummies, rows from the bottom, for the checker's unit order.

The op-amp tail mirror is drawn as ``tail_mirror`` from the sizes that
``sizing/ota.tcl`` writes (``mirrors tail_mirror`` and ``M1T`` in
``sizing/sizes.tcl``). Today that is 2 reference units (MB0) and 44 output
units (M1T) of 5/1 um, so IBIAS of 20 uA gives 440 uA, 10 uA a unit. The tail
count divides by 4 for the quarter-tail fault. ``layout/primitives/build.tcl``
puts one reference unit in the middle of each of two rows of 23
(``AAAAAAAAAAARAAAAAAAAAAA`` twice), so both centroids fall on one point.
``make check-tail_mirror`` runs the checker with ``-centroid "G:1 DA:22"
-order "R:G A:DA" -dummies -ring p``. The first tail mirror, before the sizing
code existed, had 1 and 20 units in three rows of 7.
``mirror_p1`` (sg13_lv_pmos, 4/1 um units, 2 reference units and 4 units each
of A and B in one ``BARABBARAB`` row) exercises the PMOS, single-row and
two-output paths and is checked for drc, lvs and our own layout checks only.

``benches/mirror_ratio.sp`` feeds 20 uA from VDD into G and holds DA at
v(G) with a controlled source, so the reference and the output have the
same Vds and the figure is the layout's ratio error rather than
channel-length modulation. One DC sweep gives three points: the nominal
one, the output drain 10 mV higher, and the reference current 1 % higher.

* ``error_pct`` is 100 (I_out / (22 I_ref) - 1) at the nominal point. The
  ratio of 22 is written in the deck, and a test compares it with the
  sizes.
* The output gds comes from the drain step, and its gm from the current step
  less gds. The run fails unless gm/gds is at least 10.
* ``gm_id`` is the reference's gm/ID, from the current step less a
  twenty-second of the output gds.
* The deck runs with reltol = 1e-6, because the default of 1e-3 leaves the
  small steps unresolved.

``tests/mirror.test`` runs the bench on stand-ins of the kit unit (four
reference units read -50 %, 46 output units +4.55 %) and on square-law
sources whose gm/ID and gm/gds have a closed form, and checks that gm/gds of
10.5 passes and 9.5 fails.

The limit of the mismatch row was computed for the first mirror from
A_VT = 3.9 mV um and gm/ID = 11.2 of its reference at tt.

.. list-table::
   :header-rows: 1

   * - Step
     - First mirror, 1 and 20 units
     - Sized mirror, 2 and 44 units
   * - gm/ID of the reference at tt
     - 11.2
     - 14.45
   * - sigma(dI/I) = gm/ID x 3.9 mV um x sqrt(1/A_ref + 1/A_out)
     - 2.00 %
     - 1.82 %
   * - 3 sigma
     - 6.00 %
     - 5.47 %
   * - times 1.265, the 99 % upper bound of a 40-sample sigma
       (sqrt(62.43/39), chi-square of 39 degrees of freedom)
     - 7.6 %
     - 6.9 %

The row keeps 7.6 %. The 40 samples of the sized mirror read a 3-sigma of
6.99 %, which lies above the 6.9 % of its own hand calculation. The kit's
sample sigma runs 27 % above the A_VT estimate at 2 uA/um, against 11 % for
the first mirror at 4 uA/um. Tightening the row to 6.9 % would fail it on the
kit's mismatch model rather than on the layout. The test that compares the
configured limit with the hand value is a listed miss for this reason.

Mirror figures
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - First mirror (run at d8768a7)
     - Sized mirror (see Sign-off of the primitives)
     - Limit
   * - systematic ratio error, worst of 7 corners
     - -0.085 % (ff_fastrc)
     - -0.035 % (ff_fastrc)
     - within +/- 0.5 %
   * - ratio error, mean +/- 3 sigma over 40 samples at tt
     - -6.55 to +6.80 %
     - -6.99 to +6.87 %
     - within +/- 7.6 %
   * - area
     - 895 um2
     - 1407 um2
     -
   * - wiring capacitance (rc extraction)
     - 104.8 fF
     - 175.4 fF
     -

For the first mirror the systematic error came from the wiring. An ngspice
operating point of its extracted netlist at tt, with 20 uA into G and DA held
at v(G), put the unit sources 0.53 to 0.68 mV above the S pin. The mean
output Vgs lay 41 uV below the reference's, and the mean output Vds 0.69 mV
below it, which gave about -0.05 % and -0.03 %.

Feed from both ends
~~~~~~~~~~~~~~~~~~~

Until this change every strap of ``tail_mirror`` lay on the left, so each
row's S and DA tracks were fed from one end. We measured the mirror with
``signoff sim signoff/primitives.toml mirror_ratio -j 2 --samples 0`` (rc
extraction, the mismatch row left out) before the change at commit 62ef8cc
and after it at commit 249b160. A copy of the
configuration with tail_mirror on c extraction reads the same cell without
wire resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Straps on the left, 62ef8cc
     - Straps on both sides
     - Limit
   * - error_pct at tt, rc
     - -0.0317 %
     - -0.0092 %
     -
   * - error_pct over the 7 corners, rc
     - -0.0354 to -0.0283 %
     - -0.0119 to -0.0067 %
     - within +/- 0.5 %
   * - error_pct at tt, c (no wire resistance)
     - -0.0004 %
     - -0.0004 %
     -
   * - mean output Vgs less the reference's, tt
     - +35.5 uV
     - +35.5 uV
     -
   * - mean output Vds less the reference's, tt
     - -1.53 mV
     - -1.14 mV
     -
   * - cell, .mag bounding box
     - 59.64 x 23.50 um, 1402 um2
     - 63.44 x 23.50 um, 1491 um2
     -

The two voltage rows come from an ngspice operating point of the rc deck at
tt with the unit terminals printed. Nearly all of the error is wiring, and
the feed from both ends cut it by a factor of 3.4, through the output
drains. Their mean drop from the DA pin fell by 0.39 mV.

The source term did not move. A track with its current drawn evenly along it
leaves the middle 1/24 of its end-to-end drop above the mean of all points,
whether it is fed from one end or from both, so the reference in the middle
still sits 35.5 uV above the mean output source. This alone is worth about
+0.05 % and cancels part of the drain term. A wider source track, or wider
drain tracks with more via2 cuts at the straps (two cuts today on each 0.6 um
drain track), would cut both terms.

Resistor array
--------------

``resistor_array::build NAME W L MEMBERS PATTERN ?RING?`` draws kit rppd
strips of W by L um (``sg13g2::rppd_draw``, straight, ``bar 0``, no vias)
side by side in one row. The current runs along the strips and the row runs
across them.

* ``MEMBERS`` holds one entry a member: its letter, its two end nets and
  ``series`` or ``parallel``. A series member runs up its first unit in
  chain order, down the next and so on, and its links are named after the
  first end (``A1_1``, ``A1_2``). Parallel units share both ends.
* The chain order is left to right unless two or more series members of
  one unit count would then differ in wiring. The generator then takes, for
  every member, the shortest order whose links span the same number of
  columns and whose two ends lie at the same summed distance from the left
  edge. It tries every order of up to 7 units, and for longer chains the
  left to right order with one neighbouring pair swapped. Where no common
  order exists, as in ``ABBA``, the chains stay left to right.
* ``PATTERN`` holds the member letters from left to right. The generator adds
  a dummy at each end and writes the whole order as the top cell's property
  ``pattern`` (``DABBAABBAD`` for rin), which ``-order`` compares with the
  drawing.
* The dummies have the size of the units and sit one pitch (strip width plus
  0.5 um) from the last unit. Both of their ends are tied to the ring net.
* Every strip end has a metal1 stub to a metal2 track, below the row for the
  bottom ends and above it for the top ends. A unit's stub is as wide as its
  contact metal and meets its track through a via1 array. The tracks are
  0.7 um wide at a 1 um pitch. End nets get tracks of their own from the left
  edge of the array, where their port labels are placed. Links share a track
  where their spans do not overlap. The ring net has the outermost track on
  each side, 0.3 um wide, and both run into the ring at each end.
* With two or more members, the tracks are spread so that the stubs of every
  member add up to the same length, within the track count of a first-fit
  layout. Sides with more than 4000 possible layouts keep the first fit.
* A p guard ring encloses the array 1 um away. Its net is the last port.

Magic writes rppd without EXTBlock (111/0) in its GDS, and signoff's lvs then
finds no resistor at all. The generator therefore puts one rectangle over all
strips into the cell property ``MASKHINTS_EXTBLOCK``, and the EXTBLOCK rule
of the kit's Magic technology (which ends in ``mask-hints EXTBLOCK``) writes
it to that layer. The rectangle reaches 0.2 um beyond the poly of every strip
(the kit asks for 0.18 um, Rppd.d). One rectangle a strip would leave gaps of
0.2 um, under the 0.31 um EXTBlock spacing.

The input resistors of the integrator are drawn as ``rin``::

    resistor_array::build rin 2 3.6 {{A A1 A2 series} {B B1 B2 series}} ABBAABBA

Each side is four 2/3.6 um units in series, and the two sides are interleaved
so that their centroids coincide. The ports are ``A1 A2 B1 B2 SUB``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - unit, 260 Ohm/sq x 3.6/2.012 + 2 x 35 Ohm um / 2 um
     - 500.2 Ohm at the typical corner
   * - side, four units
     - 1814.8, 2000.8 and 2186.9 Ohm (bcs, typical, wcs)
   * - area
     - 399 um2 (27.50 x 14.52 um), 325 um2 before the wiring of rin below

The kit's rppd subcircuit adds 6 nm to w and its model another 6 nm (xw),
and each end adds 35 Ohm um over w. ``tests/resistor_array.test`` compares an
ngspice operating point of one unit at the typical corner with this sum
within 0.2 %.

``benches/rin.sp`` holds 50 mV across each side (0.725 V to 0.675 V, the
substrate at 0 V) and across a chain of four kit rppd units of the same size,
the schematic's own units, as the reference. R = V/I for each chain.
``r_err_pct`` is printed for side A and then for side B against the
reference, and ``r_match_pct`` is the difference of the sides over their mean.
A current under 1 nA or a reversed one stops the run with status 1 and no
figure. The test runs the bench on stand-ins with equal sides and with either
side 1 % or 3 % high (``tests/cases/resistor_array/``).

All rin figures below come from one ``signoff run signoff/primitives.toml``
at commit 5d1af11, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - rin_value, worst of 7 corners (ss_slowrc)
     - -3.0e-11 %
     - within +/- 2 %
   * - rin_match, every corner
     - 0 %
     - within +/- 0.2 %
   * - lvs
     - 10 devices and 5 ports match
     -
   * - wiring capacitance (c extraction)
     - 29.7 fF
     -
   * - fault rin_units_swapped
     - ``make check-rin`` fails with "unit order DBABAABBAD in the layout"
     -

In that run both rows read zero because the c extraction gives every strip
its drawn w and l and no wire resistance. They showed that the strips have
the schematic's size and that both sides have the same units, but not the
wiring, which is why rin moved to rc extraction below.

Wiring of rin
~~~~~~~~~~~~~

With its chains left to right, rin's side A (units in columns 1, 4, 5 and 8)
had links over 3, 1 and 3 columns and side B (columns 2, 3, 6 and 7) over 1,
3 and 1. A's links held about 18.4 um of 0.3 um metal2 and B's about
13.4 um, while the port wires were equal. Every stub was 0.3 um wide with
one via1 cut.

* We now chain A as 1, 4, 5, 8 and B as 3, 2, 7, 6. Each side has three
  links over 7 columns (17.5 um of track between stubs) and its ends 9
  columns from the left edge in sum, so the links and the port wires of both
  sides hold the same metal2.
* A's top links lie on the first and second track and B's on the second and
  first. With the ends and the bottom links placed to match, the stubs of
  each side add up to 6 track pitches beyond the first track.
* Each unit stub is 1.96 um wide and meets its 0.7 um track through 10 via1
  cuts (2 rows of 5). Each side has 8 such arrays, and the cell 168 cuts
  against 24.

The figures come from ``signoff sim CONFIG rin`` with rin on rc extraction.
Before the change CONFIG was a scratch copy of ``signoff/primitives.toml``
with rin set to rc, at commit 62ef8cc. After it, CONFIG was
``signoff/primitives.toml`` itself, at commit 249b160.

.. list-table::
   :header-rows: 1

   * - Figure (rc extraction)
     - Before, 62ef8cc
     - After
     - Limit
   * - r_err_pct at tt, sides A and B
     - 4.43, 4.48 %
     - 0.753, 0.754 %
     -
   * - r_err_pct over the 7 corners
     - 4.06 to 4.94 %
     - 0.689 to 0.832 %
     - within +/- 2 %
   * - r_match_pct at tt
     - 0.049 %
     - 0.00094 %
     -
   * - r_match_pct over the 7 corners
     - 0.045 to 0.054 %
     - 0.00086 to 0.00103 %
     - within +/- 0.2 %

Magic's rc style counts 9 Ohm for each via1 cut and 15 Ohm for each poly
contact cut (``ihp-sg13g2-extract.tech``). A link of the old drawing passed
two single via1 cuts, 18 of the 25 Ohm that Magic gave it, so most of the
old 4.4 % was via resistance and not the rppd end term counted twice. With
``postsim`` set, as in the extracted netlist, the kit's rppd takes
rqrc = 4.5 Ohm um over w off each end for the contacts that the extraction
adds.

Magic's substrate net of rin still holds resistors of 1e9 Ohm and more, but
they lie beside low paths. Every strip's bulk terminal reaches SUB through
26 to 49 Ohm in the new extraction. We therefore set rin to
``parasitics = "rc"`` in ``signoff/primitives.toml``, so both rin rows read
the wire resistance. The remaining 0.7 to 0.8 % of rin_value is the wiring common to
both sides, inside the 2 % limit at every corner.

Capacitor array
---------------

``capacitor_array::build NAME W L PATTERN`` draws kit cap_cmim units of
W x L um (``sg13g2::cap_cmim_draw`` with ``guard 0``, because ``guard 1``
makes a cap_rfcmim) in a grid with a ring of dummy units around it.

* The pattern holds one capital letter for each capacitor and ``/`` between
  rows, first row at the bottom. D is kept for the dummies. The generator
  adds the ring and writes the whole grid to the cell property ``pattern``,
  so ``ABBA/BAAB/ABBA/BAAB`` is claimed as
  ``DDDDDD/DABBAD/DBAABD/DABBAD/DBAABD/DDDDDD``.
* Capacitor X has the ports ``TX`` (top plate) and ``BX`` (bottom plate), and
  the dummies and the guard ring are ``VSS``. The subcircuit lists the units
  in grid order, top plate first, dummies included.
* Units sit at the bottom plate width plus 0.65 um in x and in y (12 um for
  10.15 um units), so the array has no routing channels. Each top plate has
  a TopVia2 to a 2 um TopMetal2 strap along its column, and each bottom plate
  a Via4 in the Metal5 margin above and below the MIM to a Metal4 strap.
  Every capacitor has its own pair of straps in each column, with the Metal4
  strap on the other side of the column centre from the TopMetal2 one.
* The straps end on spines outside the ring of dummies: the first capacitor
  above the array, the second below, a third above beyond the first. Straps
  to an outer spine pass under the inner ones on TopMetal1 and Metal3.
* A dummy has a TopMetal1 tab out of its top plate and a Metal5 tab out of
  its bottom plate, both pointing away from the array and joined by TopVia1
  1.3 um beyond the MIM edge. The dummy bottom plates are joined across the
  gaps all round the ring, and each corner goes down to the guard ring's
  metal1 through a Via4 to Via1 stack.
* A p guard ring encloses everything, 2 um clear of the spines and tabs.

For ``ABBA/BAAB/ABBA/BAAB`` a half turn about the array centre takes every
A unit onto a B unit, and the straps, spines and ties are drawn so that the
same half turn takes the wiring of A onto that of B. The wiring between the
two plates of A is therefore the same as that of B, and the extraction gives
equal values.

More capacitors need wider units, because every column carries two straps
for each capacitor. Three fit on units of about 13.5 um or more, and the
generator stops with a message where they do not fit.

The integrating capacitors are drawn as ``cint`` (8 units of 10.15 x
10.15 um a side, ``ABBA/BAAB/ABBA/BAAB``, 78.9 x 86.9 um).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - TA, BA
     - TopMetal2, Metal4
     - spines above the array
   * - TB, BB
     - TopMetal2, Metal4
     - spines below the array
   * - VSS
     - Metal1
     - guard ring, dummy units

The kit's cmim_core model has 1.5 fF/um2 at the typical corner (0.9 and 1.1
times that at bcs and wcs) and 40 aF/um of perimeter. One unit is therefore
154.53 + 1.62 = 156.16 fF, and a side 1.2493 pF.

Metal5 covers 69 % of the cell (the MIM alone 54 %), TopMetal1 51 %,
TopMetal2 14 % and Metal1 to Metal4 at most 5 %. The kit's density limits
are global, so the Metal5 of the array has to be balanced by the rest of the
chip (at most 60 %), and the lower metals need fill. The sign-off does not run
the density rules on this cell.

``make check-cint`` runs the layout checker with
``-centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p``.
The fault ``cint_ring_side`` leaves out the dummy units of the right side,
and the dummy check then fails on the rows that end in a unit.

``benches/cint.sp`` holds two copies of ``cint``. In each, one side's top
plate is driven with 1 V at 1 MHz and its bottom plate is held at ground
through a 0 V source, while the other side and VSS are grounded. The
capacitance is the imaginary part of that current over 2 pi f, so coupling to
the substrate and to the other side is not counted. The reference is 8 kit
units of the same size at the same corner. The deck prints ``c_err_pct`` for
A and then for B, and ``c_match_pct`` = (C_A - C_B) over their mean, and it
ends with an error when any capacitance is zero or below. The cell is
extracted with ``parasitics = "c"``, so the figure does not depend on the
frequency.

``tests/capacitor_array.test`` covers the pattern errors and size limits of
the generator, the subcircuit, ports, symbol and pattern property of
``cint``, a three-capacitor build, one kit unit against the hand value above,
and the bench on stand-ins in ``tests/cases/capacitor_array/``. The stand-ins
have equal sides, one side 1 % and 4 % high in both orders (either side of
the value limit), one side 0.15 % and 0.25 % high (either side of the match
limit) and a side with both plates on one net, and one run has no cell.

All figures below come from one ``signoff run signoff/primitives.toml`` at
commit f6839b2, which ended in SIGNOFF PASS (drc, lvs, pex, spec and the four
faults passed).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - c_err_pct of each side, tt
     - +0.551 %
     - within +/- 3 %
   * - c_err_pct of each side, wcs and bcs capacitor corners
     - +0.501 % and +0.611 %
     - within +/- 3 %
   * - c_match_pct, every corner
     - 0 (below 1e-13 %)
     - within +/- 0.2 %
   * - side capacitance, tt
     - 1.2561 pF (1.2493 pF drawn)
     -
   * - wiring between the plates of one side (TA-BA, TB-BB)
     - 6.88 fF each
     -
   * - TA-TB, BA-BB, TA-BB and TB-BA
     - 26.5, 36.2, 1.92 and 1.92 fF
     -
   * - TA-VSS, BA-VSS (and the same for B)
     - 18.7, 34.7 fF
     -
   * - cint area, all wiring capacitance
     - 6853 um2, 187.2 fF
     -

By hand, a lone unit extracts 0.98 fF between its plates (TopMetal1 edge to
the Metal5 margin), so 8 units give at most 7.8 fF. Its neighbours shield
part of it and the array gives 6.88 fF, which is 0.551 % of 1.2493 pF, the
tt figure. The wiring capacitance is not scaled with the capacitor corner,
so the error is lower at wcs and higher at bcs.

The straps of one side run over units of the other, and neighbouring plates
of A and B face each other across 0.65 um of Metal5 and 2.25 um of
TopMetal1. This gives 26.5 fF between the top plates and 36.2 fF between the
bottom plates. The rows do not see it, because the bench holds the other
side at ground, but the integrator does, as a load across its two halves.

Reset switch
------------

``reset_switch::build NAME W L NMOS_UNITS PMOS_UNITS`` draws a CMOS
transmission gate between A and Z, the reset switch across C_INT.

* The NMOS units (gate CK) form one row and the PMOS units (gate CKB) a
  second row above it. Each unit is one finger of W/L, at most 5 um wide.
* Each row has a dummy unit at both ends, of the same W and L. Its gate,
  drain and source are joined in metal1 and taken to the bulk of its row.
* The left strip of every unit runs down to the A track and the right strip
  to the Z track, both in metal2 below the row, each through a column of
  three via1 cuts. The A and Z tracks are 1.2 um wide, the bulk and gate
  tracks 0.3 um. The gate pads run up to a gate track above the row.
* Metal3 straps at the left join the tracks. The A and Z straps are 1.2 um
  wide, meet their tracks through via2 arrays of 3 by 3 cuts and cross both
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
halves the residue, but it nearly doubles the corner spread of the
injection and doubles the junction capacitance on both op-amp nodes. R_on at
ss then falls only to 133 Ohm, of which the wiring is 18 Ohm (115 Ohm with
the extracted wiring resistors shorted). The integrator's simulation of the
held-input case makes the final choice. The 5/7 and 20/26 rows come from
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
-ring n``. It finds 2 rows and 27 devices, 12 NMOS gates inside the p ring
and 15 PMOS gates inside the n ring.

Track feed
~~~~~~~~~~

The A and Z tracks and straps used to be 0.3 um wide, each unit strip met
its track through one via1 cut and each track met its strap through one via2
cut. About 16 Ohm of the 126.7 Ohm at tt was wiring. We widened the A and Z
tracks and straps to 1.2 um and put cut arrays at every joint, and kept the
feed from the left end. The wiring part is the difference between rc and c
extraction of the same cell (``signoff sim CONFIG reset_switch -j 2
--samples 0``, CONFIG being ``signoff/primitives.toml`` or a scratch copy
with reset_switch on c), before the change at commit 62ef8cc and after it at
commit 249b160.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.3 um, single cuts, 62ef8cc
     - 1.2 um, cut arrays
     - Limit
   * - ron_ohm at tt, rc
     - 126.72 Ohm
     - 114.14 Ohm
     -
   * - ron_ohm at tt, c
     - 110.91 Ohm
     - 110.91 Ohm
     -
   * - wiring part of ron_ohm at tt
     - 15.8 Ohm
     - 3.2 Ohm
     -
   * - wiring part at ss_slowrc and ff_fastrc
     - 17.4 and 14.8 Ohm
     - 3.6 and 3.0 Ohm
     -
   * - ron_ohm over the 7 corners, rc
     - 79.1 to 247.2 Ohm
     - 67.2 to 233.4 Ohm
     - at most 1030 Ohm
   * - q_inj_fc at tt, rc
     - -0.478 fC
     - -0.561 fC
     -
   * - q_inj_fc over the 7 corners, rc
     - -1.427 to +0.430 fC
     - -1.505 to +0.343 fC
     - within +/- 12.5 fC
   * - cell, .mag bounding box
     - 24.44 x 23.52 um, 575 um2
     - 26.39 x 26.82 um, 708 um2
     -

The injected charge moved by -0.08 fC at tt because the wider A and Z straps
cross the NMOS gate track over a larger area. The c extraction puts 0.74 fF
between CK and Z against 0.64 fF before, and the extra 0.10 fF with a 1.2 V
CK edge accounts for the shift. The fault ``reset_switch_undersized`` now
fails reset_ron with 1368.85 Ohm at ss_slowrc.

Feeding the tracks from the right end as well would need a second pair of
straps and a bus back to the ports, for at most the 3 Ohm that is left, so
we left it out.

Switch figures
~~~~~~~~~~~~~~

All figures below come from one ``signoff run signoff/primitives.toml`` at
commit e9c0cd0, which ended in SIGNOFF PASS (drc, lvs, pex, spec and faults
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

Layout checker
--------------

``checks/layout.tcl`` proves what extraction cannot. It reads the flattened
layout (``build/check/CELL/CELL_flat.mag``) and Magic's extraction of the same
flattened cell (``CELL_flat.ext``), both written by ``layout/flatten.tcl``,
through the readers in ``checks/layout_read.tcl``.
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
* Gates: every MOS unit of a member must have its gate on the member's gate.
  ``NET@GATE`` names it (``-centroid "DA@GA DB@GB"`` for a pair,
  ``"G:1@G DA:22@G"`` for the tail mirror). Without a name, the units of a
  member must share the gate that most of them have, and for a mirror that
  holds across all its members. A unit with its gate elsewhere fails with its
  place and its nets, so a reference that is no longer diode-connected, or an
  output that is, fails even where the drains still add up.
* Units: ``-units`` makes the member checks of ``-centroid`` (units, ratio,
  sizes and gates) without comparing centroids. The op-amp cells with odd or
  single units (``ota_m5``, ``ota_mc``, ``ota_mo`` and others) use it.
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
  strips across it, and cap_cmim units both ways. A block of another size on
  the same line is a row of its own. A row is cut wherever a spacing exceeds
  twice the smallest one, and within a row every spacing must equal the pitch
  within 5 nm. Both ends must be off devices with no terminal on a net named
  in a centroid group. A MOS device is off with its gate on the bulk, or with gate and both
  diffusions on one net, so a diode-connected unit is never a dummy. An rppd
  or cap_cmim is off with both terminals on one net.
* Capacitor grid: the cap_cmim units of one size must fill a rectangular
  grid whose outer ring holds only dummies. The row ends already catch a unit
  on a side, and the grid adds the corners, so an array with a corner
  missing fails whatever its ``pattern`` claims.
* Dummy ties: every off device is held to its ties. A MOS dummy has its gate
  and diffusions on its bulk or on nets that no active device reaches, and a
  cap_cmim dummy its plates likewise. A dummy with a terminal on a signal
  net only loads that net, so it fails. An rppd dummy must have both ends on
  its ring net, which Magic gives as the substrate terminal of the strip, so
  a dummy joined to itself and left floating fails.
* Ring: the tap layer is flood-filled from outside (8-connected, so a corner
  touch leaks), and no gate may be reached. The p ring must enclose every
  NMOS, rppd and cap_cmim, and the n ring every PMOS. A transmission gate is
  therefore checked with ``-ring p -ring n``, and a ring with no device of
  its kind inside the cell fails.

``make check-layout`` runs the checker on every cell of
``signoff/primitives.toml`` and on the op-amp cells. Magic writes a flattened
cell in lambda (10 nm) and leaves out the ``magscale`` line when every
coordinate is even, and the checker doubles such coordinates. Gate centres
are held as whole numbers of the finest fraction of the 5 nm grid in which
every centre of the cell is whole (half a step for rectangles), and two
centroids are compared by cross-multiplying their coordinate sums and unit
counts, so the 5 nm limit is judged without rounding.


Sign-off of the primitives
--------------------------

The figures below come from one ``signoff run signoff/primitives.toml -j 2``
at commit 249b160, which ended in SIGNOFF PASS. drc, lvs and pex passed on
all nine cells, the ten spec rows and the corner item passed, and all eight
faults were caught. Sections above that name an earlier commit give the
figures of the run in which each primitive was built or changed.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst value (corner)
     - Range over the corners or samples
     - Limit
   * - pair_offset_systematic
     - -0.45 uV (ff_fastrc)
     - -0.45 to -0.41 uV
     - within +/- 100 uV
   * - pair_offset_mismatch
     - 3.62 mV (tt)
     - mean +/- 3 sigma, -3.05 to +3.62 mV
     - at most 5 mV
   * - mirror_ratio_systematic
     - -0.0119 % (ff_fastrc)
     - -0.0119 to -0.0067 %
     - within +/- 0.5 %
   * - mirror_ratio_mismatch
     - -6.97 % (tt)
     - mean +/- 3 sigma, -6.97 to +6.90 %
     - within +/- 7.6 %
   * - rin_value
     - 0.832 % (ff_fastrc)
     - 0.689 to 0.832 %, both sides
     - within +/- 2 %
   * - rin_match
     - 0.00103 % (ff_fastrc)
     - 0.00086 to 0.00103 %
     - within +/- 0.2 %
   * - cint_value
     - 0.61 % (ff_fastrc)
     - 0.50 to 0.61 %
     - within +/- 3 %
   * - cint_match
     - -1.5e-14 % (ss_slowrc)
     - 0 to -1.5e-14 %
     - within +/- 0.2 %
   * - reset_ron
     - 233 Ohm (ss_slowrc)
     - 67 to 233 Ohm
     - at most 1030 Ohm
   * - reset_injection
     - -1.50 fC (fs_lowr_highc)
     - -1.50 to +0.34 fC
     - within +/- 12.5 fC

The areas are signoff's ``area_um2`` figures, from the GDS, and the wiring
capacitance its pex figures of the same run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - Extraction
   * - pair
     - 506
     - 71.6
     - rc, 168 resistors
   * - tail_mirror
     - 1496
     - 204.4
     - rc, 508 resistors
   * - rin
     - 402
     - 34.4
     - rc, 69 resistors
   * - cint
     - 6853
     - 187.2
     - c
   * - reset_switch
     - 709
     - 77.8
     - rc, 246 resistors
   * - pair_p1, mirror_p1
     - 329, 522
     - 41.7, 75.5
     - c
   * - ring_p, ring_n
     - 18.8, 24.1
     - 0.7, 1.2
     - c

The cint match row reads zero because the array is symmetric by
construction, c extraction adds no wire resistance, and no mismatch is
sampled. It would see a drawing error that gives one side more wiring or a
different unit, not a process spread. The rin rows now carry the wire
resistance of rc extraction, and the 0.001 % left between the sides is the
small difference of their extracted wiring.

The slowrc and fastrc corners of one MOS corner give the same mirror and
switch figures (ss_slowrc and ss_fastrc, for example). The extraction writes
one wire resistance, so those corners move the kit devices but not the
wiring.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - pair_aabb
     - ``make check-pair``, centroid DA DB off by 6.4 um in x
   * - ring_gap
     - ``make check-ring_p``, ring p open
   * - truncated_extraction
     - ``make check-pair``, the .ext is truncated
   * - mirror_unit_moved
     - ``make check-tail_mirror``, centroid G DA off by 2.2 um in x
   * - rin_units_swapped
     - ``make check-rin``, unit order DBABAABBAD in the layout
   * - cint_ring_side
     - ``make check-cint``, the right end of a row is a unit
   * - reset_switch_dummy_on
     - ``make check-reset_switch``, a row ends in a unit
   * - reset_switch_undersized
     - spec reset_ron, 1369 Ohm at ss_slowrc

Design review
=============

This is our record of the findings of the first design review (DR1 to DR9) and of how each one is covered. Every fix below is the one adopted in the architecture plan.

Today the project holds the six primitives (input pair, tail mirror, R_IN and C_INT arrays, reset switch, guard ring), our layout checker, a characterisation bench for each of them, the gm/ID tables, the op-amp sizing code, the op-amp schematic and its ac, noise, offset and supply benches. The loop, cmstep, startup and integrator benches are not built yet. DR5 and DR6 are covered by runs. The sizing code (see the sizing note) carries the fixes of DR3, DR7, DR8 and DR9 and prints the predictions that the schematic benches will be compared with, so those findings are only half covered until the benches exist. The last column names the test that the plan gives for each finding and what has run of it.

Findings of the first design review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test
   * - DR1
     - The loop bench had no DC path. C_INT is open at DC, so the op-amp runs open loop and a 1 mV offset gives A0 x Vos (1.5 to 5 V) at the output, with most of the 40 samples at a rail. A plain 0 dB search also stops at the crossing near 40 kHz (+90 deg) and reports it as the margin.
     - high
     - 1 GH inductors across each C_INT set the reset-state operating point. A run fails if the operating-point output difference exceeds 10 mV or the output common mode is more than 10 mV from VOCM. The margin is read at the highest-frequency downward crossing between 10 MHz and 10 GHz, worse of integrate and reset.
     - Covered on the schematic. ``benches/loop.sp`` holds the reset-state point with 1 GH across each C_INT and reads the margin at the last downward crossing between 10 MHz and 10 GHz with a Tian probe in each path. ``tests/loop.test`` reads an ideal two-pole loop within 0.15 deg of the hand value and ignores a crossing at 40 kHz, and 5 mV in series with INP moves the outputs by 5.0 mV and pm_deg by 0.02 deg at tt on the schematic. pm_deg is 90.1 to 94.6 deg over the seven corners (``make corners``).
   * - DR2
     - Grounded compensation with the zero at 0.6 f_u puts the crossing at 1.13 gm6/(2 pi C_L). A quarter-width tail lowers gm6 by only 2.6 because the device moves toward weak inversion. The faulted unity-gain frequency is 208 to 236 MHz and passes the 200 MHz row. Catching it would take 7 to 13 pF per side.
     - high
     - Miller compensation with a feed-forward gmf of at least 1.2 gm1, so the unity-gain frequency is gm1/(2 pi C_C) and follows the tail. The fault is a quarter of the tail's unit count with the reference unchanged. The sizing code prints the faulted unity-gain frequency at every corner.
     - Tail-width ``[[fault]]`` added (``tail_width`` in ``signoff/ota.toml``), but not caught, and it stays in the pending list. The tail mirror primitive ``tail_mirror`` draws the tail from the sizes as 44 units of 5/1 um against two reference units, so the fault is a count of 11 with the reference unchanged. With that tail the schematic does not reach a working operating point. signoff's fault run found it in its second DC state on every sample (outputs 565 mV below VOCM), and ``make fault-predictions`` at tt without mismatch found the outputs 96 mV below VOCM and the first stage 251 mV above VREP. The ac bench therefore fails its operating-point check and prints no unity-gain figure. The sizing code's model of the faulted op-amp leaves the tables at every corner since CP was added (before, it gave 68.6, 74.9 and 69.6 MHz at ss_slowrc, ss_fastrc and sf_highr_lowc), so the 10 % comparison at tt has no figure on either side.
   * - DR3
     - M4 at gm/ID 6 needs 0.67 V of Vsg (0.72 V at ss). The first-stage outputs drop to 0.48 to 0.53 V and cascode M2 is left with 0.08 to 0.13 V. Gain falls to 59 dB at tt and 52 dB at fs. Even in saturation the budget was 5 to 8 dB high, because gm/gds was taken at Vds = 0.6 V (16 rather than 27 for NMOS of L = 0.5 um at 0.2 V) and the feed-forward and CMFB loads were left out.
     - high
     - M4 at a Vsg of about 0.5 V (gm/ID about 10), M2 at L = 1 um, M3 at L = 2 um. The sizing code takes table gds at each device's Vds and Vsb with all loads, asserts Vds of at least V* = 2 ID/gm at every MOS corner and both swing ends, aims for 50 mV more and prints the margin. Target is 66 dB at the worst corner. M2 and the first-stage stack come first (0.15 V against a V* of 0.2 V and 60.4 dB at fs in the feasibility run).
     - Sizing tests just past each headroom bound (-1 mV fails, +1 mV passes) and with the worst corner in both orders run in ``tests/sizing.test``. The sizing code keeps every device at least 56 mV over V* at both swing ends and all seven corners (M1T at ss is the tightest) and predicts 69.4 dB at ff_fastrc, 3.4 dB over the 66 dB target, with gds at each device's own Vds and Vsb and every load. It keeps M2 at L = 0.5 um and puts M3 at 3 um, because M2 at 1 um cost 23 mV of headroom and 40 MHz of unity-gain frequency at ss for 1 dB of gain. Not built yet: the schematic ac bench at 7 corners and the gain comparison within 1 dB at tt and ff.
   * - DR4
     - Neither CMFB loop was opened or gated. An output CMFB with 20 deg of margin passes every binding row, because ac, noise, offset and supply are linear or DC analyses. The common-mode load also changes at each clock edge (about 2 pF in integration, about 1 pF behind 1.95 kOhm in reset) and moves the CM pole from 18 to 78 MHz.
     - high
     - Two more locked binding rows. The cm_stability row limits the output CM overshoot for a CM current step to 15 % (worse of integrate and reset, 40 samples). The startup row limits the output CM error to 10 mV after a VDD ramp and ten clock periods. Tian probes in both CMFB control lines on the schematic as our own check.
     - The benches found the case. Before compensation both CMFB loops had 1.5 to 4.8 deg of margin at tt (``make cmfb``), cmstep read 25.4 % in integrate and oscillated in reset, and start-up ended in a common-mode cycle. CP (7.18 pF a side, first-stage outputs to the M3 gates) and a larger CS now give every readable CMFB margin above 60 deg, 0 % overshoot and a start-up error under 5 mV at tt, ss_slowrc and ff_fastrc. The CS-removal fault (``cmfb_compensation``) is not caught: without CS the output loop keeps 40.7 to 51.8 deg and cmstep still reads 0 %, so it stays in the pending list. The overshoot is read as in `Cases from the second review`_.
   * - DR5
     - The L-C loop of the ac bench opened at 1 Hz while the gain is read at 10 Hz, where a loop gain of A/99 is left. A 72 dB op-amp reads 40 dB.
     - medium
     - L = 1 GH and C = 1 F. Every gain is read at the op-amp pins as v(outp,outn) over v(inp,inn).
     - Covered. ``benches/ac.sp`` reads 79.99957 dB and 10.000 MHz on the ideal 80 dB, 1 kHz model in ``tests/ota_benches.test``, where the hand value is 79.9996 dB (the model's gain at 10 Hz) and 10.000 MHz. The same bench reads 70.0 to 70.3 dB on the schematic over 40 samples.
   * - DR6
     - The gm/ID tables had no finger-width axis and the check compared gm/ID alone. At 200 uA a 40/0.5 NMOS needs 22 mV more Vgs with 1 um fingers than with 5 um. A PMOS with 20 um fingers carries 36 % less current than one with 5 um at the same Vsg. Such a table passes a gm/ID-only check and leaves the ss tail with 0.125 V.
     - medium
     - One unit finger width per device type (5 um or less), swept at that width, with a Vsb axis. The table check compares Vgs (5 mV), ID/W (2 %) and gm/ID (2 %) at every MOS corner on the device as drawn.
     - Covered. The tables are swept at 5 um fingers with a Vsb axis, and ``make gmid-check`` compares Vgs, ID/W and gm/ID of every sized device with a direct ngspice operating point at all five MOS corners (120 comparisons pass, worst 0.18 mV and 0.27 %). ``tests/gmid_check.test`` feeds the check 20 um-finger slices, and it fails on them (ID/W 15 to 54 % off, Vgs 24 to 40 mV), although NMOS gm/ID moves by only 1.7 %.
   * - DR7
     - Miller compensation with gm6 below gm1 puts the zero in the right half-plane. Sized by the zero rule it needs 3.1 pF and lands near 160 MHz.
     - medium
     - gmf at least 1.2 gm1 at every corner, C_C sized from the unity-gain target.
     - The sizing code fails a design whose gmf falls below 1.2 gm1 or whose zero leaves the left half-plane at any corner. The feed-forward is taken through the M5 loads (AC-coupled from the opposite inputs) rather than a separate pair, with gmf/gm1 of 1.26 to 1.33 at the unity-gain frequency, and C_C of 1.09 pF. With the CMFB compensation CP loading the first-stage outputs, the schematic's ac bench reads 213.6 to 248.4 MHz over the seven corners, and the prediction lies within 0.7 % of it at tt and ff_fastrc (``make corners``), once M4's gate-drain capacitance sits across C_C and CP at the first-stage outputs in the model.
   * - DR8
     - The feed-forward pair has its source on the tail node. At the low output extreme its Vds is Vgs less 0.2 V (about 0.18 V, the same as its Vdsat), and it leaves saturation at ff. In integration R_IN also pulls the inputs to the source common mode (3 ns), not to VOCM.
     - medium
     - Headroom of every device checked at both swing ends. VOCM chosen within 0.6 to 0.7 V (0.70 V after the feasibility run). The source common mode is defined as VOCM.
     - The sizing code checks the headroom of every device at both swing ends and chooses VOCM, 0.65 V, as the value with the largest lowest margin between 0.60 and 0.70 V. The separate feed-forward pair of the plan had 18 to 28 mV over V* at the low end at ff (L = 0.5 um) and less at longer L, so it was replaced by the M5 loads, which keep 175 mV. The predicted gain at the swing ends is 68.5 to 70.1 dB. Not built yet: the ac variant with the outputs held at VOCM +/- 0.2 V and the full-scale DAC step at ff_fastrc.
   * - DR9
     - Half the width of M1 shifts the tail split toward the feed-forward pair and raises the unity-gain frequency. An alternative "or unity-gain row" can therefore not catch this fault.
     - low
     - The half-width fault targets the input_noise row alone. The design sits near 6.5 nV/rtHz at its worst corner.
     - The sizing code predicts 6.34 to 6.73 nV/rtHz at the seven corners and 8.57 to 9.17 nV/rtHz with half the width of M1, caught at every corner. The input-pair-width ``[[fault]]`` (``input_pair_width``) reads 8.90 to 8.97 nV/rtHz on the schematic at tt over the 32 samples that ran (CI run at aaa12e5), 0.6 to 1.4 % above the 8.85 nV/rtHz that the sizing code predicts and over the row, but 8 of 40 samples put the first-stage common mode 10.1 to 12.0 mV from VREP and fail the noise bench's operating-point check. signoff counts the item as an error rather than a fail, so the fault is not caught and stays in the pending list.

Cases from the second review
----------------------------

A second reading of the plan found two benches that, as described, would pass a faulty design. We checked each with a short behavioural simulation (below the table) and both cases held. We adopt the rules below for the two benches when they are built.

.. list-table::
   :header-rows: 1
   :widths: 12 32 38 18

   * - Bench and row
     - Failing case
     - Rule for the bench
     - Status
   * - cmstep, cm_stability
     - A current step into a regulated output makes the common mode peak and then return near VOCM. A loop of about 20 deg margin peaks at 0.720 V, swings back to 0.689 V and settles at 0.700 V. Read as (peak - final)/final this is 2.9 %, and a small step passes at any margin.
     - overshoot_pct is the largest excursion past the final value on the side opposite the first peak, divided by the first peak measured from the final value. The example gives 11/20 = 55 % and fails as it should. The step is small-signal and the bench states its size.
     - not built yet, listed in the pending list.
   * - reset, reset_residue
     - R_IN stays connected, so in reset the input current flows through the reset switches and the output rests at Vin x Ron/R_IN. A 50 mV input (full scale at gain 8) with Ron = 500 Ohm leaves 12.5 mV against the 1 mV limit. A bench whose input stops at T_INT reads almost zero with the same switch.
     - Hold the full-scale input on R_IN for the whole reset phase, in both polarities, and state what the DAC current does during reset. Size the reset switch from this case (Ron below about 40 Ohm at 0.7 V).
     - not built yet, listed in the pending list. The reset switch primitive has 127 Ohm at tt and 247 Ohm at ss (see Sign-off of the primitives in the primitives note), which with the input held would leave 3.2 to 6.2 mV. The reset bench must therefore choose between a 20 to 40 Ohm switch and the reference's stage-output shorts.

Simulations of the two cases
----------------------------

Both decks are in ``doc/study/`` and use ideal elements only. They show the
case and are not sign-off benches.

``ngspice -b doc/study/cm_overshoot.sp`` drives a 4 uA current step into a
1 pF output held at 0.7 V by a two-pole common-mode loop crossing near
50 MHz. The second pole sets the margin. The three readings, in percent:

.. list-table::
   :header-rows: 1

   * - Margin (deg)
     - (peak - final)/final
     - past the final value over the first peak
     - first peak over the settled shift
   * - 20
     - 1.28
     - 56.9
     - 207
   * - 40
     - 0.73
     - 28.9
     - 63.1
   * - 50
     - 0.47
     - 18.1
     - 34.0
   * - 60
     - 0.23
     - 8.8
     - 14.5
   * - 70
     - 0.04
     - 1.4
     - 2.1

Only the second reading separates the margins as the 15 % limit intends. It
crosses 15 % a little above 50 deg. The first passes every margin, and the
third still reads 34 % at 50 deg.

``ngspice -b doc/study/reset_residue.sp`` integrates a 50 mV differential
input for 20 ns through 2 kOhm into 1.25 pF a side around an ideal op-amp,
which gives -0.400 V (full scale at gain 8), and then resets for 19 ns
through switches across each C_INT and between the op-amp inputs. The
differential output at the end of reset, in mV:

.. list-table::
   :header-rows: 1

   * - Ron (Ohm)
     - input held through reset
     - input stopped at T_INT
   * - 500
     - -12.5
     - below 1e-6
   * - 100
     - -2.50
     - below 1e-6
   * - 40
     - -1.00
     - below 1e-6
   * - 20
     - -0.50
     - below 1e-6

With the input held the residue is Vin x Ron/R_IN, and the 1 mV limit
needs Ron of 40 Ohm or less. With the input stopped every switch passes.

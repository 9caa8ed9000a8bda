Design review
=============

This is our record of the findings of the design reviews (DR1 to DR20) and of how each one is covered. Every fix below is the one adopted in the architecture plan, and a change we made to a rule is stated where it stands.

Today the project holds the six primitives, our layout checker, a characterisation bench for each of them, the gm/ID tables, the op-amp sizing code, the op-amp schematic and its ac, noise, offset, supply, loop, cmstep and startup benches, our corner and CMFB checks, and one integrator network that the resetting benches share. The op-amp layout and the integrator benches are not built yet. The last column names the test that the plan gives for each finding and what has run of it.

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
     - Covered on the schematic. ``benches/loop.sp`` holds the reset-state point with 1 GH across each C_INT and reads the margin with a Tian probe in each path at the last downward crossing. The band now starts at 1 MHz rather than 10 MHz, because with the input short of DR15 the reset loop falls through 0 dB at 9.3 MHz at ff_slowrc, where the 10 MHz band read 0 deg for a loop of 95 deg. The integrate loop is flat at +12 dB from 300 kHz to 10 MHz, so the low upward crossing stays out. The bench no longer ends on its operating point and prints op_diff_mv. ``tests/loop.test`` reads ideal two-pole loops within 1 deg of the hand value and never takes the crossing at 40 kHz, and 5 mV in series with INP moves op_diff_mv by 5.0 mV and not the margins. pm_deg is 95.1 to 98.0 deg over the seven corners and 95.8 to 96.3 deg on 40 samples (CI run at 3705e0e).
   * - DR2
     - Grounded compensation with the zero at 0.6 f_u puts the crossing at 1.13 gm6/(2 pi C_L). A quarter-width tail lowers gm6 by only 2.6 because the device moves toward weak inversion. The faulted unity-gain frequency is 208 to 236 MHz and passes the 200 MHz row. Catching it would take 7 to 13 pF per side.
     - high
     - Miller compensation with a feed-forward gmf of at least 1.2 gm1, so the unity-gain frequency is gm1/(2 pi C_C) and follows the tail. The fault is a quarter of the tail's unit count with the reference unchanged. The sizing code prints the faulted unity-gain frequency at every corner.
     - Covered on the schematic. The tail mirror primitive draws the tail from the sizes as 44 units of 5/1 um against two reference units, so the fault is a count of 11 with the reference unchanged. With that tail the op-amp regulates poorly or rests in its second DC state, and since the ac bench no longer ends on its operating point it prints a unity-gain figure of 0 MHz on the 21 samples that never reach 0 dB and 8.1 to 13.2 MHz on the other 19, so ``tail_width`` fails unity_gain on every sample (signoff's fault run in the CI run at 3705e0e). The sizing code's model of the faulted op-amp leaves the tables at every corner since CP was added, so ``make fault-predictions`` prints the bench's 9.44 MHz at tt and the reason the sizing code gives none.
   * - DR3
     - M4 at gm/ID 6 needs 0.67 V of Vsg (0.72 V at ss). The first-stage outputs drop to 0.48 to 0.53 V and cascode M2 is left with 0.08 to 0.13 V. Gain falls to 59 dB at tt and 52 dB at fs. Even in saturation the budget was 5 to 8 dB high, because gm/gds was taken at Vds = 0.6 V (16 rather than 27 for NMOS of L = 0.5 um at 0.2 V) and the feed-forward and CMFB loads were left out.
     - high
     - M4 at a Vsg of about 0.5 V (gm/ID about 10), M2 at L = 1 um, M3 at L = 2 um. The sizing code takes table gds at each device's Vds and Vsb with all loads, asserts Vds of at least V* = 2 ID/gm at every MOS corner and both swing ends, aims for 50 mV more and prints the margin. Target is 66 dB at the worst corner. M2 and the first-stage stack come first (0.15 V against a V* of 0.2 V and 60.4 dB at fs in the feasibility run).
     - Sizing tests just past each headroom bound (-1 mV fails, +1 mV passes) and with the worst corner in both orders run in ``tests/sizing.test``. The sizing code keeps every device at least 56 mV over V* at both swing ends and all seven corners (M1T at ss is the tightest) and predicts 69.4 dB at ff_fastrc, 3.4 dB over the 66 dB target, with gds at each device's own Vds and Vsb and every load. It keeps M2 at L = 0.5 um and puts M3 at 3 um, because M2 at 1 um cost 23 mV of headroom and 40 MHz of unity-gain frequency at ss for 1 dB of gain. Not built yet: the schematic ac bench at 7 corners and the gain comparison within 1 dB at tt and ff.
   * - DR4
     - Neither CMFB loop was opened or gated. An output CMFB with 20 deg of margin passes every binding row, because ac, noise, offset and supply are linear or DC analyses. The common-mode load also changes at each clock edge (about 2 pF in integration, about 1 pF behind 1.95 kOhm in reset) and moves the CM pole from 18 to 78 MHz.
     - high
     - Two more locked binding rows. The cm_stability row limits the output CM overshoot for a CM current step to 15 % (worse of integrate and reset, 40 samples). The startup row limits the output CM error to 10 mV after a VDD ramp and ten clock periods. Tian probes in both CMFB control lines on the schematic as our own check.
     - The benches found the case. Before compensation both CMFB loops had 1.5 to 4.8 deg of margin at tt (``make cmfb``), the old cmstep read 25.4 % in integrate and oscillated in reset, and start-up ended in a common-mode cycle. CP (7.18 pF a side, first-stage outputs to the M3 gates) and CS of 200 fF fixed it. ``make cmfb`` now judges both loops in the integrate configuration at every corner against 50 deg (worst 70.2 deg, VGC at ss_fastrc) and runs in CI, while cmstep judges reset with a step of VOCM (DR12). The CS-removal fault fails cm_stability on 2 of 40 samples (13.84 to 15.15 %, CI run at 3705e0e), a thin catch that stays listed, see DR18.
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
     - Covered on the schematic. The sizing code predicts 6.34 to 6.73 nV/rtHz at the seven corners and 8.57 to 9.17 nV/rtHz with half the width of M1. The input-pair-width ``[[fault]]`` reads 8.88 to 8.99 nV/rtHz on 40 samples (CI run at 3705e0e), over the row on every sample, and ``make fault-predictions`` reads 8.93 nV/rtHz at tt against 8.85 predicted. The first stage sits between 2.4 mV below and 11.2 mV above VREP on the same samples, inside its own row, and the benches no longer end on it (DR13).

Cases from the second review
----------------------------

A second reading of the plan found two benches that, as described, would pass a faulty design (DR10 and DR11). We checked each with a short behavioural simulation (below the table) and both cases held.

.. list-table::
   :header-rows: 1
   :widths: 12 32 38 18

   * - No., bench and row
     - Failing case
     - Rule for the bench
     - Status
   * - DR10, cmstep, cm_stability
     - A current step into a regulated output makes the common mode peak and then return near VOCM. A loop of about 20 deg margin peaks at 0.720 V, swings back to 0.689 V and settles at 0.700 V. Read as (peak - final)/final this is 2.9 %, and a small step passes at any margin.
     - overshoot_pct is the largest excursion past the final value on the side opposite the first peak, divided by the first peak measured from the final value. The example gives 11/20 = 55 % and fails as it should. The step is small-signal and the bench states its size.
     - Superseded by DR12 and DR18. cmstep was built with this rule on a current step into the outputs and read 0 % with and without CS. It now steps VOCM and reads the peak past the final value over the step seen at the output, with that step held between 8 and 12 mV.
   * - DR11, reset, reset_residue
     - R_IN stays connected, so in reset the input current flows through the reset switches and the output rests at Vin x Ron/R_IN. A 50 mV input (full scale at gain 8) with Ron = 500 Ohm leaves 12.5 mV against the 1 mV limit. A bench whose input stops at T_INT reads almost zero with the same switch.
     - Hold the full-scale input on R_IN for the whole reset phase, in both polarities, and state what the DAC current does during reset. Size the reset switch from this case (Ron below about 40 Ohm at 0.7 V).
     - Bench built, row unmet, listed in the pending list. ``benches/reset.sp`` holds the full-scale input and the opposite DAC code through reset in both polarities and reads the voltage across C_INT. Its ideal cases read 2 x 25 uA x 110.95 Ohm = 5.546 mV and the 19 and 21 Ohm edges within 0.01 %. On the schematic the residue is 11.75 mV at tt, more than the 5.5 mV of the hand sum, because the op-amp does not settle in reset. No C_INT switch size meets the limit at the next sample, and the reference's stage-output shorts with an 80/104 input short hold 0.35 mV at every corner in a scratch copy. We chose that scheme (the integrator note, Switch study); it is not in the op-amp yet.

Review of the op-amp benches
---------------------------

The op-amp met every row on the schematic while none of its three faults was caught, and CI spent most of its time in one transient. A reading of the benches by simulation found the cases below (DR12 to DR20).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test
   * - DR12
     - A common-mode current step into the outputs is shaped by the load capacitance before the loop acts. It read 0 % with CS and without it, although the probe gives 73 and 46 deg. A 10 mV step of VOCM reads 11.2 % and 24.6 % at tt.
     - high
     - cmstep steps VOCM by 10 mV (100 ps edge) in the integrate and the reset configuration and reads the peak past the final value over the step seen at the output. The limit of 15 % stands.
     - Covered on the schematic. ``benches/cmstep.sp`` reads 7.83 to 8.41 % on 40 samples and 6.12 to 10.13 % at the seven corners (CI run at 3705e0e). ``tests/cmstep.test`` reads ideal second-order loops of 30 to 80 deg within 0.03 points of the hand value, a falling step and a loop that never settles. The CS fault is DR18.
   * - DR13
     - The benches ended with an error when the operating point was more than 10 mV off, and signoff counts an error as no catch. Half the pair put 8 samples 10.1 to 12.0 mV above VREP, and a quarter tail made the ac bench quit on every sample.
     - high
     - Every bench prints its operating point and never ends early on it. The ac bench's operating point is held by our own rows. A gain that never reaches 0 dB prints a unity-gain figure that fails the row.
     - Covered on the schematic. op_diff_mv and op_cm_mv are held within 10 mV and op_first_cm_mv within -60 to +110 mV, the headroom of M2 and M3 in the sizing report, and all three pass on 40 samples. Both width faults now fail their rows on every sample (DR2, DR9). ``tests/ota_benches.test`` reads planted operating points back within 1 uV on either side of each bound.
   * - DR14
     - After an overload the stage needs two clock periods, and a low DC state exists in reset below a source common mode of 0.29 to 0.33 V.
     - medium
     - An overload bench reports the recovery in clock periods and the latch threshold, held by our own rows of the integrator.
     - Bench built (``benches/overload.sp``). At the seven corners the recovery takes 2 or 3 periods (3 at five corners, on the differential drives) and latch_cm_v reads 0.28 to 0.32 V. recovery_periods is listed unmet in the pending list with its figure.
   * - DR15
     - The loop and startup benches had no input short, while cmstep and the CMFB check had one, so the benches reset different circuits.
     - medium
     - One description of the integrator network shared by every bench that resets.
     - Covered. The integrator cell's network (``xschem/integrator_network.sch``, netlisted by ``make integrator-netlist``) holds R_IN, C_INT, the C_INT switches and the input short, and loop, startup, cmstep and ``checks/cmfb.sp`` instantiate it. Before the cell existed the same devices stood in a hand-written deck, which the bench tests keep as their stand-in (``tests/cases/integrator/network.sp``). The loop bench at tt reads 110.442 deg (integrate) and 96.0621 deg (reset) with either, in one ngspice run of each at 29c1a97. With it the reset loop crosses at 9.3 to 25.5 MHz rather than 150 to 183 MHz and reads 95.1 to 98.0 deg against 90.1 to 94.6 deg before, and start-up reads -3.55 to +5.07 mV against -3.59 to +5.05 mV (the op-amp note gives both tables).
   * - DR16
     - A CI budget of 60 minutes of wall time on this machine is 480 processor-minutes. The extracted cmstep would take the whole 2-core budget alone.
     - high
     - 120 processor-minutes for the whole run, the schematic stages at most half. .ci/run prints the wall and processor time of each stage.
     - .ci/run prints the stage table. A clean-clone run at 8d11142 took 6259 s of wall time and 290 processor-minutes on this 8-core machine, 265 of them in signoff's op-amp configuration. With every check, fault, corner and sample kept, clean-clone runs of this work took 56.9 (3705e0e), 52.0 (8f3bf9b), 60.4 (d3aa65d) and 61.3 processor-minutes (f229b97), about 20 minutes of wall time each. The cmstep window, cheaper loop and startup runs, a netlist without the dummies that have every terminal on one net, and faster table joins made the difference. The same stage varies by up to a quarter from run to run with the load on the machine (sizing took 382 to 509 s), so the whole run sits at the 60 processor-minutes that the plan leaves to the schematic stages and is not yet safely under it.
   * - DR17
     - The CS fault patched the schematic only, and the width faults reach the layout only if their build redraws it.
     - high
     - Every op-amp fault changes the layout and the schematic together and its build redraws the layout.
     - Half covered. The width faults change the sizes, from which the cells and the netlist are drawn. The CS fault still patches the schematic alone, because the op-amp layout does not exist yet.
   * - DR18
     - The VOCM-step overshoot did not track the probed margin (11.2 % at 73 deg, where a two-pole loop overshoots about 0.2 %). A loop that does not regulate sees almost no step and prints an arbitrary figure.
     - high
     - cmstep also prints the step seen at the output, held between 8 and 12 mV. The step and the probe are compared over a sweep of CS, and the difference is explained.
     - Covered on the schematic. step_mv reads 10.03 to 10.06 mV on 40 samples (CI run at 3705e0e), and a quarter tail or outputs held by ideal sources read far outside 8 to 12 mV. ``doc/study/cm_sense_sweep.tcl`` gives both figures for CS of 0 to 800 fF and for RS variants. The ratio of successive excursions stays at or under 0.14 % for every CS of 50 fF and more, so the probe reads the poles correctly, and the first peak comes from pole-zero doublets of the VOCM path: the sense divider (CS against the capacitance of RS and the MO gate) and the input common mode that CF passes to the M5 gates. RS drawn in 0.5 um strips took the worst corner from 13.59 to 10.13 %. Without CS the step now reads 13.84 to 15.15 % on 40 samples, because the narrow strips also help the loop without CS (49.3 to 59.0 deg), and that thin catch stays in the pending list.
   * - DR19
     - The recovery limit of 2 periods was set beside a run that drove 0.4 V, and a 10 mV rule against VOCM would count the systematic error at ss as recovery.
     - medium
     - Recovery is measured against the same bench without overload, with the drive stated.
     - Covered. The bench reads each drive against a run without overload at the same instants, and prints each drive's count (the integrator note, Overload and latch).
   * - DR20
     - A latch limit of 0.45 V passes a design whose low state reaches 0.44 V, and a sweep down from the design point finds where the normal state ends.
     - medium
     - latch_cm_v at most VOCM - 0.3 V, swept upward from a .nodeset in the low state.
     - Covered. The DC sweep starts in the low state and steps up by 10 mV, and a point counts as low below the midpoint of the source common mode and VOCM. It reads 0.28 to 0.32 V at the seven corners, against 0.35 V.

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

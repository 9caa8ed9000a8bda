# cmstep bench cases

Stand-ins for the cell `ota` that cmstep.test runs through the cmstep bench at tt.
The bench steps VOCM from 0.65 to 0.66 V at 10 ns with the op-amp inside the integrator network, once with the reset switches off (integrate) and once on (reset).
It reads the step, overshoot, ringing and 1 % settling of the output common mode in each configuration and prints the worse of the two for the rows cm_step (8 to 12 mV), cm_stability (at most 15 %) and cm_settling (at most 150 ns).

Each case wraps `ideal_cm_loop.sp`, an ideal op-amp whose output common mode is held to a target by a two-pole loop.

- An error gain of 1000 compares the target with the sensed common mode, a second pole at fc tan(margin) follows, and a transconductance drives each output.
- The transconductance integrates into `cloop` = 10 nF on each output, so the first pole sits at the origin and the crossing is `fc`, 20 MHz unless a case sets it.
- At 10 nF the network's capacitance is under 0.1 % of the loop's. In reset R_IN (2 kOhm) and the gate, about 2.1 kOhm a side, give the loop a DC gain near 3000 at 60 deg, which takes 0.03 % off the step.
- The target is `centre` + `follow` (VOCM - `centre`) + `input_cm` (input common mode - `centre`) with `centre` at 0.65 V, which is VOCM itself by default.
- In reset the inputs follow about 0.95 of the output step through the gate and R_IN. In integrate they return to 0.65 V within a few ns. So `input_cm` changes the reset loop alone, its gain by (1 - 0.95 `input_cm`) and its step by the inverse.
- The differential path is 1 mS into 20 MOhm between the outputs. N1P, N1N and VREP sit at VDD - 0.55 V.

## Hand values

VOCM reaches the outputs through T/(1 + T) with T = K/(s (1 + s/p2)).
Unity gain at fc with margin m puts p2 at wc tan(m) and K at wc/sin(m), so zeta = sin(m)/(2 sqrt(cos(m))) and the overshoot is exp(-pi zeta/sqrt(1 - zeta^2)).
Successive extrema fall by the same factor, so the ringing equals the overshoot.

| Margin | zeta | pi zeta/sqrt(1 - zeta^2) | Overshoot and ringing |
|---|---|---|---|
| 30 deg | 0.5000/(2 x 0.9306) = 0.2686 | 0.8762 | 41.64 % |
| 45 deg | 0.7071/(2 x 0.8409) = 0.4204 | 1.4558 | 23.32 % |
| 60 deg | 0.8660/(2 x 0.7071) = 0.6124 | 2.4335 | 8.77 % |
| 70 deg | 0.9397/(2 x 0.5848) = 0.8034 | 4.2388 | 1.44 % |
| 80 deg | 0.9848/(2 x 0.4167) = 1.1817 | overdamped | 0 |
| 1 deg | 0.01745/(2 x 0.99992) = 0.00873 | 0.0274 | 97.30 % |

The reset loop's DC gain of about 3000 and its first pole near 48 krad/s move zeta by 1e-4 of itself, under 0.01 points.

At 89 deg the loop is near a single pole. The output is 1 - A1 exp(-s1 t) with s1 near K and A1 = 1.0184.
The final value is the mean from 150 to 250 ns after the step, so it falls short by e = A1 (exp(-s1 150 ns) - exp(-s1 250 ns))/(s1 100 ns).
The output then stays within 1 % about it from t = ln(A1/(e + 0.01 (1 - e)))/s1, plus 0.05 ns for half the edge.

| fc | s1 | e | Settling |
|---|---|---|---|
| 4.5 MHz | 28.79 Mrad/s | 0.445 % | 147.95 ns |
| 4.3 MHz | 27.51 Mrad/s | 0.560 % | 152.08 ns |
| 2 MHz | 12.80 Mrad/s | 8.43 % | never, the step reads 9.157 mV and the last point 0.0467 of it away |

Because the final mean is still short, a response near the limit reads about 12 ns early.
settle_152ns comes within 1 % of its true final value only at 168 ns.

## Cases

| File | Model | Expected by hand |
|---|---|---|
| margin_30.sp, margin_45.sp, margin_60.sp, margin_70.sp, margin_80.sp | 30 to 80 deg at 20 MHz | overshoot and ringing as in the table within 1 point, step 10 mV, cm_stability fails at 30 and 45 deg |
| falling_45.sp | 45 deg, `follow` -1 | step -10 mV and cm_step fails, the shape of margin_45 |
| oscillating.sp | 1 deg | settle 250 ns with the still line in both configurations, overshoot 97.30 % |
| drift.sp | 89 deg at 2 MHz | step 9.157 mV, settle 250 ns with the still line |
| settle_148ns.sp, settle_152ns.sp | 89 deg at 4.5 and 4.3 MHz | settle 147.95 ns passes, 152.08 ns fails |
| step_7mv9.sp, step_8mv1.sp, step_11mv9.sp, step_12mv1.sp | 60 deg, `follow` 0.79, 0.81, 1.19 and 1.21 | step 7.9 and 12.1 mV fail cm_step, 8.1 and 11.9 pass |
| held_outputs.sp | outputs held at 0.65 V by ideal sources | step 0, the too-little line in both configurations, no shape figures |
| tiny_gain.sp | crossing at 1 kHz | integrate moves 2.5e-5 mV by 250 ns and reads 0.0001 mV, otherwise as held_outputs |
| worse_integrate.sp | `follow` 0.9, `input_cm` +0.15 | integrate worse in all three, integrate and reset read step 9.00 and 10.49 mV, overshoot 11.1 and 6.3 %, settling 48 and 39 ns |
| worse_reset.sp | `input_cm` -0.2 | reset worse in all three, integrate and reset read step 10.00 and 8.41 mV, overshoot 6.0 and 11.9 %, settling 35 and 44 ns |
| step_reset_above.sp | `input_cm` +0.15 | reset step 11.65 mV is the worse, above 10 mV |
| no_outp.sp | OUTP left open in the cell | integrate step 5 mV, half the step, cm_step fails |
| garbled.sp | cut off in the middle of a line | the run fails |

The test also runs the deck without a cell, which must fail.

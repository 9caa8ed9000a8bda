# cmstep bench cases

Stand-ins for the cell `ota` that cmstep.test runs through the cmstep bench at tt.
Each wraps `ideal_cm_loop.sp`, an ideal op-amp whose output common mode is held by the two-pole loop of the overshoot study: an error gain of 1000, a second pole that sets the margin, and a transconductance into each output.
The loop crosses at 8 MHz, so its settling fits the bench's 1.5 us.
`cloop` is the whole capacitance on each output, and the model adds only what the bench's integrator does not hang there (about 1.8 pF).
The differential path is 1 mS into 20 MOhm between the outputs, and N1P, N1N and VREP sit at VDD - 0.55 V.

| File | Model | Expected |
|---|---|---|
| margin_20.sp | 20 deg, 70 pF a side | overshoot_pct 56.95 +/- 1 (the study) |
| margin_40.sp | 40 deg, 40 pF | 28.93 +/- 1 |
| margin_50.sp | 50 deg, 26 pF | 18.12 +/- 1 |
| margin_60.sp | 60 deg, 12.5 pF | 8.77 +/- 1 |
| margin_70.sp | 70 deg, 8 pF | 1.42 +/- 1, the reset configuration reads more than the integrate one |
| peak_0mv9.sp | 50 deg, 227 pF, first peak 0.91 mV | fails |
| peak_1mv1.sp | 50 deg, 186 pF, first peak 1.11 mV | passes |
| peak_19mv.sp | 50 deg, 10.7 pF, first peak 18.7 mV | passes |
| peak_21mv.sp | 50 deg, 9.7 pF, first peak 20.5 mV | fails |
| held_outputs.sp | outputs tied to VOCM by ideal sources | fails, no step at the outputs |
| no_outp.sp | OUTP left open in the cell | fails |

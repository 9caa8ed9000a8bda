# Start-up bench cases

Stand-ins for the cell `ota` that startup.test runs through the startup bench at tt.
The deck includes `tests/cases/integrator/network.sp` as signoff does, so R_IN, C_INT, the C_INT switches and the input short switch with the clock around each stand-in, and the bench steps at 0.5 ns.
Each file wraps the ideal op-amp of `ideal_start.sp` in a subcircuit `ota` with the cell's ports.

The differential path is a 1 mS transconductance into a single pole, as in the op-amp bench cases.
The output common mode is built from the supply, so it starts from zero with the bench's ramp.
Its target is VOCM plus an offset, scaled by VDD/0.9 V while VDD is below 0.9 V and by `rise`, and it follows that target through one pole of time constant `tau`.
The offset is `integrate_cm` from 39.6 ns to 20.5 ns of each 40 ns period and `reset_cm` in between, so each phase of the bench's clock ends on its own value.

| File | Model | Expected by hand |
|---|---|---|
| settled.sp | no offset, tau 20 ns | cm_error_mv 0 |
| cm_15mv.sp, cm_minus_15mv.sp | 15 mV above or below VOCM in both phases | cm_error_mv +15 and -15, the row fails |
| cm_9mv.sp, cm_minus_9mv.sp | 9 mV above or below VOCM in both phases | cm_error_mv +9 and -9, the row passes |
| reset_worse.sp | +3 mV in integrate, -7 mV in reset | cm_error_mv -7 |
| integrate_worse.sp | -7 mV in integrate, +3 mV in reset | cm_error_mv -7 |
| never_rises.sp | rise 0, outputs held at VSS | cm_error_mv -650, the row fails |
| runaway.sp | settled model with a node whose current grows as its voltage squared once VDD passes 0.6 V | the transient stops and the run fails |
| garbled.sp | cut off in the middle of a line | the run fails |

## Hand values

- The ramp ends at 1 us and the bench samples at 1.38 and 1.3994 us. While VOCM ramps at 0.65 V/us, a 20 ns pole lags it by 13 mV. After the 380 ns to the integrate sample that lag has fallen by exp(-19) to 0.07 nV, and the settled model reads -7.3e-11 V there.
- With tau = 0.2 ns each offset has settled within about 19 ns of its last change.
- With `rise` at 0 the outputs sit at 0 V, so the error is 0 - 0.65 V = -650 mV.
- The model's output common mode does not see its inputs, so neither the network nor its input short enters a figure. At 0.5 ns steps the runs read the values above to the last printed digit, -7.28e-11 V for the settled model.

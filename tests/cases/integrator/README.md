# Integrator bench cases

Stand-ins for the cell `integrator` that tests/integrator_benches.test runs through the step and reset benches at tt.
Each file defines `ota` and `integrator` with the cell's ports, as `build/xschem/integrator.spice` will, so the step bench finds the op-amp for its open-loop instance.
Files with the prefixes `trnoise_` and `overload_` belong to the trnoise and overload tests.

The ideal op-amp of `ideal_opamp.sp` holds controlled sources, resistors and capacitors only.
A transconductance of 1 mS drives a node of a0/1 mS and the capacitance that puts the gain-bandwidth product at fu, and the outputs follow that node half each way about VOCM with no output impedance.
`vos` puts INP vos above INN, and `cin` adds capacitance from each input to VSS.

Most cases put the ideal op-amp inside `tests/cases/integrator/network.sp`, the kit's R_IN, C_INT, C_INT switches and input short.
The residue limit cases use `ideal_network.sp` instead, with R_IN of 2 kOhm, C_INT of 1.25 pF and switches that are exactly `ron` with the gate at VDD.

## What the benches do

- step reads C_INT and the op-amp's unity-gain frequency from an ac run of the same deck, samples the rise of v(outp, outn) from a full-scale DAC step (12.5 uA a side) at the end of T_INT, and compares it with (13).
- reset integrates the full-scale input (50 mV differential) for T_INT, then holds it and the DAC current of the opposite full scale through the reset phase. It reads the voltage across the two C_INT at the end of the reset phase in each polarity and prints the larger in magnitude with its sign.

## Cases

| File | Model | Bench | Expected by hand |
|---|---|---|---|
| fast.sp | 80 dB, 10 GHz, kit network | step | 397.13 mV against 399.91 mV from (13), -0.69 %, within 1 % |
| gbw_1300.sp | 80 dB, 1.3 GHz, kit network | step | 378.80 mV against 397.77 mV, -4.77 %, passes step_vs_eq13 |
| gbw_1200.sp | 80 dB, 1.2 GHz, kit network | step | 377.13 mV against 397.57 mV, -5.14 %, fails step_vs_eq13 |
| one_pole.sp | 80 dB, 300 MHz, kit network | step | 321.73 mV against 389.61 mV, -17.42 % |
| beyond_sweep.sp | 80 dB, 200 GHz, kit network | step | no crossing below 100 GHz, ugf_mhz 0, eq13_error_pct 1e9, fails |
| one_pole.sp | 80 dB, 300 MHz, kit network | reset | 2 x 24.995 uA x 110.95 Ohm = 5.546 mV, both polarities |
| switch_19.sp | 80 dB, 1 GHz, ideal 19 Ohm switches | reset | 0.950 mV, passes reset_residue |
| switch_21.sp | 80 dB, 1 GHz, ideal 21 Ohm switches | reset | 1.050 mV, fails reset_residue |
| offset_plus.sp | 80 dB, 1 GHz, ideal 20 Ohm switches, INP 0.1 mV above INN | reset | +0.799 and -1.201 mV, residue_mv -1.201 |
| offset_minus.sp | the same with INP 0.1 mV below INN | reset | +1.201 and -0.799 mV, residue_mv +1.201 |
| garbled.sp | one_pole cut off in the middle of a line | both | the run fails |
| missing_port.sp | one_pole without the RESETB port | reset | the run fails |
| no cell | the deck without a stand-in | both | the run fails |

## Hand values

The kit network gives R_IN = 2000.8 Ohm, C_INT = 1249.3 fF, 185.9 fF on each input while integrating and 110.95 Ohm for each closed C_INT switch (tests/cases/loop/README.md).

- Step. Per side the output is I/(s D(s)) with D(s) = s^2 (C + Cp)/wu + s (C + (C + Cp)/a0 + 1/(R wu)) + 1/(R a0), and the sampled value is twice its inverse transform at 20 ns. (13) is 2 I T_INT/C (1 - (1 - exp(-x))/x) with x = wu T_INT.
- (13) follows from (11), which leaves out the 1/(R wu) term. To ramp its output the op-amp must hold its input at the slope over wu, and R_IN takes that voltage over R_IN from the drive through the whole phase. (13) therefore reads high by about 1/(wu R_IN C_INT), 21 % at 300 MHz and 0.64 % at 10 GHz.
- Reset. With the loop closed through the C_INT switches the input short carries only (INP - INN)/R_short, so each C_INT switch carries 25 mV/R_IN + 12.5 uA. The voltage across the two C_INT is vod + vid with vod = (R_on (Vs/R_IN + 2 I_DAC) - k vos)/(1 + k/a0), vid = vos + vod/a0 and k = R_on/R_IN + 2 R_on/R_short + 1. With R_short = R_on that is 2 R_on x 25 uA less 2.01 vos, and the offset does not turn with the polarity.

## trnoise cases

tests/trnoise.test runs these. `trnoise_ideal.sp` defines `integrator` only, around the op-amp of `tests/cases/loop/ideal_ota.sp`, inside `tests/cases/integrator/network.sp`. The bench on the integrator schematic runs on request, `make trnoise`.

| File | Content | Expected |
|---|---|---|
| trnoise_static.sp | trnoise source sized from the .noise density of 10 kOhm, in series with it into 1 pF, 400 samples 50 ns apart | variance within its 99 % interval of kT/C (4.144e-9 V2), 1 % low on average from the noise samples 0.2 ns apart, and outside it with the amplitude doubled or halved |
| trnoise_ideal.sp | ideal op-amp, 80 dB with poles at 10 MHz and 1 THz, kit network, through benches/trnoise.sp | eq12_ratio 0.975 within its interval (window from 19.53 to 40 ns, noise samples 2 ns apart) |

## Overload cases

tests/overload.test runs these through benches/overload.sp at tt. `overload_integrator.sp` defines `integrator` around the case's `ota` inside `network.sp`. Each case wraps the ideal op-amp of `overload_ota.sp`.

- A transconductance of 1 mS drives a single pole of 1 GHz product, and a 1 S clamp holds that node, the output difference, within +/-0.6 V, so nothing winds up.
- Each output follows VOCM plus `memory` plus half the difference through 1 Ohm while the input common mode is above `pair_on` (0.251 V), and is open 1 mV below it. Below `pair_on` in reset the outputs float at the source common mode, which is the low state.
- `memory` follows a target through tau = 40 ns. The target is the drive's kick while its window is open: output difference beyond +/-0.5 V (`kick_plus`, `kick_minus`) or input common mode more than 0.1 V off VOCM (`kick_up`, `kick_down`), 35 mV each by default.
- `offset_share` puts INP that share of `memory` above INN, and `cm_share` = 0 takes `memory` off the outputs.

| File | Model | Expected by hand |
|---|---|---|
| overload_ideal.sp | kicks 35 mV | 21.90, 8.06, 2.96 mV (differential) and 14.14, 5.20, 1.92 mV (common mode), 2 periods each, recovery_periods 2, latch_cm_v 0.25, both rows pass |
| overload_past.sp | kicks 80 mV, pair_on 0.361 V | 50.06, 18.42, 6.78 mV and 32.33, 11.90, 4.38 mV, 3 periods each, latch_cm_v 0.36, both rows fail |
| overload_first_worst.sp | kick_plus 80 mV | 3, 2, 2, 2 periods, recovery_periods 3 |
| overload_last_worst.sp | kick_down 80 mV | 2, 2, 2, 3 periods, recovery_periods 3 |
| overload_residue.sp | common-mode kicks only, off the outputs, offset_share 0.1 | residue 4.32, 1.59, 0.59 mV, periods 1, 1, 3, 3 |
| overload_stuck.sp | kicks 0.4 V, tau 10 us | about 38 mV at every period, 5 periods each with the not-recovered line |
| overload_no_low.sp | pair_on 0.05 V | no low state at 0.1 V, latch_cm_v printed as 0.55 with its line, the row fails |
| overload_garbled.sp | cut off in the middle of a line | the run fails |

### Hand values

- The reading at the end of reset phase k is kick exp(-(t_k - t_r)/tau), with t_k = 39.4 + 40 (k - 1) ns after the drive ends and t_r the instant its window closes.
- Differential drives hold the outputs at the clamp until the switches close at 20.5 ns. The difference passes 0.5 V about 0.15 ns later, so t_r = 20.65 ns.
- Common-mode drives leave the inputs 0.3 V off VOCM. They return through R_IN into C_INT and the 185.9 fF of the off gates, 2000.8 Ohm x 1435.2 fF = 2.872 ns, and leave the 0.1 V window at 2.872 ln 3 = 3.155 ns.
- In reset the feedback factor is 0.3273 (tests/cases/loop/README.md), so an offset of 0.1 memory leaves 0.3056 memory across the outputs. The runs read about 2 % above that.
- The bench's 2 ns steps read the third period up to 4 % low (1.86 for 1.92 mV), so the test holds readings within 5 %. The nearest reading that decides a count is 19 % from its limit.
- The latch sweep steps 10 mV from 0.1 V, so the last low point under 0.251 V is 0.25 V and under 0.361 V is 0.36 V.

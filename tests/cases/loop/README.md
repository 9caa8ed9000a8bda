# Loop bench cases

Stand-ins for the cell `ota` that loop.test runs through the loop bench at tt, with the kit's R_IN, C_INT and reset switch devices of the bench around them.
Each file wraps the ideal op-amp of `ideal_ota.sp` in a subcircuit `ota` with the cell's ports, and names its inner nets N1P, N1N and VREP as the schematic does.

The ideal op-amp holds controlled sources, resistors and capacitors only.
A transconductance of 1 mS drives a node of 1 mS/A0 and the capacitance that puts the first pole at fp1, and a unity-gain stage of 1 kOhm adds the second pole at fp2.
The outputs follow that stage with zero output impedance (output_1k.sp adds 1 kOhm), half each way, about VOCM (plus `output_cm`), and the first-stage outputs sit about VREP (plus `first_cm`), which is 0.55 V below VDD.

| File | Model | Expected by hand |
|---|---|---|
| two_pole.sp | 80 dB, 100 kHz and 1 GHz | pm_integrate_deg 57.91 at 743.96 MHz, pm_reset_deg and pm_deg 52.15 at 749.30 MHz |
| low_gain.sp | 64 dB, 628 kHz and 1 GHz | rises through 0 dB at 40.0 kHz, pm_integrate_deg 57.96 at 743.84 MHz, pm_deg 52.19 at 749.18 MHz |
| output_1k.sp | two_pole behind 1 kOhm at each output | pm_integrate_deg 27.40 at 385.54 MHz |
| no_crossing.sp | 80 dB, 100 Hz and 1 GHz | no crossing from 10 MHz up, fails |
| offset_5mv.sp | two_pole, INP must sit 5 mV above INN | op_diff_mv -4.9995, margins of two_pole |
| offset_11mv.sp, offset_minus_11mv.sp, offset_9mv.sp | 11, -11 and 9 mV of offset | op_diff_mv -10.999 and +10.999 fail, -8.999 passes |
| output_cm_15mv.sp, output_cm_minus_15mv.sp | output common mode 15 mV off VOCM | fails |
| output_cm_9mv.sp | output common mode 9 mV above VOCM | passes |
| first_cm_15mv.sp | first-stage common mode 15 mV above VREP | fails |
| first_cm_9mv.sp | first-stage common mode 9 mV above VREP | passes |
| garbled.sp | cut off in the middle of a line | fails |

The hand sums are in loop.test. They take the kit's capacitance at each input (93.8 fF with the switch off, 121 fF with it on), the off switch's 92.2 fF on the output side and the switch's 111 Ohm from ac runs of those devices alone at tt.

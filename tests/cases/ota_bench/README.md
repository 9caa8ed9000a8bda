# Op-amp bench cases

Stand-ins for the cell `ota` that ota_benches.test runs through the ac, noise, offset and supply benches at tt.
Each file wraps the ideal op-amp of `ideal_ota.sp` in a subcircuit `ota` with the cell's ports, and names its inner nets N1P, N1N and VREP as the schematic does.

The ideal op-amp holds only controlled sources, capacitors and the one resistor `rnoise`, so its noise is that of `rnoise` alone.
A transconductance of 1 mS drives a node of 1 mS/A0 and the capacitance that puts the pole at fp.
The outputs follow that node, half each way, about VOCM (plus `output_cm`), and the first-stage outputs sit about VREP (plus `first_cm`), which is 0.55 V below VDD.
VDD (through a high-pass near 0.16 Hz) and the input common mode (against VOCM) enter the same node as the differential input, scaled by `supply_gain` and `common_gain`, so PSRR and CMRR are their inverses at every frequency.
IBIAS ends on 0.5 V, and `idd` flows from VDD to VSS.

| File | Model | Expected by hand |
|---|---|---|
| pole_1khz.sp | 80 dB, 1 kHz pole, 1 Ohm at INP, 1 mA | dc_gain_db 79.9996, ugf_mhz 10.000, psrr and cmrr 120 dB, vn_1mhz_nv 0.1287, vos_mv 0, idd_ma 1.020 |
| pole_100khz.sp | 60 dB, 100 kHz pole | dc_gain_db 60.000, ugf_mhz 100.0 |
| rejection.sp | 1e-3 from VDD, 3.162e-4 from the common mode | psrr_1mhz_db 60, cmrr_1mhz_db 70 |
| no_supply_path.sp | nothing from VDD | ac fails, the supply gain is 0 |
| no_common_path.sp | nothing from the common mode | cmrr_1mhz_db over 200 dB from rounding |
| noise_2k5.sp | 2.5 kOhm at INP | vn_1mhz_nv 6.437 |
| offset_2mv.sp | INP must sit 2 mV above INN | vos_mv +2.000 (1.9998 with A0 = 1e4) |
| offset_minus_3mv.sp | INP must sit 3 mV below INN | vos_mv -3.000 |
| idd_1m5.sp | 1.5 mA | idd_ma 1.520 with the 20 uA reference |
| output_cm_15mv.sp, output_cm_minus_15mv.sp | output common mode 15 mV off VOCM | every bench fails |
| output_cm_9mv.sp | output common mode 9 mV above VOCM | every bench passes |
| first_cm_15mv.sp, first_cm_minus_15mv.sp | first-stage common mode 15 mV off VREP | every bench fails |
| first_cm_9mv.sp | first-stage common mode 9 mV above VREP | every bench passes |
| offset_25mv.sp | 25 mV offset, each output 12.5 mV from VOCM in the loop | every bench fails |
| offset_18mv.sp | 18 mV offset, each output 9 mV from VOCM | every bench passes |
| pole_10mhz.sp | 80 dB, 10 MHz pole, 0 dB near 100 GHz | ac fails, no crossing below 10 GHz |
| gain_half.sp | gain 0.5 | ac fails, no crossing |
| no_probes.sp | inner nets under other names | every bench fails the first-stage check |
| garbled.sp | cut off in the middle of a line | every bench fails |

## Hand values

- One pole: |A(f)| = A0 / sqrt(1 + (f/fp)^2). At 10 Hz with A0 = 1e4 and fp = 1 kHz that is 79.9996 dB, and |A| = 1 at fp sqrt(A0^2 - 1) = 10.000 MHz.
- Noise: sqrt(4 k T R) at 300.15 K is 6.437 nV/rtHz for 2.5 kOhm and 0.1287 nV/rtHz for 1 Ohm. No current flows in `rnoise`, so all of it appears across the inputs.
- Offset: the bench ties each output to the opposite input, which leaves vos A0/(1 + A0) across the pins.

# Op-amp bench cases

Stand-ins for the cell `ota` that ota_benches.test runs through the ac, noise, offset and supply benches at tt.
Each file wraps the ideal op-amp of `ideal_ota.sp` in a subcircuit `ota` with the cell's ports, and names its inner nets N1P, N1N and VREP as the schematic does.

The ideal op-amp holds only controlled sources, capacitors and the one resistor `rnoise`, so its noise is that of `rnoise` alone.
A transconductance of 1 mS drives a node of 1 mS/A0 and the capacitance that puts the pole at fp.
The outputs follow that node, half each way, about VOCM (plus `output_cm`), and the first-stage outputs sit about VREP (plus `first_cm`), which is 0.55 V below VDD, with N1P `first_split` above N1N.
VDD (through a high-pass near 0.16 Hz) and the input common mode (against VOCM) enter the same node as the differential input, scaled by `supply_gain` and `common_gain`, so PSRR and CMRR are their inverses at every frequency.
IBIAS ends on 0.5 V, and `idd` flows from VDD to VSS.

The ac bench prints the operating point as op_diff_mv, op_cm_mv and op_first_cm_mv, and our own rows in signoff/ota.toml hold the first two within +/-10 mV and the third from -60 to +110 mV.
The noise, offset and supply benches echo the same three readings on their operating-point line and go on to their own figure.
We read each planted value back within 1 uV and say on which side of its row it lands.

| File | Model | Expected by hand |
|---|---|---|
| pole_1khz.sp | 80 dB, 1 kHz pole, 1 Ohm at INP, 1 mA | dc_gain_db 79.9996, ugf_mhz 10.000, psrr and cmrr 120 dB, vn_1mhz_nv 0.1287, vos_mv 0, idd_ma 1.020, all three op figures 0 |
| pole_100khz.sp | 60 dB, 100 kHz pole | dc_gain_db 60.000, ugf_mhz 100.0 |
| rejection.sp | 1e-3 from VDD, 3.162e-4 from the common mode | psrr_1mhz_db 60, cmrr_1mhz_db 70 |
| no_supply_path.sp | nothing from VDD | no psrr_1mhz_db, the "ac rejection: no PSRR" line, cmrr_1mhz_db 120, exit 0 |
| no_common_path.sp | nothing from the common mode | cmrr_1mhz_db over 200 dB from rounding |
| noise_2k5.sp | 2.5 kOhm at INP | vn_1mhz_nv 6.437 |
| offset_2mv.sp | INP must sit 2 mV above INN | vos_mv +2.000 (1.9998 with A0 = 1e4) |
| offset_minus_3mv.sp | INP must sit 3 mV below INN | vos_mv -3.000 |
| idd_1m5.sp | 1.5 mA | idd_ma 1.520 with the 20 uA reference |
| idd_reversed.sp | 1.5 mA from VSS to VDD | supply current -1.48 mA, the supply bench fails |
| output_cm_15mv.sp, output_cm_minus_15mv.sp | output common mode 15 mV off VOCM | op_cm_mv +15 and -15, outside the row |
| output_cm_9mv.sp | output common mode 9 mV above VOCM | op_cm_mv 9, inside |
| output_cm_10m5.sp, output_cm_9m5.sp | 10.5 and 9.5 mV above VOCM | op_cm_mv 10.5 above the row, 9.5 inside |
| output_cm_minus_10m5.sp, output_cm_minus_9m5.sp | 10.5 and 9.5 mV below VOCM | op_cm_mv -10.5 below the row, -9.5 inside |
| first_cm_15mv.sp, first_cm_minus_15mv.sp | first-stage common mode 15 mV off VREP | op_first_cm_mv +15 and -15, both inside |
| first_cm_9mv.sp | first-stage common mode 9 mV above VREP | op_first_cm_mv 9, inside |
| first_cm_111mv.sp, first_cm_109mv.sp | 111 and 109 mV above VREP | op_first_cm_mv 111 above the row, 109 inside |
| first_cm_minus_61mv.sp, first_cm_minus_59mv.sp | 61 and 59 mV below VREP | op_first_cm_mv -61 below the row, -59 inside |
| first_cm_split.sp, first_cm_split_reversed.sp | N1P and N1N at +130 and -30 mV, then the other way round | op_first_cm_mv 50 in both orders |
| offset_25mv.sp | 25 mV offset | op_diff_mv -24.9975, op_cm_mv 0, vos_mv 24.9975 |
| offset_18mv.sp | 18 mV offset | op_diff_mv -17.9982, below the row |
| offset_10m5.sp, offset_9m5.sp | 10.5 and 9.5 mV offset | op_diff_mv -10.4990 below the row, -9.4991 inside |
| offset_minus_10m5.sp, offset_minus_9m5.sp | -10.5 and -9.5 mV offset | op_diff_mv +10.4990 above the row, +9.4991 inside |
| pole_10mhz.sp | 80 dB, 10 MHz pole, 0 dB near 100 GHz | dc_gain_db 80.000, ugf_mhz 0, "still 20 dB at 10 GHz" |
| gain_half.sp | gain 0.5 | dc_gain_db -6.0210, ugf_mhz 0, "never reaches 0 dB (at most -6.0206 dB)" |
| no_probes.sp | inner nets under other names | ngspice cannot form the first-stage common mode, every bench fails |
| garbled.sp | cut off in the middle of a line | every bench fails |

With the 15 mV, -15 mV and 25 mV cases the noise, offset and supply benches still print vn_1mhz_nv 0.1287, vos_mv (minus the output difference) and idd_ma 1.020, and their line carries the planted readings.

## Hand values

- One pole: |A(f)| = A0 / sqrt(1 + (f/fp)^2). At 10 Hz with A0 = 1e4 and fp = 1 kHz that is 79.9996 dB, and |A| = 1 at fp sqrt(A0^2 - 1) = 10.000 MHz.
- Noise: sqrt(4 k T R) at 300.15 K is 6.437 nV/rtHz for 2.5 kOhm and 0.1287 nV/rtHz for 1 Ohm. No current flows in `rnoise`, so all of it appears across the inputs.
- Offset: the benches tie each output to the opposite input at DC, which leaves vos A0/(1 + A0) across the pins. INP sits on OUTN, so the outputs differ by -vos A0/(1 + A0), -24.9975 mV for 25 mV.

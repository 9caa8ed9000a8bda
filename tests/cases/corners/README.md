# Corner check cases

Stand-ins for the cell `ota` that corners.test runs through `checks/corners.tcl`, with the limits and sizing report they are judged against. Our own rows come from `signoff/ota.toml`.
Each cell wraps the ideal op-amp of `../ota_bench/ideal_ota.sp` (see that folder's README) in a subcircuit `ota` with the cell's ports and the inner nets N1P, N1N and VREP.

| File | Content | Expected by hand |
|---|---|---|
| passing.sp | 80 dB, 30 kHz pole, 1 Ohm at INP, 1 mA | dc_gain_db 80.000, ugf_mhz 300.0, vn_1mhz_nv 0.1287, vos_mv 0, idd_ma 1.020, psrr and cmrr 120 dB, every row met |
| slow.sp | 80 dB, 10 kHz pole | ugf_mhz 100.0, unity_gain fails at both corners |
| noise_9nv.sp | passing.sp with 4.89 kOhm at INP | vn_1mhz_nv 9.003 |
| first_cm_15mv.sp | passing.sp with the first-stage common mode 15 mV above VREP | op_first_cm_mv 15.00, inside the -60 to 110 mV row, every other row met |
| first_cm_111mv.sp | the same 111 mV above VREP | op_first_stage_cm fails at both corners, every bench still runs |
| gain_half.sp | gain 0.5 with the outputs 96 mV below VOCM | ugf_mhz 0 fails unity_gain, op_output_cm fails, no relative deviation from 0 MHz |
| kit_devices.sp | passing.sp with a kit sg13_lv_nmos (5/0.5 um, Vgs 0.6 V) and an rppd (2/36 um) from VDD to VSS | idd_ma above 1.020 and higher at ff_fastrc than at tt |
| garbled.sp | cut off in the middle of a line | every run fails |
| ota_tt_ac.txt | run.log of the ac bench at tt on the op-amp netlist at 29c1a97, as the check wrote it | judge passes it with dc_gain 70.16 dB and unity_gain 230.85 MHz, and fails it cut, garbled or without dc_gain_db |
| limits_two.toml | the op-amp rows with the corners tt and ff_fastrc only | |
| report.txt | ROWS and FAULT PREDICTIONS blocks of a sizing report for those two corners, near passing.sp | every comparison of passing.sp within its band |

## Hand values

- One pole: |A(f)| = A0 / sqrt(1 + (f/fp)^2). With A0 = 1e4 and fp = 30 kHz the gain at 10 Hz is 80.000 dB, and |A| = 1 at fp sqrt(A0^2 - 1) = 300.0 MHz.
- Noise: sqrt(4 k T R) at 300.15 K is 0.1287 nV/rtHz for 1 Ohm and 9.003 nV/rtHz for 4.89 kOhm.
- report.txt against passing.sp: gain 80.50 and 79.60 dB (+0.50 and -0.40 dB), unity-gain frequency 320 and 290 MHz (+6.7 and -3.3 %), noise 0.135 and 0.124 nV/rtHz (+4.9 and -3.7 %).
- The half-pair prediction of 8.60 nV/rtHz against noise_9nv.sp is -4.5 %.

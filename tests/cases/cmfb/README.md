# CMFB check cases

The CMFB check cuts the P3 and VGC control lines of the op-amp and reads each common-mode loop margin in the integrate configuration, which must be at least 50 deg.
cmfb.test runs these op-amp netlists through `checks/cmfb.tcl` at tt, each put after `ideal_core.sp`, and judges copies of one real log, whole and damaged.

- `ideal_core.sp` is our own copy of the ideal core of the cmstep cases. It holds the operating point that the check's deck asks for and does not touch the CMFB lines.
- The cells on the two lines are ideal loops of known margin, with the cell names and pins of the real netlist, so the check cuts them as it cuts the op-amp.
- Each loop goes from the load cell (1 kOhm on the cut net, then 1 mS into 1 kOhm with a pole at f1 = 1 MHz) through the driver cell (a buffered second pole f2, then a current out of the cut net).
- P3 has two drivers behind a unit forward gain, so each driver's transconductance is T0/2000. VGC has one driver into the two 2 kOhm of RF in parallel, so T0/1000.

## Hand values

We place every crossing at 100 MHz in T(f) = T0/((1 + jf/f1)(1 + jf/f2)).
The margin is 180 - atan(100) - atan(100 MHz/f2) = 90.573 deg - atan(100 MHz/f2), and T0 = sqrt(1 + 100^2) sqrt(1 + (100 MHz/f2)^2).

| Margin | atan(100 MHz/f2) | f2 | T0 | P3 driver | VGC driver |
|---|---|---|---|---|---|
| 45.573 deg | 45 deg | 100 MHz | 141.43 | 70.714 mS | |
| 49.5 deg | 41.073 deg | 114.74 MHz | 132.65 | 66.327 mS | 132.65 mS |
| 50.5 deg | 40.073 deg | 118.87 MHz | 130.69 | 65.343 mS | 130.69 mS |
| 60.573 deg | 30 deg | 173.2 MHz | 115.48 | | 115.48 mS |

## Cases

Every run that reaches the table also prints once why the reset configuration is not probed.

| File | Loops | Expected |
|---|---|---|
| loops.spice | P3 45.573 deg, VGC 60.573 deg | both read within 0.5 deg at 100 MHz, the check fails on P3 |
| p3_short.spice | P3 49.5 deg, VGC 50.5 deg | both read within 0.1 deg, the check fails on P3 alone |
| vgc_short.spice | P3 50.5 deg, VGC 49.5 deg | both read within 0.1 deg, the check fails on VGC alone |
| limit_pass.spice | P3 and VGC 50.5 deg | the check passes |
| positive_p3.spice | the P3 return turned over, VGC 60.573 deg | P3 unread, the check fails |
| positive_vgc.spice | the VGC return turned over, P3 50.5 deg | VGC unread, the check fails |
| no_m3.spice | no M3 mirror on P3 | the check fails, nothing to cut |
| no_p3_driver.spice | no CMFB pairs on P3 | the check fails, no driver side |
| no_ota.spice | the cells without the subcircuit ota | the check fails, no op-amp |
| garbled.spice | cut off in the middle | the check fails in ngspice |
| tt.toml | the typical corner alone | |
| ota_tt.txt | run.log of the probe at tt on the op-amp netlist at 29c1a97, as the check wrote it | judge passes it with P3 at 72.0 deg and VGC at 73.3 deg, and fails it cut, garbled or without a figure |

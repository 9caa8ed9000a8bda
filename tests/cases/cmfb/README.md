# CMFB check cases

Op-amp netlists that cmfb.test runs through `checks/cmfb.tcl` at tt, each put after the ideal core of the cmstep cases (`ideal_cm_loop.sp`), which holds the operating point.
The cells on the two CMFB lines are ideal loops of known margin with the cell names and pins of the real netlist, so the check cuts them as it cuts the op-amp.
Each loop goes from the load cell (1 kOhm on the cut net, then 1 mS into 1 kOhm with a pole at 1 MHz) through the driver cell (a buffered second pole, then a current out of the cut net).

| File | Loops | Expected |
|---|---|---|
| loops.spice | P3 second pole 100 MHz, T0 141.43; VGC second pole 173.2 MHz, T0 115.48 | 45.573 and 60.573 deg at 100 MHz in both configurations |
| positive_p3.spice | the P3 return turned over | P3 unread in both configurations, the check fails |
| no_m3.spice | no M3 mirror on P3 | the check fails, nothing to cut |
| no_p3_driver.spice | no CMFB pairs on P3 | the check fails, no driver side |
| garbled.spice | cut off in the middle | the check fails |
| tt.toml | the typical corner alone | |

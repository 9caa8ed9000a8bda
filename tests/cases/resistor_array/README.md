# Resistor bench cases

Stand-ins for the cell `rin` that resistor_array.test runs through benches/rin.sp at the typical corner.
Each one has the units and dummies of build/layout/rin.spice in the same order.
A planted error is an ideal part in series with the first unit of one side.

Each side of kit units measures 2000.84 Ohm at 50 mV, so 1 % is 20.0084 Ohm and 3 % is 60.0252 Ohm.

| File | Planted | r_err_pct A, B by hand | r_match_pct by hand |
|---|---|---|---|
| equal.sp | none | 0, 0 | 0 |
| a_1pct.sp | 20.0084 Ohm before side A | +1.000, 0 | +0.995 |
| b_1pct.sp | 20.0084 Ohm before side B | 0, +1.000 | -0.995 |
| a_3pct.sp | 60.0252 Ohm before side A | +3.000, 0 | +2.956 |
| b_3pct.sp | 60.0252 Ohm before side B | 0, +3.000 | -2.956 |
| a_40meg.sp | side A a single 40 MOhm resistor, 1.25 nA | about +1.999e6, 0 | runs |
| a_60meg.sp | side A a single 60 MOhm resistor, 0.83 nA | none | the run fails (under 1 nA) |
| a_open.sp | side A ends on a net of its own | none | the run fails (no current) |
| a_reversed.sp | 0.1 V source against the 50 mV in side A | none | the run fails (reversed current) |
| no_sub_port.sp | the SUB port left out | none | ngspice fails |

The match is (R_A - R_B) over the mean of the two, so 1 % on one side gives 0.01 / 1.005 = 0.995 % and 3 % gives 0.03 / 1.015 = 2.956 %.

# Capacitance bench cases

Stand-ins for the cell `cint` that capacitor_array.test runs through benches/cint.sp at the typical corner.
Each one has the units and dummies of build/layout/cint.spice in the same order, as kit cap_cmim devices with no wiring.
A high side has every unit of that side drawn longer, at the l that gives the stated excess with the kit's 1.5 fF/um2 and 40 aF/um.

| File | Change | c_err_pct A, B | c_match_pct |
|---|---|---|---|
| equal.sp | none | 0, 0 | 0 |
| a_1pct.sp | A units l = 10.252031 um, 1 % high | +1, 0 | +0.995 |
| b_1pct.sp | B units l = 10.252031 um, 1 % high | 0, +1 | -0.995 |
| a_4pct.sp | A units l = 10.558122 um, 4 % high | +4, 0 | +3.922 |
| b_4pct.sp | B units l = 10.558122 um, 4 % high | 0, +4 | -3.922 |
| a_0p15pct.sp | A units l = 10.165305 um, 0.15 % high | +0.15, 0 | +0.1499 |
| b_0p25pct.sp | B units l = 10.175508 um, 0.25 % high | 0, +0.25 | -0.2497 |
| shorted_a.sp | both plates of every A unit on TA | the run fails | |

The match is the difference over the mean, so 1 % high on one side gives 0.01/1.005 and 4 % gives 0.04/1.02.
The 1 % and 4 % cases lie inside and past the 3 % limit of cint_value, and the 0.15 % and 0.25 % cases inside and past the 0.2 % limit of cint_match.

# Reset switch bench cases

Stand-ins for the cell `reset_switch` that reset_switch.test runs through benches/reset_switch.sp at tt, with the ports of build/layout/reset_switch.spice.
The bench steps Z by 1 mV either side of A (both at 0.65 V) for ron_ohm, so a 500 Ohm switch carries a step of 4 uA over the 2 mV span.
For q_inj_fc it opens the switch with 50 ps edges and reads Z on 1.25 pF.

| File | Content | Expected by hand |
|---|---|---|
| ideal_500.sp | 500 Ohm from A to Z | ron_ohm 500, q_inj_fc 0 |
| kick_up.sp | ideal switch that opens at CK = 1.15 V, 10 fF from CKB to Z | ron_ohm 500, q_inj_fc +11.905 |
| kick_down.sp | the same switch, 10 fF from CK to Z | q_inj_fc -11.905 |
| nmos_only.sp | 10 NMOS units of 5/0.13 um, no PMOS | q_inj_fc -20.8 (see below) |
| pmos_only.sp | 13 PMOS units of 5/0.13 um, no NMOS | q_inj_fc +31.5 (see below) |
| leak_30na.sp | 500 Ohm and 21.67 MOhm from Z to VSS, 30 nA at 0.65 V | passes, 0.75 % of the step |
| leak_50na.sp | 500 Ohm and 13 MOhm from Z to VSS, 50 nA | run fails, 1.25 % of the step against 1 % |
| supply_0u8.sp | 500 Ohm and 1.5 MOhm across the supply | passes, 0.8 uA |
| supply_1u2.sp | 500 Ohm and 1 MOhm across the supply | run fails, 1.2 uA against 1 uA |
| bend_0p5.sp | i = v/500 + 0.01 v^2 from Z to A | passes, the two half steps differ by 20 nA (0.5 %) |
| bend_1p5.sp | i = v/500 + 0.03 v^2 | run fails, 60 nA (1.5 %) against 1 % |
| drift_60uv.sp | the opening switch and 8.667 MOhm from Z to VSS once CKB is high | passes, Z falls 0.65 V / (8.667 MOhm x 1.25 pF) = 60 uV a ns |
| drift_100uv.sp | the same with 5.2 MOhm | run fails, 100 uV a ns against 80 uV |
| garbled.sp | a subcircuit cut off in the middle of a line | run fails |

## Kicked capacitor

The ideal switch opens 2 ps into the edge, when the kicking clock has moved 0.05 V, so nearly all of the 1.2 V x 10 fF = 12 fC stays on Z.
It is shared between the 1.25 pF load and the 10 fF, so Z moves 12 fC / 1.26 pF and the bench reads 1.25 pF times that, 11.905 fC.

## One side alone

Each side puts on Z its overlap capacitance to Z times the gate swing after the channel has closed, plus half its channel charge, the even split of a fast edge.
The thresholds come from one ngspice operating point of a single unit at tt in doc/study/reset_switch_unit.sp (0.494 V for the NMOS with its source at 0.65 V, 0.483 V for the PMOS), the rest from the kit's model card with the overlap length of an extracted layout.

| Quantity | NMOS | PMOS |
|---|---|---|
| oxide capacitance, 3.9 e0 / tox | 15.41 fF/um2 (2.24 nm) | 17.52 fF/um2 (1.97 nm) |
| overlap to Z, W lov Cox | 5 um x 20.4 nm x 15.41 = 1.572 fF | 5 um x 16.25 nm x 17.52 = 1.424 fF |
| gate at turn-off | 0.65 + 0.494 = 1.144 V | 0.65 - 0.483 = 0.167 V |
| swing after turn-off | 1.144 V | 1.033 V |
| overlap charge | 1.572 fF x 1.144 V = 1.798 fC | 1.424 fF x 1.033 V = 1.471 fC |
| channel charge, W L Cox Vov | 0.65 um2 x 15.41 x 0.056 V = 0.561 fC | 0.65 um2 x 17.52 x 0.167 V = 1.902 fC |
| on Z per unit | 1.798 + 0.281 = 2.08 fC | 1.471 + 0.951 = 2.42 fC |
| units, total | 10, -20.8 fC | 13, +31.5 fC |

Fringe capacitance and the bias dependence of the overlap are left out, so the hand value runs low where the overlap term dominates (the NMOS).
The tests accept a factor of 1.5 either way, which still catches a factor of 2 in the bench or the stand-in.
The stand-ins give `pre_layout=0` as extraction does, because the kit's pre-layout model adds overlap length to stand for wiring.

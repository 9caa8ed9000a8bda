# Offset bench cases

Stand-ins for the cell `pair` that pair_offset.test runs through benches/pair_offset.sp.
Each one has the units and dummies of build/layout/pair.spice in the same ABBA order.
A planted offset is an ideal source between the pin and the gate of each unit on one side, so that gate sits above its pin by the source value.

| File | Planted offset | vos_mv by hand |
|---|---|---|
| clean.sp | none | 0 |
| plant_a_1mv.sp | 1 mV at each A gate | +1.000 |
| plant_b_1mv.sp | 1 mV at each B gate | -1.000 |
| plant_a_3mv.sp | 3 mV at each A gate | +3.000 |

The loop of the bench moves GB until the drain currents are equal, so GB ends at the voltage that the B gates need.
With A gates 1 mV above GA, GB must rise 1 mV above GA. With B gates 1 mV above GB, GB must fall 1 mV below GA.

# Ratio bench cases

Stand-ins for the cell `tail_mirror` that mirror.test runs through benches/mirror_ratio.sp at tt.
The kit-device ones use the 5/1 um unit of build/layout/tail_mirror.spice with six dummies on B.
The law ones replace the reference and the output by ideal square-law sources, I = K (Vgs - 0.2 V)^2 with K = 0.5 mA/V2, so the gate sits at 0.4 V and every figure has a closed form.
The output law carries a factor 1 + lambda (Vds - Vgs), which is 1 at the bench's equal drain voltages and gives gds = lambda I_out.

| File | Content | Figure by hand |
|---|---|---|
| clean.sp | 1 reference unit, 20 output units | error_pct 0 |
| two_references.sp | 2 reference units in parallel, 20 output units | error_pct -50 |
| extra_output.sp | 1 reference unit, 21 output units | error_pct +5 |
| triode.sp | clean, with a 0.3 V source between DA and the output drains | out of saturation (about 0.08 V across the outputs) |
| law.sp | lambda = 0.1 /V | gm_id 9.925, gain_out 99.25, error_pct 0 |
| law_gain_10p5.sp | lambda = 0.871734 /V | gain_out 10.5, passes |
| law_gain_9p5.sp | lambda = 0.954756 /V | gain_out 9.5, fails |
| law_negative.sp | lambda = -0.1 /V | output conductance not positive, fails |

The bench raises the reference current by 1 %, which moves the gate by dv = 0.2 (sqrt(1.01) - 1) = 0.9975 mV under the square law.
It reads gm_out from that step less gds_out, so gain_out = (0.01/dv - lambda)/lambda = (10.0249 - lambda)/lambda, and the two gain cases solve this for lambda.
Its gm_id is 0.01/dv less gds_out/20 over the reference current, 10.0249 - lambda, where the law's own gm/ID is 2/(0.2 V) - lambda.

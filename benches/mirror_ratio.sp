tail mirror ratio at equal drain voltages

* DEVICE UNDER TEST
xdut g da s b tail_mirror

* SUPPLY AND REFERENCE
* Step 0 is the nominal point, step 1 raises the output drain by 10 mV and
* step 2 raises the reference current by 1 %, all three in one sweep
vsupply vdd 0 {vdd}
vstep step 0 0
bref vdd ref i = 20u * (v(step) > 1.5 ? 1.01 : 1)
vref ref g 0
vsource s 0 0
vbulk b 0 0

* OUTPUT DRAIN AT THE REFERENCE'S OWN GATE-DRAIN VOLTAGE
edrain follow 0 g 0 1
boffset offset follow v = (v(step) > 0.5 && v(step) < 1.5) ? 10m : 0
vdrain offset da 0

* Tight tolerances, because the 10 mV and 1 % steps read differences far
* below what the default reltol of 1e-3 resolves
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1

* Output units over reference units, M1T over MB0 in the sizes of the op-amp
let ratio = 22

dc vstep 0 2 1

let i_ref = i(vref)
let i_out = i(vdrain)
let v_gate = v(g)
let v_supply = v(vdd)

* OPERATING POINT
let dv_gate = v_gate[2] - v_gate[0]
if v_gate[0] <= 0 | v_gate[0] >= v_supply[0] | i_out[0] <= 0 | dv_gate <= 0
    echo "mirror_ratio: no operating point"
    print v_gate i_out
    quit 1
end

* Output and reference units in the ratio
let gds_out = (i_out[1] - i_out[0]) / 10m
let gm_out = (i_out[2] - i_out[0]) / dv_gate - gds_out
let gm_id = ((i_ref[2] - i_ref[0]) / dv_gate - gds_out / ratio) / i_ref[0]

* Take the output as saturated while its gm/gds is 10 or more, which the
* 5/1 um unit reaches near Vds = 2 ID/gm at every MOS corner
if gds_out <= 0
    echo "mirror_ratio: output conductance not positive"
    print gds_out
    quit 1
end
let gain_out = gm_out / gds_out
if gain_out < 10
    echo "mirror_ratio: output unit out of saturation"
    print gain_out
    quit 1
end

* FIGURES
let error_pct = 100 * (i_out[0] / (ratio * i_ref[0]) - 1)
print gain_out gm_id error_pct
.endc

.end

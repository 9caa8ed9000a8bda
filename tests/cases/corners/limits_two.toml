kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_fastrc"
process = "ff"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"
cell = "ota"
samples = 40
about = "differential open-loop gain at 10 Hz with 0.5 pF on each output"

[[spec]]
name = "unity_gain"
figure = "ac.ugf_mhz"
min = 200
unit = "MHz"
cell = "ota"
samples = 40
about = "differential unity-gain frequency with 0.5 pF on each output"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
cell = "ota"
samples = 40
about = "loop phase margin by probe in the resetting integrator, the worse of the integrate and reset configurations"

[[spec]]
name = "input_noise"
figure = "noise.vn_1mhz_nv"
max = 8
unit = "nV/rtHz"
cell = "ota"
samples = 40
about = "differential input-referred noise density at 1 MHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6
unit = "mV"
cell = "ota"
samples = 40
statistic = "3sigma"
about = "3-sigma differential input offset over 40 fixed-seed mismatch samples"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 3
unit = "mA"
cell = "ota"
samples = 40
about = "current from the 1.2 V supply, bias reference included"

[[spec]]
name = "cm_stability"
figure = "cmstep.overshoot_pct"
max = 15
unit = "%"
cell = "ota"
samples = 40
about = "output common-mode overshoot for a common-mode current step into both outputs, the worse of the integrate and reset configurations (15 % is about 50 deg of margin)"

[[spec]]
name = "startup"
figure = "startup.cm_error_mv"
min = -10
max = 10
unit = "mV"
cell = "ota"
about = "output common mode against VOCM at the end of the tenth clock period after a 1 us VDD ramp"

[[spec]]
name = "psrr"
figure = "ac.psrr_1mhz_db"
min = 50
unit = "dB"
cell = "ota"
samples = 40
stretch = true
about = "differential gain over the gain from VDD to the differential output, at 1 MHz"

[[spec]]
name = "cmrr"
figure = "ac.cmrr_1mhz_db"
min = 50
unit = "dB"
cell = "ota"
samples = 40
stretch = true
about = "differential gain over the gain from input common mode to the differential output, at 1 MHz"

[[spec]]
name = "area"
figure = "ota.area_um2"
max = 40000
unit = "um2"
cell = "ota"
stretch = true
about = "layout area of the op-amp, 0.04 mm2"

ota differential input-referred noise density at 1 MHz

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DC LOOP
* The same loop as the ac bench, open near 5 uHz
lfeedbackp outp inn 1g
lfeedbackn outn inp 1g
cinputp sourcep inp 1
cinputn sourcen inn 1

* INPUT SOURCE
* One source drives the difference, half to each side
vdifferential drive 0 dc 0 ac 1
esourcep sourcep 0 drive 0 0.5
esourcen sourcen 0 drive 0 -0.5

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs the op-amp also rests with the outputs near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(xdut.n1p)=0.7 v(xdut.n1n)=0.7

.control
set num_threads=1

* OPERATING POINT
* For the log only, the ac bench holds it as figures. A missing net is an
* ngspice error, which voids the run. Each starts at 1e9 anyway, because a
* failed let keeps the old value.
op
let output_difference = 1e9
let output_cm_error = 1e9
let first_cm_error = 1e9
let output_difference = v(outp) - v(outn)
let output_cm_error = (v(outp) + v(outn))/2 - v(vocm)
let first_cm_error = (v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vrep)
let output_difference_mv = 1e3*output_difference
let output_cm_error_mv = 1e3*output_cm_error
let first_cm_error_mv = 1e3*first_cm_error
echo "noise operating point: outputs $&output_difference_mv mV apart, common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"

* GAIN AT THE PINS
* Every figure starts at a value that fails, because a failed let leaves it
* as it was and ngspice goes on
ac lin 1 1meg 1meg
let differential_gain = 0
let differential_gain = mag(v(outp,outn)/v(inp,inn))
if not ((differential_gain > 0) and (differential_gain < 1e30))
    echo "noise bench error: differential gain at 1 MHz is $&differential_gain"
    quit 1
end
set gain_plot = $curplot

* OUTPUT NOISE
* Refer the output density to the gain at the pins rather than to the source
noise v(outp,outn) vdifferential lin 1 1meg 1meg
setplot noise1
let output_density = 0
let output_density = onoise_spectrum
if not ((output_density > 0) and (output_density < 1))
    echo "noise bench error: output noise density at 1 MHz is $&output_density V/rtHz"
    quit 1
end
let vn_1mhz_nv = 1e9*output_density/{$gain_plot}.differential_gain
print vn_1mhz_nv
.endc

.end

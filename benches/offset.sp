ota input offset in unity DC feedback

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u

* UNITY FEEDBACK
* Each output straight to the opposite-sense input
vfeedbackp outp inn 0
vfeedbackn outn inp 0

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
echo "offset operating point: outputs $&output_difference_mv mV apart, common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"

* OFFSET
* vos_mv is v(INP) - v(INN) where the loop settles, the input difference
* that brings the outputs together within 1/(1 + A). It is positive when INP
* has to sit above INN.
let vos_mv = 1e99
let vos_mv = 1e3*v(inp,inn)
if abs(vos_mv) > 1e98
    echo "offset bench error: no input difference"
    quit 1
end
print vos_mv
.endc

.end

ota supply current with the bias reference fed from VDD

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u

* UNITY FEEDBACK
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
echo "supply operating point: outputs $&output_difference_mv mV apart, common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"

* SUPPLY CURRENT
* The source's current is negative when it delivers, and it feeds the IBIAS
* source too
let idd_ma = -1e99
let idd_ma = -1e3*i(vsupply)
if not ((idd_ma > 0) and (idd_ma < 1e98))
    echo "supply bench error: supply current $&idd_ma mA"
    quit 1
end
print idd_ma
.endc

.end

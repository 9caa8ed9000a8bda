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
op

* Start each error at 1e9 so that a missing net fails, because a failed
* let keeps the old value and an if on a missing vector is quietly false
let outp_error = 1e9
let outn_error = 1e9
let output_cm_error = 1e9
let first_cm_error = 1e9
let outp_error = v(outp) - v(vocm)
let outn_error = v(outn) - v(vocm)
let output_cm_error = (v(outp) + v(outn))/2 - v(vocm)
let first_cm_error = (v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vrep)
let outp_error_mv = 1e3*outp_error
let outn_error_mv = 1e3*outn_error
let output_cm_error_mv = 1e3*output_cm_error
let first_cm_error_mv = 1e3*first_cm_error
echo "supply operating point: outputs $&outp_error_mv and $&outn_error_mv mV from VOCM, common mode $&output_cm_error_mv mV, first stage $&first_cm_error_mv mV from VREP"
if (abs(outp_error) > 0.01) or (abs(outn_error) > 0.01) or (abs(output_cm_error) > 0.01)
    echo "supply bench error: an output or the output common mode is more than 10 mV from VOCM"
    quit 1
end
if abs(first_cm_error) > 0.01
    echo "supply bench error: first-stage common mode is more than 10 mV from VREP"
    quit 1
end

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

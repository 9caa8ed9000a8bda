ota start-up in the resetting integrator after a 1 us supply ramp with the clock running

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vground vss 0 0
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* SUPPLY RAMP
* VDD rises from 0 in 1 us, then holds for ten clock periods
vsupply vdd 0 pwl(0 0 1u {vdd} 1.4u {vdd})

* REFERENCES
* VOCM and the source common mode follow the supply, as a reference taken
* from VDD would, and reach 0.65 V with it
bvocm vocm 0 v = 0.65*v(vdd)/{vdd}
esourcep sourcep 0 vocm 0 1
esourcen sourcen 0 vocm 0 1

* BIAS
* Feed IBIAS from VDD through a resistor, so the bias current rises with the
* supply from zero as a real reference's would. An ideal 20 uA source would
* bias the op-amp fully while VDD is still 0 V. 43 kOhm gives 20 uA at tt.
rbias vdd bias_feed 43k
vbias bias_feed ibias 0

* CLOCK
* 25 MHz, integrate from 0 to 20 ns, reset from 20.5 to 39.5 ns. Both phases
* scale with VDD, so the switches see no gate drive above the supply.
vphase phase 0 pulse(0 1 20.5n 50p 50p 18.95n 40n)
breset reset 0 v = v(vdd)*v(phase)
bresetb resetb 0 v = v(vdd)*(1 - v(phase))

* INTEGRATOR
* R_IN, C_INT, the C_INT switches and the input short
xnetwork sourcep sourcen inp inn outp outn reset resetb vdd vss integrator_network

* No .nodeset and no .ic here, because the transient starts from the operating
* point at VDD = 0 V and must leave the op-amp's second DC state on its own

.control
set num_threads=1

* TRANSIENT
* Ends at 1.4 us, ten clock periods after the ramp. The last integrate phase
* ends at 1.38 us and the last reset phase at 1.3995 us. Steps of 1 ns read
* the figure within 12 uV of 20 ps steps at tt in a fifth of the time.
let stop_time = 1.4e-6
tran 1n 1.4u 0 1n

* A run that stops early leaves a shorter time vector, so check the last point
let last_time = 0
let last_time = time[length(time) - 1]
if last_time < stop_time - 1e-12
    echo "startup bench error: the transient stopped at $&last_time s"
    quit 1
end

* COMMON MODE
let output_cm = (v(outp) + v(outn))/2
let cm_error = output_cm - v(vocm)

* Start both samples and the figure at a failing value, because a failed
* meas leaves its vector as it was and ngspice goes on
let integrate_error = 1e9
let reset_error = 1e9
meas tran integrate_error find cm_error at=1.38u
meas tran reset_error find cm_error at=1.3994u
if (abs(integrate_error) > 1e8) or (abs(reset_error) > 1e8)
    echo "startup bench error: no output common mode at the end of the last phases"
    quit 1
end
let integrate_error_mv = 1e3*integrate_error
let reset_error_mv = 1e3*reset_error
echo "startup phases: $&integrate_error_mv mV from VOCM at the end of the last integrate phase, $&reset_error_mv mV at the end of the last reset phase"

* The larger in magnitude, with its sign
let cm_error_mv = 1e9
if abs(integrate_error) > abs(reset_error)
    let cm_error_mv = integrate_error_mv
else
    let cm_error_mv = reset_error_mv
end

* WAVEFORM
* Common-mode span over the last two clock periods, and the last time the
* error leaves 10 mV, for the report only
let lowest_cm = 1e9
let highest_cm = -1e9
let settle_time = -1
let ramp_end_cm = 1e9
meas tran lowest_cm min output_cm from=1.32u to=1.4u
meas tran highest_cm max output_cm from=1.32u to=1.4u
meas tran ramp_end_cm find output_cm at=1u
let bias_current = 1e9
meas tran bias_current find i(vbias) at=1.4u
let bias_ua = 1e6*bias_current
let error_size = abs(cm_error)
if (abs(cm_error_mv) < 10) and (vecmax(error_size) > 0.01)
    meas tran settle_time when error_size=0.01 cross=last
end
echo "startup waveform: output common mode $&ramp_end_cm V at the end of the ramp, from $&lowest_cm to $&highest_cm V over the last two periods, within 10 mV of VOCM from $&settle_time s (-1 for never)"
echo "startup bias: $&bias_ua uA into IBIAS at the end"

print cm_error_mv
.endc

.end

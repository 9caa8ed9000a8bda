integrator DAC current step sampled at T_INT against expression (13), with the unity-gain frequency of an open-loop ota

* DEVICE UNDER TEST
xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* SOURCE
* Held at VOCM, no input
vsourcep sourcep vocm 0
vsourcen sourcen vocm 0

* DC PATH
* 1 GH across each C_INT gives the operating point without the reset
* switches, the state that a reset phase leaves, and lets the ac run below
* see the integrate configuration. Its current moves by under 1e-17 A in
* the transient, which leaves C_INT alone.
lcintp inp outn 1g
lcintn inn outp 1g

* CLOCK
* 25 MHz, integrate from 0 to 20 ns, reset from 20.5 to 39.5 ns. The run
* ends inside the first integrate phase.
vphase phase 0 pulse(0 1 20.5n 50p 50p 18.95n 40n)
breset reset 0 v = {vdd}*v(phase)
bresetb resetb 0 v = {vdd}*(1 - v(phase))

* DAC
* Full scale, 12.5 uA a side, which leaves 0.2 V at each output after T_INT
* on 1.25 pF. It steps at the start of the integrate phase and is sampled at
* its end. The ac drive reads C_INT.
idacp 0 inp dc 0 ac 1 pulse(0 12.5u 0 10p 10p 100n 200n)
idacn inn 0 dc 0 ac 1 pulse(0 12.5u 0 10p 10p 100n 200n)

* OPEN-LOOP OTA
* A second instance of the cell's own op-amp with the load of the ac bench,
* for the unity-gain frequency
xota vdd vss ota_inp ota_inn ota_outp ota_outn vocm ota_ibias ota
ibiasota vdd ota_ibias 20u
cloadotap ota_outp 0 0.5p
cloadotan ota_outn 0 0.5p

* Its DC loop closes the output difference back onto the inputs through 1 GH
* into 1 F, open near 5 uHz as in the ac bench, but holds the inputs at VOCM.
* With the ac bench's inductors from output to input this instance settled
* in the state with the outputs near 0.1 V and the input pair off, because
* the solver fell back to gmin stepping for the whole deck and dropped the
* nodeset.
ecorrection correction_source 0 ota_outn ota_outp 1
lcorrection correction_source correction 1g
ccorrection correction 0 1
vdifferential drive 0 dc 0 ac 1
botap ota_inp 0 v = v(vocm) + 0.5*(v(drive) + v(correction))
botan ota_inn 0 v = v(vocm) - 0.5*(v(drive) + v(correction))

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs through C_INT's inductors the op-amp also rests with the outputs
* near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65
.nodeset v(ota_outp)=0.65 v(ota_outn)=0.65

.control
set num_threads=1

* OPERATING POINT
* Printed and never a reason to stop. A missing net is an ngspice error,
* which voids the run.
op
let output_difference = 1e9
let output_cm_error = 1e9
let output_difference = v(outp) - v(outn)
let output_cm_error = (v(outp) + v(outn))/2 - v(vocm)
let op_diff_mv = 1e3*output_difference
let op_cm_mv = 1e3*output_cm_error
echo "step operating point: output difference $&op_diff_mv mV, output common mode $&op_cm_mv mV from VOCM"

* AC
* C_INT from the DAC drive at 1 MHz. The current that reaches the two C_INT
* is the drive less the current into R_IN, which the source reads, and the
* voltage across them is v(inp, inn) + v(outp, outn). The output alone would
* read C_INT + 1/(2 pi f_GBW R_IN), because the op-amp holds its input off
* ground by the output slope over 2 pi f_GBW and R_IN takes a share of the
* drive through the whole phase.
ac dec 100 1 100g
let gain_db = db(v(ota_outp, ota_outn)/v(ota_inp, ota_inn))
let cint_current = mag(2 - i(vsourcep) + i(vsourcen))
let cint_voltage = mag(v(inp) - v(inn) + v(outp) - v(outn))
let cint_reading = cint_current/(2*pi*frequency*cint_voltage + 1e-30)
let cint = 0
meas ac cint find cint_reading at=1e6
let cint_ff = 1e15*cint
if cint_ff <= 0
    echo "step C_INT: no voltage across C_INT at 1 MHz, C_INT is not read"
end

* A gain that never reaches 0 dB, or is still above it at 100 GHz, has no
* crossing to find. ugf_mhz is then 0 and (13) cannot be formed. The sweep
* runs past the ac bench's 10 GHz for the ideal models of the tests.
let highest_db = vecmax(gain_db)
let last_db = gain_db[length(gain_db) - 1]
let ugf_hz = 0
if highest_db < 0
    echo "step unity gain: the open-loop gain never reaches 0 dB (at most $&highest_db dB), ugf_mhz is 0"
else
    if last_db >= 0
        echo "step unity gain: the open-loop gain is still $&last_db dB at 100 GHz, ugf_mhz is 0"
    else
        meas ac ugf_hz when gain_db=0 fall=1
    end
end
let ugf_mhz = ugf_hz/1e6

* Carry the ac figures over as strings, because each analysis makes a new
* plot and a vector of the old one is not seen from the new
set cint_ff = "$&cint_ff"
set ugf_hz = "$&ugf_hz"

* TRANSIENT
* Ends 0.2 ns after the sample and before the reset switches close. Steps of
* at most 50 ps read the sample within 1 uV of 20 ps steps at tt in 60 % of
* the time.
tran 20p 20.2n 0 50p

* A run that stops early leaves a shorter time vector, so check the last point
let stop_time = 20.2e-9
let last_time = 0
let last_time = time[length(time) - 1]
if last_time < stop_time - 1e-12
    echo "step bench error: the transient stopped at $&last_time s"
    quit 1
end

* SAMPLE
* The rise from the step to the end of T_INT
let output = v(outp) - v(outn)
let start_v = 1e9
let end_v = 1e9
meas tran start_v find output at=0
meas tran end_v find output at=20n
if (abs(start_v) > 1e8) or (abs(end_v) > 1e8)
    echo "step bench error: no output at the step or at the end of T_INT"
    quit 1
end
let sampled_mv = 1e3*(end_v - start_v)
let start_mv = 1e3*start_v
echo "step sample: $&start_mv mV at the step"

* EXPRESSION (13)
* Differential, 2 I_DAC T_INT/C_INT (1 - (1 - exp(-x))/x) with
* x = 2 pi f_GBW T_INT
let cint_ff = $cint_ff
let ugf_hz = $ugf_hz
let ugf_mhz = ugf_hz/1e6
let current = 12.5e-6
let integrate_time = 20e-9
let eq13_mv = 0
let eq13_error_pct = 1e9
if (cint_ff > 0) and (ugf_hz > 0)
    let x = 2*pi*ugf_hz*integrate_time
    let eq13_mv = 1e3*2*current*integrate_time/(1e-15*cint_ff)*(1 - (1 - exp(-x))/x)
    let eq13_error_pct = 100*(sampled_mv - eq13_mv)/eq13_mv
else
    echo "step expression (13): no C_INT or unity-gain frequency, eq13_error_pct is 1e9"
end

print cint_ff
print ugf_mhz
print sampled_mv
print eq13_mv
print eq13_error_pct
.endc

.end

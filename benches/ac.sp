ota open-loop gain, unity-gain frequency, PSRR and CMRR with 0.5 pF per output

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 dc {vdd} ac 0
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DC LOOP
* Each output returns to the opposite-sense input through 1 GH, and 1 F ties
* each input to its source, so the loop opens near 5 uHz and the outputs sit
* at VOCM at DC
lfeedbackp outp inn 1g
lfeedbackn outn inp 1g
cinputp sourcep inp 1
cinputn sourcen inn 1

* INPUT SOURCES
* Differential drive split half to each side, common-mode drive under both
vdifferential drive 0 dc 0 ac 1
vcommon common 0 dc 0 ac 0
esourcep sourcep common drive 0 0.5
esourcen sourcen common drive 0 -0.5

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
echo "ac operating point: outputs $&outp_error_mv and $&outn_error_mv mV from VOCM, common mode $&output_cm_error_mv mV, first stage $&first_cm_error_mv mV from VREP"
if (abs(outp_error) > 0.01) or (abs(outn_error) > 0.01) or (abs(output_cm_error) > 0.01)
    echo "ac bench error: an output or the output common mode is more than 10 mV from VOCM"
    quit 1
end
if abs(first_cm_error) > 0.01
    echo "ac bench error: first-stage common mode is more than 10 mV from VREP"
    quit 1
end

* DIFFERENTIAL GAIN
* Start every figure at a value that fails, because a failed let or meas
* leaves its vector as it was and ngspice goes on
ac dec 100 1 10g
let gain_db = db(v(outp,outn)/v(inp,inn))
let gain_10hz_db = 1e99
let ugf_hz = -1
meas ac gain_10hz_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=1
if gain_10hz_db > 1e98
    echo "ac bench error: no gain at 10 Hz"
    quit 1
end
if ugf_hz <= 0
    echo "ac bench error: the differential gain does not fall through 0 dB below 10 GHz"
    quit 1
end
let dc_gain_db = gain_10hz_db
let ugf_mhz = ugf_hz/1e6
print dc_gain_db
print ugf_mhz

* GAINS AT 1 MHZ
* Each run drives one source and leaves the others at zero
ac lin 1 1meg 1meg
let differential_gain = 0
let differential_gain = mag(v(outp,outn)/v(inp,inn))
if not ((differential_gain > 0) and (differential_gain < 1e30))
    echo "ac bench error: differential gain at 1 MHz is $&differential_gain"
    quit 1
end
set differential_plot = $curplot

alter @vdifferential[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1meg 1meg
let supply_gain = 0
let supply_gain = mag(v(outp,outn)/v(vdd))
if not ((supply_gain > 0) and (supply_gain < 1e30))
    echo "ac bench error: gain from VDD at 1 MHz is $&supply_gain"
    quit 1
end
set supply_plot = $curplot

alter @vsupply[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 1meg 1meg
let common_gain = 0
let common_gain = mag(v(outp,outn)/((v(inp) + v(inn))/2))
if not ((common_gain > 0) and (common_gain < 1e30))
    echo "ac bench error: gain from the input common mode at 1 MHz is $&common_gain"
    quit 1
end

let psrr_1mhz_db = 1e99
let cmrr_1mhz_db = 1e99
let psrr_1mhz_db = db({$differential_plot}.differential_gain/{$supply_plot}.supply_gain)
let cmrr_1mhz_db = db({$differential_plot}.differential_gain/common_gain)
if (psrr_1mhz_db > 1e98) or (cmrr_1mhz_db > 1e98)
    echo "ac bench error: no PSRR or CMRR from the gains at 1 MHz"
    quit 1
end
print psrr_1mhz_db
print cmrr_1mhz_db
.endc

.end

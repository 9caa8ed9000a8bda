ota open-loop gain, unity-gain frequency, PSRR, CMRR and operating point with 0.5 pF per output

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
* Printed as figures and never a reason to stop, so a faulted op-amp still
* gives every figure below. A missing net is an ngspice error, which voids
* the run. Each starts at 1e9 anyway, because a failed let keeps the old value.
op
let output_difference = 1e9
let output_cm_error = 1e9
let first_cm_error = 1e9
let output_difference = v(outp) - v(outn)
let output_cm_error = (v(outp) + v(outn))/2 - v(vocm)
let first_cm_error = (v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vrep)
let op_diff_mv = 1e3*output_difference
let op_cm_mv = 1e3*output_cm_error
let op_first_cm_mv = 1e3*first_cm_error
print op_diff_mv
print op_cm_mv
print op_first_cm_mv

* DIFFERENTIAL GAIN
ac dec 100 1 10g
let gain_db = db(v(outp,outn)/v(inp,inn))
let gain_10hz_db = -1e9
meas ac gain_10hz_db find gain_db at=10
let dc_gain_db = gain_10hz_db
print dc_gain_db

* A gain that never reaches 0 dB, or is still above it at 10 GHz, has no
* crossing to find. The figure is then 0, which fails the row, and the log
* says which case it was.
let highest_db = vecmax(gain_db)
let last_db = gain_db[length(gain_db) - 1]
let ugf_hz = 0
if highest_db < 0
    echo "ac unity gain: the differential gain never reaches 0 dB (at most $&highest_db dB), ugf_mhz is 0"
else
    if last_db >= 0
        echo "ac unity gain: the differential gain is still $&last_db dB at 10 GHz and does not fall through 0 dB, ugf_mhz is 0"
    else
        meas ac ugf_hz when gain_db=0 fall=1
    end
end
let ugf_mhz = ugf_hz/1e6
print ugf_mhz

* GAINS AT 1 MHZ
* Each run drives one source and leaves the others at zero. A ratio that
* cannot be formed is left out and named in the log, so its row fails as
* missing rather than reading infinite.
ac lin 1 1meg 1meg
let differential_gain = 0
let differential_gain = mag(v(outp,outn)/v(inp,inn))
set differential_plot = $curplot

alter @vdifferential[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1meg 1meg
let supply_gain = 0
let supply_gain = mag(v(outp,outn)/v(vdd))
set supply_plot = $curplot

alter @vsupply[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 1meg 1meg
let common_gain = 0
let common_gain = mag(v(outp,outn)/((v(inp) + v(inn))/2))

let differential_1mhz = {$differential_plot}.differential_gain
let supply_1mhz = {$supply_plot}.supply_gain
let usable = 0
if (differential_1mhz > 0) and (differential_1mhz < 1e30)
    let usable = 1
end
if usable and (supply_1mhz > 0) and (supply_1mhz < 1e30)
    let psrr_1mhz_db = db(differential_1mhz/supply_1mhz)
    print psrr_1mhz_db
else
    echo "ac rejection: no PSRR, the gains at 1 MHz are $&differential_1mhz differential and $&supply_1mhz from VDD"
end
if usable and (common_gain > 0) and (common_gain < 1e30)
    let cmrr_1mhz_db = db(differential_1mhz/common_gain)
    print cmrr_1mhz_db
else
    echo "ac rejection: no CMRR, the gains at 1 MHz are $&differential_1mhz differential and $&common_gain from the common mode"
end
.endc

.end

integrator residue at the end of the reset phase with the full-scale input and the opposite DAC code held through reset, both polarities

* DEVICE UNDER TEST
xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DC PATH
* 1 GH across each C_INT gives the operating point with the source at VOCM
* and no DAC current, the state that a reset phase leaves. Its current moves
* by under 1e-17 A in the transient, which leaves C_INT alone. The source
* must stay at VOCM at the operating point, or the inductors would carry the
* input current as a source through the whole run.
lcintp inp outn 1g
lcintn inn outp 1g

* POLARITY
* 1 or -1, set by the control section before each run
vpolarity polarity 0 dc 1

* SOURCE
* Full scale, 50 mV differential about VOCM, from 10 ps to the end of the
* run, so it is held on R_IN through the whole reset phase
vdrive drive 0 pwl(0 0 10p 50m)
bsourcep sourcep 0 v = v(vocm) + 0.5*v(polarity)*v(drive)
bsourcen sourcen 0 v = v(vocm) - 0.5*v(polarity)*v(drive)

* CLOCK
* 25 MHz, integrate from 0 to 20 ns, reset from 20.5 to 39.5 ns
vphase phase 0 pulse(0 1 20.5n 50p 50p 18.95n 40n)
breset reset 0 v = {vdd}*v(phase)
bresetb resetb 0 v = {vdd}*(1 - v(phase))

* DAC
* None while integrating. At the reset edge it moves to the full-scale code
* of the opposite sign, 12.5 uA a side, which adds to the input current and
* doubles the current that the reset switches carry.
vdac dac 0 pwl(0 0 20.5n 0 20.55n 12.5u)
bdacp 0 inp i = v(polarity)*v(dac)
bdacn inn 0 i = v(polarity)*v(dac)

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs through C_INT's inductors the op-amp also rests with the outputs
* near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65

.control
set num_threads=1

set positive_mv = 1e9
set negative_mv = 1e9
foreach polarity 1 -1
    set name = positive
    if $polarity < 0
        set name = negative
    end
    alter vpolarity dc = $polarity

    * TRANSIENT
    * Ends 0.2 ns after the residue is read, before the switches open.
    * Steps of at most 50 ps.
    tran 50p 39.6n 0 50p

    * A run that stops early leaves a shorter time vector, so check the
    * last point
    let stop_time = 39.6e-9
    let last_time = 0
    let last_time = time[length(time) - 1]
    if last_time < stop_time - 1e-12
        echo "reset bench error: the $name run stopped at $&last_time s"
        quit 1
    end

    * OPERATING POINT
    * The first point, printed and never a reason to stop
    let op_diff_mv = 1e3*(v(outp)[0] - v(outn)[0])
    let op_cm_mv = 1e3*((v(outp)[0] + v(outn)[0])/2 - v(vocm)[0])
    echo "reset $name operating point: output difference $&op_diff_mv mV, output common mode $&op_cm_mv mV from VOCM"

    * RESIDUE
    * Read 0.1 ns before the switches start to open, as the voltage across
    * the two C_INT, v(outp, outn) + v(inp, inn). That is the differential
    * output once the op-amp has brought its inputs together in the next
    * integrate phase. The output difference alone, which goes to the log,
    * reads millivolts high where the op-amp has little gain in reset, and
    * zero whatever C_INT holds for a scheme that shorts the op-amp outputs.
    * A slow state inside the op-amp that surfaces only in the next phase is
    * not seen here (the integrator note, Switch study).
    let output = v(outp) - v(outn)
    let held = output + v(inp) - v(inn)
    let integrated = 1e9
    let settling = 1e9
    let residue = 1e9
    let output_end = 1e9
    meas tran integrated find output at=20n
    meas tran settling find held at=35n
    meas tran residue find held at=39.4n
    meas tran output_end find output at=39.4n
    if (abs(integrated) > 1e8) or (abs(residue) > 1e8)
        echo "reset bench error: no output at the end of T_INT or of the reset phase in the $name run"
        quit 1
    end
    let integrated_mv = 1e3*integrated
    let settling_mv = 1e3*settling
    let residue_mv = 1e3*residue
    let output_end_mv = 1e3*output_end
    echo "reset $name: $&integrated_mv mV at the end of T_INT, across C_INT $&settling_mv mV at 35 ns and $&residue_mv mV at 39.4 ns, output difference $&output_end_mv mV at 39.4 ns"
    if $polarity > 0
        set positive_mv = "$&residue_mv"
    else
        set negative_mv = "$&residue_mv"
    end
end

* The larger in magnitude, with its sign
let residue_positive_mv = $positive_mv
let residue_negative_mv = $negative_mv
let residue_mv = residue_positive_mv
if abs(residue_negative_mv) > abs(residue_positive_mv)
    let residue_mv = residue_negative_mv
end
print residue_positive_mv
print residue_negative_mv
print residue_mv
.endc

.end

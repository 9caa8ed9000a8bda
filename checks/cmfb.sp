ota common-mode loop gains by probe in both CMFB control lines, integrate configuration

* DEVICE UNDER TEST
* ota_probed is the op-amp netlist with each control line cut between its
* driver and its loads. P3 runs from the first-stage CMFB pairs into the M3
* mirror, VGC from the output CMFB amplifier into the M5C gates and RF.
xdut vdd vss inp inn outp outn vocm ibias p3 p3_load vgc vgc_load ota_probed
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* PROBES
* A series voltage source and a shunt current source at each cut, both 0 at
* DC, so the closed lines carry the operating point
vinjectp3 p3_load p3 dc 0 ac 0
iinjectp3 0 p3 dc 0 ac 0
vinjectvgc vgc_load vgc dc 0 ac 0
iinjectvgc 0 vgc dc 0 ac 0

* INTEGRATOR
* Sources at VOCM, reset switches off. In the reset configuration one cut
* does not open the common-mode loop, which closes again through the
* switches and the tail, so the VOCM step of the cmstep bench judges it.
vsource source 0 0.65
xnetwork source source inp inn outp outn vss vdd vdd vss integrator_network

* DC LOOP
* 1 GH across each C_INT gives the operating point and is open above a few hertz
lfeedbackp inn outp 1g
lfeedbackn inp outn 1g

* START
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(xdut.n1p)=0.7 v(xdut.n1n)=0.7

.control
set num_threads=1
set configuration = integrate

* OPERATING POINT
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
echo "cmfb $configuration operating point: outputs $&output_difference_mv mV apart, common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"
if (abs(output_difference) > 0.01) or (abs(output_cm_error) > 0.01)
    echo "cmfb check error: $configuration outputs more than 10 mV apart or their common mode more than 10 mV from VOCM"
    quit 1
end
if abs(first_cm_error) > 0.01
    echo "cmfb check error: $configuration first-stage common mode is more than 10 mV from VREP"
    quit 1
end

foreach line p3 vgc
    * VOLTAGE INJECTION
    * 1 V in series. The load side moves by 1/(1 + Tv).
    alter @vinject{$line}[acmag] = 1
    alter @iinject{$line}[acmag] = 0
    ac dec 200 10k 10g
    let load_voltage = 0
    let load_voltage = v({$line}_load)
    set voltage_plot = $curplot

    * CURRENT INJECTION
    * 1 A into the driver side. The load takes 1/(1 + Ti) of it, and
    * i(vinject) runs the other way, from the load side to the driver side.
    alter @vinject{$line}[acmag] = 0
    alter @iinject{$line}[acmag] = 1
    ac dec 200 10k 10g
    let load_current = 0
    let load_current = -i(vinject{$line})
    alter @iinject{$line}[acmag] = 0

    * LOOP GAIN
    * Middlebrook: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
    let loop_gain = 1/({$voltage_plot}.load_voltage + load_current) - 1
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)

    * MARGIN
    * Read at the highest-frequency downward 0 dB crossing, so start the
    * crossing at a value that fails and take the last one ngspice finds
    let crossing = -1
    let gain_first_db = loop_db[0]
    let phase_first = loop_phase[0]
    * A return ratio that starts far from 0 deg comes from a loop whose other
    * line is unstable, and has no margin to read
    let readable = 1
    if (gain_first_db < 0) or (abs(phase_first) > 100)
        echo "cmfb check error: $configuration $line loop gain at 10 kHz is $&gain_first_db dB at $&phase_first deg, no negative-feedback loop to read"
        let readable = 0
    end
    if readable
        meas ac crossing when loop_db=0 fall=last
    end
    let phase_at_crossing = 1e9
    if readable and (crossing > 0)
        meas ac phase_at_crossing find loop_phase at=$&crossing
    end
    if readable and ((crossing <= 0) or (phase_at_crossing > 1e8))
        echo "cmfb check error: $configuration $line loop gain has no downward 0 dB crossing below 10 GHz"
        let readable = 0
    end

    * Margin from the phase taken into -360 to 0 deg
    if readable
        while phase_at_crossing > 0
            let phase_at_crossing = phase_at_crossing - 360
        end
        while phase_at_crossing <= -360
            let phase_at_crossing = phase_at_crossing + 360
        end
        let margin = 180 + phase_at_crossing
        echo "cmfb $configuration $line: crossing $&crossing Hz, low-frequency gain $&gain_first_db dB"
        echo "margin_{$line}_{$configuration}_deg = $&margin"
        echo "crossing_{$line}_{$configuration}_hz = $&crossing"
    end
    destroy $voltage_plot
end
.endc

.end

ota loop phase margin in the resetting integrator, integrate and reset configurations

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* SOURCE
* Ideal, at the source common mode, which equals VOCM
vsourcep sourcep vocm 0
vsourcen sourcen vocm 0

* INTEGRATOR
* R_IN, C_INT, the C_INT switches and the input short, with each C_INT
* returning from the probe side of its feedback path
xnetwork sourcep sourcen inp inn feedbackp feedbackn reset resetb vdd vss integrator_network
vreset reset 0 0
vresetb resetb 0 {vdd}

* DC PATH
* 1 GH across each C_INT holds the operating point of the reset state and
* leaves the loop alone above a few hertz. Without it the op-amp runs open
* loop at DC and its offset drives the outputs to a rail.
lcintp inp feedbackn 1g
lcintn inn feedbackp 1g

* LOOP PROBE
* Tian's probe in each feedback path, driven differentially: a voltage
* source in series and a current source into the feedback side, each
* opposite in the two paths
vprobep feedbackp outp dc 0 ac 0
vproben outn feedbackn dc 0 ac 0
iprobep 0 feedbackp dc 0 ac 0
iproben feedbackn 0 dc 0 ac 0

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs the op-amp also rests with the outputs near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(xdut.n1p)=0.7 v(xdut.n1n)=0.7

.control
set num_threads=1

* OPERATING POINT
* Printed and never a reason to stop. A missing net is an ngspice error,
* which voids the run. Each starts at 1e9 anyway, because a failed let keeps
* the old value.
op
let output_difference = 1e9
let output_cm_error = 1e9
let first_cm_error = 1e9
let output_difference = v(outp) - v(outn)
let output_cm_error = (v(outp) + v(outn))/2 - v(vocm)
let first_cm_error = (v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vrep)
let op_diff_mv = 1e3*output_difference
let output_cm_error_mv = 1e3*output_cm_error
let first_cm_error_mv = 1e3*first_cm_error
print op_diff_mv
echo "loop operating point: output common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"

* LOOP GAIN
* Each configuration takes two runs, one with the voltage sources driving
* and one with the current sources. From the returned voltage and current
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances at the
* probe. The margin is read at the last downward 0 dB crossing from 1 MHz
* to 10 GHz, because the integrate loop also rises through 0 dB at some tens
* of kilohertz (20 kHz at tt), where the feedback through C_INT grows. The
* band starts at 1 MHz rather than 10 MHz because with the input short the
* reset loop falls through 0 dB near 9.3 MHz at ff_slowrc. Nothing under
* 100 kHz is read, so the sweep starts there.
let supply = v(vdd)
set supply = "$&supply"
set integrate_margin = -1e99
set reset_margin = -1e99
foreach reset_on 0 1
    set configuration = integrate
    if $reset_on = 1
        set configuration = reset
        alter vreset dc = $supply
        alter vresetb dc = 0
    end

    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    alter @vprobep[acmag] = 1
    alter @vproben[acmag] = 1
    ac dec 100 100k 10g
    set voltage_plot = $curplot

    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 1
    alter @iproben[acmag] = 1
    ac dec 100 100k 10g

    * Differential voltages and currents at the probe
    * Currents count from the op-amp outputs into the feedback network, and
    * T is written without Tv and Ti, whose denominators vanish for an
    * output of zero impedance
    let forward_voltage = {$voltage_plot}.v(feedbackp) - {$voltage_plot}.v(feedbackn)
    let return_voltage = {$voltage_plot}.v(outp) - {$voltage_plot}.v(outn)
    let return_current = -i(vprobep) - i(vproben)
    let forward_current = 2 + return_current
    let loop_gain = (return_voltage*return_current - forward_voltage*forward_current)/(2*forward_voltage*forward_current - return_voltage*forward_current - forward_voltage*return_current)
    let loop_gain_db = db(loop_gain)
    let loop_phase_deg = 180/pi*cph(loop_gain)

    * Margin
    * A loop gain that never falls through 0 dB in the band has no margin to
    * read. It gets 0 deg, which fails the row, and the log says why. The
    * search starts a little under 1 MHz so that the 1 MHz point is in it,
    * and a crossing under 1 MHz is then dropped.
    let crossing_hz = -1
    let crossing_phase_deg = 1e99
    let highest_db = -1e99
    let lowest_db = 1e99
    let top_db = loop_gain_db[length(loop_gain_db) - 1]
    meas ac highest_db max loop_gain_db from=0.99e6 to=10e9
    meas ac lowest_db min loop_gain_db from=0.99e6 to=10e9
    if (highest_db > 0) and (top_db < 0)
        meas ac crossing_hz when loop_gain_db=0 fall=last from=0.99e6 to=10e9
    end
    if crossing_hz >= 1e6
        meas ac crossing_phase_deg find loop_phase_deg at=crossing_hz
    end
    if (crossing_hz < 1e6) or (crossing_phase_deg > 1e98)
        echo "loop $configuration: the loop gain does not fall through 0 dB between 1 MHz and 10 GHz (from $&highest_db to $&lowest_db dB there, $&top_db dB at 10 GHz), margin read as 0 deg"
        let crossing_phase_deg = -180
        let crossing_hz = 0
    end

    * Fold the margin into -180 to 180 deg, because the unwrapped phase
    * starts at 100 kHz in any turn
    let margin_deg = 180 + crossing_phase_deg
    let margin_deg = margin_deg - 360*floor((margin_deg + 180)/360)
    let crossing_mhz = crossing_hz/1e6
    echo "loop $configuration: 0 dB at $&crossing_mhz MHz, margin $&margin_deg deg"
    if $reset_on = 1
        set reset_margin = "$&margin_deg"
    else
        set integrate_margin = "$&margin_deg"
    end
end

let pm_integrate_deg = $integrate_margin
let pm_reset_deg = $reset_margin
let pm_deg = pm_integrate_deg
if pm_reset_deg < pm_integrate_deg
    let pm_deg = pm_reset_deg
end
print pm_integrate_deg
print pm_reset_deg
print pm_deg
.endc

.end

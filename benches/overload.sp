integrator recovery after overload and latch threshold of the source common mode

* DEVICE UNDER TEST
xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DRIVE
* differential and shift are held from 100 ps to 1 us, then the sources
* return to VOCM within 100 ps. Set by alterparam for each run.
.param differential=0 shift=0 clock_start=1u
vsourcep sourcep source_cm pwl(0 0 100p {shift + differential/2} 1u {shift + differential/2} 1.0001u 0)
vsourcen sourcen source_cm pwl(0 0 100p {shift - differential/2} 1u {shift - differential/2} 1.0001u 0)

* LATCH SWEEP
* Moves both sources in the DC sweep, 0 V in every transient
vsweep source_cm vocm 0

* CLOCK
* 25 MHz from clock_start, integrate for 20 ns, reset from 20.5 to 39.5 ns.
* Before clock_start the switches are open, the integrate configuration.
* Give these sources no dc value: ngspice 45 takes a dc value before the
* waveform's value at 0 s for the transient's operating point too.
vreset reset 0 pulse(0 {vdd} {clock_start + 20.5n} 50p 50p 18.95n 40n)
vresetb resetb 0 pulse({vdd} 0 {clock_start + 20.5n} 50p 50p 18.95n 40n)

* START
* Low state: outputs and inputs near 0.1 V, input pair off. Only the DC
* sweep can rest there. The transients start in the integrate configuration
* with the inputs held at VOCM through R_IN, where the op-amp has one state.
.nodeset v(outp)=0.1 v(outn)=0.1 v(inp)=0.1 v(inn)=0.1

.control
set num_threads=1

* SETTINGS
* periods: clock periods read after the overload, 40 ns each. Each reset
* phase is read 100 ps before the switches start to open. Steps of at most
* 2 ns read periods 2 to 4 within 0.05 mV of 0.2 ns steps at tt, in a
* quarter of the time. Leave out .options klu, which doubles the time here.
let periods = 4
let period = 40n
let sample_offset = 39.4n
let clock_start = 1u
let stop_time = clock_start + periods*period
let max_step = 2n
let cm_limit = 0.01
let residue_limit = 1e-3

* Reference and overload readings at the end of each reset phase
let reference_cm = vector(periods)
let reference_residue = vector(periods)
let drive_cm = vector(periods)
let drive_residue = vector(periods)
let sample_time = clock_start + sample_offset + period*vector(periods)

* RUNS
* The first run is the reference, the clock from the start with no drive. Then
* +100 mV and -100 mV differential, +0.3 V and -0.3 V of common mode.
let worst_periods = 0
set drive_names = ( reference differential_plus differential_minus common_up common_down )
set drive_differential = ( 0 0.1 -0.1 0 0 )
set drive_shift = ( 0 0 0 0.3 -0.3 )
set run_start = ( 0 1u 1u 1u 1u )
let run = 1
while run <= 5
    set name = $drive_names[$&run]
    alterparam differential = $drive_differential[$&run]
    alterparam shift = $drive_shift[$&run]
    alterparam clock_start = $run_start[$&run]
    reset
    tran 0.1n $&stop_time 0 $&max_step

    * A run that stops early leaves a shorter time vector
    let last_time = time[length(time) - 1]
    if last_time < stop_time - 1e-12
        echo "overload bench error: the $name transient stopped at $&last_time s"
        quit 1
    end

    * END OF EACH RESET PHASE
    * Every reading starts at a failing value, because a failed meas leaves
    * its vector as it was and ngspice goes on
    let output_cm = (v(outp) + v(outn))/2
    let output_difference = v(outp) - v(outn)
    let k = 0
    while k < periods
        let at_time = sample_time[k]
        let cm_read = 1e9
        let residue_read = 1e9
        meas tran cm_read find output_cm at=$&at_time
        meas tran residue_read find output_difference at=$&at_time
        let drive_cm[k] = cm_read
        let drive_residue[k] = residue_read
        let k = k + 1
    end

    if run = 1
        let reference_cm = drive_cm
        let reference_residue = drive_residue
        let start_cm = 1e9
        meas tran start_cm find output_cm at=0
        let last_cm_mv = 1e3*(drive_cm[periods - 1] - v(vocm)[0])
        let last_residue_mv = 1e3*drive_residue[periods - 1]
        echo "overload reference: output common mode $&start_cm V at the start, $&last_cm_mv mV from VOCM and residue $&last_residue_mv mV at the end of the last reset phase"
    else
        * RECOVERY
        * A period counts as recovered when both readings lie within their
        * limits of the reference's at the same instant and every later
        * reading does too, so a reading that passes once and fails again
        * does not end the count. A last period that fails prints periods
        * plus one.
        let cm_error_mv = 1e3*(drive_cm - reference_cm)
        let residue_error_mv = 1e3*(drive_residue - reference_residue)
        let last_failing = 0
        let first_passing = 0
        let k = 0
        while k < periods
            if (abs(cm_error_mv[k]) > 1e3*cm_limit) or (abs(residue_error_mv[k]) > 1e3*residue_limit)
                let last_failing = k + 1
            else
                if first_passing = 0
                    let first_passing = k + 1
                end
            end
            let k = k + 1
        end
        let recovered = last_failing + 1
        set cm_list = ""
        set residue_list = ""
        let k = 0
        while k < periods
            let cm_value = cm_error_mv[k]
            let residue_value = residue_error_mv[k]
            set cm_list = "$cm_list $&cm_value"
            set residue_list = "$residue_list $&residue_value"
            let k = k + 1
        end
        echo "overload $name: output common mode$cm_list mV and residue$residue_list mV from the reference at the end of reset phases 1 to $&periods"
        if last_failing = periods
            echo "overload $name: not recovered at the end of the last simulated reset phase, printed as $&recovered periods"
        end
        if (first_passing > 0) and (first_passing < last_failing)
            echo "overload $name: within the limits at the end of period $&first_passing but outside them again at period $&last_failing"
        end
        let periods_{$name} = recovered
        print periods_{$name}
        if recovered > worst_periods
            let worst_periods = recovered
        end
    end
    let run = run + 1
end

* WORST OF THE FOUR DRIVES
let recovery_periods = worst_periods
print recovery_periods

* LATCH SWEEP
* Reset switches closed, no drive, both sources swept upward from 0.1 V
* (VOCM - 0.55 V) to 0.55 V in 10 mV steps from the low-state .nodeset. Each
* point starts from the one before, so the sweep stays in the low state for
* as long as that state exists and then jumps to the normal one. ngspice
* finds the point after the jump by its own fallbacks, which take 15 to 20 s
* at tt: gmin and source stepping fail first, then the transient
* operating point succeeds.
let supply = v(vdd)[0]
alter vreset dc = $&supply
alter vresetb dc = 0
dc vsweep -0.55 -0.1 10m
let sweep_cm = (v(sourcep) + v(sourcen))/2
let sweep_output_cm = (v(outp) + v(outn))/2
let points = length(sweep_cm)

* LOW STATE
* A point is low when its output common mode lies nearer the source common
* mode than VOCM. latch_cm_v is the source common mode of the highest low
* point. A first point that is not low means the .nodeset did not hold and
* nothing was measured, so print the top of the sweep, which fails the row.
let top_cm = sweep_cm[points - 1]
let start_output_cm = sweep_output_cm[0]
let latch_cm_v = -1
let first_normal = -1
let k = 0
while k < points
    if sweep_output_cm[k] < (sweep_cm[k] + v(vocm)[0])/2
        let latch_cm_v = sweep_cm[k]
        if first_normal >= 0
            echo "overload latch: low again at $&latch_cm_v V after the jump at $&first_normal V"
        end
    else
        if first_normal < 0
            let first_normal = sweep_cm[k]
            let jump_output_cm = sweep_output_cm[k]
        end
    end
    let k = k + 1
end
if start_output_cm >= (sweep_cm[0] + v(vocm)[0])/2
    echo "overload latch: output common mode $&start_output_cm V at the start of the sweep, not in the low state, latch_cm_v printed as the top of the sweep"
    let latch_cm_v = top_cm
else
    if first_normal < 0
        echo "overload latch: still in the low state at the top of the sweep, $&top_cm V"
    else
        echo "overload latch: low state up to $&latch_cm_v V, output common mode $&jump_output_cm V at $&first_normal V"
    end
end
print latch_cm_v
.endc

.end

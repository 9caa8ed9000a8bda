ota output common-mode response to a 10 mV step of VOCM, integrate and reset configuration

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* VOCM STEP
* 0.65 V to 0.66 V at 10 ns with a 100 ps edge
vocm vocm 0 pwl(0 0.65 10n 0.65 10.1n 0.66)

* INTEGRATOR
* The sources stay at 0.65 V through the step, so only the common-mode loop
* sees it
vsourcep sourcep 0 0.65
vsourcen sourcen 0 0.65
xnetwork sourcep sourcen inp inn outp outn reset resetb vdd vss integrator_network

* closed = 1 turns the reset switches on, 0 leaves them off
.param closed=0
ereset reset 0 vdd 0 {closed}
eresetb resetb 0 vdd 0 {1 - closed}

* DC LOOP
* 1 GH across each C_INT gives the reset-state operating point and is open
* over the whole window
lfeedbackp inn outp 1g
lfeedbackn inp outn 1g

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs the op-amp also rests with the outputs near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(xdut.n1p)=0.7 v(xdut.n1n)=0.7

.control
set num_threads=1

* WINDOW
* The step at 10 ns, the initial value the mean of the 10 ns before it and
* the final value the mean of the last 100 ns. The good design settles to
* 1 % within about 90 ns at tt, and its final value moves by under 0.1 % of
* the step out to 1.5 us. Steps of 0.5 ns read the overshoot within 0.05
* points of 0.1 ns steps at tt. Keep them in both configurations: with a
* largest step of 1 ns ngspice crawls for minutes on the ideal stand-ins.
let step_time = 10n
let stop_time = 260n
let final_from = 160n
let tolerance = 0.01

let worst_overshoot = -1
let worst_step = 0
let worst_settle = -1
foreach closed 0 1
    if $closed = 0
        set configuration = integrate
    else
        set configuration = reset
    end
    alterparam closed=$closed
    reset
    tran 0.5n 260n

    * A run that stops early leaves a shorter time vector
    let last_time = time[length(time) - 1]
    if last_time < stop_time - 1e-12
        echo "cmstep bench error: the $configuration transient stopped at $&last_time s"
        quit 1
    end

    * STEP
    * Every reading starts at a value that fails, because a failed meas
    * leaves its vector as it was and ngspice goes on
    let output_cm = (v(outp) + v(outn))/2
    let initial = 1e9
    let final = -1e9
    meas tran initial avg output_cm from=0 to=$&step_time
    meas tran final avg output_cm from=$&final_from to=$&stop_time
    let step = final - initial
    let step_mv = 1e3*step
    echo "step_{$configuration}_mv = $&step_mv"
    if ($closed = 0) or (abs(step_mv - 10) > abs(worst_step - 10))
        let worst_step = step_mv
    end

    * A loop that does not regulate gives no step to scale by. Its step
    * figure fails its row, and the shape figures are left out.
    if abs(step) < 1e-4
        echo "cmstep $configuration: the output common mode moves by $&step_mv mV, too little to read overshoot or settling"
    else
        * Excursion past the final value in the sense of the step, as a
        * fraction of the step, so a falling step reads as a rising one
        let excursion = (output_cm - final)/step
        let peak = -1e9
        let peak_time = -1
        let trough = 1e9
        meas tran peak max excursion from=$&step_time to=$&stop_time
        meas tran peak_time max_at excursion from=$&step_time to=$&stop_time
        meas tran trough min excursion from=$&peak_time to=$&stop_time

        * A response that never passes its final value has no overshoot
        let overshoot = 0
        if peak > 0
            let overshoot = 100*peak
        end
        echo "overshoot_{$configuration}_pct = $&overshoot"
        if overshoot > worst_overshoot
            let worst_overshoot = overshoot
        end

        * The next excursion on the other side over the first. Only the poles
        * set it, while a zero in the VOCM path can raise the first. A first
        * excursion under 0.1 % of the step is numerical noise, and so is
        * their ratio.
        let ringing = 0
        if (peak > 1e-3) and (trough < 0)
            let ringing = -100*trough/peak
        end
        echo "ringing_{$configuration}_pct = $&ringing"

        * SETTLING
        * Time from the step until the common mode stays within 1 % of the
        * step about its final value. One still outside at the end of the
        * window reads the whole window.
        let deviation = abs(excursion)
        let last_deviation = deviation[length(deviation) - 1]
        let settle = stop_time - step_time
        if last_deviation < tolerance
            let crossing = -1
            meas tran crossing when deviation=$&tolerance cross=last from=$&step_time to=$&stop_time
            if crossing > 0
                let settle = crossing - step_time
            end
        else
            echo "cmstep $configuration: still $&last_deviation of the step from the final value at the end of the window"
        end
        let settle_ns = 1e9*settle
        echo "settle_{$configuration}_ns = $&settle_ns"
        if settle_ns > worst_settle
            let worst_settle = settle_ns
        end
    end
end

* WORSE OF THE TWO CONFIGURATIONS
* The step furthest from 10 mV, the larger overshoot and the longer settling.
* A figure that no configuration gave stays out.
let step_mv = worst_step
print step_mv
if worst_overshoot >= 0
    let overshoot_pct = worst_overshoot
    print overshoot_pct
end
if worst_settle >= 0
    let settle_ns = worst_settle
    print settle_ns
end
.endc

.end

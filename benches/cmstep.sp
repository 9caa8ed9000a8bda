ota output common-mode overshoot for a current step into both outputs, integrate and reset configuration

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vocm ibias ota
vsupply vdd 0 {vdd}
vground vss 0 0
vocm vocm 0 0.65
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* INPUT RESISTORS
* Four kit units in series a side, as in the rin cell, fed from a source at VOCM
vsource source 0 0.65
xrinp1 source rinp_1 vss rppd w=2u l=3.6u b=0 m=1
xrinp2 rinp_1 rinp_2 vss rppd w=2u l=3.6u b=0 m=1
xrinp3 rinp_2 rinp_3 vss rppd w=2u l=3.6u b=0 m=1
xrinp4 rinp_3 inp vss rppd w=2u l=3.6u b=0 m=1
xrinn1 source rinn_1 vss rppd w=2u l=3.6u b=0 m=1
xrinn2 rinn_1 rinn_2 vss rppd w=2u l=3.6u b=0 m=1
xrinn3 rinn_2 rinn_3 vss rppd w=2u l=3.6u b=0 m=1
xrinn4 rinn_3 inn vss rppd w=2u l=3.6u b=0 m=1

* INTEGRATING CAPACITORS
* Eight kit units a side, each output back to the opposite-sense input
xcintp inn outp cap_cmim w=10.15u l=10.15u m=8
xcintn inp outn cap_cmim w=10.15u l=10.15u m=8

* DC LOOP
* 1 GH across each C_INT gives the reset-state operating point and is open
* over the whole step
lresetp inn outp 1g
lresetn inp outn 1g

* RESET SWITCHES
* Across each C_INT and between the inputs, 10 NMOS and 13 PMOS units of
* 5/0.13 um each. closed = 1 turns them on, 0 leaves them off.
.param closed=0
egate gate 0 vdd 0 {closed}
egatebar gatebar 0 vdd 0 {1 - closed}
xswitchpn1 inn gate outp vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xswitchpp1 inn gatebar outp vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13
xswitchnn1 inp gate outn vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xswitchnp1 inp gatebar outn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13
xshortn1 inp gate inn vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xshortp1 inp gatebar inn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13

* COMMON-MODE STEP
* 40 uA into each output at 20 ns, 100 ps edge
istepp 0 outp pwl(0 0 20n 0 20.1n 40u)
istepn 0 outn pwl(0 0 20n 0 20.1n 40u)

* START
* Start the solver near the design point, because with its inputs tied to its
* outputs the op-amp also rests with the outputs near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(xdut.n1p)=0.7 v(xdut.n1n)=0.7

.control
set num_threads=1

let worst_pct = -1
foreach closed 0 1
    if $closed = 0
        set configuration = integrate
    else
        set configuration = reset
    end
    alterparam closed=$closed
    reset

    * OPERATING POINT
    * Start each error at 1e9 so that a missing net fails, because a failed
    * let keeps the old value and an if on a missing vector is quietly false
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
    echo "cmstep $configuration operating point: outputs $&output_difference_mv mV apart, common mode $&output_cm_error_mv mV from VOCM, first stage $&first_cm_error_mv mV from VREP"
    if (abs(output_difference) > 0.01) or (abs(output_cm_error) > 0.01)
        echo "cmstep bench error: $configuration outputs more than 10 mV apart or their common mode more than 10 mV from VOCM"
        quit 1
    end
    if abs(first_cm_error) > 0.01
        echo "cmstep bench error: $configuration first-stage common mode is more than 10 mV from VREP"
        quit 1
    end

    * STEP RESPONSE
    * Start every reading at a value that fails, because a failed meas leaves
    * its vector as it was and ngspice goes on
    tran 200p 1.5u
    let output_cm = (v(outp) + v(outn))/2
    let initial = 1e9
    let final = -1e9
    let peak = -1e9
    let peak_time = -1
    let trough = 1e9
    meas tran initial avg output_cm from=10n to=20n
    meas tran final avg output_cm from=1.25u to=1.5u
    meas tran peak max output_cm from=20n to=1.5u
    meas tran peak_time max_at output_cm from=20n to=1.5u
    meas tran trough min output_cm from=$&peak_time to=1.5u
    let first_peak = peak - final
    let past_final = final - trough
    let first_peak_mv = 1e3*first_peak
    let shift_mv = 1e3*(final - initial)
    echo "cmstep $configuration step: first peak $&first_peak_mv mV from the final value, final value $&shift_mv mV from the initial one"
    if (first_peak < 1e-3) or (first_peak > 20e-3)
        echo "cmstep bench error: $configuration first peak is $&first_peak_mv mV from the final value, outside 1 to 20 mV"
        quit 1
    end

    * A response that never passes its final value has no overshoot
    if past_final < 0
        let past_final = 0
    end
    let overshoot = 100*past_final/first_peak
    echo "overshoot_{$configuration}_pct = $&overshoot"
    if overshoot > worst_pct
        let worst_pct = overshoot
    end
end

let overshoot_pct = worst_pct
if overshoot_pct < 0
    echo "cmstep bench error: no overshoot figure"
    quit 1
end
print overshoot_pct
.endc

.end

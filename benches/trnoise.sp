integrator output noise from trnoise sources in series with R_IN, sampled at the end of each T_INT, against (12)

* DEVICE UNDER TEST
xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* SOURCES
* Ideal sources at VOCM, each followed by its trnoise source and a probe
* resistor before the integrator pin. The control section sizes the trnoise
* sources.
vocm vocm 0 0.65
esourcep drivep 0 vocm 0 1
esourcen driven 0 vocm 0 1
vnoisep drivep noisep dc 0 ac 1 trnoise(0 2n 0 0)
vnoisen driven noisen dc 0 ac 1 trnoise(0 2n 0 0)
rprobep noisep sourcep 1m
rproben noisen sourcen 1m

* CLOCK
* Each period starts in reset, so the operating point is the reset state.
* Reset falls at 19.5 ns, T_INT runs from 20 to 40 ns and reset rises again
* at 40.5 ns: the clock of the other integrator benches, 20 ns later.
vreset reset 0 pulse({vdd} 0 19.5n 50p 50p 20.95n 40n)
vresetb resetb 0 pulse(0 {vdd} 19.5n 50p 50p 20.95n 40n)

* START
* Start the solver at VOCM, because with its inputs tied to its outputs in
* reset the op-amp also rests with the outputs near 0.1 V and the input pair off
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65

.control
set num_threads=1

* SETTINGS
* 730 samples hold the 99 % interval of the ratio within +15 % and -13 %.
* Noise samples 2 ns apart and steps of up to 2 ns take 60 % of the processor
* time of 1 ns and 0.5 ns.
let samples = 730
let period = 40n
let integrate_time = 20n
let gain = 8
let noise_step = 2n
let output_step = 0.5n
let max_step = 2n
let density_frequency = 10meg

* R_IN DENSITY
* Open the source end of one R_IN at a time for its .noise run, so that no
* current flows in it and its own noise alone appears across it. Both
* densities start at 0, which ends the run, because a failed .noise leaves
* them as they were and ngspice goes on.
set density_p = 0
set density_n = 0
alter rprobep = 1e12
noise v(sourcep, inp) vnoisep lin 1 $&density_frequency $&density_frequency
let density = mean(onoise_spectrum^2)
set density_p = $&density
alter rprobep = 1m

alter rproben = 1e12
noise v(sourcen, inn) vnoisen lin 1 $&density_frequency $&density_frequency
let density = mean(onoise_spectrum^2)
set density_n = $&density
alter rproben = 1m
setplot const

if ($density_p <= 0) or ($density_n <= 0)
    echo "trnoise bench error: no R_IN noise density from the .noise runs"
    quit 1
end
let density_p_nv = 1e9*sqrt($density_p)
let density_n_nv = 1e9*sqrt($density_n)
echo "trnoise R_IN: $&density_p_nv and $&density_n_nv nV/rtHz at $&density_frequency Hz"

* TRNOISE SOURCES
* Samples of variance S/(2 NT) every NT, joined by straight lines, have the
* one-sided density S well below 1/NT
let amplitude_p = sqrt($density_p/(2*noise_step))
let amplitude_n = sqrt($density_n/(2*noise_step))
alter @vnoisep[trnoise] = [ $&amplitude_p $&noise_step 0 0 ]
alter @vnoisen[trnoise] = [ $&amplitude_n $&noise_step 0 0 ]

* TRANSIENT
* Interpolate the outputs onto the output grid, so that samples are read by
* index
let stop_time = period*(samples + 1.5)
option interp
save v(outp) v(outn)
tran $&output_step $&stop_time 0 $&max_step

* A run that stops early leaves a shorter time vector
let last_time = time[length(time) - 1]
if last_time < stop_time - 1e-12
    echo "trnoise bench error: the transient stopped at $&last_time s"
    quit 1
end

* SAMPLES
* Skip the first period, which starts from the operating point and not from
* a reset. The end of each T_INT lies on the noise and output grids.
let output = v(outp) - v(outn)
let sampled = vector(samples)
let index = 0
while index < samples
    let sampled[index] = output[floor((index + 2)*period/output_step + 0.5)]
    let index = index + 1
end

* COMPARISON
* (12) for each side is S/(2 T_INT) from its own density, 2kT R_IN/T_INT
let sample_mean = mean(sampled)
let variance = mean((sampled - sample_mean)^2)*samples/(samples - 1)
let predicted = gain^2*($density_p + $density_n)/(2*integrate_time)
let eq12_ratio = variance/predicted

* 99 % INTERVAL
* Chi-square quantiles on samples - 1 degrees of freedom from the
* Wilson-Hilferty cube, within 0.05 % of the exact ones from 99 up
let freedom = samples - 1
let spread = 2/(9*freedom)
let chi_low = freedom*(1 - spread - 2.5758293*sqrt(spread))^3
let chi_high = freedom*(1 - spread + 2.5758293*sqrt(spread))^3
let eq12_low = eq12_ratio*freedom/chi_high
let eq12_high = eq12_ratio*freedom/chi_low

let mean_mv = 1e3*sample_mean
let rms_uv = 1e6*sqrt(variance)
let predicted_uv = 1e6*sqrt(predicted)
echo "trnoise samples: mean output difference $&mean_mv mV, $&rms_uv uV rms against $&predicted_uv uV from (12)"

print samples
print eq12_ratio
print eq12_low
print eq12_high
.endc

.end

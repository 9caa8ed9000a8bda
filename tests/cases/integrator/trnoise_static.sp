trnoise static case, resistor noise into a capacitor sampled well beyond RC

.temp 27

* SOURCE
* trnoise source and probe resistor in series with R into C, RC = 10 ns
vnoise feed 0 dc 0 ac 1 trnoise(0 0.2n 0 0)
rprobe feed top 1m
rnoise top middle 10k
cnoise middle 0 1p

.control
set num_threads=1

* SETTINGS
* Samples 5 RC apart are correlated by e^-5. Noise samples RC/50 apart
* leave the expected variance 1 % below kT/C.
let samples = 400
let spacing = 50n
let noise_step = 0.2n
let output_step = 0.5n
let amplitude_scale = 1

* R DENSITY
* Open the source end of R for the .noise run, so that its own noise alone
* appears across it. The density starts at 0, which ends the run, because a
* failed .noise leaves it as it was and ngspice goes on.
set density = 0
alter rprobe = 1e12
noise v(top, middle) vnoise lin 1 1meg 1meg
let density = mean(onoise_spectrum^2)
set density = $&density
alter rprobe = 1m
setplot const
if $density <= 0
    echo "trnoise static case error: no density from the .noise run"
    quit 1
end

* TRNOISE SOURCE
* Samples of variance S/(2 NT) every NT give the one-sided density S
let amplitude = amplitude_scale*sqrt($density/(2*noise_step))
alter @vnoise[trnoise] = [ $&amplitude $&noise_step 0 0 ]

* TRANSIENT
let stop_time = spacing*(samples + 0.5)
option interp
save v(middle)
tran $&output_step $&stop_time 0 $&noise_step

* A run that stops early leaves a shorter time vector
let last_time = time[length(time) - 1]
if last_time < stop_time - 1e-12
    echo "trnoise static case error: the transient stopped at $&last_time s"
    quit 1
end

* SAMPLES
print samples
let index = 0
while index < samples
    let value = v(middle)[floor((index + 1)*spacing/output_step + 0.5)]
    echo "sample $&index = $&value"
    let index = index + 1
end
.endc

.end

common-mode step into a regulated output, three readings of overshoot

* Output node: 1 pF to ground, held at VOCM by a two-pole CMFB loop with its
* crossing near 50 MHz. The second pole sets the margin. The 1 TOhm load only
* defines the DC point, so the loop returns the output to VOCM within microvolts.
.param ocm=0.7 cload=1p rload=1e12 fc=50meg
.param margin=20
.param fp2={fc*tan(margin*3.14159265/180)}
.param gain=1000
.param gm={2*3.14159265*fc*cload*sqrt(1+(fc/fp2)**2)/gain}
.param step=4u

vocm ref 0 {ocm}
eerror x1 0 ref out {gain}
rpole x1 x2 1k
cpole x2 0 {1/(2*3.14159265*1k*fp2)}
gcmfb 0 out x2 0 {gm}
cout out 0 {cload}
rout out 0 {rload}
ibias 0 out pwl(0 0 10n 0 10.01n {step})
.ic v(out)={ocm}

.control
set num_threads=1
foreach pm 20 40 50 60 70
  alterparam margin=$pm
  reset
  tran 10p 400n
  meas tran initial find v(out) at=9n
  meas tran peak max v(out) from=10n to=60n
  let level = peak - 1e-6
  meas tran tpeak when v(out)=$&level rise=1
  meas tran trough min v(out) from=tpeak to=300n
  meas tran final avg v(out) from=350n to=400n
  let relative_final = 100*(peak-final)/final
  let past_final = 100*(final-trough)/(peak-final)
  let over_shift = 100*(peak-final)/(final-initial)
  echo "margin $pm deg"
  print peak final trough relative_final past_final over_shift
end
.endc
.end

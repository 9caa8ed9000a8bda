# Op-amp on the schematic

The op-amp `ota` is the fully differential two-stage Miller amplifier of the sizing note, drawn only from our primitives. An NMOS pair M1 on the tail M1T drives the cascodes M2 into the PMOS loads M3, the first-stage outputs N1P and N1N drive the PMOS common-source devices M4, and C_C closes the Miller loop to each output. The M5 loads take the feed-forward from the opposite inputs through CF. A first-stage CMFB compares N1P and N1N with VREP, the M4 replica, through NMOS pairs that touch only gates, and an output CMFB senses the outputs through the RS dividers and compares with VOCM. The op-amp cells note lists every cell and the nets of `xschem/ota.sch`.

| Port | Use |
|---|---|
| VDD, VSS | 1.2 V supply |
| INP, INN | inputs, at VOCM in the integrator |
| OUTP, OUTN | outputs, 0.5 pF each in the benches |
| VOCM | output common-mode reference, 0.65 V |
| IBIAS | 20 uA into the cell |

## Benches

Each bench instantiates `ota` by name, holds VOCM at 0.65 V and feeds IBIAS with 20 uA from VDD. No bench ends on its operating point. A faulted op-amp therefore still prints every figure and fails the rows it breaks. A bench ends with an error only when its simulation cannot run or a figure cannot be formed at all.

| Bench | What it does | Figures |
|---|---|---|
| `benches/ac.sp` | open loop with 0.5 pF per output, DC point from 1 GH back to the opposite input and 1 F from the source | op_diff_mv, op_cm_mv, op_first_cm_mv, dc_gain_db at 10 Hz, ugf_mhz, psrr_1mhz_db, cmrr_1mhz_db |
| `benches/noise.sp` | .noise on the same loop, input-referred at the pins | vn_1mhz_nv |
| `benches/offset.sp` | each output tied to the opposite input | vos_mv = 1000 v(INP, INN) |
| `benches/supply.sp` | operating point | idd_ma, IBIAS included |
| `benches/loop.sp` | the op-amp in the integrator network, Tian probe in each feedback path | op_diff_mv, pm_integrate_deg, pm_reset_deg, pm_deg |
| `benches/cmstep.sp` | 10 mV step of VOCM in the integrator network | step_mv, overshoot_pct, settle_ns, each also per configuration, and ringing per configuration |
| `benches/startup.sp` | VDD ramp from 0 in 1 us with the clock running, then ten periods | cm_error_mv |

- A gain that never reaches 0 dB, or is still above it at 10 GHz, prints ugf_mhz = 0, which fails the row, and the log says which case it was. A loop gain with no downward crossing in its band prints a margin of 0 deg in the same way.
- A PSRR or CMRR that cannot be formed (no path from VDD in an ideal model) is left out and named in the log, so its row fails as missing.
- noise, offset, supply, loop and cmstep print the operating point in their log.

With DC feedback from outputs to inputs the op-amp has a second stable state, with both outputs near 0.09 V, the input pair off and M4 off. ngspice finds it unless told otherwise, so every bench with DC feedback starts the solver near the design point with `.nodeset`, and the ac bench's operating-point figures show where it landed. The reset phase of the integrator ties the inputs to the outputs in the same way, so start-up must be shown to leave this state (the startup bench).

`tests/ota_benches.test` runs every bench on ideal models of known figures first. The 80 dB, 1 kHz-pole model reads 79.99957 dB and 10.000 MHz against 79.9996 dB and 10.000 MHz by hand (DR5). A 2.5 kOhm resistor in series with one input reads 6.437404 nV/rtHz against sqrt(4kTR) = 6.4374 nV/rtHz. Offsets, the supply current and known PSRR and CMRR paths read back within 1 %. Planted output and first-stage common modes read back within 1 uV on either side of each own-row bound, and a first stage planted below VREP must read below it.

## Operating point

The ac bench's operating point is held by three of our own rows in `signoff/ota.toml`, on the same 40 samples as the specification's rows.

| Row | Figure | Bound |
|---|---|---|
| op_output_difference | op_diff_mv, v(OUTP) - v(OUTN) | within +/- 10 mV |
| op_output_cm | op_cm_mv, output common mode against VOCM | within +/- 10 mV |
| op_first_stage_cm | op_first_cm_mv, mean of N1P and N1N against VREP | -60 to +110 mV |

The first-stage bound follows from the headroom that the sizing code reports at the worse swing end. When the first stage sits lower, M2 loses Vds, and M2 has 61 mV over V* at its worst corner (ff_slowrc). When it sits higher, M3 loses Vsd, and M3 has 112 mV at ff_fastrc. We take both to the 10 mV step inside. In the ac bench's loop the output difference is minus the input offset, since INP sits at OUTN at DC.

## Rows on the schematic

signoff holds the schematic item of each sample row on 40 fixed-seed samples at tt, and the startup row, which has no samples, at the seven corners. `signoff run signoff/ota.toml` in the clean-clone CI run at commit f229b97 met every row on the schematic, with the same figures as at 3705e0e except startup, which now takes 1 ns steps. It ended in SIGNOFF OPEN because the layout items wait for the op-amp layout.

| Row | Worst | Range | Limit |
|---|---|---|---|
| dc_gain | 70.01 dB | 70.01 to 70.26 dB | at least 60 dB |
| unity_gain | 217.0 MHz | 217.0 to 241.5 MHz | at least 200 MHz |
| phase_margin | 95.79 deg | 95.79 to 96.29 deg | at least 50 deg |
| input_noise | 6.64 nV/rtHz | 6.55 to 6.64 nV/rtHz | at most 8 nV/rtHz |
| offset | 4.22 mV, 3 sigma about the mean | -4.22 to +3.70 mV | within +/- 6 mV |
| supply_current | 2.08 mA | 1.77 to 2.08 mA | at most 3 mA |
| cm_stability | 8.41 % | 7.83 to 8.41 % | at most 15 % |
| startup (seven corners) | 5.07 mV at ss_fastrc | -3.55 to +5.07 mV | within +/- 10 mV |
| psrr (stretch) | 88.5 dB | 88.5 to 130.6 dB | at least 50 dB |
| cmrr (stretch) | 78.5 dB | 78.5 to 103.7 dB | at least 50 dB |
| op_output_difference (own) | -2.50 mV | -2.50 to +2.50 mV | within +/- 10 mV |
| op_output_cm (own) | 7.03 mV | -6.17 to +7.03 mV | within +/- 10 mV |
| op_first_stage_cm (own) | -5.66 mV | -5.66 to +7.40 mV | -60 to +110 mV |
| cm_step (own) | 10.06 mV | 10.03 to 10.06 mV | 8 to 12 mV |
| cm_settling (own) | 91.3 ns | 89.3 to 91.3 ns | at most 150 ns |

The netlist leaves out the dummies whose terminals all sit on one net (op-amp cells note). That changes the order in which the kit draws its mismatch, so each sample differs from the runs before 3705e0e while the corners without mismatch read the same to the last digit.

signoff runs no corner on the schematic, so our own check `make corners` (`checks/corners.tcl`) runs the ac, noise, offset, supply, loop and cmstep benches at the seven corners without mismatch. It judges the specification's rows from `signoff/ota.limits.toml` and our own rows from `signoff/ota.toml`. In the same CI run:

| Row | tt | ss_slowrc | ff_fastrc | ss_fastrc | ff_slowrc | sf_highr_lowc | fs_lowr_highc | Worst |
|---|---|---|---|---|---|---|---|---|
| dc_gain (dB) | 70.16 | 70.97 | 69.06 | 70.73 | 69.19 | 70.15 | 69.98 | ff_fastrc, 9.06 dB of margin |
| unity_gain (MHz) | 230.9 | 214.1 | 249.1 | 235.8 | 226.1 | 238.2 | 224.1 | ss_slowrc, 14.1 MHz of margin |
| phase_margin (deg) | 96.1 | 98.0 | 95.1 | 97.2 | 95.4 | 95.7 | 96.3 | ff_fastrc, 45.1 deg of margin |
| input_noise (nV/rtHz) | 6.59 | 6.80 | 6.39 | 6.80 | 6.39 | 6.68 | 6.50 | ss_fastrc, 1.20 nV/rtHz of margin |
| supply_current (mA) | 1.95 | 1.92 | 1.99 | 1.91 | 2.00 | 1.90 | 2.00 | fs_lowr_highc, 1.00 mA of margin |
| cm_stability (%) | 8.16 | 7.32 | 8.84 | 10.13 | 6.12 | 9.95 | 6.89 | ss_fastrc, 4.87 points of margin |
| op_output_cm (mV) | 0.85 | 5.37 | -4.13 | 5.34 | -4.10 | 0.51 | 1.16 | ss_slowrc, 4.63 mV of margin |
| op_first_stage_cm (mV) | -0.37 | -4.23 | 3.09 | -3.89 | 2.78 | 2.30 | -2.89 | ss_slowrc, 55.8 mV of margin |
| cm_step (mV) | 10.04 | 10.10 | 9.93 | 10.10 | 9.93 | 10.04 | 10.05 | ss_slowrc, 1.90 mV of margin |
| cm_settling (ns) | 90.3 | 98.7 | 81.2 | 76.3 | 104.7 | 88.3 | 91.8 | ff_slowrc, 45.3 ns of margin |

Without mismatch the offset and the output difference read below 1e-7 mV and PSRR and CMRR above 200 dB at every corner, so those rows mean something only on the samples.

The gain binds at ff_fastrc and the unity-gain frequency at ss_slowrc, as the sizing code predicted. The unity-gain frequency has the least room, 7.1 %, because CP loads the first-stage outputs. With the drawn op-amp cells extracted in place of their schematics, the unity-gain frequency fails its row at every corner but ff_fastrc, so this margin does not survive the parasitics of the cells. The narrower RS strips of the common-mode section raised it by 0.6 MHz at ss_slowrc, because they load the outputs less.

## Against the sizing code

`make corners` also compares the benches with the sizing code's report at tt and ff_fastrc (CI run at 3705e0e).

| Figure | Corner | Bench | Sizing code | Deviation | Band |
|---|---|---|---|---|---|
| gain | tt | 70.16 dB | 70.48 dB | +0.32 dB | 1 dB |
| gain | ff_fastrc | 69.06 dB | 69.37 dB | +0.31 dB | 1 dB |
| unity-gain frequency | tt | 230.9 MHz | 229.3 MHz | -0.7 % | 10 % |
| unity-gain frequency | ff_fastrc | 249.1 MHz | 246.7 MHz | -1.0 % | 10 % |
| noise at 1 MHz | tt | 6.59 nV/rtHz | 6.54 nV/rtHz | -0.8 % | 10 % |
| noise at 1 MHz | ff_fastrc | 6.39 nV/rtHz | 6.34 nV/rtHz | -0.8 % | 10 % |

The first comparison put the unity-gain prediction 10.4 % above the bench, outside its band, because the sizing code kept M4's gate-drain capacitance at the two nodes rather than across C_C. The tables now carry Cgd/W, the code puts M4's across C_C and counts CP at the first-stage outputs, and the prediction lies within 1 %.

## Faults

Three faults of the op-amp are `[[fault]]` entries of `signoff/ota.toml`, and signoff's fault runs of the CI run at 3705e0e give the figures below. The width faults patch the sizing code to write the faulted count after its own checks ran, and their build reruns `make sizes` and `make ota-netlist`, so the cells and the netlist change together. The CS fault patches the schematic.

| Fault | Row it must fail | On the schematic, 40 tt samples | signoff |
|---|---|---|---|
| input pair at half W (4 fingers a side) | input_noise | 8.88 to 8.99 nV/rtHz | caught, 40 of 40 samples fail |
| tail at a quarter of its units (11), reference unchanged | unity_gain | 0 to 13.2 MHz | caught, 40 of 40 samples fail |
| no CS across RS | cm_stability | 13.84 to 15.15 % | caught, 2 of 40 samples fail |

- With a quarter of the tail 21 samples rest in the second DC state, with the outputs 343 to 564 mV below VOCM, and their gain never reaches 0 dB, so the ac bench prints 0 MHz. The other 19 regulate poorly, with the outputs 74 to 136 mV below VOCM, and read 8.1 to 13.2 MHz. The first stage sits 222 to 500 mV above VREP. Every sample fails unity_gain, and op_output_cm and op_first_stage_cm fail with it.
- Half the pair puts the first stage between 2.4 mV below and 11.2 mV above VREP on the 40 samples (`signoff sim` of the ac bench on a patched copy of 3705e0e), well inside the -60 to +110 mV row, and the noise rises past 8 nV/rtHz on every sample.
- The CS fault is caught on a few samples only. The narrow RS strips that make the good design's step cleaner also take most of the lag that CS was there to cancel, so without CS the output loop keeps 49.3 to 59.0 deg of margin in integrate (`make cmfb` on the faulted copy) and the step reads close to the limit. It stays in the pending list as a thin catch.

`make fault-predictions` builds each width fault in a copy of the tree and compares the bench with that copy's prediction at tt. In the CI run at 3705e0e the half pair read 8.93 nV/rtHz against 8.85 predicted (-0.85 %). The quarter tail read 9.44 MHz, and the sizing code gives no figure because its model of the faulted op-amp leaves the tables (a Vds of -0.149 V at tt), which the check prints.

## Stability and start-up

Three benches judge the op-amp inside the resetting integrator. They share the integrator cell's network, `build/xschem/integrator_network.spice` from `make integrator-netlist`, which `signoff/ota.toml` includes for every simulation and our corner and CMFB checks include too. The bench tests use a stand-in of it from the same kit devices, `tests/cases/integrator/network.sp`.

| Device | Build | Nets |
|---|---|---|
| R_IN | four kit rppd units of 2/3.6 um a side in series, 2 kOhm | source to each input |
| C_INT | eight kit cap_cmim units of 10.15 um a side, 1.25 pF | each input to the output of opposite sense |
| C_INT switches | transmission gates of the `reset_switch` cell, 10 NMOS and 13 PMOS units of 5/0.13 um | across each C_INT |
| input short | the same gate | INP to INN |

The benches carry 0.5 pF on each output and the sources at VOCM. Before this network the loop and startup benches had no input short, while cmstep and the CMFB check had one.

### Differential loop

`benches/loop.sp` holds the reset-state operating point with 1 GH across each C_INT (DR1). A Tian probe in each feedback path, driven differentially, gives the loop gain from one voltage and one current run whatever the impedances at the probe. The margin is read at the last downward 0 dB crossing between 1 MHz and 10 GHz, and pm_deg is the worse of the integrate (switches off) and reset (switches on) configurations.

The input short changes the reset loop. Each output now returns through its switch to the shorted inputs, so the outputs drive about three switch resistances, the loop gain falls to about 30 dB and the reset crossing moves from 150 to 183 MHz down to 9.3 to 25.5 MHz. At ff_slowrc it falls through 0 dB at 9.3 MHz, below the 10 MHz edge of the band that the plan gives. That band read 0 deg there, although the loop has 95 deg. The band exists to pass over the upward crossing of the integrate loop at some tens of kilohertz, and it now starts at 1 MHz, where the integrate loop is flat at +12 dB. The bench starts its sweep at 100 kHz, because nothing below that is read, which halved its run time.

| Corner | Integrate, old network | Reset, old network | Integrate, shared network | Reset, shared network |
|---|---|---|---|---|
| tt | 111.6 deg | 92.4 deg | 110.4 deg | 96.1 deg |
| ss_slowrc | 111.2 deg | 93.3 deg | 110.2 deg | 98.0 deg |
| ff_fastrc | 111.8 deg | 91.2 deg | 110.7 deg | 95.1 deg |
| ss_fastrc | 114.5 deg | 91.7 deg | 113.3 deg | 97.2 deg |
| ff_slowrc | 109.0 deg | 92.7 deg | 108.0 deg | 95.4 deg |
| sf_highr_lowc | 108.8 deg | 90.1 deg | 107.7 deg | 95.7 deg |
| fs_lowr_highc | 114.3 deg | 94.6 deg | 113.3 deg | 96.3 deg |

The old figures come from `make corners` in the CI run at 8d11142, the new ones from the CI run at 3705e0e. `tests/loop.test` reads ideal two-pole loops within 1 deg of the hand value with the input short in the network, a reset crossing at 1.04 MHz, and margin 0 for a crossing at 0.84 MHz. 5 mV in series with INP moves op_diff_mv by 5.0 mV and not the margins (DR1).

### Common-mode loops

`make cmfb` (`checks/cmfb.tcl`) cuts both CMFB control lines with Middlebrook probes, P3 into the M3 gates and VGC into the M5C gates and RF, in the integrate configuration at every corner, and fails on a margin under 50 deg or one it cannot read. In the reset configuration one cut does not open the loop, which closes again through the reset switches and the tail, so the VOCM step of cmstep judges reset.

| Figure (CI run at 3705e0e) | Worst | Corner |
|---|---|---|
| P3 margin, integrate | 71.0 deg | ss_fastrc |
| VGC margin, integrate | 70.2 deg | ss_fastrc |

Before the RS change below, the same check on the netlist of 8d11142 (RS in 1 um strips) read 70.7 deg (P3) and 69.8 deg (VGC), both at ss_fastrc.

Both checks read each run back from its run.log, which ends in the line `exit status N` that the check adds, and fail a log without that line as truncated. Before, a cut log could pass. Cut to two thirds, the ac log at tt loses only PSRR and CMRR, stretch rows that then read not met without failing, and a cut inside a figure line leaves a shorter number. `judge -log FILE` judges one log without ngspice (`checks/corners.tcl` also takes `-bench` and `-corner`, `checks/cmfb.tcl` takes `-corner`). The faults truncated_corners_log and truncated_cmfb_log for `signoff/ota.toml` copy the committed tt logs `tests/cases/corners/ota_tt_ac.txt` and `tests/cases/cmfb/ota_tt.txt` into build/logs, cut them with `tests/faults/truncate.tcl` and judge them. By hand on 29c1a97 with this change both commands ended 1 and printed `is truncated`. On the uncut logs they passed, with 70.16 dB and 230.85 MHz as in the corner table and margins of 72.0 deg (P3) and 73.3 deg (VGC). A hand run leaves the cut copy in build/logs, where signoff's clean copy would read it, so we remove build/logs after one.

### Step of VOCM

`benches/cmstep.sp` steps VOCM by 10 mV at 10 ns with a 100 ps edge, in the integrate and the reset configuration. The sources stay at 0.65 V, so only the common-mode loop sees the step. The initial value is the mean of the output common mode over the 10 ns before the step and the final value the mean over 150 to 250 ns after it. overshoot_pct is the largest excursion past the final value in the sense of the step over the step, the worse of the two configurations. step_mv is the step seen at the output, and settle_ns the time until the common mode stays within 1 % of it.

- The window follows the settling. The good design settles to 1 % in 76 to 105 ns at the seven corners (cm_settling in `make corners`). In a scratch run at tt its final value moved by under 0.1 % of the step out to 1.5 us. One run takes about 16 s against about 140 s for the old current step of 1.5 us.
- In scratch runs at tt, 0.5 ns steps read the overshoot within 0.05 points of 0.1 ns steps, and a largest step of 2 ns read 0.5 points high. A largest step of 1 ns made ngspice crawl for minutes on the ideal stand-ins of the tests, so both configurations keep 0.5 ns.
- A current step into the outputs, the old bench, read 0 % with CS and without it, because the load capacitance shapes that response before the loop acts (DR12).
- `tests/cmstep.test` reads ideal second-order loops of 30 to 80 deg within 0.03 points of the hand overshoot (the test allows 1 point), a falling step with the same overshoot and a step of -10 mV, and a loop that never settles as 250 ns.

The VOCM step and the probe did not agree at first. On the design of 8d11142 the step read 11.25 % at tt, where the probe gives 73 deg and an ideal two-pole loop of that margin overshoots well under 1 %. The ratio of the second excursion to the first, which only the poles set, was 0.09 %, so the loop's poles are well damped and the probe reads them correctly. The first peak is set by pole-zero doublets that the VOCM-to-output transfer has and the loop gain does not.

- The main one is the sense divider. At high frequency VCM sees the outputs through CS against the capacitance at VCM (the rppd body capacitance of RS and the MO gate), so the loop moves the outputs by the step times (1 + Cp/CS) and then relaxes with RS CS, about 10 ns.
- A smaller part comes from the input common mode. C_INT moves the inputs with the outputs while integrating, CF passes that to the M5 gates, and those relax through RF. It is absent in reset, where the step reads 0.06 %.

The study script `doc/study/cm_sense_sweep.tcl` gives both figures side by side at tt on variants of the netlist. The CS rows are on the netlist of 0.5 um RS strips.

| Variant | Overshoot, integrate | Ringing, integrate | Settling, integrate | VGC margin |
|---|---|---|---|---|
| CS 0 | 14.56 % | 0.06 % | 48.9 ns | 54.2 deg |
| CS 50 fF | 12.06 % | 0.07 % | 48.6 ns | 65.6 deg |
| CS 100 fF | 10.12 % | 0.09 % | 48.5 ns | 70.7 deg |
| CS 200 fF (the design) | 8.16 % | 0.12 % | 49.6 ns | 73.3 deg |
| CS 400 fF | 6.57 % | 0.14 % | 53.7 ns | 74.1 deg |
| CS 800 fF | 5.51 % | 0.03 % | 57.3 ns | 74.2 deg |
| RS as ideal resistors | 6.58 % | 0.14 % | 49.8 ns | 73.5 deg |
| RS in 1 um strips (8d11142) | 11.25 % | 0.09 % | 49.2 ns | 73.0 deg |
| ideal RS, inputs held by 1 nF | 3.89 % | 0.63 % | 39.6 ns | 69.4 deg |

On 8d11142 the step read 13.59 % at sf_highr_lowc and 13.51 % at ss_fastrc, within 3 points of the 15 % limit, so we improved the output CMFB. RS is now drawn in strips of 0.5 um, the kit's narrowest rppd, which carry about a third of the body capacitance of the 1 um strips. The step then reads 6.12 to 10.13 % at the seven corners and 7.83 to 8.41 % on the 40 samples (CI run at 3705e0e), and the VGC margin moves by under 1 deg.

Two other fixes were tried and dropped, in scratch runs on copies of the netlist of 8d11142 with the change written into the text, which are not kept.

- A larger CS. 400 fF reads 8.46 % at tt on the 1 um strips but loads the outputs and takes the unity-gain frequency at ss_slowrc to 196.6 MHz, under its row.
- A replica of RS and CS on the VOCM side of the MO pair, which gives VOCM the same doublet. It read 6.48 % at tt and 8.44 % at the worst corner, but it only reshapes the VOCM path. A disturbance entering at the outputs still sees the doublet, and the CS fault then read 13.7 to 15.0 %, so the replica hid a poorer loop.

The narrow strips help the design without CS as well, because its loop had mainly the lag of RS against the same capacitance. That is why the CS fault now sits close to the limit.

### Start-up

The start-up bench ramps VDD from 0 in 1 us with the clock running, with no node preset and IBIAS fed through 43 kOhm from VDD, and reads the output common mode against VOCM at the end of the last integrate and reset phases. Steps of 1 ns read the figure within 12 uV of the 20 ps steps used before at tt, in about a fifth of the time (a scratch run of both at tt), and within 11 uV of 0.5 ns steps at every corner.

| Corner | Old network (CI run at 8d11142) | Shared network (CI run at f229b97) |
|---|---|---|
| tt | 1.04 mV | 1.07 mV |
| ss_slowrc | 4.88 mV | 4.90 mV |
| ff_fastrc | -3.57 mV | -3.53 mV |
| ss_fastrc | 5.05 mV | 5.07 mV |
| ff_slowrc | -3.59 mV | -3.55 mV |
| sf_highr_lowc | 0.34 mV | 0.37 mV |
| fs_lowr_highc | 1.74 mV | 1.75 mV |

The error is the output CMFB's systematic error at each corner, and the outputs are within 10 mV of VOCM from 1.02 to 1.14 us at every corner.

## Noticed

- The output CMFB leaves a systematic output common-mode error of up to 5.4 mV at ss (op_output_cm at ss_slowrc). A trial of the old ac bench on 40 samples at ss_slowrc put 4 samples 8 to 12 mV above VOCM, which would fail op_output_cm there. signoff holds the samples at tt only, so no row sees it, but the margin is thin.
- The start-up bench passes from zero at every corner, but the second DC state remains under DC feedback, and the integrator's reset bench should watch for it.
- In reset the op-amp drives its own outputs through three switch resistances, so its loop gain there is about 30 dB. The integrator's reset bench will show whether the residue needs the reference's stage-output shorts.

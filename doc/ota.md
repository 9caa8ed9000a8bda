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

Each bench instantiates `ota` by name, holds VOCM at 0.65 V and feeds IBIAS with 20 uA from VDD. Before its figures it checks its operating point: each output and their common mode within 10 mV of VOCM, and the first-stage common mode within 10 mV of VREP. A run that fails the check, or whose measure fails, ends with an error and no figure.

| Bench | What it does | Figures |
|---|---|---|
| `benches/ac.sp` | open loop with 0.5 pF per output, DC point from 1 GH back to the opposite input and 1 F from the source | dc_gain_db at 10 Hz, ugf_mhz, psrr_1mhz_db, cmrr_1mhz_db |
| `benches/noise.sp` | .noise on the same loop, input-referred at the pins | vn_1mhz_nv |
| `benches/offset.sp` | each output tied to the opposite input | vos_mv = 1000 v(INP, INN) |
| `benches/supply.sp` | operating point | idd_ma, IBIAS included |

With DC feedback from outputs to inputs the op-amp has a second stable state, with both outputs near 0.09 V, the input pair off and M4 off. ngspice finds it unless told otherwise, so every bench with DC feedback starts the solver near the design point with `.nodeset` and then proves the point it reached with its check. The reset phase of the integrator ties the inputs to the outputs in the same way, so start-up must be shown to leave this state (the startup bench).

`tests/ota_benches.test` runs every bench on ideal models of known figures first. The 80 dB, 1 kHz-pole model reads 79.99957 dB and 10.000 MHz against 79.9996 dB and 10.000 MHz by hand (DR5). A 2.5 kOhm resistor in series with one input reads 6.437404 nV/rtHz against sqrt(4kTR) = 6.4374 nV/rtHz. Offsets of +2 and -3 mV, a 1.5 mA supply and known PSRR and CMRR paths read back within 1 %. Output and first-stage common modes 15 mV off fail, 9 mV off pass.

## Rows on the schematic

signoff holds the schematic item of each sample row on 40 fixed-seed samples at tt, and the startup row, which has no samples, at the seven corners. `signoff run signoff/ota.toml` in the clean-clone CI run at commit aaa12e5 met every row on the schematic. It ended in SIGNOFF OPEN because the layout items wait for the op-amp layout and the three faults below are not caught, all of them on the pending list.

| Row | Worst | Range | Limit |
|---|---|---|---|
| dc_gain | 70.01 dB | 70.01 to 70.25 dB | at least 60 dB |
| unity_gain | 218.5 MHz | 218.5 to 239.9 MHz | at least 200 MHz |
| phase_margin | 91.1 deg | 91.1 to 93.8 deg | at least 50 deg |
| input_noise | 6.62 nV/rtHz | 6.56 to 6.62 nV/rtHz | at most 8 nV/rtHz |
| offset | 4.24 mV, 3 sigma about the mean | -3.33 to +4.24 mV | within +/- 6 mV |
| supply_current | 2.06 mA | 1.81 to 2.06 mA | at most 3 mA |
| cm_stability | 0.002 % | 0 to 0.002 % | at most 15 % |
| startup (seven corners) | 5.05 mV at ss_fastrc | -3.59 to +5.05 mV | within +/- 10 mV |
| psrr (stretch) | 84.2 dB | 84.2 to 116.7 dB | at least 50 dB |
| cmrr (stretch) | 77.7 dB | 77.7 to 101.3 dB | at least 50 dB |

signoff runs no corner on the schematic, so our own check `make corners` (`checks/corners.tcl`) runs the ac, noise, offset, supply and loop benches at the seven corners without mismatch and judges them against the same limits, read from `signoff/ota.limits.toml`. At commit 5009721, with the CMFB compensation of the stability section:

| Row | tt | ss_slowrc | ff_fastrc | ss_fastrc | ff_slowrc | sf_highr_lowc | fs_lowr_highc | Worst |
|---|---|---|---|---|---|---|---|---|
| dc_gain (dB) | 70.16 | 70.97 | 69.06 | 70.72 | 69.19 | 70.15 | 69.98 | ff_fastrc, 9.06 dB of margin |
| unity_gain (MHz) | 230.2 | 213.6 | 248.4 | 235.1 | 225.5 | 237.5 | 223.5 | ss_slowrc, 13.6 MHz of margin |
| phase_margin (deg) | 92.4 | 93.3 | 91.2 | 91.7 | 92.7 | 90.1 | 94.6 | sf_highr_lowc, 40.1 deg of margin |
| input_noise (nV/rtHz) | 6.59 | 6.80 | 6.39 | 6.80 | 6.39 | 6.68 | 6.50 | ss_fastrc, 1.20 nV/rtHz of margin |
| supply_current (mA) | 1.95 | 1.92 | 1.99 | 1.91 | 2.00 | 1.90 | 2.00 | fs_lowr_highc, 1.00 mA of margin |

Without mismatch the offset reads below 1e-7 mV and PSRR and CMRR above 200 dB at every corner, so those rows mean something only on the samples.

The gain binds at ff_fastrc and the unity-gain frequency at ss_slowrc, as the sizing code predicted. The unity-gain frequency has the least room, 6.8 %, because CP loads the first-stage outputs. Before CP it was 236.1 MHz at ss_slowrc.

## Against the sizing code

`make corners` also compares the benches with the sizing code's report at tt and ff_fastrc (commit 5009721).

| Figure | Corner | Bench | Sizing code | Deviation | Band |
|---|---|---|---|---|---|
| gain | tt | 70.16 dB | 70.48 dB | +0.32 dB | 1 dB |
| gain | ff_fastrc | 69.06 dB | 69.37 dB | +0.31 dB | 1 dB |
| unity-gain frequency | tt | 230.2 MHz | 229.3 MHz | -0.4 % | 10 % |
| unity-gain frequency | ff_fastrc | 248.4 MHz | 246.7 MHz | -0.7 % | 10 % |
| noise at 1 MHz | tt | 6.59 nV/rtHz | 6.54 nV/rtHz | -0.8 % | 10 % |
| noise at 1 MHz | ff_fastrc | 6.39 nV/rtHz | 6.34 nV/rtHz | -0.8 % | 10 % |

The first comparison put the unity-gain prediction 10.4 % above the bench, outside its band, because the sizing code kept M4's gate-drain capacitance at the two nodes rather than across C_C. The tables now carry Cgd/W, the code puts M4's across C_C and counts CP at the first-stage outputs, and the prediction lies within 1 %.

## Width faults

Both width faults of the specification are `[[fault]]` entries of `signoff/ota.toml`. Each patch makes the sizing code write the faulted count after its own checks ran, and the fault's build reruns `make sizing` and `make ota-netlist`, so the cells and the netlist change together.

| Fault | Row it must fail | On the schematic | Sizing code at tt | signoff |
|---|---|---|---|---|
| input pair at half W (4 fingers a side) | input_noise | 8.90 to 8.97 nV/rtHz on the 32 samples that ran (CI run at aaa12e5); 8 of 40 samples put the first-stage common mode 10.1 to 12.0 mV above VREP and fail the bench's check | 8.85 nV/rtHz at tt | not caught, the item errs rather than fails |
| tail at a quarter of its units (11), reference unchanged | unity_gain | no working operating point: the second DC state on every sample, and at tt without mismatch the outputs 96 mV below VOCM and the first stage 251 mV above VREP | no figure (the model leaves the tables) | not caught, no unity-gain figure |

`make fault-predictions` builds each fault in a copy of the tree and compares the bench with that copy's prediction at tt. Both faults leave the op-amp plainly broken, but signoff counts a run that fails its operating-point check as an error, not as a fail of the row. Both stay in the pending list.

The quarter tail shows how little room the first-stage CMFB has. With a quarter of the tail, M1 carries about 40 uA, and the CMFB must cut the M3 loads from 195 uA to that. Its pairs then steer far from balance and lift the first-stage outputs by over 100 mV. Half the pair moves the first-stage common mode by a few mV only, but that is enough to take 7 samples past 10 mV.

## Noticed

- The output CMFB leaves a systematic output common-mode error of up to 5.3 mV at ss (the sizing code's figure, 5.4 mV on the schematic at ss_slowrc). A trial of the ac bench on 40 samples at ss_slowrc put 4 samples 8 to 12 mV above VOCM, which would fail the bench's check there. signoff holds the samples at tt only, so no row sees it, but the margin is thin.
- The start-up bench passes from zero at every corner, but the second DC state remains under DC feedback, and the integrator's reset bench should watch for it.

## Stability and start-up

Three benches judge the op-amp inside the resetting integrator. R_IN (2 kOhm a side, kit rppd), C_INT (1.25 pF a side, kit cap_cmim) and the reset transmission gates (the `reset_switch` devices) are kit devices, with 0.5 pF on each output and the sources at VOCM.

### Differential loop

`benches/loop.sp` holds the reset-state operating point with 1 GH across each C_INT (DR1). A Tian probe in each feedback path, driven differentially, gives the loop gain from one voltage and one current run whatever the impedances at the probe. The margin is read at the last downward 0 dB crossing between 10 MHz and 10 GHz, because the integrate loop also rises through 0 dB near 20 kHz. pm_deg is the worse of the integrate (switches off) and reset (switches on) configurations. The bench fails when the outputs differ by more than 10 mV or their common mode is more than 10 mV from VOCM.

| Corner | Integrate | Reset | pm_deg |
|---|---|---|---|
| tt | 111.6 deg | 92.4 deg | 92.4 deg |
| ss_slowrc | 111.2 deg | 93.3 deg | 93.3 deg |
| ff_fastrc | 111.8 deg | 91.2 deg | 91.2 deg |
| ss_fastrc | 114.5 deg | 91.7 deg | 91.7 deg |
| ff_slowrc | 109.0 deg | 92.7 deg | 92.7 deg |
| sf_highr_lowc | 108.8 deg | 90.1 deg | 90.1 deg |
| fs_lowr_highc | 114.3 deg | 94.6 deg | 94.6 deg |

These come from `make corners` at commit 5009721, which runs the loop bench at every corner. The reset configuration binds everywhere, worst at sf_highr_lowc with 40.1 deg of margin. Before the CMFB compensation the worst was 72.6 deg, and CP, which slows the first stage, raised it. The sizing code predicts the reset margins within 3 deg (89.9 to 94.7 deg). `tests/loop.test` reads an ideal two-pole loop within 0.15 deg of the hand value, and 5 mV in series with INP moved the outputs by 5.0 mV and pm_deg by 0.02 deg at tt on the schematic before the compensation (DR1).

### Common-mode loops

The first version of the op-amp had two common-mode loops with almost no margin. `make cmfb` (`checks/cmfb.tcl`) cuts both CMFB control lines with Middlebrook probes, P3 into the M3 gates and VGC into the M5C gates and RF. At tt in the integrate configuration they read 1.5 deg (P3) and 4.8 deg (VGC) near 18 MHz, and with only the 0.5 pF loads of the ac bench -1.4 and -3.7 deg. cmstep read 25.4 % in integrate at tt and oscillated near 19 MHz in reset, and start-up ended in a common-mode cycle of two clock periods (cm_error_mv from -637.6 to +341.4 mV over the seven corners).

We compensate both loops in the op-amp. CP (46 cap_cmim units, 7.18 pF a side) runs from each first-stage output to the M3 gates and splits the poles of the first-stage loop, whose second pole sat near 12 MHz at the M3 gates. CS across RS grows from 50 to 200 fF and gives the output loop its lead. The sizing code writes both from its design values. Smaller CP gave 39 deg (1 pF) and 56 deg (2 pF) at tt in a trial netlist, and capacitors from VGC or P3 to a rail did not help.

| Figure (schematic, no mismatch) | Worst | Corner |
|---|---|---|
| P3 loop margin, integrate (`make cmfb`) | 70.7 deg | ss_fastrc |
| P3 loop margin, reset, where readable | 61.4 deg | ff_fastrc |
| VGC loop margin, integrate | 69.8 deg | ss_fastrc |
| VGC loop margin, reset, where readable | 90.8 deg | ss_fastrc |
| cmstep overshoot, integrate and reset, at tt, ss_slowrc and ff_fastrc | 0 % | all three |
| startup cm_error_mv at tt, ss_slowrc and ff_fastrc | 4.88 mV | ss_slowrc |

Six margins of the reset configuration cannot be read (P3 at tt, ss_slowrc, ss_fastrc and fs_lowr_highc, VGC at ss_slowrc and sf_highr_lowc). With one line cut, the rest of the circuit has a DC path from the output common mode through the reset switches to the input common mode, the tail and back, so the return ratio starts near -180 deg at 10 kHz. `make cmfb` exits 1 on them, and they are listed in the pending list. The closed circuit is stable in reset, and cmstep reads 0 % there.

The start-up bench ramps VDD from 0 in 1 us with the clock running, with no node preset and IBIAS fed through 43 kOhm from VDD. The outputs pass through the low DC state once near VDD = 0.97 V before the compensation was added, and the next reset phase pulled them out.

The CMFB compensation fault (`cmfb_compensation`, without the CS capacitors) is not caught. Without CS the output loop keeps 40.7 to 51.8 deg in integrate, and cmstep reads 0 % at tt, so cm_stability holds while pm_deg stays at 92.5 to 97.2 deg. The bench's rule reads the first peak from a fast spike of the step into the output capacitance, which makes it weak at margins in the 40s. The fault stays in the pending list.

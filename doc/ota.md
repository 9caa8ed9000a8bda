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

signoff holds the schematic item of each row on 40 fixed-seed samples at tt. `signoff run signoff/ota.toml` at commit b4c6051 ended in SIGNOFF OPEN, with every failing item on the pending list: the layout items wait for the op-amp layout, the loop, cmstep and startup rows for their benches, and both width faults are not caught (below).

| Row | Worst of 40 samples | Range | Limit |
|---|---|---|---|
| dc_gain | 70.02 dB | 70.02 to 70.26 dB | at least 60 dB |
| unity_gain | 256.0 MHz | 256.0 to 267.2 MHz | at least 200 MHz |
| input_noise | 6.58 nV/rtHz | 6.52 to 6.58 nV/rtHz | at most 8 nV/rtHz |
| offset | 4.24 mV, 3 sigma about the mean | -3.33 to +4.24 mV | within +/- 6 mV |
| supply_current | 2.07 mA | 1.81 to 2.07 mA | at most 3 mA |
| psrr (stretch) | 84.1 dB | 84.1 to 121.4 dB | at least 50 dB |
| cmrr (stretch) | 78.8 dB | 78.8 to 109.6 dB | at least 50 dB |

signoff runs no corner on the schematic, so our own check `make corners` (`checks/corners.tcl`) runs the four benches at the seven corners without mismatch and judges them against the same limits, read from `signoff/ota.limits.toml`. At commit fb9f635:

| Row | tt | ss_slowrc | ff_fastrc | ss_fastrc | ff_slowrc | sf_highr_lowc | fs_lowr_highc | Worst |
|---|---|---|---|---|---|---|---|---|
| dc_gain (dB) | 70.16 | 70.97 | 69.06 | 70.72 | 69.19 | 70.15 | 69.98 | ff_fastrc, 9.06 dB of margin |
| unity_gain (MHz) | 261.6 | 236.1 | 291.2 | 270.0 | 254.9 | 276.6 | 248.3 | ss_slowrc, 36 MHz of margin |
| input_noise (nV/rtHz) | 6.55 | 6.74 | 6.35 | 6.76 | 6.33 | 6.64 | 6.46 | ss_fastrc, 1.24 nV/rtHz of margin |
| supply_current (mA) | 1.95 | 1.92 | 1.99 | 1.91 | 2.00 | 1.90 | 2.00 | fs_lowr_highc, 1.00 mA of margin |

Without mismatch the offset reads below 1e-7 mV and PSRR and CMRR above 200 dB at every corner, so those rows mean something only on the samples.

The gain binds at ff_fastrc and the unity-gain frequency at ss_slowrc, as the sizing code predicted. The noise binds at ss_fastrc.

## Against the sizing code

`make corners` also compares the benches with the sizing code's report at tt and ff_fastrc.

| Figure | Corner | Bench | Sizing code | Deviation | Band |
|---|---|---|---|---|---|
| gain | tt | 70.16 dB | 70.48 dB | +0.32 dB | 1 dB |
| gain | ff_fastrc | 69.06 dB | 69.37 dB | +0.31 dB | 1 dB |
| unity-gain frequency | tt | 261.6 MHz | 271.0 MHz | +3.6 % | 10 % |
| unity-gain frequency | ff_fastrc | 291.2 MHz | 301.8 MHz | +3.6 % | 10 % |
| noise at 1 MHz | tt | 6.55 nV/rtHz | 6.50 nV/rtHz | -0.7 % | 10 % |
| noise at 1 MHz | ff_fastrc | 6.35 nV/rtHz | 6.31 nV/rtHz | -0.7 % | 10 % |

The first comparison put the unity-gain prediction 10.4 % above the bench, outside its band, because the sizing code kept M4's gate-drain capacitance at the two nodes rather than across C_C. The tables now carry Cgd/W and the code puts M4's across C_C, and the prediction moved to 3.6 % above.

## Width faults

Both width faults of the specification are `[[fault]]` entries of `signoff/ota.toml`. Each patch makes the sizing code write the faulted count after its own checks ran, and the fault's build reruns `make sizing` and `make ota-netlist`, so the cells and the netlist change together.

| Fault | Row it must fail | On the schematic | Sizing code at tt | signoff |
|---|---|---|---|---|
| input pair at half W (4 fingers a side) | input_noise | 8.83 to 8.90 nV/rtHz on the 33 samples that ran; 7 of 40 samples put the first-stage common mode 10.5 to 11.7 mV above VREP and fail the bench's check | 8.79 nV/rtHz, within 0.8 % of the bench at tt without mismatch (8.86) | not caught, the item errs rather than fails |
| tail at a quarter of its units (11), reference unchanged | unity_gain | no working operating point: the second DC state on every sample, and at tt without mismatch the outputs 96 mV below VOCM and the first stage 251 mV above VREP | no figure (the model leaves the tables) | not caught, no unity-gain figure |

`make fault-predictions` builds each fault in a copy of the tree and compares the bench with that copy's prediction at tt. Both faults leave the op-amp plainly broken, but signoff counts a run that fails its operating-point check as an error, not as a fail of the row. Both stay in the pending list.

The quarter tail shows how little room the first-stage CMFB has. With a quarter of the tail, M1 carries about 40 uA, and the CMFB must cut the M3 loads from 195 uA to that. Its pairs then steer far from balance and lift the first-stage outputs by over 100 mV. Half the pair moves the first-stage common mode by a few mV only, but that is enough to take 7 samples past 10 mV.

## Noticed

- The output CMFB leaves a systematic output common-mode error of up to 5.3 mV at ss (the sizing code's figure, 5.4 mV on the schematic at ss_slowrc). A trial of the ac bench on 40 samples at ss_slowrc put 4 samples 8 to 12 mV above VOCM, which would fail the bench's check there. signoff holds the samples at tt only, so no row sees it, but the margin is thin.
- The second DC state will matter for start-up and for the reset phase of the integrator.

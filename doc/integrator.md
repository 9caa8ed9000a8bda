# Resetting integrator on the schematic

The integrator `integrator` is the gain stage of the plan: R_IN turns each input into a current, the DAC current joins it at the op-amp input, and C_INT integrates the sum for T_INT = 20 ns. The reset phase then closes a switch across each C_INT and a third one between the op-amp inputs. `xschem/integrator_sch.tcl` writes the schematic `xschem/integrator.sch`, which holds the op-amp `ota` and the network `integrator_network` (`xschem/integrator_network.sch`), and the symbols of all three. The network is drawn only from our primitives.

| Instance | Cell | Connection |
|---|---|---|
| xrin | rin | R_IN, 2 kOhm a side, SOURCEP to INP and SOURCEN to INN |
| xcint | cint | C_INT, 1.25 pF a side, top plate on INP to bottom plate on OUTN, INN to OUTP |
| xresetp, xresetn | reset_switch | across each C_INT, gates on RESET and RESETB |
| xshort | reset_switch | input short between INP and INN |

| Port | Use |
|---|---|
| VDD, VSS | 1.2 V supply |
| SOURCEP, SOURCEN | inputs on the source side of R_IN, at VOCM in common mode |
| INP, INN | op-amp inputs and summing nodes, where the DAC current enters |
| OUTP, OUTN | outputs, 0.5 pF each in the benches |
| VOCM | output common-mode reference, 0.65 V |
| IBIAS | 20 uA into the cell |
| RESET, RESETB | reset phase and its complement |

The cell has no integrate-phase port, because no device in it switches on that phase. The DAC and the backend sampler, which do, sit outside.

`make integrator-netlist` writes `build/xschem/integrator.spice` with the cell, the network, the op-amp and every primitive they use, and `build/xschem/integrator_network.spice` with the network alone. The op-amp benches loop, cmstep and startup, and our checks `make corners` and `make cmfb`, take the network from that file, so they reset the same circuit as the integrator benches. `signoff/integrator.toml` holds the cell on its schematic until its layout exists.

## Clocking

Every bench runs a 25 MHz clock from ideal sources. The integrate phase runs from 0 to 20 ns of each 40 ns period and the reset phase from 20.5 to 39.5 ns, with 50 ps edges, which leaves 0.5 ns between the phases at each end and 1 ns of non-overlap in a period. The backend ADC samples at 20 ns, the end of T_INT. The sources, the clock and the DAC are ideal, and VOCM and the source common mode are 0.65 V.

| Bench | What it does | Figures |
|---|---|---|
| `benches/step.sp` | full-scale DAC step in one integrate phase, sampled at 20 ns, against (13) with C_INT and the unity-gain frequency from an ac run of the same deck | eq13_error_pct, sampled_mv, eq13_mv, cint_ff, ugf_mhz |
| `benches/reset.sp` | full-scale integration, then the reset phase with the full-scale input and the opposite DAC code held, both polarities | residue_mv, residue_positive_mv, residue_negative_mv |
| `benches/trnoise.sp` | trnoise sources sized from .noise in series with each R_IN, 730 samples at the end of T_INT, against (12) times G^2 | eq12_ratio, eq12_low, eq12_high, samples |
| `benches/overload.sp` | 1 us of overload in the integrate configuration, then the clock, against the same run without overload, and a DC sweep of the source common mode upward from the low state | recovery_periods, latch_cm_v |

## Figures on the schematic

The table gives each figure of the integrator benches on the schematic, with 10 NMOS and 13 PMOS units in every switch, from one `signoff run signoff/integrator.toml -j 2` of the schematic at 75a2f51 (step, reset and overload at the seven corners, trnoise at tt). That run took 1338 s for its spec check, two runs at a time. The trnoise bench has since left the configuration for its cost and runs on request, so the two other noise figures come from `signoff sim signoff/integrator.toml trnoise --schematic --samples 0 --corner tt` at efd36f1 and from the run in Noise against (12).

| Row | Limit | tt | Range over the corners | Met |
|---|---|---|---|---|
| step_vs_eq13 (stretch) | within +/-5 % | -23.6 % | -21.1 to -26.5 % (worst ss_fastrc) | no, (13) leaves out a term (Step bench) |
| reset_residue (stretch) | within +/-1 mV | 11.75 mV | 9.30 to 16.08 mV (worst ss_fastrc) | no, the stage-output shorts are chosen and not yet built (Switch study) |
| noise_vs_eq12 (stretch, tt only) | 0.8 to 1.25 | 0.555 (0.487 to 0.638), 0.573 (0.503 to 0.659), 0.595 (0.522 to 0.683), 730 samples each | | no, the same loss as the step |
| recovery_periods (ours) | at most 2 | 3 | 2 to 3, 3 at five corners | no |
| latch_cm_v (ours) | at most 0.35 V | 0.30 V | 0.28 to 0.32 V (worst ss_fastrc) | yes |

signoff also noted that an operating point of the overload bench converged only by ngspice's transient fallback. That is the DC sweep after the low state ends (Overload and latch, Cost).

## Step and reset

The step and reset benches judge the resetting integrator against (13) and against the residue that the held input leaves in reset (DR11). Both instantiate the cell as

```
xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator
```

and take its netlist from signoff, never by include. Both run the 25 MHz clock of startup.sp from ideal sources: integrate from 0 to 20 ns, reset from 20.5 to 39.5 ns, 50 ps edges. Sources and the DAC are ideal. VOCM is 0.65 V and the source common mode equals it.

All figures below were made at commit 6115121 with the benches, cases and test of this note uncommitted in the working tree. Runs on the op-amp used `build/xschem/ota.spice` as `make ota-netlist` writes it (rebuilt in a scratch copy, the same circuit as the committed build).

### Step bench

`benches/step.sp` gives the DAC a full-scale step at the start of the integrate phase and samples the rise of v(outp, outn) at 20 ns.

- Full scale is 12.5 uA a side (ideal current sources into INP and out of INN), which leaves 0.2 V at each output after T_INT on 1.25 pF at G = 8.
- 1 GH across each C_INT (INP to OUTN, INN to OUTP) holds the operating point without the switches, the state a reset phase leaves. The inductor current moves by under 1e-17 A in the 20 ns run.
- One ac run gives C_INT and f_GBW. C_INT is the DAC drive less the current that R_IN takes from it, over the voltage across the two C_INT, at 1 MHz. f_GBW is the unity-gain frequency of a second, open-loop instance of `ota` with 0.5 pF per output.
- The open-loop instance holds its inputs at VOCM and closes only the output difference back through 1 GH into 1 F. With the ac bench's output-to-input inductors it settled in the low state (outputs near 0.1 V), because the solver fell back to gmin stepping for the whole deck and dropped its nodeset.
- (13) is formed as 2 I_DAC T_INT/C_INT (1 - (1 - exp(-x))/x) with x = 2 pi f_GBW T_INT.
- Figures are `cint_ff`, `ugf_mhz`, `sampled_mv`, `eq13_mv` and `eq13_error_pct` = (sampled - (13))/(13) in %. Without a crossing below 100 GHz, or without C_INT, (13) cannot be formed and `eq13_error_pct` prints 1e9 with the reason in the log.

C_INT is read in the deck because cap_cmim moves by about 10 % over the corners and G is trimmed in the ADC. The output alone would read C_INT + 1/(2 pi f_GBW R_IN), which hides the error described next.

#### (13) reads high

(13) follows from (11), and (11) leaves out one term. To ramp its output the op-amp holds its input at the output slope over 2 pi f_GBW, and R_IN takes that voltage over R_IN from the drive through the whole phase. For a one-pole op-amp the output per side is I/(s D(s)) with

D(s) = s^2 (C + Cp)/wu + s (C + (C + Cp)/a0 + 1/(R wu)) + 1/(R a0)

where Cp is the capacitance on each input. (11) has no 1/(R wu) term, so (13) reads high by about 1/(2 pi f_GBW R_IN C_INT): 21 % at 300 MHz, 27 % at 230 MHz and 0.64 % at 10 GHz. The step bench therefore fails step_vs_eq13 (stretch, +/-5 %) for any op-amp under about 1.25 GHz. We left the row and the expression as they are and report it here.

### Reset bench

`benches/reset.sp` integrates the full-scale input for T_INT and then holds it through the reset phase with the DAC at the full-scale code of the opposite sign.

- The source is 50 mV differential about VOCM from 10 ps to the end of the run.
- The DAC is zero while integrating and 12.5 uA a side from the reset edge, adding to the input current, so the C_INT switches carry 25 uA each.
- The operating point is taken with the source at VOCM and 1 GH across each C_INT, so the inductors carry no input current through the run.
- Each polarity is one transient to 39.6 ns. `residue_positive_mv` and `residue_negative_mv` are the voltage across the two C_INT, v(outp, outn) + v(inp, inn), 0.1 ns before the switches start to open. `residue_mv` is the larger in magnitude with its sign.
- The log gives the output at the end of T_INT, the residue at 35 ns (settling) and the output difference alone at 39.4 ns.

We read C_INT rather than v(outp, outn). With the input short closed the two differ by microvolts on an ideal op-amp. On the real op-amp with large C_INT switches the inputs end the reset phase millivolts apart (v(outp, outn) 3.18 mV against 0.67 mV across C_INT with 160/208 units at tt), and with the reference's output short v(outp, outn) is zero whatever C_INT holds.

### Ideal-model checks

`tclsh tests/integrator_benches.test` runs both benches on the stand-ins in `tests/cases/integrator/` at tt (19 tests, 19 passed, 3.9 s of processor time). Their README gives the hand sums. The kit network gives R_IN = 2000.8 Ohm, C_INT = 1249.3 fF, Cp = 185.9 fF and 110.95 Ohm per closed switch.

| Case | Bench | By hand | Bench reads |
|---|---|---|---|
| 80 dB, 10 GHz, kit network | step | 397.13 mV, (13) 399.91 mV, -0.69 % | 397.04 mV, 399.91 mV, -0.72 % |
| 80 dB, 1.3 GHz | step | 378.80 mV, -4.77 %, row passes | 378.71 mV, -4.79 %, passes |
| 80 dB, 1.2 GHz | step | 377.13 mV, -5.14 %, row fails | 377.04 mV, -5.16 %, fails |
| 80 dB, 300 MHz | step | 321.73 mV, (13) 389.61 mV, -17.42 % | 321.65 mV, 389.61 mV, -17.44 % |
| 80 dB, 200 GHz | step | no crossing below 100 GHz | ugf_mhz 0, eq13_error_pct 1e9, fails |
| 80 dB, 300 MHz, kit network | reset | 2 x 24.995 uA x 110.95 Ohm = 5.546 mV | +5.547 and -5.547 mV |
| ideal 19 Ohm switches | reset | 0.950 mV, row passes | 0.950 mV, passes |
| ideal 21 Ohm switches | reset | 1.050 mV, row fails | 1.050 mV, fails |
| 20 Ohm, INP 0.1 mV above INN | reset | +0.799, -1.201, picks -1.201 mV | +0.800, -1.200, -1.200 mV |
| 20 Ohm, INP 0.1 mV below INN | reset | +1.201, -0.799, picks +1.201 mV | +1.200, -0.800, +1.200 mV |
| stand-in cut off in a line, no RESETB port, no cell | both | the run fails | fails |

The C_INT reading is 1249.28 fF in every step case. The step at 10 GHz lies within 1 % of (13), as the plan asks, and the kit switches read their hand residue within 0.02 %.

### Op-amp at the corners

The stand-in wraps the real `ota` in `benches/integrator_network.sp` (10 NMOS and 13 PMOS units in each switch), as the cell will. Each run is the bench with the corner's `.lib` sections (cornerMOSlv `mos_<process>`, cornerRES `res_<res>`, cornerCAP `cap_<cap>` as in checks/corners.tcl), `.param vdd=1.2`, `.temp 27` and `.include cell.sp`, run as `PDK=ihp-sg13g2 ngspice -b deck.sp` in a scratch folder with the kit's .spiceinit.

| Corner | C_INT (fF) | ugf (MHz) | sampled (mV) | (13) (mV) | eq13_error_pct | residue_mv, 10/13 |
|---|---|---|---|---|---|---|
| tt | 1252.2 | 230.7 | 294.5 | 385.5 | -23.6 | 11.75 |
| ss_slowrc | 1376.7 | 213.3 | 270.9 | 349.6 | -22.5 | 15.12 |
| ff_fastrc | 1127.8 | 249.7 | 322.5 | 429.2 | -24.9 | 10.88 |
| ss_fastrc | 1127.8 | 234.9 | 314.9 | 428.3 | -26.5 | |
| ff_slowrc | 1376.7 | 226.6 | 276.5 | 350.4 | -21.1 | |
| sf_highr_lowc | 1128.4 | 238.0 | 331.7 | 428.3 | -22.6 | |
| fs_lowr_highc | 1376.0 | 223.9 | 263.3 | 350.5 | -24.9 | |

The one-pole sum with the tt figures (a0 = 70 dB, 230.7 MHz) gives -21.4 %, so most of the step error is the term that (13) leaves out. The residue is positive and negative alike to six digits in every run (no offset without mismatch).

One run of each bench at tt takes 30.7 s (step) and 24.8 s (reset) of processor time, two runs at a time.

### Switch study

The residue of the plan's hand sum is 2 x 25 uA x R_on, which is 5.5 mV for the 10/13 switches at tt. On the op-amp the reset phase does not settle. With 10/13 switches C_INT holds 14.7 mV at 35 ns and 11.7 mV at 39.4 ns, and a reset held for 180 ns reaches 5.46 mV, the hand figure. The slow part comes from inside the op-amp (its feed-forward path is AC-coupled through CF and relaxes through RF, tens of nanoseconds).

We compared two schemes in scratch copies under /tmp, each with the reset bench.

- A, low-resistance C_INT switches. `integrator_network.sp` with the C_INT switch counts as parameters (NMOS:PMOS kept at 10:13), the input short at 10/13.
- B, the reference's stage-output shorts. A copy of the ota netlist with a transmission gate of 10/13 units (RESET, RESETB) between N1P and N1N and one between OUTP and OUTN, the C_INT switches at 10/13 and a larger input short.

| Scheme | tt | ss_slowrc | ss_fastrc | ff_fastrc | ff_slowrc | sf_highr_lowc | fs_lowr_highc | worst |
|---|---|---|---|---|---|---|---|---|
| A, 10/13 (today) | 11.75 | 15.12 | | 10.88 | | | | 15.12 |
| A, 40/52 | 2.79 | | | | | | | |
| A, 80/104 | 1.37 | | | | | | | |
| A, 120/156 | 0.90 | | | | | | | |
| A, 160/208 | 0.67 | 0.83 | 0.87 | 0.64 | 0.56 | 0.61 | 0.72 | 0.87 |
| A, 200/260 | 0.53 | 0.65 | 0.69 | 0.51 | 0.45 | 0.48 | 0.57 | 0.69 |
| B, input short 10/13 | 1.43 | 3.39 | | | | | | 3.39 |
| B, input short 40/52 | 0.33 | 0.95 | 0.94 | 0.17 | 0.18 | 0.32 | 0.33 | 0.95 |
| B, input short 80/104 | -0.09 | 0.35 | 0.29 | 0.03 | 0.05 | 0.09 | 0.08 | 0.35 |

residue_mv in mV, the positive and negative polarity equal in magnitude in every run.

By residue_mv, scheme A needs 160/208 units per C_INT switch (16 times today's cell) to stay within +/-1 mV at every corner. Its resistance at mid-supply scales from the cell's 67 to 233 Ohm over the corners (extracted) to about 4 to 15 Ohm, yet the figure is set by settling, not by 2 I R_on.

#### The next sample

The end-of-reset reading does not see everything. We also ran the reset bench with the source and the DAC returned to zero at the switch edge and read the output at the end of the next T_INT (60 ns), where the backend ADC samples. On the ideal op-amp that reading lies 0.80 mV above the end-of-reset figure with 10/13 and with 160/208 switches alike. That is the current that flows while the 50 ps edge opens the switches, so we take it off below.

| Scheme, tt | residue_mv | output at the next sample | less 0.80 mV |
|---|---|---|---|
| ideal op-amp, 10/13 | 5.54 | 6.34 | 5.54 |
| ideal op-amp, 160/208 | 0.35 | 1.15 | 0.35 |
| A, 10/13 | 11.75 | 28.15 | 27.35 |
| A, 160/208 | 0.67 | 12.63 | 11.83 |
| B, input short 40/52 | 0.33 | 0.82 | 0.02 |
| B, input short 80/104 | -0.09 | 0.55 | -0.25 |

In scheme A the op-amp carries the previous phase into the next one. With 160/208 units 11.8 mV appears at the next sample with no input at all, so no C_INT switch size meets the residue limit there. In scheme B the stage shorts clear the op-amp's inner nodes and the next sample agrees with the end-of-reset figure within 0.35 mV.

#### Area and charge injection

Areas scale the reset_switch cell (about 709 um2 for 10+13 units) by unit count. Injection scales the cell's extracted figures over the seven corners (-1.505 to +0.343 fC, -0.561 fC at tt, doc/primitives.rst) by unit count.

| Scheme | Switches | Area | Injection |
|---|---|---|---|
| today | three 10/13 | about 2,100 um2 | -1.5 to +0.34 fC per switch |
| A, 160/208 | two 160/208, short 10/13 | about 23,400 um2 | -24 to +5.5 fC per C_INT switch, up to 19 mV of common mode on C_INT and over the 12.5 fC reset_injection row |
| B, short 40/52 | C_INT 10/13, short 40/52, two stage shorts 10/13 | about 5,700 um2 | C_INT switches unchanged, short -6.0 to +1.4 fC onto both inputs alike, stage shorts onto op-amp nodes held by the CMFB loops |
| B, short 80/104 | the same with the short 80/104 | about 8,500 um2 | short -12 to +2.7 fC onto both inputs alike |

Scheme A also puts the off capacitance of 16 cells on each op-amp input, about 1.6 pF against 0.19 pF today. The step's output at T_INT falls from 294.5 to 281.9 mV at tt (-26.9 % against (13)), and the integrate loop's feedback factor about halves. Scheme B puts about 0.28 pF (40/52 short) or 0.65 pF (80/104) more on each input and one cell's off capacitance on N1P, N1N, OUTP and OUTN. With the 80/104 short the step reads 289.7 mV (-24.9 %) at tt, its f_GBW taken from the plain `ota`.

Two parts of scheme B alone were also run at tt with the reset bench (stand-ins under /tmp at efd36f1, the plain `ota` and the kit network with its switch counts as parameters). Neither holds the residue, so the first-stage short is the part that matters.

| Variant | tt | ss_slowrc |
|---|---|---|
| input short 80/104 alone | 35.04 mV | |
| input short 80/104 and an OUTP to OUTN short of 10/13 in the network | 15.03 mV | 23.82 mV |
| scheme B, input short 80/104 (the stage shorts in the op-amp) | 0.088 mV | |

#### Choice

We choose scheme B, the reference's shorts of the first-stage outputs and the op-amp outputs together with a larger input short, with the input short at 80/104 units. It holds the residue within 0.35 mV at every corner, the next sample agrees with it, and it costs about 8,500 um2 of switches against 23,400 um2 for scheme A, which still carries 11.8 mV into the next sample. The 40/52 short reaches 0.95 mV at ss_slowrc, too close to the limit. The C_INT switches can stay at 10/13.

Scheme B is not built yet. The op-amp needs two ports (RESET, RESETB) for the stage shorts, which every op-amp bench and stand-in must then carry, and the sizing code, the cells and `xschem/ota.sch` must hold the shorts. The loop bench's reset margin and cmstep in the reset configuration must be rerun with them, because with the outputs shorted there is no differential loop left to probe in reset. The overload study below found that a first-stage short alone lengthens the recovery, so scheme B must also be run through the overload bench. Until then the integrator keeps three 10/13 switches, reset_residue reads 11.75 mV at tt, and the item stands in signoff/pending.

### Commands

The tests, from the repository root:

```
tclsh tests/integrator_benches.test
```

Each run on the op-amp, in a scratch folder holding the kit's .spiceinit, `ota.spice`, the network and the stand-in as `cell.sp`:

```
{ head -1 benches/reset.sp
  echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
  echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ"
  echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
  echo ".param vdd=1.2"; echo ".temp 27"; echo ".include cell.sp"
  tail -n +2 benches/reset.sp; } > deck.sp
PDK=ihp-sg13g2 ngspice -b deck.sp
```

The stand-in for the op-amp rows and scheme A:

```
.include ota.spice
.include net_param.sp
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xota VDD VSS INP INN OUTP OUTN VOCM IBIAS ota
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network ncint=160 pcint=208
.ends
```

`net_param.sp` is `benches/integrator_network.sp` with `m={ncint}` and `m={pcint}` on the C_INT switches and `m={nshort}` and `m={pshort}` on the input short (defaults 10 and 13). Scheme B instantiates `ota_b`, the `ota` subcircuit copied with the ports RESET and RESETB added and these four lines before its `.ends`:

```
xs1n N1P RESET N1N VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xs1p N1P RESETB N1N VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=13
xs2n OUTP RESET OUTN VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xs2p OUTP RESETB OUTN VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=13
```

with `nshort=80 pshort=104` (or 40 and 52) on the network. The next-sample runs used `benches/reset.sp` with the source `pwl(0 0 10p 50m 39.5n 50m 39.55n 0)`, the DAC `pwl(0 0 20.5n 0 20.55n 12.5u 39.5n 12.5u 39.55n 0)`, the transient to 60.2 ns and v(outp, outn) read at 60 ns.

## Noise against (12)

### The bench

benches/trnoise.sp drives the integrator from ideal sources at VOCM (0.65 V). Each source is followed by a trnoise source and a 1 mOhm probe resistor before SOURCEP or SOURCEN, so the trnoise sources sit in series with R_IN. The kit devices carry no noise in a transient run, so these two sources are the only noise in the run.

- The clock is ideal and runs at 25 MHz. Each period starts in reset, so the operating point is the reset state. Reset falls at 19.5 ns, T_INT runs from 20 to 40 ns and reset rises at 40.5 ns, which is the clock of the other integrator benches shifted by 20 ns.
- A .nodeset puts INP, INN, OUTP and OUTN at 0.65 V, because in reset the op-amp also rests with its outputs near 0.1 V.
- v(outp, outn) is sampled at the end of every T_INT. The first period is skipped, because it starts from the operating point and not from a reset.
- The sample variance about the sample mean is divided by G^2 times (12) with G = 8 and T_INT = 20 ns. The bench prints `eq12_ratio`, `samples` and the 99 % interval `eq12_low` to `eq12_high`.

The interval comes from chi-square on N - 1 degrees of freedom. The quantiles use the Wilson-Hilferty cube, which is within 0.05 % of the exact quantiles from 99 degrees of freedom up. 730 samples put the interval at -12.3 % and +14.9 % of the ratio. ngspice's trnoise does not repeat, so a rerun gives another ratio within that spread.

#### Sizing the sources from .noise

The control section runs one .noise analysis for each side at 10 MHz, with the output v(sourcep, inp) or v(sourcen, inn). For that run the probe resistor of that side is raised to 1e12 Ohm by `alter`. No current then flows in that R_IN, and its own noise alone appears across it. The other devices of the cell add nothing across R_IN. At tt both sides read 5.759 nV/rtHz, which is 4kTR for 2000.8 Ohm at 27 C.

trnoise joins Gaussian samples spaced NT with straight lines. Samples of variance S/(2 NT) give the one-sided density S well below 1/NT, so each source is set to `alter @vnoisep[trnoise] = [ sqrt(S/(2 NT)) NT 0 0 ]`. (12) is taken from the same densities, S/(2 T_INT) a side, which is 2kT R_IN/T_INT. An error in the reading therefore moves the sources and the prediction together and leaves the ratio alone.

Opening both sides in one .noise run made the operating point fail through gmin and source stepping at tt (about 15 s of processor time each until the transient operating point found it). One side at a time converges at once.

#### Expected ratio of an ideal integrator

The ratio of an ideal integrator is not exactly 1 on this clock.

- The C_INT switches open about 0.47 ns before T_INT starts, so the window is about 20.47 ns and the variance rises by 2.3 %.
- Straight lines between noise samples lower the variance of the integral by about 0.47 NT/T_INT.

Summing the squared weights of the noise samples over the window from 19.53 to 40 ns gives the ratio for an ideal integrator.

| NT | Ideal ratio | Noise bandwidth 1/(2 NT) |
|---|---|---|
| 0.5 ns | 1.011 | 1 GHz |
| 1 ns | 1.000 | 500 MHz |
| 2 ns | 0.975 | 250 MHz |

We use NT = 2 ns. Its density is within 7 % of S up to 1/T_INT (50 MHz) and it takes 60 % of the processor time of 1 ns.

### Static test

tests/cases/integrator/trnoise_static.sp checks the sizing rule on a case with a known answer. A trnoise source sized from the .noise density of 10 kOhm drives that resistor into 1 pF (RC = 10 ns), and v(C) is sampled 400 times, 50 ns apart. The test compares the sample variance with kT/C = 4.144e-9 V2 at 300.15 K in a Tcl proc (`compare_variance` in tests/trnoise.test), which returns the variance, the 99 % interval and the verdict.

- Noise samples 0.2 ns apart (RC/50) put the expected variance 1 % below kT/C. A Monte Carlo of the same straight-line source through the exact RC response gives 0.992 kT/C.
- Samples 5 RC apart are correlated by e^-5.
- A source of twice the amplitude (four times the variance) and one of half the amplitude (a quarter of the variance) must fail. We double and halve the amplitude, because four times the variance is the stricter of the two readings of the issue, and a test that catches it also catches four times the amplitude.
- The proc is tested on its own with targets 1e-9 inside and outside each edge of the interval of 100 alternating samples, against the exact quantiles 66.510 and 138.987, and on missing, empty, cut-off, garbled, nan and out-of-order output.

trnoise does not repeat under a seed, so each run is a new draw. The tests that gate CI therefore judge the static and the ideal runs against the interval of z = 6 (a right source misses it about once in 500 million runs) and print the 99 % interval as a score. With 400 samples four times and a quarter of the variance still fall far outside the wider interval.

| Run | Variance | 99 % interval | Verdict |
|---|---|---|---|
| first | 3.748e-9 V2 | 3.145e-9 to 4.532e-9 V2 | pass |
| second | 3.796e-9 V2 | 3.185e-9 to 4.590e-9 V2 | pass |

Two scratch runs of 2000 samples read 0.943 and 1.018 kT/C. We also read 1 M samples of a bare trnoise source, which had the set variance within 0.7 % and block sums of 2 to 200 samples within their spread of a white source.

#### Repeatability

trnoise gave a different sequence on every run with `.options seed=7`, with `set rndseed=7` in the control section and with `set rndseed=7` in .spiceinit. trrandom (type 2, Gaussian held for TS) repeats under `.options seed`, and we used it only to compare time steps on one noise sequence.

### Ideal run

The ideal stand-in (tests/cases/integrator/trnoise_ideal.sp) is the ideal op-amp of the loop tests, 80 dB with poles at 10 MHz and 1 THz, inside the kit network of benches/integrator_network.sp. Its product of 100 GHz holds the inputs within 1 uV, and a 1 mV input step gives 8.245 mV at the sample. That is 8 x 20.47/20 x 1.0002 = 8.19 mV from the window and the kit's G, plus 0.055 mV that the input current leaves across the closed C_INT switches.

| Run | eq12_ratio | eq12_low | eq12_high | Model |
|---|---|---|---|---|
| first | 0.990 | 0.868 | 1.137 | 0.975 |
| second | 0.879 | 0.771 | 1.011 | 0.975 |
| third | 0.887 | 0.778 | 1.019 | 0.975 |

Every interval holds the model's 0.975. The three runs average 0.919, 1.9 standard deviations of that mean below the model, which we take as chance until more runs say otherwise. The test (trnoise-ideal) passes when the interval holds 0.975 and lies within +/-15 %, and it takes about 20 s of processor time.

### Schematic run at tt

The first schematic run put the op-amp of build/xschem/ota.spice inside the kit network of the stand-in (a file since removed). Two later runs used the integrator cell itself (the overview table above). `make trnoise` now runs the bench on `build/xschem/integrator.spice` at tt and prints its figures.

| Figure | Value |
|---|---|
| eq12_ratio | 0.595 |
| eq12_low | 0.522 |
| eq12_high | 0.683 |
| samples | 730 |
| output noise | 251 uV rms against 326 uV from (12) |
| processor time | 926 s (923 s user) |

The ratio fails the stretch row noise_vs_eq12 (0.8 to 1.25). A deterministic check shows where the variance goes. A 1 ns pulse of 10 mV on one source, placed 3 to 14 ns before the sample, reads 3.29 to 3.31 mV on the schematic op-amp and 4.035 mV on the ideal one. The integrator keeps 0.82 of the charge over most of the window and less in the last 2 ns, so the variance falls to about 0.82^2 x 0.975 = 0.66 and a little below. This is the same 1/(wu R_IN C_INT) loss that the step bench sees against (13).

### Processor time

The schematic op-amp costs about 10 ms of processor time for each time point, and the load of the PSP devices is 90 % of it. After each trnoise breakpoint ngspice restarts at a tenth of the step, so each noise sample costs about four time points, whatever NT is. We timed 10 samples (10.5 or 11.5 periods) of the bench on the schematic op-amp at tt for each setting. The .noise runs and operating points take 3.9 s in each run.

| NT | Largest step | Solver | Periods | Time points | Processor time | Per period | 731.5 periods |
|---|---|---|---|---|---|---|---|
| 1 ns | 0.5 ns | Sparse | 10.5 | 2427 | 29.9 s | 2.48 s | 30 min |
| 1 ns | 1 ns | Sparse | 10.5 | 2208 | 26.8 s | 2.18 s | 27 min |
| 1 ns | 1 ns | KLU | 10.5 | 2208 | 26.9 s | 2.19 s | 27 min |
| 2 ns | 2 ns | Sparse | 11.5 | 1415 | 20.5 s | 1.45 s | 18 min |
| 2 ns | 2 ns | KLU | 11.5 | 1416 | 21.8 s | 1.56 s | 19 min |

- KLU does not run .noise (ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'"). We set it after the .noise runs, and it gave no gain, because the matrix factor and solve take under 10 % of the time. The bench keeps the default solver.
- With the same trrandom sequence (NT = 2 ns, 10 samples), a largest step of 2 ns moved the samples by 0.54 % rms from steps of 0.2 ns, and the ratio by -0.46 %.
- The full run took 926 s, which is 15.4 of the 60 processor-minutes of the schematic stages. It does not fit the CI budget, so the schematic run is `make trnoise`, on request only. The trnoise tests that CI runs take 39 s of processor time in all, about 20 s of it the ideal run and 10 s the three static runs.

### Commands

Every figure was made at commit 99a1609 with the files of this note uncommitted, and with build/xschem/ota.spice up to date for `make ota-netlist`. Scratch runs went under /tmp.

| Figure | Command |
|---|---|
| static case, ideal runs | `tclsh tests/trnoise.test -match trnoise-static` and `-match trnoise-ideal`, which print the figures |
| first schematic run at tt | the bench with the tt libraries and the op-amp of build/xschem/ota.spice in the kit network, run with `ngspice -b deck.sp` under `/usr/bin/time` in a scratch folder with the kit's .spiceinit |
| settings table | the same deck with `samples`, `noise_step` and `max_step` changed, `rusage all` after `tran`, and `option klu` after the .noise runs for the KLU rows |
| ideal ratio for each NT | the squared weights of straight-line noise samples over the window, summed in Python |

## Overload and latch

### Overload and the low state

The integrator integrates for 20 ns and is reset from 20.5 to 39.5 ns of each 40 ns period. In reset the C_INT switches and the input short close, so each op-amp input sits at its output through the switch and C_INT discharges. In normal operation the outputs stay within +/-0.2 V of VOCM (0.65 V) and the inputs stay at the source common mode, which equals VOCM.

Two things leave that range.

- An input beyond full scale, or a source common mode far from VOCM, clips the outputs and drives the op-amp's inner nodes to their limits. The next reset phases must bring the output common mode and the residue back to what they are without the overload. DR14 saw two periods after 0.4 V of differential drive.
- With the switches closed the op-amp also has a low DC state, with the input pair off and the outputs floating at the source common mode (near 0.1 V when the sweep starts). It exists only while the source common mode is low enough.

We hold both with our own rows in signoff/integrator.toml, at every corner.

| Row | Figure | Limit |
|---|---|---|
| recovery_periods | overload.recovery_periods | at most 2 |
| latch_cm_v | overload.latch_cm_v | at most VOCM - 0.3 V = 0.35 V |

### The bench

benches/overload.sp instantiates the cell as signoff does (`xdut vdd vss sourcep sourcen inp inn outp outn vocm ibias reset resetb integrator`), with 0.5 pF on each output, IBIAS 20 uA from VDD and VOCM 0.65 V. Sources and the clock are ideal.

| Run | Source | Clock |
|---|---|---|
| reference | VOCM, no input | from 0 s |
| differential_plus, differential_minus | +100 mV or -100 mV differential from 100 ps to 1 us, twice full scale | from 1 us |
| common_up, common_down | both sides 0.3 V above or below VOCM from 100 ps to 1 us | from 1 us |
| latch sweep | both sides at one common mode, DC | switches closed |

The clock integrates for 20 ns and resets from 20.5 to 39.5 ns of each period, so the phases of the reference and of every overload run fall at the same instants after 1 us. Each transient runs to 1.16 us, four periods after the drive.

- Each run reads the output common mode and v(outp) - v(outn) at the end of each of the four reset phases after 1 us, 100 ps before the switches start to open.
- A period counts as recovered when its output common mode lies within 10 mV and its residue within +/-1 mV of the reference's readings at the same instant, and every later period does too. A drive still out at the fourth period prints 5 with a line that says so.
- recovery_periods is the largest count of the four drives, and each drive's count prints as periods_DRIVE.
- The reference removes the systematic output common-mode error, which reads +5.0 mV at ss_slowrc and -3.7 mV at ff_fastrc (DR19).
- The transients start from the operating point in the integrate configuration, where R_IN holds the inputs at VOCM and the low-state .nodeset does not hold. The reference starts within 5.3 mV of VOCM at every corner.

### The latch sweep

The sweep closes the switches, starts from a .nodeset with the outputs and inputs at 0.1 V and steps both sources from 0.1 V to 0.55 V in 10 mV. Each point starts from the one before, so the sweep stays in the low state as long as that state exists and then jumps.

- A point is low when its output common mode lies nearer the source common mode than VOCM, that is below their midpoint. In the low state the outputs sit within a few mV of the source, and in the normal state within a few mV of VOCM.
- latch_cm_v is the source common mode of the highest low point, so it is resolved to 10 mV. A low point after the jump is reported and counted.
- A first point that is not low means the .nodeset did not hold and nothing was measured. The bench then prints the top of the sweep, 0.55 V, which fails the row, with a line that says why. A sweep still low at its top prints the top as well.
- We sweep upward, as DR20 asks. The downward sweep from the design point stays in the normal state to 0 V at tt and finds nothing.

The DC sweep is the rule, not a slow transient ramp. A ramp of 0.1 V/us from the same start held the low state to 0.352 V at tt, where the DC sweep ends at 0.30 V. The op-amp leaves the low state slowly near its end, so a ramp reads high.

### Ideal case

tests/overload.test runs the bench on an ideal op-amp (tests/cases/integrator/overload_ota.sp) inside the kit network. Its outputs are clamped, and an overload memory of known kick and 40 ns decay rides on the output common mode. The case table and the hand values are in tests/cases/integrator/README.md.

| Case | Expected by hand | Printed |
|---|---|---|
| overload_ideal | 21.90, 8.06 mV (differential) and 14.14, 5.20 mV (common mode) at periods 1 and 2, 2 periods each, latch 0.25 V | 21.84, 7.99 and 14.07, 5.13 mV, recovery_periods 2, latch_cm_v 0.25 |
| overload_past | 3 periods each, latch 0.36 V | 3, 0.36, both rows fail |
| overload_first_worst, overload_last_worst | 3, 2, 2, 2 and 2, 2, 2, 3 | 3 both |
| overload_residue | residue 4.32, 1.59, 0.59 mV, common mode unchanged | 1, 1, 3, 3 |
| overload_stuck | no recovery | 5 with the line |
| overload_no_low | no low state at 0.1 V | 0.55 with the line, fails |
| overload_garbled | | the run fails |

`tclsh tests/overload.test` passes its 13 tests in 14 s of processor time.

### Figures on the schematic

The cell is build/xschem/integrator.spice, the ota with the cell's own network of rin, cint and reset_switch. It was written at 23:59 and is what `make integrator-netlist` leaves at efd36f1 (md5 e30a1e0d660d). The runs were made with the bench of the working tree, not yet committed, on HEAD 99a1609, with nothing under benches/ or the netlist changed by efd36f1.

| Corner | differential_plus | differential_minus | common_up | common_down | recovery_periods | latch_cm_v | Processor time |
|---|---|---|---|---|---|---|---|
| tt | 3 | 3 | 2 | 1 | 3 | 0.30 V | 140 s |
| ss_slowrc | 3 | 3 | 2 | 2 | 3 | 0.31 V | 132 s |
| ff_fastrc | 3 | 3 | 2 | 2 | 3 | 0.28 V | 131 s |
| ss_fastrc | 2 | 2 | 2 | 1 | 2 | 0.32 V | 170 s |
| ff_slowrc | 3 | 3 | 2 | 2 | 3 | 0.29 V | 150 s |
| sf_highr_lowc | 2 | 2 | 2 | 1 | 2 | 0.30 V | 259 s |
| fs_lowr_highc | 3 | 3 | 2 | 1 | 3 | 0.29 V | 95 s |

latch_cm_v meets its row at every corner, by 30 to 70 mV. recovery_periods misses its row at five corners, always on the differential drives. Their readings at the end of the second period:

| Corner | Output common mode from the reference | Residue from the reference |
|---|---|---|
| tt | 10.8 mV | 2.00 mV |
| ss_slowrc | 20.3 mV | 0.76 mV |
| ff_fastrc | -0.1 mV | 3.51 mV |
| ff_slowrc | 12.1 mV | 4.41 mV |
| fs_lowr_highc | 10.9 mV | 3.98 mV |

At the end of the first period the differential drives leave the output common mode 129 to 309 mV high and the residue at 16 to 89 mV. The common-mode drives recover in one or two periods everywhere.

We list the miss with its figure (DR19). The reset phase shorts only C_INT and the op-amp inputs, so the op-amp's own saturated nodes, the first-stage outputs with the Miller capacitors and the output CMFB, recover at their own pace. Section IV-A of the reference also shorts the op-amp's stage outputs during reset.

We tried the simplest form once, at tt, in a scratch copy of the netlist: one reset_switch between the first-stage outputs N1P and N1N, gated by RESET and RESETB. It made the recovery worse, 5 periods (not recovered in four). The output common mode read as before (194, 10.8, -3.8 mV), but the residue stayed at 14.0, 15.1, 9.6 and 5.9 mV, because the short takes away the gain that nulls the residue in reset. The common-mode part of the miss (10.8 mV at tt, 20.3 mV at ss_slowrc) comes from the output CMFB and does not depend on the first stage.

What would shorten the recovery therefore needs its own study. The candidates we have not simulated are a short that discharges the Miller capacitors without removing the first stage's gain in reset, the reference's full scheme with the input short taking the current, and a clamp that keeps the output CMFB out of saturation during overload. Until then the row stays listed with its figure of 3 periods.

### Cost

One bench run on the schematic takes 95 to 260 s of processor time. The five transients take about 75 s at tt (the reference 24 s, each drive 12 to 14 s) and the DC sweep the rest.

| Setting, tt | Transients only | Largest change from 0.2 ns steps, period 1 | Periods 2 to 4 |
|---|---|---|---|
| largest step 0.2 ns | 314 s | | |
| 0.5 ns | 160 s | 0.15 mV | 0.01 mV |
| 1 ns | 93 s | 0.06 mV | 0.02 mV |
| 2 ns (chosen) | 74 s | 0.78 mV of 48 mV | 0.05 mV |
| 2 ns with .options klu | 175 s | the same readings | |

The first period reads hundreds of mV of common mode and tens of mV of residue on the drives that decide the count, far from either limit, so 2 ns does not move a count.

| Latch sweep step, tt | Sweep alone | Fallbacks |
|---|---|---|
| 2 mV | 116 s | 5 |
| 5 mV | 100 s | 5 |
| 10 mV (chosen) | 63 s | 3 |

- The sweep is cheap while it follows a state, under 3 s for 41 low points at tt with the models loaded. Each point after the jump that Newton cannot reach from the one before costs 15 to 20 s, because ngspice's gmin and source stepping fail before its transient operating point succeeds. The count varies from 0 (ff_fastrc, fs_lowr_highc) to 4 (sf_highr_lowc) and sets the spread of the table above.
- Going straight to the transient operating point (`optran 0 0 0`) was cheaper where it worked, but at tt in the bench it stopped with "timestep too small", which voids the run, and a short transient left the first point between the states.
- Points after the jump can rest between the states before they reach VOCM, 0.52 to 0.63 V at 10 mV past the last low point at five corners. The midpoint rule counts them as normal. We have not found out whether these are a third DC state or points that ngspice accepted on the way.
- With seven corners the bench takes about 18 processor-minutes, too much for the CI budget as it stands. A row held at tt alone, or the sweep at tt and the transients at the corners, are the obvious cuts. We leave that choice to the sign-off configuration.

### Commands

Each corner run, from the repository root, with the corner's sections (`tt typ typ`, `ss wcs wcs`, `ff bcs bcs`, `ss bcs bcs`, `ff wcs wcs`, `sf wcs bcs`, `fs bcs wcs`):

```
run=/tmp/overload_tt; mkdir -p $run
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{ head -1 benches/overload.sp
  printf '%s\n' ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
    ".lib $models/cornerCAP.lib cap_typ" ".param vdd=1.2" ".temp 27" \
    ".include $PWD/build/xschem/integrator.spice"
  tail -n +2 benches/overload.sp; } > $run/deck.sp
(cd $run && PDK=ihp-sg13g2 /usr/bin/time -f '%U s' ngspice -b deck.sp)
```

Tests: `tclsh tests/overload.test`.


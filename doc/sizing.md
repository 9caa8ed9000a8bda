# Op-amp sizing

The op-amp is the fully differential two-stage Miller amplifier of the architecture. An NMOS pair M1 on a mirrored tail M1T drives NMOS cascodes M2 into PMOS loads M3. The first-stage outputs drive the PMOS common-source devices M4, and C_C closes the Miller loop from each first-stage output to its output. The NMOS loads of the second stage carry the feed-forward. `sizing/ota.tcl` sizes every device from the gm/ID tables of `make gmid` and writes `sizing/sizes.tcl`, which the generators and netlists read.

All figures below come from `make sizing` at commit 1ab6a92 (tables, then `tclsh sizing/ota.tcl`, then `make gmid-check`). The sizing run ended with every device in saturation and every row met at every corner, and the table check passed all 24 sized devices at all five MOS corners.

## Design

### Feed-forward through the M5 loads

We drive the M5 loads from the opposite inputs through cap_cmim coupling capacitors CF and take the separate NMOS pair out of the design. The choice follows from headroom at the low swing end.

- A separate pair has its source on its own tail node, one Vgs below the input common mode, so at the low output end its Vds is Vgs less 0.2 V whatever VOCM is. In the ff table that leaves 18 to 28 mV over V* at L = 0.5 um and a gm/ID of 10 to 15, and 3 to -27 mV at L = 1 and 2 um, which is the DR8 case.
- M5 at the low end sees VOCM less 0.2 V, 0.45 V at our VOCM. Its margin is 170 to 176 mV at every corner.
- M5 is a load the output needs anyway, so the feed-forward adds no output conductance. A separate pair at L = 0.5 um has a gm/gds of 12 to 16, so its gds alone would have loaded the output more than M4 does.

M5 and the small M5C sit side by side under each output. The output CMFB drives the M5C gates directly and the M5 gates through RF, so both share one gate voltage at DC and together sink whatever M4 gives. Above the RF corner of about 2 MHz, CF passes the opposite input to M5 and only M5C stays in the common-mode loop. The coupling leaves a pole-zero pair near 2 MHz in the differential path. It is weak, because the Miller path has a gain of about 180 at 2 MHz against a feed-forward term of about 0.5.

That shared gate is also the drain of the output CMFB's reference-side device, so its level sets that device's headroom. We therefore run M5 and M5C at a gm/ID of about 7.5, which puts the gate near 0.53 V at tt and gives the reference side 51 mV over V* at ff.

### First stage and its bias

- The cascode gate comes from a replica branch. MBP sources 24 uA into the diode MB2, a unit of M2's length, which stands on RB in rppd, and RB returns into the real tail node. The M1 drains therefore sit one RB drop above the tail, and the drop follows the input common mode and the process. The branch current is part of the tail current, so M1 carries (M1T less MBP)/2.
- The first-stage common mode comes from MR4, a diode-connected replica of M4 at M4's current density, one Vsg below VDD. The first-stage CMFB compares each first-stage output with that voltage in two NMOS pairs (MC), gates only, so nothing loads the cascoded nodes. The reference-side drains feed the diode MCD that M3 mirrors 5 to 1, and the output-side drains feed MCL.
- The output CMFB senses each output through RS (rppd, 15 to 19 times the output resistance) with CS across it, and compares the midpoint with VOCM in the pair MO. The sense side feeds the diode MOP, its mirror MOM loads the reference side, and that drain is the M5C and RF gate node.
- IBIAS enters two units of MB0. Every NMOS current source is a count of the same 5/1 um unit, so each unit carries 10 uA at the reference's Vds. The tail has 44 units, so the tail fault keeps 11.

### Operating point at every corner

The sizing code solves the node voltages of each of the seven sign-off corners from the tables, with body effect from the node voltages and each mirror at its own Vds, then sets the outputs to their common mode and to 0.2 V either side. The NMOS mirror outputs run from 6 % below (tail) to 21 % above (MBN) their design current, because a 5/1 um NMOS has a gm/gds of only about 25. M4 therefore carries 676 uA at tt against the 560 uA of its replica ratio. The currents in `sizes.tcl` are the tt values.

VOCM is chosen by the code as the value from 0.60 to 0.70 V in 10 mV steps with the largest lowest margin. The tail at ss_fastrc limits it from below and the output CMFB's reference side at ff_fastrc from above, and the two meet at 0.65 V.

| VOCM | lowest Vds - V* | where |
|---|---|---|
| 0.60 V | 14 mV | M1T, ss_fastrc |
| 0.63 V | 39 mV | M1T, ss_fastrc |
| 0.65 V | 51 mV | MO reference side, ff_fastrc |
| 0.67 V | 35 mV | MO reference side, ff_fastrc |
| 0.70 V | 12 mV | MO reference side, ff_fastrc |

## Sizes

Every device is a count of 5 um fingers. Counts are per device, and the last column gives the number of devices of the group in the op-amp.

| Group | Model | L (um) | Fingers | tt current (uA) | Devices |
|---|---|---|---|---|---|
| M1 (cell `pair`) | sg13_lv_nmos | 0.5 | 8 | 195 | 2 |
| M1T (cell `tail_mirror`, with MB0) | sg13_lv_nmos | 1 | 44 | 414 | 1 |
| M2 | sg13_lv_nmos | 0.5 | 12 | 195 | 2 |
| M3 | sg13_lv_pmos | 3 | 30 | 195 | 2 |
| M4 | sg13_lv_pmos | 0.3 | 56 | 676 | 2 |
| M5 | sg13_lv_nmos | 0.5 | 5 | 563 | 2 |
| M5C | sg13_lv_nmos | 0.5 | 1 | 113 | 2 |
| MB0 | sg13_lv_nmos | 1 | 2 | 20 | 1 |
| MBN, MR4N | sg13_lv_nmos | 1 | 2 | 24 | 1 each |
| MBPD, MBP | sg13_lv_pmos | 1 | 8 | 24 | 1 each |
| MB2 | sg13_lv_nmos | 0.5 | 1 | 24 | 1 |
| MR4 | sg13_lv_pmos | 0.3 | 2 | 24 | 1 |
| MC | sg13_lv_nmos | 0.5 | 1 | 20 | 4 |
| MCT | sg13_lv_nmos | 1 | 4 | 39 | 2 |
| MCD, MCL | sg13_lv_pmos | 3 | 6 | 39 | 1 each |
| MO | sg13_lv_nmos | 0.5 | 1 | 19 | 2 |
| MOT | sg13_lv_nmos | 1 | 4 | 38 | 1 |
| MOP, MOM | sg13_lv_pmos | 1 | 1 | 19 | 1 each |

| Passive | Value | Made of |
|---|---|---|
| C_C | 1.093 pF a side | 7 cap_cmim units of 10.15 by 10.15 um |
| CF | 1.249 pF a side | 8 cap_cmim units |
| RB | 9.5 kOhm | rppd, 37 squares |
| RF | 58 kOhm a side | rppd, 222 squares |
| RS | 54 kOhm a side | rppd, 206 squares |
| CS | 50 fF a side | |

Two lengths differ from the start values of DR3, and we checked both against the alternative with the same code.

- M2 stays at L = 0.5 um. At L = 1 um the replica's single unit runs at a higher density than M2, the M1 drains rise, and the lowest margin falls to 33 mV (VOCM then moves to 0.62 V). The cascode pole also drops and the unity-gain frequency at ss_slowrc falls to 221 MHz, for 1 dB more gain.
- M3 is at L = 3 um. At L = 2 um the gain at ff_fastrc falls by 1.3 dB and the noise rises by 0.1 nV/rtHz, with no gain in headroom.

M1 is the 40/0.5 um pair that `layout/primitives/build.tcl` already draws. The tail mirror changes from 1 and 20 units at 20 uA to 2 and 44 units at 10 uA each, so the generator must follow `sizes.tcl`.

We allow 50 fF of wiring at each output, 20 fF at each first-stage output and each M5 gate, and 30 fF at each input. These are our allowances until the layout exists.

## Figures at every corner

The rows as the sizing code prints them:

```
figure                             tt  ss_slowrc  ff_fastrc  ss_fastrc  ff_slowrc sf_highr_lowc fs_lowr_highc      worst           limit  margin
dc gain dB                      71.22      72.07      70.12      71.83      70.24      71.23      71.03  ff_fastrc          60  +10.12, goal 66 +4.12
unity gain MHz                 293.06     264.18     326.25     303.07     284.94     309.50     278.53  ss_slowrc         200  +64.18
phase margin integrate deg      90.12      94.00      85.93      88.48      91.40      87.32      92.59  ff_fastrc          50  +35.93
phase margin reset deg          74.63      77.40      71.45      73.47      75.48      72.55      76.40  ff_fastrc          50  +21.45
noise 1 MHz nV/rtHz              6.49       6.68       6.31       6.69       6.29       6.58       6.40  ss_fastrc           8   +1.31
offset 3 sigma mV                3.71       3.71       3.71       3.71       3.71       3.71       3.71  ss_fastrc           6   +2.29
supply mA                        1.95       1.90       2.00       1.90       2.01       1.90       2.00  ff_slowrc           3   +0.99

gain at the swing ends dB       69.95      70.64      69.04      70.44      69.09      70.04      69.67
gm1/(2 pi C_C) MHz              369.2      321.8      428.3      390.4      352.8      401.4      342.9
feed-forward term                0.52       0.49       0.56       0.55       0.49       0.55       0.50
gmf/gm1 at the ugf               1.43       1.48       1.39       1.45       1.41       1.41       1.45
Miller zero MHz                  -711       -660       -771       -711       -717       -732       -693
output pole gm4/C_out MHz        1567       1536       1611       1532       1615       1553       1584
output pole / ugf                5.35       5.81       4.94       5.05       5.67       5.02       5.69
sense R / output R               17.3       18.9       15.7       15.4       19.3       18.5       16.0
first-stage CM error mV          -0.2       -3.6        2.7       -3.2        2.4        2.4       -2.8
output CM error mV               -1.1        4.3       -7.1        4.2       -7.0       -1.5       -0.7
```

The DC gain takes each device's gds at its own Vds and Vsb, with RS loading each output and the gds of M5 and M5C. The first-stage CMFB adds only its gate capacitance, and the feed-forward adds nothing at DC through CF.

Every device keeps at least 51 mV over V* at both swing ends and every corner. The tightest are the output CMFB's reference side at ff (51 mV), M1T at ss (56 to 58 mV), M1 at ss_fastrc (58 mV), where the low rppd corner shortens the RB drop, and M2 at the high output end at ff_slowrc and fs_lowr_highc (62 and 64 mV). The full table is in `build/sizing/report.txt`.

| Row | Binding corner | Worst figure | Limit | Margin |
|---|---|---|---|---|
| dc_gain | ff_fastrc | 70.12 dB | 60 dB | 10.12 dB, 4.12 dB over the 66 dB goal |
| unity_gain | ss_slowrc | 264.2 MHz | 200 MHz | 32 % |
| phase_margin | ff_fastrc, reset | 71.5 deg | 50 deg | 21.5 deg |
| input_noise | ss_fastrc | 6.69 nV/rtHz | 8 nV/rtHz | 1.31 nV/rtHz |
| offset | all, A_VT only | 3.71 mV | 6 mV | 2.29 mV |
| supply_current | ff_slowrc | 2.01 mA | 3 mA | 0.99 mA |

The unity-gain frequency binds where slow NMOS meets the high cap_cmim corner. The gain binds at ff, where M1 and M3 have their highest gds and the first stage its lowest output resistance (49 kOhm against 59 kOhm at tt). The noise sits near 6.5 nV/rtHz as DR9 asks. At tt M1 gives 5.6 nV/rtHz, of which flicker noise is about two thirds of the power at 1 MHz, and M3 gives 3.2 nV/rtHz. The second stage adds under 0.1 nV/rtHz. M3 runs at a gm/ID of 6 to keep its share down.

The output CMFB leaves up to 7.1 mV of systematic common-mode error at ff, because the drains of its pair sit at different voltages there and a 0.5 um NMOS has little output resistance. The startup row allows 10 mV, so the startup bench should be watched at ff.

## Fault predictions

| Fault | Prediction | Verdict |
|---|---|---|
| half the width of M1 (4 fingers) | 8.50 to 9.11 nV/rtHz | caught at all seven corners |
| a quarter of the tail's units (11), reference unchanged | 66.0 MHz at ss_slowrc, 72.1 MHz at ss_fastrc | caught at both ss corners |
| the same, at tt, ff_fastrc, ff_slowrc, sf and fs | no figure | unknown |

With a quarter of the tail, M1 carries about 40 uA. The first-stage CMFB then lifts the first-stage outputs by over 100 mV (0.82 V at ss_slowrc) to cut M3's current, which also cuts M4's current and pulls the M5 gates down. At the other five corners one device of the faulted op-amp leaves the tables, on the Vds axis (tt, ff_fastrc, fs) or on the Vsb axis (ff_slowrc, sf). The code reports these as having no figure rather than extrapolate. The faulted op-amp is plainly far from its operating point there, but that is not a computed figure.

## Checks of the model

- Operating point. `doc/study/ota_core_tt.sp` holds the tt core with the units above, and holds the first-stage outputs, the M5 gate and the outputs at the sizing's voltages. An ngspice operating point gives the tail, M1 drain, cascode gate, RB node, replica and output CMFB tail voltages within 0.2 mV of the sizing code and the M1 current within 0.03 %. The held output takes 0.24 uA against 676 uA through M4, and the held CMFB node 1 nA against 19 uA.
- Output resistances. `doc/study/ota_rout_tt.sp` holds the same core with both stages' outputs held at DC through 1 GH and injects 1 A at 1 Hz. It gives 59.2 kOhm for the first-stage half circuit against 58.8 kOhm from the tables, and 3.10 kOhm at the output (without RS) against 3.10 kOhm, so the gain formula holds at tt within 0.1 dB.
- Small signal. `tests/sizing.test` builds the same half circuit as a fully differential ngspice deck, with the coupling network and the cascode pole, and compares the unity-gain frequency and both loop margins within 0.2 %.
- Gain, noise and offset are compared with hand calculations in the same tests. The offset of a 40/0.5 um pair alone is 3.70 mV, the architecture's figure.
- Tables. `make gmid-check` compares each sized device's table look-up with a direct ngspice operating point at its tt current, Vds and Vsb at all five MOS corners (120 checks, all within 5 mV, 2 % and 2 %).

## Limits of the estimate

- The tables hold Cgg and Cdd only, so M4's gate-drain capacitance sits in C1 and C2 rather than across C_C. With all of M4's drain capacitance (0.22 pF) moved across C_C, the unity-gain frequency at ss_slowrc falls from 264 to 235 MHz, still above the row.
- The reset configuration has the reset switch across C_INT (130 and 250 Ohm, the worse margin printed) and no input short, because the integrator work has not chosen that scheme yet.
- The common-mode loops are sized at their DC balance only. Their stability is left to the cmstep bench and the Tian probes.
- Mismatch enters the offset through A_VT alone. The CMFB amplifiers' mismatch moves the common modes, not the differential offset.

## Running it

`make sizing` runs `make gmid`, then `tclsh sizing/ota.tcl`, then `make gmid-check` on `build/sizing/devices.tcl`, in about 100 s with three jobs when the tables are rebuilt. The sizing code prints the report, writes it to `build/sizing/report.txt` and exits 1 when a device leaves saturation, a row's limit or a design rule (gmf/gm1 of at least 1.2, zero in the left half-plane, output pole at least 2.5 times the unity-gain frequency, sense dividers at least ten times the output resistance) is missed at any corner. The design choices (lengths, gm/ID targets, unit counts, the unity-gain target) sit at the top of `sizing/ota.tcl`.

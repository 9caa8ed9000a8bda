# Op-amp sizing

The op-amp is the fully differential two-stage Miller amplifier of the architecture. An NMOS pair M1 on a mirrored tail M1T drives NMOS cascodes M2 into PMOS loads M3. The first-stage outputs drive the PMOS common-source devices M4, and C_C closes the Miller loop from each first-stage output to its output. The NMOS loads of the second stage carry the feed-forward. `sizing/ota.tcl` sizes every device from the gm/ID tables of `make gmid` and writes `sizing/sizes.tcl`, which the generators and netlists read.

All figures below come from `make sizing` at commit 5009721 (tables, then `tclsh sizing/ota.tcl`, then `make gmid-check`). The sizing run ended with every device in saturation and every row met at every corner, and the table check passed all 24 sized devices at all five MOS corners.

## Design

### Feed-forward through the M5 loads

We drive the M5 loads from the opposite inputs through cap_cmim coupling capacitors CF and take the separate NMOS pair out of the design. The choice follows from headroom at the low swing end.

- A separate pair has its source on its own tail node, one Vgs below the input common mode, so at the low output end its Vds is Vgs less 0.2 V whatever VOCM is. In the ff table that leaves 18 to 28 mV over V* at L = 0.5 um and a gm/ID of 10 to 15, and 3 to -27 mV at L = 1 and 2 um, which is the DR8 case.
- M5 at the low end sees VOCM less 0.2 V, 0.45 V at our VOCM. Its margin is 175 to 178 mV at every corner.
- M5 is a load the output needs anyway, so the feed-forward adds no output conductance. A separate pair at L = 0.5 um has a gm/gds of 12 to 16, so its gds alone would have loaded the output more than M4 does.

M5 and the small M5C sit side by side under each output. The output CMFB drives the M5C gates directly and the M5 gates through RF, so both share one gate voltage at DC and together sink whatever M4 gives. Above the RF corner of about 2 MHz, CF passes the opposite input to M5 and only M5C stays in the common-mode loop. The coupling leaves a pole-zero pair near 2 MHz in the differential path. It is weak, because the Miller path has a gain of about 180 at 2 MHz against a feed-forward term of about 0.45.

That shared gate is also the drain of the output CMFB's reference-side device, so its level sets that device's headroom. We therefore run M5 and M5C at L = 0.3 um and a gm/ID of about 8, which puts the gate near 0.56 V at tt and gives the reference side 65 mV over V* at ff. The CMFB pair itself is at L = 1 um to keep its common-mode error down (see below).

### First stage and its bias

- The cascode gate comes from a replica branch. MBP sources 24 uA into the diode MB2, a unit of M2's length, which stands on RB in rppd, and RB returns into the real tail node. The M1 drains therefore sit one RB drop above the tail, and the drop follows the input common mode and the process. The branch current is part of the tail current, so M1 carries (M1T less MBP)/2.
- The first-stage common mode comes from MR4, a diode-connected replica of M4 at M4's current density, one Vsg below VDD. The first-stage CMFB compares each first-stage output with that voltage in two NMOS pairs (MC), gates only, so nothing loads the cascoded nodes. The reference-side drains feed the diode MCD that M3 mirrors 5 to 1, and the output-side drains feed MCL.
- The output CMFB senses each output through RS (rppd, 15 to 19 times the output resistance) with CS across it, and compares the midpoint with VOCM in the pair MO. The sense side feeds the diode MOP, its mirror MOM loads the reference side, and that drain is the M5C and RF gate node.
- IBIAS enters two units of MB0. Every NMOS current source is a count of the same 5/1 um unit, so each unit carries 10 uA at the reference's Vds. The tail has 44 units, so the tail fault keeps 11.

### Compensation of the two CMFB loops

Both common-mode loops crossed near 18 MHz with under 5 deg of margin. The M3 gates are a low-resistance node, but they carry the gate area of both M3 devices and of MCD, so by our estimate their pole sits near 12 MHz, inside the first-stage CMFB loop. A further 1 pF at the M3 gates barely moved the margins, and 0.1 to 1 pF at VGC made them worse.

- CP runs from each first-stage output to the M3 gates, a Miller capacitor across M3 for the common mode. It splits the poles of this loop. The M3 gates are still at AC ground for the differential signal, so CP is a load on N1 there, which lowers the unity-gain frequency (230 MHz at tt, 214 MHz at ss_slowrc) and raises the differential phase margin.
- CS across RS went from 50 fF to 200 fF. The lead it gives the output CMFB offsets what CP takes from that loop.

With ideal capacitors of 2 pF a side and CS still at 50 fF, the first-stage loop reached 56 deg in integrate at tt, with 4 pF 67 deg and with 6 pF 70 deg, while the output loop fell to 59 deg at sf_highr_lowc until CS went up. We took 46 units, 7.18 pF, an even count so that both sides share a centroid. The sizing code adds CP to the N1 capacitance, so its unity-gain figures still match the ac bench.

### Operating point at every corner

The sizing code solves the node voltages of each of the seven sign-off corners from the tables, with body effect from the node voltages and each mirror at its own Vds, then sets the outputs to their common mode and to 0.2 V either side. The NMOS mirror outputs run from 6 % below (tail) to 21 % above (MBN) their design current, because a 5/1 um NMOS has a gm/gds of only about 25. M4 therefore carries 676 uA at tt against the 560 uA of its replica ratio. The currents in `sizes.tcl` are the tt values.

VOCM is chosen by the code as the value from 0.60 to 0.70 V in 10 mV steps with the largest lowest margin. The tail at ss_fastrc limits it from below and M2 at the high output end at ff_slowrc from above, and the two meet at 0.65 V.

| VOCM | lowest Vds - V* | where |
|---|---|---|
| 0.60 V | 14 mV | M1T, ss_fastrc |
| 0.63 V | 39 mV | M1T, ss_fastrc |
| 0.65 V | 56 mV | M1T, ss_fastrc |
| 0.66 V | 53 mV | M2 at the high output end, ff_slowrc |
| 0.70 V | 16 mV | M2 at the high output end, ff_slowrc |

## Sizes

Every device is a count of 5 um fingers. Counts are per device, and the last column gives the number of devices of the group in the op-amp.

| Group | Model | L (um) | Fingers | tt current (uA) | Devices |
|---|---|---|---|---|---|
| M1 (cell `pair`) | sg13_lv_nmos | 0.5 | 8 | 195 | 2 |
| M1T (cell `tail_mirror`, with MB0) | sg13_lv_nmos | 1 | 44 | 414 | 1 |
| M2 | sg13_lv_nmos | 0.5 | 12 | 195 | 2 |
| M3 | sg13_lv_pmos | 3 | 30 | 195 | 2 |
| M4 | sg13_lv_pmos | 0.3 | 56 | 676 | 2 |
| M5 | sg13_lv_nmos | 0.3 | 3 | 507 | 2 |
| M5C | sg13_lv_nmos | 0.3 | 1 | 169 | 2 |
| MB0 | sg13_lv_nmos | 1 | 2 | 20 | 1 |
| MBN, MR4N | sg13_lv_nmos | 1 | 2 | 24 | 1 each |
| MBPD, MBP | sg13_lv_pmos | 1 | 8 | 24 | 1 each |
| MB2 | sg13_lv_nmos | 0.5 | 1 | 24 | 1 |
| MR4 | sg13_lv_pmos | 0.3 | 2 | 24 | 1 |
| MC | sg13_lv_nmos | 0.5 | 1 | 20 | 4 |
| MCT | sg13_lv_nmos | 1 | 4 | 39 | 2 |
| MCD, MCL | sg13_lv_pmos | 3 | 6 | 39 | 1 each |
| MO | sg13_lv_nmos | 1 | 1 | 19 | 2 |
| MOT | sg13_lv_nmos | 1 | 4 | 38 | 1 |
| MOP, MOM | sg13_lv_pmos | 1 | 1 | 19 | 1 each |

| Passive | Value | Made of |
|---|---|---|
| C_C | 1.093 pF a side | 7 cap_cmim units of 10.15 by 10.15 um |
| CF | 0.625 pF a side | 4 cap_cmim units |
| RB | 9.5 kOhm | rppd, 37 squares |
| RF | 116 kOhm a side | rppd, 444 squares |
| RS | 49 kOhm a side | rppd, 189 squares |
| CS | 200 fF a side | two cap_cmim units of 8.5 by 7.74 um |
| CP | 7.183 pF a side | 46 cap_cmim units of 10.15 by 10.15 um |

Two lengths differ from the start values of DR3, and we checked both against the alternative with the same code.

- M2 stays at L = 0.5 um. At L = 1 um the replica's single unit runs at a higher density than M2, the M1 drains rise, and the lowest margin falls to 33 mV (VOCM then moves to 0.62 V). The cascode pole also drops and the unity-gain frequency at ss_slowrc falls by 40 MHz (to 220 MHz, in the model before M4's gate-drain capacitance was put across C_C), for 1 dB more gain.
- M3 is at L = 3 um. At L = 2 um the gain at ff_fastrc falls by 1.35 dB and the noise rises by 0.1 nV/rtHz, with no gain in headroom.

`layout/primitives/build.tcl` draws the input pair `pair` from M1 (40/0.5 um) and the tail mirror `tail_mirror` from MB0 and M1T (2 and 44 units at 10 uA each, where the first tail mirror had 1 and 20 units at 20 uA). Every other group has its own cell, drawn from the same sizes (Op-amp cells and schematic, Cells).

We allow 50 fF of wiring at each output, 20 fF at each first-stage output and each M5 gate, and 30 fF at each input. These are our allowances until the layout exists.

## Figures at every corner

The rows as the sizing code prints them:

```
figure                             tt  ss_slowrc  ff_fastrc  ss_fastrc  ff_slowrc sf_highr_lowc fs_lowr_highc      worst           limit  margin
dc gain dB                      70.48      71.38      69.37      71.14      69.49      70.51      70.29  ff_fastrc          60   +9.37, goal 66 +3.37
unity gain MHz                 229.27     213.33     246.69     232.22     226.40     234.81     224.25  ss_slowrc         200  +13.33
phase margin integrate deg     109.31     112.83     105.39     107.97     110.18     106.72     111.54  ff_fastrc          50  +55.39
phase margin reset deg          92.52      94.66      89.87      91.54      93.05      90.59      94.09  ff_fastrc          50  +39.87
noise 1 MHz nV/rtHz              6.54       6.73       6.34       6.73       6.34       6.62       6.45  ss_slowrc           8   +1.27
offset 3 sigma mV                3.71       3.71       3.71       3.71       3.71       3.71       3.71  ss_fastrc           6   +2.29
supply mA                        1.95       1.90       2.00       1.90       2.01       1.90       2.00  ff_slowrc           3   +0.99

gain at the swing ends dB       69.39      70.13      68.47      69.92      68.51      69.49      69.10
gm1/(2 pi C_C) MHz              328.9      290.0      376.2      344.3      316.8      352.9      308.7
feed-forward term                2.67       2.67       2.64       2.61       2.69       2.60       2.73
gmf/gm1 at the ugf               1.30       1.33       1.26       1.31       1.28       1.28       1.31
Miller zero MHz                  -124       -109       -143       -132       -118       -136       -114
output pole gm4/C_out MHz        1554       1520       1602       1516       1606       1543       1568
output pole / ugf                6.78       7.12       6.49       6.53       7.09       6.57       6.99
sense R / output R               17.3       18.8       15.8       15.3       19.3       18.5       16.0
first-stage CM error mV          -0.2       -3.6        2.7       -3.2        2.4        2.4       -2.8
output CM error mV                0.8        5.3       -4.1        5.2       -4.1        0.5        1.2
```

The DC gain takes each device's gds at its own Vds and Vsb, with RS loading each output and the gds of M5 and M5C. The first-stage CMFB adds only its gate capacitance, and the feed-forward adds nothing at DC through CF.

Every device keeps at least 56 mV over V* at both swing ends and every corner. The tightest are M1T at ss (56 to 58 mV), M1 at ss_fastrc (58 mV), where the low rppd corner shortens the RB drop, M2 at the high output end at ff_slowrc and fs_lowr_highc (61 and 64 mV), and the output CMFB's reference side at ff (65 mV). The full table is in `build/sizing/report.txt`.

| Row | Binding corner | Worst figure | Limit | Margin |
|---|---|---|---|---|
| dc_gain | ff_fastrc | 69.37 dB | 60 dB | 9.37 dB, 3.37 dB over the 66 dB goal |
| unity_gain | ss_slowrc | 213.3 MHz | 200 MHz | 6.7 % |
| phase_margin | ff_fastrc, reset | 89.87 deg | 50 deg | 39.87 deg |
| input_noise | ss_fastrc | 6.69 nV/rtHz | 8 nV/rtHz | 1.31 nV/rtHz |
| offset | all, A_VT only | 3.71 mV | 6 mV | 2.29 mV |
| supply_current | ff_slowrc | 2.01 mA | 3 mA | 0.99 mA |

The unity-gain frequency binds where slow NMOS meets the high cap_cmim corner. The gain binds at ff, where M1 and M3 have their highest gds and the first stage its lowest output resistance (49 kOhm against 59 kOhm at tt). The noise sits near 6.5 nV/rtHz as DR9 asks. At tt M1 gives 5.6 nV/rtHz, of which flicker noise is about two thirds of the power at 1 MHz, and M3 gives 3.2 nV/rtHz. The second stage adds under 0.1 nV/rtHz. M3 runs at a gm/ID of 6 to keep its share down.

The output CMFB leaves up to 5.3 mV of systematic common-mode error at ss and -4.1 mV at ff. The drains of its pair sit at different voltages at those corners, and the pair's NMOS has little output resistance even at 1 um. The startup row allows 10 mV, so the startup bench should be watched at ss and ff.

## Fault predictions

| Fault | Prediction | Verdict |
|---|---|---|
| half the width of M1 (4 fingers) | 8.57 to 9.17 nV/rtHz | caught at all seven corners |
| a quarter of the tail's units (11), reference unchanged | no figure at any corner (the model of the faulted op-amp leaves the tables) | unknown |

With a quarter of the tail, M1 carries about 40 uA, and the first-stage CMFB must cut the M3 loads to that. At every corner the operating-point iteration then drives a drain below its source (at tt the output CMFB's tail node below ground), which no table holds, and the code reports no figure rather than extrapolate. Before CP was added the model still found figures at ss_slowrc, ss_fastrc and sf_highr_lowc (68.6, 74.9 and 69.6 MHz), after the tables were extended to a Vds of 10 mV and a Vsb of 0.8 V. The schematic agrees that the faulted op-amp has no working operating point (see the op-amp note, Width faults).

## gm/ID tables

`make gmid` sweeps one finger of 5 um (ng = 1, m = 1, the kit's default pre_layout form, as the generators' netlists write every unit) of sg13_lv_nmos and sg13_lv_pmos at mos_tt, ss, ff, sf and fs, 27 C. `gmid/sweep.tcl` runs one ngspice job a device, corner and length, each in its own folder with one thread, and joins the jobs into `build/gmid/DEVICE_CORNER.tbl`. A job keeps its output only when ngspice ends cleanly, its log holds no error line and every row reads back at its bias. The join checks the grid, the row and field counts and every number, and leaves no table when it fails.

| Axis | Points |
|---|---|
| L | 0.13, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 3 and 5 um |
| Vsb | 0 to 0.8 V in 0.2 V |
| Vds | 10 to 40 mV in 10 mV, then 50 mV to 1.2 V in 50 mV |
| Vgs | 0.1 to 1.2 V in 10 mV |

Voltages are magnitudes, source-referred for PMOS. Each table holds 155,400 rows of ID/W, gm/ID, gm/gds, fT, Cgg/W, Cdd/W, Vdsat, the drain current noise density over W at 1 MHz and 100 MHz, and Cgd/W. `make -j8 gmid` took 45 s on this machine (268 s of processor time, with other jobs running), so about 2.5 minutes on two cores.

Every column comes from the PSP device's own operating-point values in a DC sweep.

- Cgg is the model's cgg plus both overlap capacitances, because the model's cgg leaves them out. fT is gm/(2 pi Cgg) with that Cgg, and matches the model's own fug.
- Cdd is cdd plus the gate-drain overlap plus the drain junction at the kit's default drain area (w x 0.34 um). A layout that shares drains will have less.
- Cgd is the gate-drain overlap plus the model's intrinsic cgd, the Miller capacitance of a device.
- The noise is sid + sfl/f, the thermal density plus the flicker density at 1 Hz over f. Every low-voltage model card sets the flicker exponent to 1.

`tests/gmid_sweep.test` compares two table points with a second simulation of the same device (a direct op, an ac run for the capacitances and a .noise run through a 0 V source): an NMOS at tt (L 0.5 um, Vsb 0.2 V, Vds 0.3 V, Vgs 0.55 V) and a PMOS at sf (L 1 um, Vsb 0.4 V, Vds 0.6 V, Vgs 0.7 V). ID/W, gm/ID, gm/gds and Vdsat agree exactly, fT and Cgg/W within 0.05 %, Cdd/W within 0.26 %, Cgd/W within 1 % (the ac run's gate current under a drain drive), and the noise within 0.08 % at 1 MHz and 0.44 % at 100 MHz. The tests hold these to 1 % (2 % for noise).

`gmid/lookup.tcl` reads a table whole, checks it as strictly as the join, and interpolates in Vgs, Vds, Vsb and L (ID/W in its logarithm, the rest linearly). It looks up by Vgs, or finds the Vgs of a given ID/W or gm/ID. A point off the grid, a missing corner or a file named for one corner that holds another fails. A table loads in about 1.5 s.

The table check, `make gmid-check`, runs a direct ngspice operating point of every sized device as the generators draw it (5 um fingers, the device's own finger count) at its tt current, Vds and Vsb at all five MOS corners, and compares Vgs (5 mV), ID/W (2 %) and gm/ID (2 %) with the table. All 120 comparisons pass. The largest deviations are 0.18 mV in Vgs, 0.27 % in ID/W (M2) and 0.07 % in gm/ID. Fed a table swept at 20 um fingers, the check fails on the header's finger width and on the figures. At the slice's points ID/W is 40 to 54 % off for NMOS and 15 to 25 % for PMOS, and Vgs 24 to 40 mV, while NMOS gm/ID moves by only 1.7 %. A check of gm/ID alone would therefore have passed the wrong table.

## Checks of the model

- Operating point. `doc/study/ota_core_tt.sp` holds the tt core with the units above, and holds the first-stage outputs, the M5 gate and the outputs at the sizing's voltages. An ngspice operating point gives the tail, M1 drain, cascode gate, RB node, replica and output CMFB tail voltages within 0.2 mV of the sizing code and the M1 current within 0.03 %. The held output takes 0.16 uA against 676 uA through M4, and the held CMFB node 2.5 nA against 19 uA.
- Output resistances. `doc/study/ota_rout_tt.sp` holds the same core with both stages' outputs held at DC through 1 GH and injects 1 A at 1 Hz. It gives 59.2 kOhm for the first-stage half circuit against 58.8 kOhm from the tables, and 2.85 kOhm at the output (without RS) against 2.85 kOhm, so the gain formula holds at tt within 0.1 dB.
- Small signal. `tests/sizing.test` builds the same half circuit as a fully differential ngspice deck, with the coupling network and the cascode pole, and compares the unity-gain frequency and both loop margins within 0.2 %.
- Gain, noise and offset are compared with hand calculations in the same tests. The offset of a 40/0.5 um pair alone is 3.70 mV, the architecture's figure.
- Tables. `make gmid-check` compares each sized device's table look-up with a direct ngspice operating point at its tt current, Vds and Vsb at all five MOS corners (120 checks, all within 5 mV, 2 % and 2 %).

## Limits of the estimate

- M4's gate-drain capacitance (overlap and intrinsic, the tables' cgd_w, 134 fF a side at tt) is taken out of both node totals and put across C_C. Before it was, the unity-gain frequency came out 10.4 % above the schematic's ac bench at tt and ff_fastrc. It now comes out 3.6 % above at both.
- The reset configuration has the reset switch across C_INT (130 and 250 Ohm, the worse margin printed) and no input short, because the integrator work has not chosen that scheme yet.
- The common-mode loops are sized at their DC balance only. Their stability is left to the cmstep bench and the Tian probes.
- Mismatch enters the offset through A_VT alone. The CMFB amplifiers' mismatch moves the common modes, not the differential offset.

## Running it

`make sizing` runs `make gmid`, then `tclsh sizing/ota.tcl` (`make sizes`), then `make gmid-check` on `build/sizing/devices.tcl`, in about 100 s with three jobs when the tables are rebuilt. The width-fault builds run `make sizes` alone, because their patches change only the sizes. The sizing code prints the report, writes it to `build/sizing/report.txt` and exits 1 when a device leaves saturation, a row's limit or a design rule (gmf/gm1 of at least 1.2, zero in the left half-plane, output pole at least 2.5 times the unity-gain frequency, sense dividers at least ten times the output resistance) is missed at any corner. The design choices (lengths, gm/ID targets, unit counts, the unity-gain target) sit at the top of `sizing/ota.tcl`.

# Op-amp cells and schematic

Every device group of the sized op-amp is a primitive cell, drawn by `layout/primitives/build.tcl` from `sizing/sizes.tcl`. The schematic `xschem/ota.sch` instantiates only these cells, and `make ota-netlist` writes `build/xschem/ota.spice`, the xschem netlist of `ota` followed by the subcircuit of every cell it uses. signoff reads that file as the schematic of `ota` (`signoff/ota.toml`).

The cell subcircuits in that netlist leave out the dummies whose terminals all sit on one net (`xschem/drop_dummies.tcl`), 160 of them today (44 MOS, 6 rppd and 110 cap_cmim). They carry no current and load no node, and signoff's LVS drops shorted dummies as well. Without them a cmstep run takes about three quarters of the processor time, and the operating point at tt is the same within 1 uV (`tests/ota_netlist.test`). The cells' own files keep them for the primitives' LVS.

## Cells

Each unit is one 5 um finger of the group's length. Rows are palindromes where the counts allow, so every member's centroid is the middle of the array.

| Cell | Groups | Primitive | Units | Own checks |
|---|---|---|---|---|
| `pair` | M1 | pair, source | 8 + 8 | centroid, dummies, ring |
| `ota_m2` | M2 | pair, gate | 12 + 12 | centroid, dummies, ring |
| `ota_m3` | MCD (R), M3 both sides | mirror | 6, 30, 30 in three rows | centroid, order, dummies, ring |
| `ota_m4` | M4 | pair, source | 56 + 56 in seven rows | centroid, dummies, ring |
| `ota_m5` | M5 | pair, source | 3 + 3 | dummies, ring |
| `ota_m5c` | M5C | pair, gate | 1 + 1 | dummies, ring |
| `ota_bias` | MB0 (R), M1T, MBN, MR4N, both MCT, MOT | mirror | 2, 44, 2, 2, 4, 4, 4 in one row | centroid, order, dummies, ring |
| `ota_biasp` | MBPD (R), MBP | mirror | 8, 8 | centroid, order, dummies, ring |
| `ota_mb2` | MB2 | ring around one unit | 1 | ring |
| `ota_mr4` | MR4 | pair, halves joined | 1 + 1 | dummies, ring |
| `ota_mc` (twice) | MC, one CMFB pair each | pair, source | 1 + 1 | dummies, ring |
| `ota_mcl` | MCL | pair, halves joined | 3 + 3 | dummies, ring |
| `ota_mo` | MO | pair, source | 1 + 1 | dummies, ring |
| `ota_mop` | MOP (R), MOM | mirror | 1, 1 | order, dummies, ring |
| `ota_rb` | RB | resistor_array | 2 strips of 1 um | order, dummies, ring |
| `ota_rf` | RF both sides | resistor_array | 24 strips a side | centroid, order, dummies, ring |
| `ota_rs` | RS both sides | resistor_array | 6 strips of 0.5 um a side | centroid, order, dummies, ring |
| `ota_cc` | C_C both sides | capacitor_array | 7 units a side, 10.15 um | order, dummies, ring |
| `ota_cf` | CF both sides | capacitor_array | 4 units a side, 10.15 um | centroid, order, dummies, ring |
| `ota_cs` | CS both sides | capacitor_array | 2 units a side, 8.5 by 7.74 um | centroid, order, dummies, ring |
| `ota_cp` | CP both sides | capacitor_array | 46 units a side, 10.15 um | centroid, order, dummies, ring |

- An odd unit count has no common centroid, neither in a row nor on a full grid of two members. M5 (3), M5C, MC, MO, MOP and MOM (1 each) and C_C (7) are therefore drawn in turn and held to their dummies and ring only. C_C sits on two rows of seven (`ABABABA` over `BABABAB`), whose centroids differ by a seventh of the row pitch in y.
- The singletons are diodes. MR4 and MCL are pairs whose halves are joined in the schematic, so each gets end dummies and a ring and MR4 keeps the unit of M4. MB2 is a single unit, which no pair can halve, and sits in the ring cell of the guard_ring primitive without dummies.
- The resistor strips are 1 um wide and at most 20 um long. The count is the next one that keeps a strip within 20 um, even where two sides interleave, and the length is set so that the chain has the sized value at the typical corner, with the kit's end resistance.
- RS is drawn in strips of 0.5 um, the kit's narrowest rppd, 15.87 um long. Its body capacitance to the substrate sits at VCM against CS and makes the output CMFB overshoot a step of VOCM (see the op-amp note). By the kit model's area and edge terms the narrow strips carry 9.7 fF a side against 28 fF for the 1 um strips. The cell passes the kit's DRC and LVS in a scratch configuration (400 um2).
- CS has no unit size in the sizes. Two capacitors need a unit at least 8.5 um wide for their straps, so each side is two units of 8.5 by 7.74 um, 200 fF a side.

The values were compared with a direct ngspice run of the cells at the typical corner.

| Cell | Drawn | Sizes |
|---|---|---|
| `ota_rb` | 9502 Ohm | 9500 Ohm |
| `ota_rf` | 115.57 kOhm a side | 115.56 kOhm |
| `ota_rs` | 49.19 kOhm a side | 49.19 kOhm |
| `ota_cc` | 1.0931 pF a side | 1.0931 pF |
| `ota_cf` | 0.6246 pF a side | 0.6246 pF |
| `ota_cs` | 200.0 fF a side | 200 fF |
| `ota_cp` | 7.183 pF a side | 7.183 pF |

## Schematic

`xschem/ota_sch.tcl` writes `xschem/ota.sch` from a table of instances and the pin lists of the generated symbols. Every pin carries a net label, so the nets join by name. The ports are VDD, VSS, INP, INN, OUTP, OUTN, VOCM and IBIAS in that order, and IBIAS takes 20 uA into the MB0 diode.

| Net | Node |
|---|---|
| TAIL | M1 sources, M1T drain, RB foot |
| D1P, D1N | M1 drains, M2 sources |
| N1P, N1N | first-stage outputs, the M4 gates of OUTP and OUTN |
| VB2, VR | cascode gate (MB2 diode), RB top |
| VREP | MR4 diode, the first-stage CMFB reference |
| P3, NCL | MCD diode and M3 gates, MCL diode |
| TCP, TCN, TO | CMFB tails |
| VCM, SP, VGC | RS midpoint, MOP diode, M5C gates and RF top |
| G5P, G5N | M5 gates of OUTP and OUTN, fed from INN and INP through CF |

## Operating point at tt

`tests/ota_netlist.test` runs an ngspice operating point of the netlist at tt with VOCM at 0.65 V, 20 uA into IBIAS from VDD and each output fed back to the opposite input through 1 GH. The unity-feedback circuit also has a stable state with the outputs near 0.09 V, the inputs with them, the input pair off and M4 off. The deck therefore sets the outputs, inputs, first-stage outputs, tail and M5 gate near their design values with `.nodeset`, and any bench with DC feedback around the op-amp needs the same.

| Node | Netlist | Sizing code |
|---|---|---|
| TAIL | 0.2345 V | 0.2337 V |
| D1P, D1N | 0.4740 V | 0.4733 V |
| VB2 | 0.8883 V | 0.8875 V |
| N1P, N1N | 0.7021 V | 0.7021 V |
| VREP | 0.7024 V | 0.7024 V |
| OUTP, OUTN | 0.6508 V | 0.6508 V |
| VGC | 0.5644 V | 0.5643 V |
| supply current | 1.95 mA | 1.95 mA |

The inputs sit at the output common mode (0.6508 V) rather than at VOCM, which moves the tail by 0.8 mV. The test holds the outputs within 10 mV of VOCM, the first-stage common mode within 10 mV of VREP and every node within 5 mV of the sizing code, whose figures are kept in `tests/cases/ota_netlist/sizing_tt.tcl`.

## Tests

- `tests/ota_cells.test` checks that every symmetric pattern gives each member one centroid and its count, builds every cell from the committed sizes and from the two width faults (M1 at 4 units, M1T at 11 with MB0 unchanged), and compares the resistor and capacitor values of the drawn cells with the sizes in ngspice. Under the faults only `pair`, `tail_mirror` and `ota_bias` change.
- `tests/ota_netlist.test` builds the netlist with `make ota-netlist`, checks its ports and that it holds only our primitives and kit devices, runs the operating point above and tests its verdict just inside and just past each limit.
- `tests/generators.test` builds a pair of each connection in Magic and runs the layout checker on it.

# sontile

sontile is the gain stage of a continuous-time-input pipeline ADC on IHP SG13G2 at 1.2 V. The stage is a fully differential resetting integrator around a two-stage feed-forward op-amp. Its matched devices come from primitives that Magic Tcl generators draw on the kit's technology, and our own layout checker proves what extraction cannot (common centroid, dummies, closed guard rings).

Today the repository holds all six primitives (common-centroid differential pair, interdigitated current mirror, rppd resistor array, cap_cmim capacitor array, reset switch and guard ring), the layout checker, a characterisation bench for each characterised cell, the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, the op-amp sizing code (`doc/sizing.md`), the op-amp on its schematic (`doc/ota.md`) and the resetting integrator on its schematic with its benches (`doc/integrator.md`). Everything still to be built or not yet met is listed in `signoff/pending`.

## Set-up and the two commands

On a fresh machine of the project's kind (Magic, ngspice, netgen, KLayout, tcllib and the ihp-sg13g2 kit under `$PDK_ROOT`, default `/opt/pdk`):

| Command | What it does |
|---|---|
| `make` | sweeps the gm/ID tables and sizes the op-amp (`make sizing`), builds every layout and netlist from those sizes, runs our layout checks and then `signoff run` on every configuration |
| `make test` | runs our tcltest suites and ends with `N passed, N failed` |

CI runs `.ci/run`, which calls `make test`, `make sizing` (and fails when the committed `sizing/sizes.tcl` differs from what it writes), the layout checks, the op-amp and integrator netlists, our corner check, the fault predictions, our CMFB check and a whole `signoff run` on each configuration. It then prints `signoff/pending` and a table of the wall and processor time of each stage.

On the schematic signoff runs the op-amp's rows on 40 samples at tt only, so we run the seven corners ourselves. A relative deviation is taken from the bench figure (sizing over bench, less one).

| Command | What it does |
|---|---|
| `make corners JOBS=2` | runs the ac, noise, offset, supply, loop and cmstep benches on `build/xschem/ota.spice` at the seven corners of `signoff/ota.limits.toml` without mismatch, two runs at a time, prints each row of the limits file and each of our own rows of `signoff/ota.toml` at each corner with its worst corner and margin, and compares gain, unity-gain frequency and noise at tt and ff_fastrc with the sizing report (1 dB, 10 %, 10 %). It fails on a row, a run or a comparison. |
| `make fault-predictions JOBS=2` | builds each width fault in a patched copy under `build/faults/`, runs its bench at tt and compares the figure with that copy's sizing prediction within 10 %, or prints why the sizing code gives none. Misses print and do not fail it, a build or bench that cannot finish does. |
| `make trnoise` | runs the trnoise bench on the integrator schematic at tt (`build/xschem/integrator.spice`, 730 samples, about 15 processor-minutes) and prints eq12_ratio, its 99 % interval and the sample count. CI does not run it for its cost. |
| `make cmfb JOBS=2` | cuts both CMFB control lines of the op-amp netlist with probes and reads each common-mode loop margin in the integrate configuration at the seven corners. It fails on a margin under 50 deg or one it cannot read. The reset configuration is judged by the cmstep bench. |

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. It judges drc, lvs, extraction and the specification rows after extraction over the corners and mismatch samples of each configuration. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

| Configuration | Cells | Rows |
|---|---|---|
| `signoff/primitives.toml` | `pair` (op-amp input pair, NMOS 40/0.5 um in 5 um fingers, ABBA/BAAB), `tail_mirror` (op-amp tail, 20 uA to 440 uA, 2 and 44 units of 5/1 um, from the sizes), `rin` (R_IN, 2 kOhm a side in rppd), `cint` (C_INT, 1.25 pF a side in cap_cmim), `reset_switch` (C_INT reset transmission gate), and `pair_p1`, `mirror_p1`, `ring_p`, `ring_n` (PMOS, single-row and ring variants held to drc, lvs and our checks) | systematic and 3-sigma offset of the pair, systematic and 3-sigma ratio error of the mirror, value and match of both arrays, on-resistance and charge injection of the switch |
| `signoff/ota.toml` | `ota`, the op-amp, held on its schematic (`build/xschem/ota.spice`) until its layout exists | the specification's rows, and our own rows on the operating point of the ac bench and on the step and settling of the cmstep bench. Every row is met on the schematic on 40 tt samples, but unity_gain fails once the drawn op-amp cells are extracted. The three faults (half the input pair, a quarter of the tail, no CS) fail their rows, and a truncated log fails our corner and CMFB checks. |
| `signoff/integrator.toml` | `integrator`, the resetting integrator, held on its schematic (`build/xschem/integrator.spice`) until its layout exists | the specification's stretch rows on the DAC step against (13), the held-input residue and the transient noise against (12), and our own rows on overload recovery and the latch threshold. The rows and their misses are in `doc/integrator.md`. |

signoff runs the schematic items on 40 tt samples only. `make corners` (our own check) runs the op-amp benches at the seven corners on the schematic and compares them with the sizing code's predictions. The benches that reset share the integrator cell's network, `build/xschem/integrator_network.spice` from `make integrator-netlist`, which `signoff/ota.toml` includes for every simulation and our checks include too.

The locked files under `signoff/` (`*.limits.toml` and the first `pending`) are copies of the project's locked specification and are never edited here.

## Layout

| Folder | Content |
|---|---|
| `layout/primitives/` | generators (`pair.tcl`, `mirror.tcl`, `resistor_array.tcl`, `capacitor_array.tcl`, `reset_switch.tcl`, `guard_ring.tcl`), shared drawing code, `build.tcl` that draws the sign-off cells and the op-amp cells `ota_*` from the sizes |
| `xschem/` | op-amp schematic `ota.sch` (generator `ota_sch.tcl`), integrator schematics `integrator.sch` and `integrator_network.sch` with the symbols `ota.sym`, `integrator.sym` and `integrator_network.sym` (generator `integrator_sch.tcl`), and their shared writer `schematic.tcl`; `make ota-netlist` and `make integrator-netlist` write `build/xschem/ota.spice`, `integrator.spice` and `integrator_network.spice`, with the cells' dummies that have every terminal on one net left out by `drop_dummies.tcl` |
| `gmid/` | sweep driver and deck (`make gmid` writes `build/gmid/DEVICE_CORNER.tbl`), table reader `lookup.tcl`, table check `check.tcl` (`make gmid-check`) |
| `sizing/` | sizing code `ota.tcl` and the sizes it writes, `sizes.tcl`, which the generators read (`make sizes` writes them without the table check) |
| `layout/flatten.tcl` | flattened layout and extraction of one cell for the checker |
| `checks/layout.tcl`, `checks/layout_read.tcl` | layout checker (tclsh) and its readers of the flattened .mag and .ext |
| `checks/corners.tcl` | corner check and fault predictions of the op-amp schematic (tclsh) |
| `checks/cmfb.tcl`, `checks/cmfb.sp` | CMFB loop check of the op-amp schematic (tclsh and its ngspice deck) |
| `benches/` | sign-off benches of the primitives, the op-amp and the integrator |
| `tests/` | tcltest suites, `cases/` (our inputs), `faults/` (deliberate test bugs for the `[[fault]]` entries) |
| `doc/` | design notes and the design review table |
| `doc/study/` | short behavioural decks and study scripts behind the review cases, not sign-off benches |

Built files go under `build/`. GDS, extraction output and logs are never committed.

# Op-amp netlist cases

Small netlists for the ideal-element check of `tests/ota_netlist.test`, and the sizing code's operating point at tt.

| File | Content | The check must |
|---|---|---|
| clean.spice | ota with one pair of kit devices | pass |
| resistor.spice | an R line inside ota | fail |
| source_in_cell.spice | a current source inside a primitive | fail |
| unknown_cell.spice | an instance of a subcircuit the file does not hold | fail |
| nokit_device.spice | a device model that is not the kit's (`nokit_nmos`) | fail |
| no_ota.spice | no subcircuit ota | fail |
| sizing_tt.tcl | node voltages of the sizing code at tt, with the sizes they came from | |

`sizing_tt.tcl` is written by `make_sizing.tcl` from the gm/ID tables (`tclsh tests/cases/ota_netlist/make_sizing.tcl build/gmid > tests/cases/ota_netlist/sizing_tt.tcl` after `make gmid`). The test fails when the sizes it holds differ from `sizing/sizes.tcl`, so it is rewritten with every size change.

# gm/ID reader and check cases

| File | Content | Rebuilt with |
|---|---|---|
| nokit_nmos_tt.tbl | synthetic table whose columns are multilinear in l, vsb, vds and vgs (id_w in its logarithm), so every look-up has an exact hand value | `tclsh synthetic.tcl` |
| w5/sg13_lv_nmos_tt.tbl, w5/sg13_lv_pmos_tt.tbl | slices of one 5 um finger at mos_tt, as the generators draw it | `tclsh slice.tcl DEVICE tt 5 w5/DEVICE_tt.tbl` |
| w20/sg13_lv_nmos_tt.tbl, w20/sg13_lv_pmos_tt.tbl | the same points with a 20 um finger, the wrong width on purpose | `tclsh slice.tcl DEVICE tt 20 w20/DEVICE_tt.tbl` |
| devices.tcl | device list for the check | by hand |

The synthetic table holds

- ln(id_w / 1 uA/um) = 10 (vgs - 0.5) + vds - l - vsb + 2 vds vgs
- gm_id = 20 - 20 |vgs - 0.4| + 5 vds - 2 l + 3 vsb, which peaks at vgs 0.4 V

on l 0.5 and 1 um, vsb 0 and 0.2 V, vds 0.1 and 0.3 V and vgs 0.3 to 0.8 V in 0.1 V steps.

The slices cover l 0.5 and 1 um, vsb 0 and 0.2 V, vds 0.2 and 0.3 V and vgs 0.3 to 0.8 V in 10 mV steps. Each column comes from a DC sweep of one finger with the PSP operating-point values (gm, gds, cgg, cdd, vdss, and sid plus sfl/f for the noise).

In devices.tcl, M1 and M4 sit on grid points of the slices, M2 lies between them in vsb and vds, and M3 and M4 are PMOS.

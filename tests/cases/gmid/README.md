# gm/ID table slices

Two slices of the sg13_lv_nmos table at mos_tt, in the table format that `make gmid` writes, for the reader and check tests.

| File | Finger width | Points |
|---|---|---|
| `sg13_lv_nmos_tt.tbl` | 5 um, as the generators draw it | l 0.5 and 1 um, vsb 0 and 0.2 V, vds 0.1 to 0.4 V in 0.05 V, vgs 0.3 to 0.8 V in 0.01 V |
| `w20/sg13_lv_nmos_tt.tbl` | 20 um | the same points |

The 5 um slice holds the same numbers as the full table at these points. The 20 um slice is a wrong-width table on purpose, because the check must reject it.

Both are rebuilt with `make gmid-slice`, which runs

```
tclsh gmid/sweep.tcl table sg13_lv_nmos tt tests/cases/gmid/sg13_lv_nmos_tt.tbl -l '0.5 1' -vsb '0 0.2' -vds '0.1 0.4 0.05' -vgs '0.3 0.8 0.01'
tclsh gmid/sweep.tcl table sg13_lv_nmos tt tests/cases/gmid/w20/sg13_lv_nmos_tt.tbl -w 20 -l '0.5 1' -vsb '0 0.2' -vds '0.1 0.4 0.05' -vgs '0.3 0.8 0.01'
```

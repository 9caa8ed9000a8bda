set here [file dirname [file normalize [info script]]]

set grid {
    l {0.5 1}
    vsb {0 0.2}
    vds {0.1 0.3}
    vgs {0.3 0.4 0.5 0.6 0.7 0.8}
}

# COLUMNS

# Keep every column multilinear (id_w in its logarithm), so interpolation is exact

proc columns {l vsb vds vgs} {
    set id_w [expr {1e-6 * exp(10 * ($vgs - 0.5) + $vds - $l - $vsb + 2 * $vds * $vgs)}]
    set gm_id [expr {20 - 20 * abs($vgs - 0.4) + 5 * $vds - 2 * $l + 3 * $vsb}]
    set gm_gds [expr {10 + 100 * $vds + 10 * $l}]
    set ft [expr {1e10 * $vgs - 1e9 * $l}]
    set cgg_w [expr {1e-15 * (1 + $vgs + $l)}]
    set cdd_w [expr {1e-16 * (1 + $vds)}]
    set vdsat [expr {0.05 + 0.5 * ($vgs - 0.3) + 0.1 * $vsb}]
    set sid_1m [expr {1e-24 * (1 + $vgs)}]
    set sid_100m [expr {1e-25 * (1 + $vgs)}]
    list $id_w $gm_id $gm_gds $ft $cgg_w $cdd_w $vdsat $sid_1m $sid_100m
}

# TABLE

set f [open [file join $here nokit_nmos_tt.tbl] w]
puts $f "gmid table"
puts $f "generator tests/cases/gmid_reader/synthetic.tcl"
puts $f "device nokit_nmos"
puts $f "corner tt"
puts $f "temp 27"
puts $f "w 5"
foreach {axis values} $grid {
    puts $f "$axis $values"
}
puts $f "columns id_w gm_id gm_gds ft cgg_w cdd_w vdsat sid_1m sid_100m"
puts $f "data"
foreach l [dict get $grid l] {
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] {
                set row [list $l $vsb $vds $vgs]
                foreach value [columns $l $vsb $vds $vgs] {
                    lappend row [format %.6e $value]
                }
                puts $f [join $row " "]
            }
        }
    }
}
puts $f "end"
close $f

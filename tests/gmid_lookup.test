package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid_reader]
source [file join $root gmid lookup.tcl]

set scratch [exec mktemp -d -t gmid_lookup.XXXXXX]
set good [file join $cases nokit_nmos_tt.tbl]

# HELPERS

proc lines {path} {
    set f [open $path r]
    set text [read -nonewline $f]
    close $f
    split $text "\n"
}

proc write {name lines} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts $f [join $lines "\n"]
    close $f
    return $path
}

# First data line of the synthetic table
proc first_row {lines} {
    expr {[lsearch -exact $lines data] + 1}
}

# Error code of a failing call, or what the call returned
proc code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "returned $message"
    }
    dict get $options -errorcode
}

proc near {value want {relative 1e-5}} {
    if {abs($value - $want) <= $relative * abs($want)} {
        return ok
    }
    return "$value against $want"
}

proc fresh {} {
    gmid::use $::cases
}

# INTERPOLATION

test gmid_lookup-grid-point {values at a grid point are the table's own} -setup fresh -body {
    set point [gmid::at nokit_nmos tt 0.5 0 0.1 0.4]

    # exp(10 (0.4 - 0.5) + 0.1 - 0.5 - 0 + 2 x 0.1 x 0.4) = exp(-1.32)
    list [near [dict get $point id_w] 2.671353e-7] [near [dict get $point gm_id] 19.5] \
        [near [dict get $point vdsat] 0.1]
} -result {ok ok ok}

test gmid_lookup-between {id_w in its logarithm and the rest linearly between grid points} -setup fresh -body {
    set point [gmid::at nokit_nmos tt 0.75 0.1 0.2 0.55]

    # id_w exp(0.5 + 0.2 - 0.75 - 0.1 + 0.22) x 1e-6, gm_id 20 - 3 + 1 - 1.5 + 0.3
    set results {}
    foreach {column want} {
        id_w 1.0725082e-6 gm_id 16.8 gm_gds 37.5 ft 4.75e9 cgg_w 2.3e-15
        cdd_w 1.2e-16 vdsat 0.185 sid_1m 1.55e-24 sid_100m 1.55e-25
    } {
        lappend results $column [near [dict get $point $column] $want]
    }
    return $results
} -result {id_w ok gm_id ok gm_gds ok ft ok cgg_w ok cdd_w ok vdsat ok sid_1m ok sid_100m ok}

test gmid_lookup-not-linear-id {id_w halfway in vgs is the geometric mean, not the arithmetic one} -setup fresh -body {
    set low [dict get [gmid::at nokit_nmos tt 0.5 0 0.1 0.5] id_w]
    set high [dict get [gmid::at nokit_nmos tt 0.5 0 0.1 0.6] id_w]
    set middle [dict get [gmid::at nokit_nmos tt 0.5 0 0.1 0.55] id_w]
    near $middle [expr {sqrt($low * $high)}]
} -result ok

test gmid_lookup-last-corner {the far corner of the grid is inside} -setup fresh -body {
    set point [gmid::at nokit_nmos tt 1 0.2 0.3 0.8]
    list [near [dict get $point id_w] 1.319714e-05] [near [dict get $point gm_id] 12.1]
} -result {ok ok}

# LOOK-UP BY GM/ID AND ID/W

test gmid_lookup-by-gm-id {gm_id 17 at l 0.5 vsb 0 vds 0.1 is vgs 0.525} -setup fresh -body {
    # 19.5 - 20 |vgs - 0.4| = 17
    near [gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_id 17] 0.525
} -result ok

test gmid_lookup-by-gm-id-falling {gm_id 18.5 is found above the peak, not on the rising side at 0.35} -setup fresh -body {
    near [gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_id 18.5] 0.45
} -result ok

test gmid_lookup-by-id {id_w 1 uA/um at l 0.5 vsb 0 vds 0.1 is vgs 5.4/10.2} -setup fresh -body {
    # ln(id_w / 1e-6) = 10.2 vgs - 5.4
    near [gmid::vgs nokit_nmos tt 0.5 0 0.1 id_w 1e-6] 0.5294118 1e-6
} -result ok

test gmid_lookup-round-trip {both look-ups return the vgs of at between grid points} -setup fresh -body {
    set point [gmid::at nokit_nmos tt 0.75 0.1 0.2 0.55]
    list [near [gmid::vgs nokit_nmos tt 0.75 0.1 0.2 gm_id [dict get $point gm_id]] 0.55 1e-9] \
        [near [gmid::vgs nokit_nmos tt 0.75 0.1 0.2 id_w [dict get $point id_w]] 0.55 1e-9]
} -result {ok ok}

test gmid_lookup-gm-id-above {gm_id above the peak fails} -setup fresh -body {
    code {gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_id 20}
} -result {GMID OUT_OF_TABLE}

test gmid_lookup-gm-id-below {gm_id below the last grid point fails} -setup fresh -body {
    code {gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_id 11.4}
} -result {GMID OUT_OF_TABLE}

test gmid_lookup-id-above {id_w above the table fails} -setup fresh -body {
    code {gmid::vgs nokit_nmos tt 0.5 0 0.1 id_w 1e-3}
} -result {GMID OUT_OF_TABLE}

test gmid_lookup-id-below {id_w below the table fails} -setup fresh -body {
    code {gmid::vgs nokit_nmos tt 0.5 0 0.1 id_w 1e-9}
} -result {GMID OUT_OF_TABLE}

test gmid_lookup-other-quantity {look-up by a column that is not monotonic is refused} -setup fresh -body {
    code {gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_gds 20}
} -result {GMID ARGS}

test gmid_lookup-not-a-number {a request that is not a number fails} -setup fresh -body {
    list [code {gmid::at nokit_nmos tt 0.5 0 0.1 0.4x}] [code {gmid::vgs nokit_nmos tt 0.5 0 0.1 gm_id NaN}]
} -result {{GMID ARGS} {GMID ARGS}}

# OUT OF GRID

set index 0
foreach {axis low high} {l 0.5 1 vsb 0 0.2 vds 0.1 0.3 vgs 0.3 0.8} {
    foreach {side value} [list below [expr {$low - 0.001}] above [expr {$high + 0.001}]] {
        set point {l 0.5 vsb 0 vds 0.1 vgs 0.4}
        dict set point $axis $value
        test gmid_lookup-out-$axis-$side "at fails with $axis $side the grid" -setup fresh -body {
            catch {gmid::at nokit_nmos tt {*}[dict values $point]} message options
            list [dict get $options -errorcode] \
                [regexp "^$axis $value .*range [expr {double($low)}] to [expr {double($high)}]" $message]
        } -result {{GMID OUT_OF_GRID} 1}
        if {$axis ne "vgs"} {
            test gmid_lookup-vgs-out-$axis-$side "vgs fails with $axis $side the grid" -setup fresh -body {
                code {gmid::vgs nokit_nmos tt {*}[lrange [dict values $point] 0 2] gm_id 15}
            } -result {GMID OUT_OF_GRID}
        }
    }
}

# DAMAGED TABLES

test gmid_lookup-good {the synthetic table loads} -body {
    list [gmid::load $good] [dict get [gmid::grid nokit_nmos tt] w] [dict get [gmid::grid nokit_nmos tt] vds]
} -result {{nokit_nmos tt} 5 {0.1 0.3}}

test gmid_lookup-missing {a missing file fails} -body {
    code {gmid::load [file join $scratch none.tbl]}
} -result {GMID NO_FILE}

test gmid_lookup-truncated {a table cut in its last row has no end and fails} -body {
    set lines [lines $good]
    set cut [string range [lindex $lines end-1] 0 20]
    code {gmid::load [write truncated.tbl [lreplace $lines end-1 end $cut]]}
} -result {GMID NO_END}

test gmid_lookup-truncated-row {a table cut after a whole row fails} -body {
    code {gmid::load [write cut.tbl [lrange [lines $good] 0 end-1]]}
} -result {GMID NO_END}

test gmid_lookup-garbled {a letter in a number fails} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 7}]
    set line [string map {e-07 O-07} [lindex $lines $row]]
    code {gmid::load [write garbled.tbl [lreplace $lines $row $row $line]]}
} -result {GMID NUMBER}

test gmid_lookup-two-points {a number with two decimal points fails} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 3}]
    set line [lreplace [lindex $lines $row] 5 5 1.9.5]
    code {gmid::load [write points.tbl [lreplace $lines $row $row $line]]}
} -result {GMID NUMBER}

test gmid_lookup-octal {an integer with a leading zero fails} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 3}]
    set line [lreplace [lindex $lines $row] 5 5 019]
    code {gmid::load [write octal.tbl [lreplace $lines $row $row $line]]}
} -result {GMID NUMBER}

test gmid_lookup-out-of-order {two rows swapped fail} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 2}]
    set swapped [lreplace $lines $row [expr {$row + 1}] [lindex $lines $row+1] [lindex $lines $row]]
    code {gmid::load [write order.tbl $swapped]}
} -result {GMID ORDER}

test gmid_lookup-short {a table with a row missing fails} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 5}]
    code {gmid::load [write short.tbl [lreplace $lines $row $row]]}
} -result {GMID ROWS}

test gmid_lookup-short-row {a row with a value missing fails} -body {
    set lines [lines $good]
    set row [expr {[first_row $lines] + 5}]
    set line [lrange [lindex $lines $row] 0 end-1]
    code {gmid::load [write field.tbl [lreplace $lines $row $row $line]]}
} -result {GMID ROWS}

test gmid_lookup-no-column {a header without a needed column fails} -body {
    set lines [lines $good]
    set row [lsearch -glob $lines {columns *}]
    set line [string map {" sid_100m" ""} [lindex $lines $row]]
    code {gmid::load [write column.tbl [lreplace $lines $row $row $line]]}
} -result {GMID HEADER}

test gmid_lookup-grid-garbled {a grid value that is not a number fails} -body {
    set lines [lines $good]
    set row [lsearch -glob $lines {vds *}]
    code {gmid::load [write grid.tbl [lreplace $lines $row $row "vds 0.1 O.3"]]}
} -result {GMID GRID}

test gmid_lookup-grid-falling {a grid that does not rise fails} -body {
    set lines [lines $good]
    set row [lsearch -glob $lines {vds *}]
    code {gmid::load [write falling.tbl [lreplace $lines $row $row "vds 0.3 0.1"]]}
} -result {GMID GRID}

test gmid_lookup-no-width {a header without the finger width fails} -body {
    set lines [lines $good]
    set row [lsearch -exact $lines {w 5}]
    code {gmid::load [write width.tbl [lreplace $lines $row $row]]}
} -result {GMID HEADER}

test gmid_lookup-empty {an empty file fails} -body {
    code {gmid::load [write empty.tbl {}]}
} -result {GMID HEADER}

# CORNERS AND FOLDERS

test gmid_lookup-missing-corner {a corner without a table fails and takes no other} -setup fresh -body {
    gmid::at nokit_nmos tt 0.5 0 0.1 0.4
    code {gmid::at nokit_nmos ss 0.5 0 0.1 0.4}
} -result {GMID NO_TABLE}

test gmid_lookup-wrong-file {a file named for another corner fails} -body {
    set folder [file join $scratch renamed]
    file mkdir $folder
    file copy $good [file join $folder nokit_nmos_ss.tbl]
    gmid::use $folder
    code {gmid::at nokit_nmos ss 0.5 0 0.1 0.4}
} -result {GMID MISMATCH}

test gmid_lookup-use-forgets {a new folder drops tables loaded before} -body {
    gmid::load $good
    gmid::use $scratch
    code {gmid::at nokit_nmos tt 0.5 0 0.1 0.4}
} -result {GMID NO_TABLE}

test gmid_lookup-no-folder {a missing folder fails} -body {
    code {gmid::use [file join $scratch none]}
} -result {GMID NO_FILE}

file delete -force $scratch
cleanupTests

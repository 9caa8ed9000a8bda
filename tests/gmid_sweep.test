package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid_sweep]
set script [file join $root gmid sweep.tcl]
source $script

# Keep every run outside the repository
set scratch [exec mktemp -d -t gmid_sweep.XXXXXX]
set runs 0

# HELPERS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {GMID_TEST NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    sweep::number $value
}

proc ratio_within {got want tolerance} {
    if {$want != 0 && abs($got / $want - 1) <= $tolerance} {
        return ok
    }
    return "$got against $want within [expr {100 * $tolerance}] %"
}

# Table of a few points around one bias, by the job and join path
proc point_table {device corner length vsb vds vgs} {
    set table [file join $::scratch table[incr ::runs] ${device}_$corner.tbl]
    set grid [sweep::options [list -l $length -vsb $vsb \
        -vds [list [expr {$vds - 0.05}] [expr {$vds + 0.05}] 0.05] \
        -vgs [list [expr {$vgs - 0.02}] [expr {$vgs + 0.02}] 0.01]]]
    sweep::table $device $corner $table $grid
    return $table
}

# Columns of one grid point as a dict
proc table_row {table length vsb vds vgs} {
    set lines [split [read_text $table] "\n"]
    set names [lrange [lindex $lines [lsearch -glob $lines "columns *"]] 1 end]
    set key [lmap v [list $length $vsb $vds $vgs] {format %g $v}]
    foreach line $lines {
        if {[lrange $line 0 3] eq $key} {
            set row {}
            foreach name $names value [lrange $line 4 end] {
                dict set row $name $value
            }
            return $row
        }
    }
    return -code error -errorcode {GMID_TEST NO_POINT} "no point $key in $table"
}

proc point_row {device corner length vsb vds vgs args} {
    table_row [point_table $device $corner $length $vsb $vds $vgs] $length $vsb $vds $vgs
}

# One ngspice run of a test deck at one bias, source at SOURCE volts
proc second_run {deck device corner length vsb vds vgs source} {
    set s [sweep::sign $device]
    set run [file join $::scratch run[incr ::runs]]
    file mkdir $run
    file copy [file join [sweep::kit] .spiceinit] $run
    write_text [file join $run deck.sp] [string map [list \
        @MODELS@ [file join [sweep::kit] models cornerMOSlv.lib] \
        @SECTION@ mos_$corner \
        @DEVICE@ $device \
        @WIDTH@ 5 \
        @LENGTH@ $length \
        @SOURCE@ $source \
        @DRAIN@ [expr {$source + $s * $vds}] \
        @GATE@ [expr {$source + $s * $vgs}] \
        @BULK@ [expr {$source - $s * $vsb}] \
    ] [read_text [file join $::cases $deck]]]
    set root [file dirname [file dirname [file dirname [sweep::kit]]]]
    exec env -C $run PDK=ihp-sg13g2 PDK_ROOT=$root ngspice -b deck.sp 2>@1
}

# Job outputs of a two-length grid, made once and copied for each damage
set join_grid [sweep::options {-l {0.5 1} -vsb {0 0.2} -vds {0.1 0.2 0.05} -vgs {0.5 0.55 0.01}}]
set join_source [file join $scratch jobs]
set join_failure ""
if {[catch {
    foreach length {500 1000} {
        sweep::job sg13_lv_nmos tt $length $join_source $join_grid
    }
} message]} {
    set join_failure $message
}

proc damaged_join {damage} {
    set folder [file join $::scratch join[incr ::runs]]
    file copy $::join_source $folder
    set job [file join $folder sg13_lv_nmos tt 1 sweep.txt]
    apply [list {job} $damage] $job

    # An old table must not survive a failed join
    set table [file join $folder sg13_lv_nmos_tt.tbl]
    write_text $table "old table\n"
    if {![catch {sweep::join_table sg13_lv_nmos tt $folder $table $::join_grid} message options]} {
        return "joined $message rows"
    }
    list [dict get $options -errorcode] [file exists $table]
}

proc edit_line {path index body} {
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    set line [lindex $lines $index]
    lset lines $index [apply [list {line} $body] $line]
    write_text $path "[join $lines "\n"]\n"
}

# SECOND SIMULATION

# NMOS in moderate inversion with body effect, PMOS at another corner
set points {
    nmos {sg13_lv_nmos tt 0.5 0.2 0.3 0.55 0.3}
    pmos {sg13_lv_pmos sf 1 0.4 0.6 0.7 1.2}
}

foreach {name point} $points {
    lassign $point device corner length vsb vds vgs source
    test gmid_sweep-direct-$name "$device id_w, gm_id and ft agree with a direct op and ac run within 1 %" -body {
        set row [point_row {*}$point]
        set output [second_run direct.sp {*}$point]
        set id [figure $output id]
        set gm [figure $output gm]
        set cgg [figure $output cgg]
        list \
            [ratio_within [dict get $row id_w] [expr {$id / 5}] 0.01] \
            [ratio_within [dict get $row gm_id] [expr {$gm / $id}] 0.01] \
            [ratio_within [dict get $row ft] [expr {$gm / (2 * acos(-1) * $cgg)}] 0.01]
    } -result {ok ok ok}

    test gmid_sweep-small-signal-$name "$device gm_gds, cgg_w, cdd_w, cgd_w and vdsat agree with a direct op and ac run within 1 %" -body {
        set row [point_row {*}$point]
        set output [second_run direct.sp {*}$point]
        list \
            [ratio_within [dict get $row gm_gds] [expr {[figure $output gm] / [figure $output gds]}] 0.01] \
            [ratio_within [dict get $row cgg_w] [expr {[figure $output cgg] / 5}] 0.01] \
            [ratio_within [dict get $row cdd_w] [expr {[figure $output cdd] / 5}] 0.01] \
            [ratio_within [dict get $row cgd_w] [expr {[figure $output cgd] / 5}] 0.01] \
            [ratio_within [dict get $row vdsat] [figure $output vdss] 0.01]
    } -result {ok ok ok ok ok}

    test gmid_sweep-noise-$name "$device drain noise at 1 MHz and 100 MHz agrees with .noise within 2 %" -body {
        set row [point_row {*}$point]
        set output [second_run noise.sp {*}$point]
        list \
            [ratio_within [dict get $row sid_1m] [expr {[figure $output s_1m] / 5}] 0.02] \
            [ratio_within [dict get $row sid_100m] [expr {[figure $output s_100m] / 5}] 0.02]
    } -result {ok ok}
}

test gmid_sweep-noise-flicker {flicker term sets the 1 MHz and 100 MHz columns apart at the NMOS point} -body {
    set row [point_row {*}[dict get $points nmos]]
    expr {[dict get $row sid_1m] > 1.5 * [dict get $row sid_100m]}
} -result 1

# TABLE FORMAT

test gmid_sweep-format {command line table has the header, every point in order and end} -body {
    set table [file join $scratch format.tbl]
    exec tclsh $script table sg13_lv_pmos ff $table -w 5 -l {0.13 2} -vsb {0 0.6} -vds {0.05 0.15 0.05} -vgs {0.1 0.13 0.01}
    set lines [split [string trimright [read_text $table] "\n"] "\n"]
    list \
        [lrange $lines 0 11] \
        [llength $lines] \
        [lrange [lindex $lines 12] 0 3] \
        [lrange [lindex $lines 13] 0 3] \
        [lrange [lindex $lines 15] 0 3] \
        [lrange [lindex $lines 16] 0 3] \
        [lrange [lindex $lines end-1] 0 3] \
        [lindex $lines end]
} -result [list \
    {{gmid table} {generator gmid/sweep.tcl} {device sg13_lv_pmos} {corner ff} {temp 27} {w 5} {l 0.13 2} {vsb 0 0.6} {vds 0.05 0.1 0.15} {vgs 0.1 0.11 0.12 0.13} {columns id_w gm_id gm_gds ft cgg_w cdd_w vdsat sid_1m sid_100m cgd_w} data} \
    [expr {12 + 2 * 2 * 3 * 4 + 1}] \
    {0.13 0 0.05 0.1} {0.13 0 0.05 0.11} {0.13 0 0.05 0.13} {0.13 0 0.1 0.1} {2 0.6 0.15 0.13} end]

test gmid_sweep-slice-current {committed 5 um slice is what the generator writes today} -body {
    set table [file join $scratch slice sg13_lv_nmos_tt.tbl]
    sweep::table sg13_lv_nmos tt $table \
        [sweep::options {-l {0.5 1} -vsb {0 0.2} -vds {0.1 0.4 0.05} -vgs {0.3 0.8 0.01}}]
    expr {[read_text $table] eq [read_text [file join $root tests cases gmid sg13_lv_nmos_tt.tbl]]}
} -result 1

test gmid_sweep-slice-width {committed 20 um slice carries w 20 and more current than the 5 um one} -body {
    set narrow [file join $root tests cases gmid sg13_lv_nmos_tt.tbl]
    set wide [file join $root tests cases gmid w20 sg13_lv_nmos_tt.tbl]
    set header [lsearch -inline [split [read_text $wide] "\n"] "w *"]
    list $header [expr {[dict get [table_row $wide 0.5 0 0.2 0.45] id_w] > \
        1.1 * [dict get [table_row $narrow 0.5 0 0.2 0.45] id_w]}]
} -result {{w 20} 1}

# JOIN

test gmid_sweep-join-whole {undamaged job outputs join into every row} -body {
    if {$join_failure ne ""} {
        return $join_failure
    }
    set folder [file join $scratch join[incr runs]]
    file copy $join_source $folder
    sweep::join_table sg13_lv_nmos tt $folder [file join $folder out.tbl] $join_grid
} -result [expr {2 * 2 * 3 * 6}]

test gmid_sweep-join-missing {join fails on a missing job output} -body {
    damaged_join {file delete $job}
} -result {{GMID_SWEEP MISSING} 0}

test gmid_sweep-join-short {join fails on a job output one row short} -body {
    damaged_join {
        set lines [split [string trimright [read_text $job] "\n"] "\n"]
        write_text $job "[join [lrange $lines 0 end-1] "\n"]\n"
    }
} -result {{GMID_SWEEP ROW_COUNT} 0}

test gmid_sweep-join-long {join fails on a job output one row long} -body {
    damaged_join {
        set lines [split [string trimright [read_text $job] "\n"] "\n"]
        write_text $job "[join [concat $lines [lrange $lines end end]] "\n"]\n"
    }
} -result {{GMID_SWEEP ROW_COUNT} 0}

test gmid_sweep-join-cut {join fails on a job output cut inside its last row} -body {
    damaged_join {
        set text [string trimright [read_text $job] "\n"]
        write_text $job [string range $text 0 end-40]
    }
} -result {{GMID_SWEEP ROW_FIELDS} 0}

test gmid_sweep-join-garbled {join fails on a number with two points, a letter, nan or a bare exponent} -body {
    lmap damage {
        {regsub {e-} $line {.1e-}}
        {regsub {^(\s*\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+[-0-9.]+)e} $line {\1xe}}
        {regsub {^(\s*\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)\S+} $line {\1nan}}
        {regsub {e[-+][0-9]+} $line {e}}
    } {
        lindex [damaged_join "edit_line \$job 7 [list $damage]"] 0
    }
} -result {{GMID_SWEEP NOT_A_NUMBER} {GMID_SWEEP NOT_A_NUMBER} {GMID_SWEEP NOT_A_NUMBER} {GMID_SWEEP NOT_A_NUMBER}}

test gmid_sweep-join-order {join fails on two rows swapped} -body {
    damaged_join {
        set lines [split [string trimright [read_text $job] "\n"] "\n"]
        set third [lindex $lines 2]
        lset lines 2 [lindex $lines 3]
        lset lines 3 $third
        write_text $job "[join $lines "\n"]\n"
    }
} -result {{GMID_SWEEP WRONG_POINT} 0}

# SWEEP FAILURES

test gmid_sweep-nokit-corner {sweep of a nokit corner fails and leaves no job output} -body {
    set folder [file join $scratch nokit]
    set code [catch {sweep::job sg13_lv_nmos nokit 500 $folder $join_grid} message options]
    list $code [dict get $options -errorcode] [file exists [file join $folder sg13_lv_nmos nokit 0.5 sweep.txt]]
} -result {1 {GMID_SWEEP NGSPICE_FAILED} 0}

test gmid_sweep-nokit-command {command line table of a nokit corner exits with an error and writes no table} -body {
    set table [file join $scratch nokit_cli sg13_lv_nmos_nokit.tbl]
    set code [catch {exec tclsh $script table sg13_lv_nmos nokit $table -l 0.5 -vsb 0 \
        -vds {0.1 0.2 0.05} -vgs {0.5 0.55 0.01}} message]
    list $code [regexp {sweep.tcl: ngspice failed} $message] [file exists $table]
} -result {1 1 0}

test gmid_sweep-missing-value {sweep asking for a value the model does not give fails} -setup {
    set kept $sweep::values
    set sweep::values [lreplace $kept end end nosuch]
} -body {
    catch {sweep::job sg13_lv_nmos tt 500 [file join $scratch nosuch] $join_grid} message options
    dict get $options -errorcode
} -cleanup {
    set sweep::values $kept
} -result {GMID_SWEEP NGSPICE_FAILED}

test gmid_sweep-device {sweep of a device without a polarity fails} -body {
    catch {sweep::job nokit_nmos tt 500 [file join $scratch device] $join_grid} message options
    dict get $options -errorcode
} -result {GMID_SWEEP BAD_DEVICE}

test gmid_sweep-grid {vgs range that its step does not divide fails} -body {
    catch {sweep::options {-vgs {0.1 1.2 0.03}}} message options
    dict get $options -errorcode
} -result {GMID_SWEEP BAD_GRID}

file delete -force $scratch
cleanupTests

package require Tcl 8.6

namespace eval sweep {
    variable here [file dirname [file normalize [info script]]]

    # Source polarity of each device
    variable polarity {sg13_lv_nmos 1 sg13_lv_pmos -1}

    # Operating-point values of the PSP device, in the order of each written row
    variable values {ids gm gds cgg cgsol cgdol cdd cjd vdss sid sfl cgd}
    variable columns {id_w gm_id gm_gds ft cgg_w cdd_w vdsat sid_1m sid_100m cgd_w}

    # Full grid in nm and mV. vds and vgs are lists of start, stop and step.
    # The fine vds steps under 50 mV and vsb up to 0.8 V hold the faulted
    # first stage, whose cascodes go into triode with their sources high.
    variable grid {
        w 5000
        l {130 200 300 500 750 1000 1500 2000 3000 5000}
        vsb {0 200 400 600 800}
        vds {{10 40 10} {50 1200 50}}
        vgs {{100 1200 10}}
    }
}

# HELPERS

proc sweep::fail {code message} {
    return -code error -level 2 -errorcode [list GMID_SWEEP $code] $message
}

proc sweep::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail NOT_A_NUMBER "not a number: '$text'"
    }
    return $text
}

# Value in um or V as an integer count of nm or mV
proc sweep::milli {text} {
    number $text
    set count [expr {round($text * 1000.0)}]
    if {abs($text * 1000.0 - $count) > 1e-6} {
        fail BAD_GRID "$text is not a whole number of nm or mV"
    }
    return $count
}

proc sweep::plain {count} {
    format %g [expr {$count / 1000.0}]
}

# Points of a list of ranges, each start, stop and a step that divides it,
# rising from one range to the next
proc sweep::axis {ranges} {
    set points {}
    foreach range $ranges {
        lassign $range start stop step
        if {[llength $range] != 3 || $step <= 0 || $stop < $start || ($stop - $start) % $step != 0} {
            fail BAD_GRID "range [lmap v $range {plain $v}] is not start, stop and a step that divides it"
        }
        if {$points ne {} && $start <= [lindex $points end]} {
            fail BAD_GRID "range [lmap v $range {plain $v}] does not rise above [plain [lindex $points end]]"
        }
        for {set v $start} {$v <= $stop} {incr v $step} {
            lappend points $v
        }
    }
    return $points
}

proc sweep::sign {device} {
    variable polarity
    if {![dict exists $polarity $device]} {
        fail BAD_DEVICE "no device $device, only [dict keys $polarity]"
    }
    dict get $polarity $device
}

proc sweep::kit {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    file join $root ihp-sg13g2 libs.tech ngspice
}

proc sweep::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sweep::run_name {device corner length} {
    file join $device $corner [plain $length]
}

# OPTIONS

# Grid from the defaults and -w -l -vsb -vds -vgs, given in um and V
proc sweep::options {arguments} {
    variable grid
    set result $grid
    if {[llength $arguments] % 2 != 0} {
        fail BAD_OPTION "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -w {
                dict set result w [milli $value]
            }
            -l - -vsb {
                set points [lmap v $value {milli $v}]
                if {[llength $points] == 0 || $points ne [lsort -integer -unique $points]} {
                    fail BAD_OPTION "$option needs rising values: $value"
                }
                dict set result [string range $option 1 end] $points
            }
            -vds - -vgs {
                if {[llength $value] != 3} {
                    fail BAD_OPTION "$option needs start, stop and step: $value"
                }
                dict set result [string range $option 1 end] [list [lmap v $value {milli $v}]]
            }
            default {
                fail BAD_OPTION "unknown option $option"
            }
        }
    }
    foreach name {vds vgs} {
        axis [dict get $result $name]
    }
    if {[dict get $result w] <= 0} {
        fail BAD_GRID "finger width must be positive"
    }
    return $result
}

# DECK

proc sweep::deck {device corner length grid} {
    variable here
    variable values
    set s [sign $device]
    set instance n.xa1.n$device

    # Bulk below the source for NMOS, above it for PMOS
    if {$s > 0} {
        set sources "vd d 0 0\nvg g 0 0\nvb 0 b 0"
    } else {
        set sources "vd 0 d 0\nvg 0 g 0\nvb b 0 0"
    }

    set vectors {v(g) v(d) v(b)}
    foreach value $values {
        lappend vectors @$instance\[$value\]
    }

    if {[llength [dict get $grid vgs]] != 1} {
        fail BAD_GRID "vgs takes one range"
    }
    lassign [lmap v [lindex [dict get $grid vgs] 0] {plain $v}] vgs_start vgs_stop vgs_step
    set steps {}
    foreach vsb [dict get $grid vsb] {
        lappend steps "alter vb dc=[plain $vsb]"
        foreach range [dict get $grid vds] {
            lassign [lmap v $range {plain $v}] vds_start vds_stop vds_step
            lappend steps "dc vg $vgs_start $vgs_stop $vgs_step vd $vds_start $vds_stop $vds_step"
            lappend steps "wrdata sweep.part $vectors"
            lappend steps "destroy all"
        }
        lappend steps ""
    }

    string map [list \
        @MODELS@ [file join [kit] models cornerMOSlv.lib] \
        @SECTION@ mos_$corner \
        @DEVICE@ $device \
        @WIDTH@ [plain [dict get $grid w]] \
        @LENGTH@ [plain $length] \
        @SOURCES@ $sources \
        @SAVE@ $vectors \
        @STEPS@ [string trimright [join $steps "\n"]] \
    ] [read_text [file join $here sweep.sp]]
}

# ONE JOB

# Rows of one job's output, checked against the grid point each row should hold
proc sweep::read_job {path device length grid} {
    variable values
    set s [sign $device]
    if {![file exists $path]} {
        fail MISSING "no job output $path"
    }
    set vdss [axis [dict get $grid vds]]
    set vgss [axis [dict get $grid vgs]]
    set count [expr {[llength [dict get $grid vsb]] * [llength $vdss] * [llength $vgss]}]
    set fields [expr {4 + [llength $values]}]

    set text [string trimright [read_text $path] "\n"]
    set lines [split $text "\n"]
    if {[llength $lines] != $count} {
        fail ROW_COUNT "$path holds [llength $lines] rows, the grid needs $count"
    }

    # Only digits, signs, points, exponents and blanks, so that each row
    # reads as a list and string is double takes what number would
    if {[regexp -indices {[^-+0-9.eE \t\r\n]} $text where]} {
        set row [expr {[regexp -all "\n" [string range $text 0 [lindex $where 0]]] + 1}]
        fail NOT_A_NUMBER "$path row $row has a character that is not part of a number"
    }

    set rows {}
    set index 0
    foreach vsb [dict get $grid vsb] {
        foreach vds $vdss {
            foreach vgs $vgss {
                set row [lindex $lines $index]
                incr index
                if {[llength $row] != $fields} {
                    fail ROW_FIELDS "$path row $index has [llength $row] fields, not $fields"
                }
                foreach field $row {
                    if {![string is double -strict $field]} {
                        fail NOT_A_NUMBER "$path row $index: not a number: '$field'"
                    }
                }

                # Scale column first, then v(g) v(d) v(b)
                lassign $row scale gate drain bulk
                foreach {name got want} [list vgs $gate [expr {$s * $vgs}] vds $drain [expr {$s * $vds}] \
                        vsb $bulk [expr {-$s * $vsb}]] {
                    if {abs($got * 1000.0 - $want) > 1e-3} {
                        fail WRONG_POINT "$path row $index has $name at $got V, the grid needs [plain $want]"
                    }
                }
                lappend rows [list $vsb $vds $vgs {*}[lrange $row 4 end]]
            }
        }
    }
    return $rows
}

proc sweep::job {device corner length folder grid} {
    sign $device
    if {![regexp {^[a-z]+$} $corner]} {
        fail BAD_CORNER "corner $corner is not a section name"
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        fail NO_NGSPICE "ngspice is not installed"
    }

    # Start from an empty folder, wrdata appends
    set run [file join $folder [run_name $device $corner $length]]
    file delete -force $run
    file mkdir $run
    file copy [file join [kit] .spiceinit] $run
    write_text [file join $run deck.sp] [deck $device $corner $length $grid]

    # ngspice reads .spiceinit from its working folder, which reads PDK and PDK_ROOT
    set root [file dirname [file dirname [file dirname [kit]]]]
    set log [file join $run ngspice.log]
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$root {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command >& $log} message]} {
        fail NGSPICE_FAILED "ngspice failed in $run: [string trim [read_text $log]]"
    }
    set errors [lsearch -all -inline -regexp [split [read_text $log] "\n"] {(?i)error}]
    if {$errors ne ""} {
        fail NGSPICE_FAILED "ngspice reported in $run: [join $errors "\n"]"
    }

    # Keep the output under its final name only once it reads back whole
    set part [file join $run sweep.part]
    read_job $part $device $length $grid
    file rename -force $part [file join $run sweep.txt]
    return [file join $run sweep.txt]
}

# JOIN

proc sweep::columns {row width} {
    lassign $row vsb vds vgs ids gm gds cgg cgsol cgdol cdd cjd vdss sid sfl cgd
    set ids [expr {abs($ids)}]
    if {$ids == 0 || $gds == 0} {
        fail BAD_VALUE "zero drain current or output conductance at vsb $vsb vds $vds vgs $vgs"
    }

    # Gate and drain totals include overlap, and the drain junction. The
    # gate-drain part, overlap and intrinsic, is the Miller capacitance.
    set gate [expr {$cgg + $cgsol + $cgdol}]
    set drain [expr {$cdd + $cgdol + $cjd}]
    set gate_drain [expr {$cgdol + $cgd}]
    if {$gate <= 0} {
        fail BAD_VALUE "gate capacitance $gate at vsb $vsb vds $vds vgs $vgs"
    }
    set pi [expr {acos(-1)}]

    # Flicker noise as sfl/f, the lv cards set EF to 1
    set result {}
    foreach value [list \
            [expr {$ids / $width}] \
            [expr {$gm / $ids}] \
            [expr {$gm / $gds}] \
            [expr {$gm / (2 * $pi * $gate)}] \
            [expr {$gate / $width}] \
            [expr {$drain / $width}] \
            [expr {abs($vdss)}] \
            [expr {($sid + $sfl / 1e6) / $width}] \
            [expr {($sid + $sfl / 1e8) / $width}] \
            [expr {$gate_drain / $width}]] {
        lappend result [format %.6e $value]
    }
    return $result
}

proc sweep::join_table {device corner folder table grid} {
    variable columns

    # Remove the old table first, so a failed join leaves none
    file delete $table

    set width [expr {[dict get $grid w] / 1000.0}]
    set header [list \
        "gmid table" \
        "generator gmid/sweep.tcl" \
        "device $device" \
        "corner $corner" \
        "temp 27" \
        "w [plain [dict get $grid w]]" \
        "l [lmap v [dict get $grid l] {plain $v}]" \
        "vsb [lmap v [dict get $grid vsb] {plain $v}]" \
        "vds [lmap v [axis [dict get $grid vds]] {plain $v}]" \
        "vgs [lmap v [axis [dict get $grid vgs]] {plain $v}]" \
        "columns $columns" \
        "data" \
    ]
    set lines $header
    foreach length [dict get $grid l] {
        set path [file join $folder [run_name $device $corner $length] sweep.txt]
        foreach row [read_job $path $device $length $grid] {
            lassign $row vsb vds vgs
            lappend lines [join [list [plain $length] [plain $vsb] [plain $vds] [plain $vgs] \
                {*}[columns $row $width]]]
        }
    }
    lappend lines end

    # Write beside the table and rename, so a cut file never carries its name
    file mkdir [file dirname $table]
    write_text $table.part "[join $lines "\n"]\n"
    file rename -force $table.part $table
    expr {[llength $lines] - [llength $header] - 1}
}

# WHOLE TABLE IN ONE PROCESS

proc sweep::table {device corner table grid} {
    set folder [exec mktemp -d -t gmid_sweep.XXXXXX]
    try {
        foreach length [dict get $grid l] {
            job $device $corner $length $folder $grid
        }
        join_table $device $corner $folder $table $grid
    } finally {
        file delete -force $folder
    }
}

# COMMAND LINE

proc sweep::main {arguments} {
    set usage "usage: sweep.tcl job DEVICE CORNER L FOLDER ?options?\n\
       sweep.tcl lengths\n\
       sweep.tcl join DEVICE CORNER FOLDER TABLE ?options?\n\
       sweep.tcl table DEVICE CORNER TABLE ?options?\n\
options: -w UM -l {UM ...} -vsb {V ...} -vds {START STOP STEP} -vgs {START STOP STEP}"
    set arguments [lassign $arguments command]
    switch -- $command {
        job {
            if {[llength $arguments] < 4} {
                fail USAGE $usage
            }
            set grid [options [lrange $arguments 4 end]]
            lassign $arguments device corner length folder
            job $device $corner [milli $length] $folder $grid
        }
        join {
            if {[llength $arguments] < 4} {
                fail USAGE $usage
            }
            set grid [options [lrange $arguments 4 end]]
            lassign $arguments device corner folder table
            set rows [join_table $device $corner $folder $table $grid]
            puts "$table: $rows rows"
        }
        lengths {
            variable grid
            puts [lmap v [dict get $grid l] {plain $v}]
        }
        table {
            if {[llength $arguments] < 3} {
                fail USAGE $usage
            }
            set grid [options [lrange $arguments 3 end]]
            lassign $arguments device corner table
            set rows [table $device $corner $table $grid]
            puts "$table: $rows rows"
        }
        default {
            fail USAGE $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $::argv} message]} {
        puts stderr "sweep.tcl: $message"
        exit 1
    }
}

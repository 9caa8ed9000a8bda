package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases startup]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t startup.XXXXXX]
set runs 0

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROW LIMITS

# Bounds of one [[spec]] row of a limits file, as a dict of min and max
proc row_limits {path row} {
    set limits [dict create]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] [read_text $path]] \x01] 1 end] {
        if {![regexp -line "^name = \"$row\"\\s*\$" $block]} {
            continue
        }
        foreach bound {min max} {
            if {[regexp -line "^$bound = (\\S+)\\s*\$" $block -> value]} {
                dict set limits $bound $value
            }
        }
        return $limits
    }
    return -code error -errorcode {STARTUP NO_ROW} "no row $row in $path"
}

# Pass or fail of a figure against a row's bounds
proc judge {value limits} {
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return fail
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return fail
    }
    return pass
}

set limits [row_limits [file join $root signoff ota.limits.toml] startup]

# BENCH RUNS

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {STARTUP NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {STARTUP NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets, a stand-in of the network that signoff/ota.toml includes and a
# stand-in cell, or no cell for an empty name
proc deck {cell} {
    set lines [split [read_text [file join $::root benches startup.sp]] "\n"]

    # ngspice takes the first line as the title, so insert after it
    set models [file join $::kit models]
    set added [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=1.2" ".temp 27" \
        ".include [file join $::root tests cases integrator network.sp]"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# cm_error_mv of one ngspice run of the bench on a stand-in. A run fails on
# a non-zero exit and on any error line, as signoff voids such a run.
proc startup {cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {STARTUP NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory startup[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
        file copy [file join $::cases ideal_start.sp] $run
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $cell]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {STARTUP NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {STARTUP NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {STARTUP NGSPICE_ERROR} "$line\n$output"
    }
    figure $output cm_error_mv
}

# Error code and the bench's own message of a run that must fail
proc refused {cell} {
    if {![catch {startup $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "STARTUP"} {
        return $message
    }
    list [lindex $code 1] [lindex [regexp -inline -line {^startup bench error: .*$} $message] 0]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# SETTLED COMMON MODE
# The model's common mode is VOCM plus its offset once VDD is above 0.9 V,
# behind a 20 ns pole (0.2 ns for the offset cases), so 400 ns after the ramp
# the error is the offset itself to far below 1 uV

test startup-settled {a model that settles on VOCM reads 0 mV within 0.1 mV} -body {
    near [startup settled] 0 0.1
} -result ok

test startup-past-above {15 mV above VOCM reads 15 mV and fails the row} -body {
    set value [startup cm_15mv]
    list [near $value 15 0.1] [judge $value $limits]
} -result {ok fail}

test startup-inside-above {9 mV above VOCM reads 9 mV and passes the row} -body {
    set value [startup cm_9mv]
    list [near $value 9 0.1] [judge $value $limits]
} -result {ok pass}

test startup-past-below {15 mV below VOCM reads -15 mV and fails the row} -body {
    set value [startup cm_minus_15mv]
    list [near $value -15 0.1] [judge $value $limits]
} -result {ok fail}

test startup-inside-below {9 mV below VOCM reads -9 mV and passes the row} -body {
    set value [startup cm_minus_9mv]
    list [near $value -9 0.1] [judge $value $limits]
} -result {ok pass}

# LARGER OF THE TWO PHASES
# The sign stays with the larger magnitude

test startup-reset-worse {+3 mV in integrate and -7 mV in reset read -7 mV} -body {
    near [startup reset_worse] -7 0.1
} -result ok

test startup-integrate-worse {-7 mV in integrate and +3 mV in reset read -7 mV} -body {
    near [startup integrate_worse] -7 0.1
} -result ok

# NO START
# Outputs held at VSS end 650 mV below VOCM, a figure and not an error

test startup-never-rises {outputs that never rise read -650 mV and fail the row} -body {
    set value [startup never_rises]
    list [near $value -650 0.1] [judge $value $limits]
} -result {ok fail}

# RUN FAILURES

test startup-runaway {a run that stops on a runaway node fails} -body {
    refused runaway
} -match glob -result {NGSPICE_FAILED {startup bench error: the transient stopped at *}}

test startup-no-cell {a run without an ota subcircuit fails} -body {
    lindex [refused ""] 0
} -result NGSPICE_FAILED

test startup-garbled-cell {a model cut off in the middle of a line fails} -body {
    lindex [refused garbled] 0
} -result NGSPICE_FAILED

test startup-figure-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "cm_error_mv = nan" cm_error_mv} message options
    dict get $options -errorcode
} -result {STARTUP NOT_A_NUMBER}

test startup-figure-missing {a figure that is not printed is an error} -body {
    catch {figure "integrate_error = 0" cm_error_mv} message options
    dict get $options -errorcode
} -result {STARTUP NO_FIGURE}

# LIMITS READER

test startup-limits {the startup row reads -10 and 10 mV} -body {
    list [dict get $limits min] [dict get $limits max]
} -result {-10 10}

test startup-judge-order {a figure past either bound fails, inside both passes} -body {
    list [judge 10.5 $limits] [judge -10.5 $limits] [judge 9.5 $limits] [judge -9.5 $limits]
} -result {fail fail pass pass}

cleanupTests
file delete -force [configure -tmpdir]

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cmstep]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t cmstep.XXXXXX]
set runs 0

# BENCH RUNS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {CMSTEP NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {CMSTEP NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets and a stand-in cell, or no cell for an empty name
proc deck {cell} {
    set lines [split [read_text [file join $::root benches cmstep.sp]] "\n"]
    set models [file join $::kit models]
    set added [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=1.2" ".temp 27"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# Figures of one run on a stand-in. A run fails on a non-zero exit and on any
# error line, as signoff voids such a run.
proc bench {cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {CMSTEP NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory cmstep[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
        file copy [file join $::cases ideal_cm_loop.sp] $run
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $cell]
    close $channel

    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {CMSTEP NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {CMSTEP NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {CMSTEP NGSPICE_ERROR} "$line\n$output"
    }

    set found [dict create]
    foreach name {overshoot_integrate_pct overshoot_reset_pct overshoot_pct} {
        dict set found $name [figure $output $name]
    }
    return $found
}

# Error code and the bench's own message of a run that must fail
proc refused {cell} {
    if {![catch {bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CMSTEP"} {
        return $message
    }
    set line [lindex [regexp -inline -line {^cmstep bench error: .*$} $message] 0]
    list [lindex $code 1] [regsub {is \S+ mV} $line {is N mV}]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# IDEAL COMMON-MODE LOOPS
# The overshoot study's loop at 20 to 70 deg reads 56.95, 28.93, 18.12, 8.77
# and 1.42 %. The bench's loop crosses at 8 MHz rather than 50 MHz, so R_IN and
# C_INT load it a little, and each case must read within 1 % of the study.
foreach {margin want} {20 56.95 40 28.93 50 18.12 60 8.77 70 1.42} {
    test cmstep-margin-$margin "a $margin deg loop reads $want % within 1 %" -body {
        near [dict get [bench margin_$margin] overshoot_pct] $want 1.0
    } -result ok
}

# At 70 deg the reset configuration reads 2.2 % against 1.0 % integrating, so
# the figure must be the larger of the two. echo prints six digits, the
# figure seven.
test cmstep-worse-reset {the worse configuration is the figure when reset reads more} -body {
    set values [bench margin_70]
    list [expr {[dict get $values overshoot_reset_pct] > [dict get $values overshoot_integrate_pct]}] \
        [near [dict get $values overshoot_pct] [dict get $values overshoot_reset_pct] 1e-3]
} -result {1 ok}

test cmstep-worse-integrate {the worse configuration is the figure when integrate reads more} -body {
    set values [bench margin_40]
    list [expr {[dict get $values overshoot_integrate_pct] > [dict get $values overshoot_reset_pct]}] \
        [near [dict get $values overshoot_pct] [dict get $values overshoot_integrate_pct] 1e-3]
} -result {1 ok}

# STEP SIZE
# The 50 deg loop with 186 to 227 pF a side puts the first peak near 1.1 and
# 0.9 mV, with 10.7 and 9.7 pF near 19 and 21 mV
test cmstep-peak-below {a first peak of 0.9 mV fails} -body {
    refused peak_0mv9
} -result {NGSPICE_FAILED {cmstep bench error: integrate first peak is N mV from the final value, outside 1 to 20 mV}}

test cmstep-peak-low-inside {a first peak of 1.1 mV passes} -body {
    near [dict get [bench peak_1mv1] overshoot_pct] 18.12 1.0
} -result ok

test cmstep-peak-high-inside {a first peak of 19 mV passes} -body {
    near [dict get [bench peak_19mv] overshoot_pct] 18.12 1.0
} -result ok

test cmstep-peak-above {a first peak of 21 mV fails} -body {
    refused peak_21mv
} -result {NGSPICE_FAILED {cmstep bench error: integrate first peak is N mV from the final value, outside 1 to 20 mV}}

# MISSING OUTPUT
test cmstep-held-outputs {outputs held by ideal sources show no step and fail} -body {
    refused held_outputs
} -result {NGSPICE_FAILED {cmstep bench error: integrate first peak is N mV from the final value, outside 1 to 20 mV}}

test cmstep-open-output {OUTP open inside the cell fails} -body {
    lindex [refused no_outp] 0
} -result NGSPICE_FAILED

test cmstep-no-cell {a run without an ota subcircuit fails} -body {
    lindex [refused ""] 0
} -result NGSPICE_FAILED

cleanupTests
file delete -force [configure -tmpdir]

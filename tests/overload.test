package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases integrator]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t overload.XXXXXX]
set runs 0

set drives {differential_plus differential_minus common_up common_down}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROW LIMITS

# Bounds of one [[spec]] row of a configuration, as a dict of min and max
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
    return -code error -errorcode {OVERLOAD NO_ROW} "no row $row in $path"
}

proc judge {value limits} {
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return fail
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return fail
    }
    return pass
}

set configuration [file join $root signoff integrator.toml]
set recovery_limits [row_limits $configuration recovery_periods]
set latch_limits [row_limits $configuration latch_cm_v]

# BENCH OUTPUT

# Match the digits, because string is double takes nan and inf
proc number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {OVERLOAD NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {OVERLOAD NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    number $name $value
}

# Figures and log lines of one run. Keys: recovery_periods, latch_cm_v,
# periods of each drive, cm and residue of each drive as lists in mV, the
# drives that print the not-recovered line as stuck, and the latch line.
proc read_output {output} {
    set found [dict create]
    foreach name {recovery_periods latch_cm_v} {
        dict set found $name [figure $output $name]
    }
    dict set found stuck {}
    foreach drive $::drives {
        dict set found periods $drive [figure $output periods_$drive]
        set pattern "^overload $drive: output common mode (.*) mV and residue (.*) mV from the reference"
        if {![regexp -line $pattern $output -> cm residue]} {
            return -code error -errorcode {OVERLOAD NO_FIGURE} "no readings of $drive in ngspice output:\n$output"
        }
        dict set found cm $drive [lmap value $cm {number "$drive common mode" $value}]
        dict set found residue $drive [lmap value $residue {number "$drive residue" $value}]
        if {[regexp -line "^overload $drive: not recovered at the end of the last simulated reset phase" $output]} {
            dict lappend found stuck $drive
        }
    }
    if {![regexp -line {^overload latch: (.*)$} $output -> line]} {
        return -code error -errorcode {OVERLOAD NO_FIGURE} "no latch line in ngspice output:\n$output"
    }
    dict set found latch_line $line
    return $found
}

# BENCH RUNS

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets, and a stand-in integrator: the case's ota inside the kit
# network of network.sp
proc deck {} {
    set lines [split [read_text [file join $::root benches overload.sp]] "\n"]
    set models [file join $::kit models]
    set added [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=1.2" ".temp 27" \
        ".include [file join $::cases network.sp]" \
        ".include [file join $::cases overload_integrator.sp]" \
        ".include cell.sp"]
    join [linsert $lines 1 {*}$added] "\n"
}

# Figures of one run on a case. A run fails on a non-zero exit and on any
# error line, as signoff voids such a run. Runs are kept by case, because
# several tests read the same one.
set outputs [dict create]
proc bench {case} {
    if {[dict exists $::outputs $case]} {
        return [read_output [dict get $::outputs $case]]
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {OVERLOAD NO_NGSPICE} "ngspice is not installed"
    }
    set run [makeDirectory overload[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    file copy [file join $::cases overload_$case.sp] [file join $run cell.sp]
    file copy [file join $::cases overload_ota.sp] $run
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {OVERLOAD NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {OVERLOAD NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {OVERLOAD NGSPICE_ERROR} "$line\n$output"
    }
    dict set ::outputs $case $output
    read_output $output
}

proc refused {case} {
    if {![catch {bench $case} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "OVERLOAD"} {
        return $message
    }
    lindex $code 1
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# Periods of the four drives in bench order
proc periods {values} {
    lmap drive $::drives {expr {int([dict get $values periods $drive])}}
}

# Readings of one drive against hand values within a share of each
proc readings {values kind drive wanted share} {
    set result {}
    foreach value [lrange [dict get $values $kind $drive] 0 [llength $wanted]-1] want $wanted {
        lappend result [near [expr {abs($value)}] $want [expr {$share*$want}]]
    }
    return $result
}

# ROWS

test overload-rows {recovery_periods at most 2, latch_cm_v at most 0.35 V} -body {
    list [dict get $recovery_limits max] [dict exists $recovery_limits min] \
        [dict get $latch_limits max] [dict exists $latch_limits min]
} -result {2 0 0.35 0}

# IDEAL CASE
# memory holds kick while a drive lasts and decays with tau = 40 ns from the
# instant the drive's own window closes. The output common mode carries it,
# so the reading at the end of reset phase k is kick exp(-(t_k - t_r)/tau)
# with t_k = 39.4 + 40 (k - 1) ns after the drive ends.
#
# Differential drives: the outputs stay clamped at 0.6 V of difference until
# the switches close at 20.5 ns, and pass 0.5 V about 0.15 ns later, so
# t_r = 20.65 ns and the factors are 0.6258, 0.2302, 0.0847, 0.0312.
#
# Common-mode drives: the inputs return from 0.3 V off VOCM through R_IN and
# C_INT plus the 185.9 fF of the off gates, 2000.8 Ohm x 1435.2 fF =
# 2.872 ns, and leave the 0.1 V window at 2.872 ln 3 = 3.155 ns. The
# factors are 0.4041, 0.1487, 0.0547, 0.0201.
#
# With kick 35 mV: 21.90, 8.06, 2.96 mV and 14.14, 5.20, 1.92 mV. Each drive
# first reads under 10 mV at the end of the second period. The bench's 2 ns
# steps read the third period up to 4 % low, 1.86 for 1.92 mV, so readings
# are held within 5 %. The counts do not move: the nearest reading is 19 %
# from its limit.
test overload-ideal {35 mV of memory recovers in 2 periods on every drive} -body {
    set values [bench ideal]
    list [periods $values] [near [dict get $values recovery_periods] 2 0] \
        [judge [dict get $values recovery_periods] $recovery_limits] \
        [dict get $values stuck]
} -result {{2 2 2 2} ok pass {}}

test overload-ideal-readings {the ideal readings follow kick exp(-(t_k - t_r)/tau) within 5 %} -body {
    set values [bench ideal]
    list [readings $values cm differential_plus {21.90 8.06 2.96} 0.05] \
        [readings $values cm differential_minus {21.90 8.06 2.96} 0.05] \
        [readings $values cm common_up {14.14 5.20 1.92} 0.05] \
        [readings $values cm common_down {14.14 5.20 1.92} 0.05]
} -result {{ok ok ok} {ok ok ok} {ok ok ok} {ok ok ok}}

# The outputs conduct only with the input common mode above pair_on =
# 0.251 V. Switched into reset with the outputs off, the inputs carry no
# current, so they sit at the source common mode, and the low state exists
# at every sweep point under 0.251 V. The last of the 10 mV points is 0.25 V.
test overload-ideal-latch {the low state ends at the last point under pair_on, 0.25 V} -body {
    set values [bench ideal]
    list [near [dict get $values latch_cm_v] 0.25 1e-6] \
        [judge [dict get $values latch_cm_v] $latch_limits] \
        [string match "low state up to 0.25 V*" [dict get $values latch_line]]
} -result {ok pass 1}

# JUST PAST THE LIMITS
# Kick 80 mV: 50.06, 18.42, 6.78 mV and 32.33, 11.90, 4.38 mV, so every drive
# first reads under 10 mV at the third period. pair_on = 0.361 V leaves the
# low state at 0.36 V.
test overload-past {80 mV of memory takes 3 periods and the low state reaches 0.36 V, both rows fail} -body {
    set values [bench past]
    list [periods $values] [judge [dict get $values recovery_periods] $recovery_limits] \
        [readings $values cm differential_plus {50.06 18.42 6.78} 0.05] \
        [readings $values cm common_up {32.33 11.90 4.38} 0.05] \
        [near [dict get $values latch_cm_v] 0.36 1e-6] \
        [judge [dict get $values latch_cm_v] $latch_limits]
} -result {{3 3 3 3} fail {ok ok ok} {ok ok ok} ok fail}

# UNEQUAL DRIVES
test overload-first-worst {the first drive takes 3 periods, the others 2, and 3 is printed} -body {
    set values [bench first_worst]
    list [periods $values] [near [dict get $values recovery_periods] 3 0]
} -result {{3 2 2 2} ok}

test overload-last-worst {the last drive takes 3 periods, the others 2, and 3 is printed} -body {
    set values [bench last_worst]
    list [periods $values] [near [dict get $values recovery_periods] 3 0]
} -result {{2 2 2 3} ok}

# RESIDUE ALONE
# Only the common-mode drives charge memory, the output common mode does not
# carry it, and the loop holds INP 0.1 memory above INN. In reset the
# feedback factor is 0.3273 (tests/cases/loop/README.md), so the residue is
# 0.1/0.3273 = 0.3056 of memory: 4.32, 1.59, 0.59 mV. The common-mode drives
# first read under 1 mV at the third period, the differential ones at once.
test overload-residue {a residue over 1 mV holds the count with the common mode in its limit} -body {
    set values [bench residue]
    list [periods $values] [near [dict get $values recovery_periods] 3 0] \
        [readings $values residue common_up {4.32 1.59 0.59} 0.05] \
        [readings $values cm common_up {} 0] \
        [expr {[tcl::mathfunc::max {*}[lmap value [dict get $values cm common_up] {expr {abs($value)}}]] < 0.1}]
} -result {{1 1 3 3} ok {ok ok ok} {} 1}

# NO RECOVERY
# tau = 10 us: memory reaches 0.4 (1 - exp(-1 us/10 us)) = 38 mV during the
# drive and loses 0.4 % a period, so no drive recovers in the 4 periods
test overload-stuck {a drive still out at the last period prints 5 and says why} -body {
    set values [bench stuck]
    list [periods $values] [near [dict get $values recovery_periods] 5 0] \
        [dict get $values stuck] [judge [dict get $values recovery_periods] $recovery_limits]
} -result {{5 5 5 5} ok {differential_plus differential_minus common_up common_down} fail}

# NO LOW STATE AT THE START
# pair_on = 0.05 V keeps the outputs on at 0.1 V, so the sweep never starts
# low. Nothing was measured, and the top of the sweep is printed.
test overload-no-low {a sweep that does not start low prints its top, 0.55 V, and fails the row} -body {
    set values [bench no_low]
    list [near [dict get $values latch_cm_v] 0.55 1e-6] \
        [judge [dict get $values latch_cm_v] $latch_limits] \
        [string match "*not in the low state*" [dict get $values latch_line]]
} -result {ok fail 1}

# DAMAGED DECK
test overload-garbled {a case cut off in the middle of a line fails the run} -body {
    refused garbled
} -result NGSPICE_FAILED

test overload-read-nan {a figure that is not a number is an error} -body {
    set output [dict get $outputs ideal]
    catch {read_output [string map {"recovery_periods = 2.000000e+00" "recovery_periods = nan"} $output]} message options
    lindex [dict get $options -errorcode] 1
} -result NOT_A_NUMBER

test overload-read-missing {a drive without its readings is an error} -body {
    set output [dict get $outputs ideal]
    regsub -line {^overload common_down: output common mode.*$} $output {} cut
    catch {read_output $cut} message options
    lindex [dict get $options -errorcode] 1
} -result NO_FIGURE

cleanupTests
file delete -force [configure -tmpdir]

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota_bench]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t ota_benches.XXXXXX]
set runs 0

# FIGURES OF EACH BENCH
set figures {
    ac {dc_gain_db ugf_mhz psrr_1mhz_db cmrr_1mhz_db}
    noise {vn_1mhz_nv}
    offset {vos_mv}
    supply {idd_ma}
}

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
        return -code error -errorcode {OTA_BENCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {OTA_BENCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's models, the supply and temperature that signoff
# sets and a stand-in cell, or no cell for an empty name
proc deck {bench cell} {
    set lines [split [read_text [file join $::root benches $bench.sp]] "\n"]

    # ngspice takes the first line as the title, so insert after it
    set added [list ".lib [file join $::kit models cornerMOSlv.lib] mos_tt" ".param vdd=1.2" ".temp 27"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# Figures of one ngspice run of a bench on a stand-in. A run fails on a
# non-zero exit and on any error line, as signoff voids such a run.
proc bench {bench cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {OTA_BENCH NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory $bench[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
        file copy [file join $::cases ideal_ota.sp] $run
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $bench $cell]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {OTA_BENCH NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {OTA_BENCH NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {OTA_BENCH NGSPICE_ERROR} "$line\n$output"
    }

    set found [dict create]
    foreach name [dict get $::figures $bench] {
        dict set found $name [figure $output $name]
    }
    return $found
}

# Error code and the bench's own message of a run that must fail
proc refused {bench cell} {
    if {![catch {bench $bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "OTA_BENCH"} {
        return $message
    }
    list [lindex $code 1] [lindex [regexp -inline -line {^\S+ bench error: .*$} $message] 0]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# AC

# One pole of 1 kHz under 80 dB (A0 = 1e4):
# |A(10 Hz)| = 1e4 / sqrt(1 + 0.01^2), 20 log10 of it is 79.99957 dB
# |A(f)| = 1 at f = 1 kHz x sqrt(1e8 - 1) = 10.000 MHz
test ac-dr5 {80 dB, 1 kHz pole reads 80.0 +/- 0.1 dB and 10.0 +/- 0.1 MHz} -body {
    set values [bench ac pole_1khz]
    list [near [dict get $values dc_gain_db] 79.99957 0.1] [near [dict get $values ugf_mhz] 10.0 0.1]
} -result {ok ok}

# A0 = 1e3 and 100 kHz: 20 log10(1e3 / sqrt(1 + 1e-8)) = 60.000 dB,
# 100 kHz x sqrt(1e6 - 1) = 100.0 MHz
test ac-second-model {60 dB, 100 kHz pole reads 60.00 dB and 100.0 MHz} -body {
    set values [bench ac pole_100khz]
    list [near [dict get $values dc_gain_db] 60.0 0.01] [near [dict get $values ugf_mhz] 100.0 0.1]
} -result {ok ok}

# Both paths enter with the differential input, so each ratio is 1 over its gain:
# 20 log10(1e3) = 60 dB, 20 log10(1 / 3.16227766e-4) = 70 dB
test ac-rejection {1e-3 from VDD and 3.162e-4 from the common mode read 60 and 70 dB} -body {
    set values [bench ac rejection]
    list [near [dict get $values psrr_1mhz_db] 60.0 0.01] [near [dict get $values cmrr_1mhz_db] 70.0 0.01]
} -result {ok ok}

test ac-rejection-default {the default paths of 1e-6 read 120 dB} -body {
    set values [bench ac pole_1khz]
    list [near [dict get $values psrr_1mhz_db] 120.0 0.01] [near [dict get $values cmrr_1mhz_db] 120.0 0.01]
} -result {ok ok}

test ac-no-supply-path {no gain from VDD fails the run rather than print inf} -body {
    refused ac no_supply_path
} -result {NGSPICE_FAILED {ac bench error: gain from VDD at 1 MHz is 0}}

# Rounding leaves a trace of the common-mode drive at the outputs, so a
# symmetric model reads very high rather than zero
test ac-no-common-path {no common-mode path reads over 200 dB and prints a number} -body {
    set values [bench ac no_common_path]
    list [expr {[dict get $values cmrr_1mhz_db] > 200}] [near [dict get $values psrr_1mhz_db] 120.0 0.01]
} -result {1 ok}

test ac-ugf-beyond-sweep {a crossing near 100 GHz fails ugf and prints no figure} -body {
    refused ac pole_10mhz
} -result {NGSPICE_FAILED {ac bench error: the differential gain does not fall through 0 dB below 10 GHz}}

test ac-ugf-never-above {a gain of 0.5 never crosses 0 dB and fails} -body {
    refused ac gain_half
} -result {NGSPICE_FAILED {ac bench error: the differential gain does not fall through 0 dB below 10 GHz}}

# NOISE

# 4 k T R of 2.5 kOhm at 300.15 K: sqrt(4 x 1.380649e-23 x 300.15 x 2500) = 6.4374 nV/rtHz
test noise-resistor {2.5 kOhm at INP reads 6.437 nV/rtHz within 1 %} -body {
    near [dict get [bench noise noise_2k5] vn_1mhz_nv] 6.4374 0.064
} -result ok

# 1 Ohm by default, 0.1287 nV/rtHz, so the reading follows R as its square root
test noise-default {the default 1 Ohm reads 0.1287 nV/rtHz within 1 %} -body {
    near [dict get [bench noise pole_1khz] vn_1mhz_nv] 0.12875 0.0013
} -result ok

# OFFSET

# The loop leaves vos A/(1 + A) across the pins, 1.9998 mV for 2 mV at A0 = 1e4
test offset-positive {INP 2 mV above INN reads +2.000 mV within 1 %} -body {
    near [dict get [bench offset offset_2mv] vos_mv] 2.0 0.02
} -result ok

test offset-negative {INP 3 mV below INN reads -3.000 mV within 1 %} -body {
    near [dict get [bench offset offset_minus_3mv] vos_mv] -3.0 0.03
} -result ok

test offset-none {no planted offset reads under 1 uV} -body {
    near [dict get [bench offset pole_1khz] vos_mv] 0 0.001
} -result ok

# SUPPLY

# 1.5 mA from VDD to VSS and the 20 uA reference, both from the one supply
test supply-current {1.5 mA in the model reads 1.520 mA} -body {
    near [dict get [bench supply idd_1m5] idd_ma] 1.520 0.0001
} -result ok

test supply-default {1 mA in the model reads 1.020 mA} -body {
    near [dict get [bench supply pole_1khz] idd_ma] 1.020 0.0001
} -result ok

# OPERATING-POINT CHECKS
# Every bench checks the same limits, so every bench takes every case

foreach bench {ac noise offset supply} {
    test $bench-output-cm-past {output common mode 15 mV above VOCM fails} -body {
        refused $bench output_cm_15mv
    } -result [list NGSPICE_FAILED "$bench bench error: an output or the output common mode is more than 10 mV from VOCM"]

    test $bench-output-cm-below {output common mode 15 mV below VOCM fails} -body {
        refused $bench output_cm_minus_15mv
    } -result [list NGSPICE_FAILED "$bench bench error: an output or the output common mode is more than 10 mV from VOCM"]

    test $bench-output-cm-inside {output common mode 9 mV above VOCM passes} -body {
        dict size [bench $bench output_cm_9mv]
    } -result [llength [dict get $figures $bench]]

    test $bench-first-cm-past {first-stage common mode 15 mV above VREP fails} -body {
        refused $bench first_cm_15mv
    } -result [list NGSPICE_FAILED "$bench bench error: first-stage common mode is more than 10 mV from VREP"]

    test $bench-first-cm-below {first-stage common mode 15 mV below VREP fails} -body {
        refused $bench first_cm_minus_15mv
    } -result [list NGSPICE_FAILED "$bench bench error: first-stage common mode is more than 10 mV from VREP"]

    test $bench-first-cm-inside {first-stage common mode 9 mV above VREP passes} -body {
        dict size [bench $bench first_cm_9mv]
    } -result [llength [dict get $figures $bench]]

    # The common mode stays at VOCM, each output moves by half the offset
    test $bench-output-each-past {25 mV of offset puts each output 12.5 mV from VOCM and fails} -body {
        refused $bench offset_25mv
    } -result [list NGSPICE_FAILED "$bench bench error: an output or the output common mode is more than 10 mV from VOCM"]

    test $bench-output-each-inside {18 mV of offset puts each output 9 mV from VOCM and passes} -body {
        dict size [bench $bench offset_18mv]
    } -result [llength [dict get $figures $bench]]

    test $bench-no-probes {inner nets under other names fail the first-stage check} -body {
        refused $bench no_probes
    } -match glob -result [list NGSPICE_FAILED "$bench bench error: first-stage common mode *"]

    # READER FAILURES

    test $bench-no-cell {run without an ota subcircuit fails} -body {
        lindex [refused $bench ""] 0
    } -result NGSPICE_FAILED

    test $bench-garbled-cell {a model cut off in the middle of a line fails} -body {
        lindex [refused $bench garbled] 0
    } -result NGSPICE_FAILED
}

test figure-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "ugf_mhz = inf\ndc_gain_db = 80" ugf_mhz} message options
    dict get $options -errorcode
} -result {OTA_BENCH NOT_A_NUMBER}

test figure-missing {a figure that is not printed is an error} -body {
    catch {figure "dc_gain_db = 80" ugf_mhz} message options
    dict get $options -errorcode
} -result {OTA_BENCH NO_FIGURE}

cleanupTests
file delete -force [configure -tmpdir]

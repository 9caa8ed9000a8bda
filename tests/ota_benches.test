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
    ac {op_diff_mv op_cm_mv op_first_cm_mv dc_gain_db ugf_mhz psrr_1mhz_db cmrr_1mhz_db}
    noise {vn_1mhz_nv}
    offset {vos_mv}
    supply {idd_ma}
}

# Own rows of signoff/ota.toml on the ac bench's operating point
set rows {
    op_diff_mv {-10 10}
    op_cm_mv {-10 10}
    op_first_cm_mv {-60 110}
}

# BENCH RUNS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Match the digits, because string is double takes nan and inf
proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {OTA_BENCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    if {![is_number $value]} {
        return -code error -errorcode {OTA_BENCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Those of the named figures that the run printed
proc printed {output names} {
    set found [dict create]
    foreach name $names {
        if {[regexp -line "^$name = " $output]} {
            dict set found $name [figure $output $name]
        }
    }
    return $found
}

# Lines of the bench's own log that start with the prefix
proc lines {output prefix} {
    set found {}
    foreach line [split $output "\n"] {
        if {[string first $prefix $line] == 0} {
            lappend found $line
        }
    }
    return $found
}

# Output difference, output common mode and first-stage common mode in mV
# from the operating-point line of the noise, offset and supply benches
proc operating_line {output bench} {
    set pattern "^$bench operating point: outputs (\\S+) mV apart, common mode (\\S+) mV from VOCM, first stage (\\S+) mV from VREP\$"
    if {![regexp -line $pattern $output -> difference common first]} {
        return -code error -errorcode {OTA_BENCH NO_OPERATING_POINT} "no $bench operating point in ngspice output:\n$output"
    }
    set readings [list $difference $common $first]
    foreach value $readings {
        if {![is_number $value]} {
            return -code error -errorcode {OTA_BENCH NOT_A_NUMBER} "$bench operating point is not a number: $value"
        }
    }
    return $readings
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

# Output of one ngspice run of a bench on a stand-in. A run fails on a
# non-zero exit and on any error line, as signoff voids such a run.
proc run {bench cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {OTA_BENCH NO_NGSPICE} "ngspice is not installed"
    }

    set folder [makeDirectory $bench[incr ::runs]]
    file copy [file join $::kit .spiceinit] $folder
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $folder cell.sp]
        file copy [file join $::cases ideal_ota.sp] $folder
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel [deck $bench $cell]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $folder PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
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
    return $output
}

# Every figure of the bench, each of which must be printed
proc bench {bench cell} {
    set output [run $bench $cell]
    set found [dict create]
    foreach name [dict get $::figures $bench] {
        dict set found $name [figure $output $name]
    }
    return $found
}

# Error code of a run that must fail, and the bench's own message or else
# the ngspice error line
proc refused {bench cell} {
    if {![catch {bench $bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "OTA_BENCH"} {
        return $message
    }
    set line [lindex [regexp -inline -line {^\S+ bench error: .*$} $message] 0]
    if {$line eq "" && [lindex $code 1] eq "NGSPICE_ERROR"} {
        set line [lindex [split $message "\n"] 0]
    }
    list [lindex $code 1] $line
}

proc near {value want tolerance} {
    if {![is_number $value]} {
        return "$value is not a number"
    }
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# Where a figure lands against its own row
proc side {name value} {
    lassign [dict get $::rows $name] least most
    if {$value < $least} {
        return below
    }
    if {$value > $most} {
        return above
    }
    return inside
}

# Side of each operating-point figure of an ac run, or the miss where a
# figure is more than 1 uV from its hand value
proc operating {values want} {
    set found {}
    foreach name {op_diff_mv op_cm_mv op_first_cm_mv} value $want {
        set reading [dict get $values $name]
        set check [near $reading $value 0.001]
        if {$check eq "ok"} {
            lappend found [side $name $reading]
        } else {
            lappend found "$name $check"
        }
    }
    return $found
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

# No gain from VDD leaves the supply ratio out, and the run goes on to the
# common-mode ratio and ends without error
test ac-no-supply-path {no gain from VDD leaves out psrr_1mhz_db, names it and exits 0} -body {
    set output [run ac no_supply_path]
    set values [printed $output [dict get $figures ac]]
    list [dict keys $values] [near [dict get $values cmrr_1mhz_db] 120.0 0.01] [lines $output "ac rejection:"]
} -match glob -result {{op_diff_mv op_cm_mv op_first_cm_mv dc_gain_db ugf_mhz cmrr_1mhz_db} ok {{ac rejection: no PSRR, the gains at 1 MHz are * differential and 0 from VDD}}}

# Rounding leaves a trace of the common-mode drive at the outputs, so a
# symmetric model reads very high rather than zero
test ac-no-common-path {no common-mode path reads over 200 dB and prints a number} -body {
    set values [bench ac no_common_path]
    list [expr {[dict get $values cmrr_1mhz_db] > 200}] [near [dict get $values psrr_1mhz_db] 120.0 0.01]
} -result {1 ok}

# UNITY GAIN OUT OF REACH

# 80 dB under 10 MHz: 20 log10(1e4 / sqrt(1 + 1e-12)) = 80.000 dB at 10 Hz
# and 20 log10(1e4 / sqrt(1 + 1e6)) = 20.000 dB at 10 GHz
test ac-ugf-beyond-sweep {a crossing near 100 GHz reads ugf_mhz 0, keeps dc_gain_db and names the case} -body {
    set output [run ac pole_10mhz]
    set last ""
    regexp -line {^ac unity gain: the differential gain is still (\S+) dB at 10 GHz and does not fall through 0 dB, ugf_mhz is 0$} $output -> last
    list [near [figure $output dc_gain_db] 80.0 0.01] [near [figure $output ugf_mhz] 0 0] [near $last 20.0 0.01]
} -result {ok ok ok}

# Gain 0.5 under 1 kHz: 20 log10(0.5 / sqrt(1 + 1e-4)) = -6.0210 dB at 10 Hz,
# and the highest point is -6.0206 dB at 1 Hz
test ac-ugf-never-above {a gain of 0.5 reads ugf_mhz 0, keeps dc_gain_db and names the case} -body {
    set output [run ac gain_half]
    set highest ""
    regexp -line {^ac unity gain: the differential gain never reaches 0 dB \(at most (\S+) dB\), ugf_mhz is 0$} $output -> highest
    list [near [figure $output dc_gain_db] -6.0210 0.001] [near [figure $output ugf_mhz] 0 0] [near $highest -6.0206 0.001]
} -result {ok ok ok}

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

# 1.5 mA from VSS to VDD less the 20 uA reference leaves -1.48 mA, which the
# bench cannot take as a supply current
test supply-reversed {a current source turned round fails the supply bench} -body {
    refused supply idd_reversed
} -result {NGSPICE_FAILED {supply bench error: supply current -1.48 mA}}

# OPERATING POINT IN THE AC BENCH
# Each case must read its planted value within 1 uV on all three figures and
# land on the stated side of the own rows
#
# With a planted offset, the inductors tie OUTP to INN and OUTN to INP at DC
# and the 1 F capacitors are open. The model makes OUTP - OUTN equal to
# A0 (v(INP) - vos - v(INN)), which with INP = OUTN and INN = OUTP gives
# d = -A0 (d + vos), so d = -vos A0/(1 + A0). INP has to sit vos above INN and
# sits on OUTN, so OUTP ends below OUTN: +25 mV reads -24.9975 mV and
# -10.5 mV reads +10.499 mV. The common mode stays on VOCM.

test ac-op-none {no planted fault reads 0 mV on all three figures} -body {
    operating [bench ac pole_1khz] {0 0 0}
} -result {inside inside inside}

test ac-output-cm-above {output common mode 15 mV above VOCM reads 15 mV, above the row} -body {
    operating [bench ac output_cm_15mv] {0 15 0}
} -result {inside above inside}

test ac-output-cm-below {output common mode 15 mV below VOCM reads -15 mV, below the row} -body {
    operating [bench ac output_cm_minus_15mv] {0 -15 0}
} -result {inside below inside}

test ac-output-cm-inside {output common mode 9 mV above VOCM reads 9 mV, inside} -body {
    operating [bench ac output_cm_9mv] {0 9 0}
} -result {inside inside inside}

test ac-output-cm-past-max {output common mode 10.5 mV above VOCM lands above +10 mV} -body {
    operating [bench ac output_cm_10m5] {0 10.5 0}
} -result {inside above inside}

test ac-output-cm-max {output common mode 9.5 mV above VOCM stays inside +10 mV} -body {
    operating [bench ac output_cm_9m5] {0 9.5 0}
} -result {inside inside inside}

test ac-output-cm-past-min {output common mode 10.5 mV below VOCM lands below -10 mV} -body {
    operating [bench ac output_cm_minus_10m5] {0 -10.5 0}
} -result {inside below inside}

test ac-output-cm-min {output common mode 9.5 mV below VOCM stays inside -10 mV} -body {
    operating [bench ac output_cm_minus_9m5] {0 -9.5 0}
} -result {inside inside inside}

# The first-stage row runs from -60 to +110 mV, so 15 mV either way is inside
test ac-first-cm-above {first-stage common mode 15 mV above VREP reads 15 mV} -body {
    operating [bench ac first_cm_15mv] {0 0 15}
} -result {inside inside inside}

# A reversed sign reads +15 mV here and misses the hand value
test ac-first-cm-below {first-stage common mode 15 mV below VREP reads -15 mV} -body {
    operating [bench ac first_cm_minus_15mv] {0 0 -15}
} -result {inside inside inside}

test ac-first-cm-inside {first-stage common mode 9 mV above VREP reads 9 mV} -body {
    operating [bench ac first_cm_9mv] {0 0 9}
} -result {inside inside inside}

test ac-first-cm-past-max {first stage 111 mV above VREP lands above +110 mV} -body {
    operating [bench ac first_cm_111mv] {0 0 111}
} -result {inside inside above}

test ac-first-cm-max {first stage 109 mV above VREP stays inside +110 mV} -body {
    operating [bench ac first_cm_109mv] {0 0 109}
} -result {inside inside inside}

# A reversed sign would read +61 mV and pass the row, so this case is the
# one that would let a sign fault through
test ac-first-cm-past-min {first stage 61 mV below VREP lands below -60 mV, not at +61 mV} -body {
    operating [bench ac first_cm_minus_61mv] {0 0 -61}
} -result {inside inside below}

test ac-first-cm-min {first stage 59 mV below VREP stays inside -60 mV} -body {
    operating [bench ac first_cm_minus_59mv] {0 0 -59}
} -result {inside inside inside}

# N1P and N1N 160 mV apart about +50 mV. Either side read alone would give
# +130 mV above the row or -30 mV inside it, in turn for the two orders.
test ac-first-cm-split {N1P at +130 mV and N1N at -30 mV read their mean of 50 mV} -body {
    operating [bench ac first_cm_split] {0 0 50}
} -result {inside inside inside}

test ac-first-cm-split-reversed {N1P at -30 mV and N1N at +130 mV read their mean of 50 mV} -body {
    operating [bench ac first_cm_split_reversed] {0 0 50}
} -result {inside inside inside}

# 25 x 1e4/10001 = 24.9975 and 18 x 1e4/10001 = 17.9982
test ac-offset-25mv {25 mV of offset reads -24.9975 mV apart, common mode on VOCM} -body {
    operating [bench ac offset_25mv] {-24.9975 0 0}
} -result {below inside inside}

test ac-offset-18mv {18 mV of offset reads -17.9982 mV apart, below the row} -body {
    operating [bench ac offset_18mv] {-17.9982 0 0}
} -result {below inside inside}

# 10.5 x 1e4/10001 = 10.4990 and 9.5 x 1e4/10001 = 9.4991
test ac-offset-past-min {10.5 mV of offset reads -10.4990 mV, below -10 mV} -body {
    operating [bench ac offset_10m5] {-10.4990 0 0}
} -result {below inside inside}

test ac-offset-min {9.5 mV of offset reads -9.4991 mV, inside -10 mV} -body {
    operating [bench ac offset_9m5] {-9.4991 0 0}
} -result {inside inside inside}

test ac-offset-past-max {-10.5 mV of offset reads +10.4990 mV, above +10 mV} -body {
    operating [bench ac offset_minus_10m5] {10.4990 0 0}
} -result {above inside inside}

test ac-offset-max {-9.5 mV of offset reads +9.4991 mV, inside +10 mV} -body {
    operating [bench ac offset_minus_9m5] {9.4991 0 0}
} -result {inside inside inside}

# OPERATING POINT IN THE OTHER BENCHES
# Each bench prints its own figure and its operating-point line however far
# off the operating point is. The line must carry the same readings as the
# ac bench, within 1 uV.

set far {
    output-cm-above output_cm_15mv {0 15 0}
    output-cm-below output_cm_minus_15mv {0 -15 0}
    first-cm-above first_cm_15mv {0 0 15}
    first-cm-below first_cm_minus_15mv {0 0 -15}
    offset offset_25mv {-24.9975 0 0}
}

# Hand value and tolerance of each bench's own figure. The offset bench ties
# INP to OUTN and INN to OUTP, so vos_mv is minus the output difference.
proc own {bench reading} {
    switch $bench {
        noise {list vn_1mhz_nv 0.12875 0.0013}
        offset {list vos_mv [expr {-[lindex $reading 0]}] 0.001}
        supply {list idd_ma 1.020 0.0001}
    }
}

foreach bench {noise offset supply} {
    foreach {label cell reading} $far {
        test $bench-op-$label "$bench bench on $cell prints its figure and the readings [join $reading /] mV" -body {
            set output [run $bench $cell]
            lassign [own $bench $reading] name want tolerance
            set checks [list [near [figure $output $name] $want $tolerance]]
            foreach value [operating_line $output $bench] planted $reading {
                lappend checks [near $value $planted 0.001]
            }
            return $checks
        } -result {ok ok ok ok}
    }
}

# MISSING OR GARBLED INPUT

foreach bench {ac noise offset supply} {
    # ngspice names the missing net and carries on, and its error line voids the run
    test $bench-no-probes {inner nets under other names fail the run} -body {
        refused $bench no_probes
    } -result {NGSPICE_ERROR {Error: RHS "(v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vrep)" invalid}}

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

test operating-line-missing {a bench without its operating-point line is an error} -body {
    catch {operating_line "offset operating point: outputs 0 mV apart\nvos_mv = 0" offset} message options
    dict get $options -errorcode
} -result {OTA_BENCH NO_OPERATING_POINT}

test operating-line-other-bench {the line of another bench is not taken} -body {
    set line "noise operating point: outputs 0 mV apart, common mode 0 mV from VOCM, first stage 0 mV from VREP"
    catch {operating_line $line supply} message options
    dict get $options -errorcode
} -result {OTA_BENCH NO_OPERATING_POINT}

test operating-line-not-a-number {a reading that is not a number is an error} -body {
    set line "supply operating point: outputs nan mV apart, common mode 0 mV from VOCM, first stage 0 mV from VREP"
    catch {operating_line $line supply} message options
    dict get $options -errorcode
} -result {OTA_BENCH NOT_A_NUMBER}

test operating-line-readings {readings come back in the order of the line, signs kept} -body {
    operating_line "offset operating point: outputs -24.9975 mV apart, common mode 1.5E-05 mV from VOCM, first stage -61 mV from VREP" offset
} -result {-24.9975 1.5E-05 -61}

test side-limits {1 uV past each limit lands outside, 1 uV inside lands inside} -body {
    lmap {name value} {
        op_first_cm_mv -60.001 op_first_cm_mv -59.999 op_first_cm_mv 109.999 op_first_cm_mv 110.001
        op_cm_mv -10.001 op_cm_mv 9.999 op_diff_mv 10.001 op_diff_mv -9.999
    } {side $name $value}
} -result {below inside inside above below inside above inside}

cleanupTests
file delete -force [configure -tmpdir]

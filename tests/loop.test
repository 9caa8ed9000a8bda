package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t loop.XXXXXX]
set runs 0

set figures {op_diff_mv pm_integrate_deg pm_reset_deg pm_deg}
set configurations {integrate reset}
set device_line "xdut vdd vss inp inn outp outn vocm ibias ota"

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
    return -code error -errorcode {LOOP_BENCH NO_ROW} "no row $row in $path"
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

set limits [row_limits [file join $root signoff ota.limits.toml] phase_margin]

# BENCH OUTPUT

# Number of a figure or a log line. Match the digits, because string is
# double takes nan and inf.
proc number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {LOOP_BENCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {LOOP_BENCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    number $name $value
}

# Figures and log lines of one bench output. Keys: the printed figures,
# output_cm_mv and first_cm_mv from the operating-point line, the crossing
# of each configuration as integrate_mhz and reset_mhz (0 where none is
# read), band for the configurations that print the band line, and
# highest_db for the highest loop gain that each of those lines gives.
proc read_output {output} {
    set found [dict create]
    foreach name $::figures {
        dict set found $name [figure $output $name]
    }

    set pattern {^loop operating point: output common mode (\S+) mV from VOCM, first stage (\S+) mV from VREP$}
    if {![regexp -line $pattern $output -> output_cm first_cm]} {
        return -code error -errorcode {LOOP_BENCH NO_FIGURE} "no operating-point line in ngspice output:\n$output"
    }
    dict set found output_cm_mv [number "output common mode" $output_cm]
    dict set found first_cm_mv [number "first-stage common mode" $first_cm]

    dict set found band {}
    dict set found highest_db {}
    foreach configuration $::configurations {
        if {![regexp -line "^loop $configuration: 0 dB at (\\S+) MHz, margin \\S+ deg\$" $output -> crossing]} {
            return -code error -errorcode {LOOP_BENCH NO_FIGURE} "no $configuration crossing in ngspice output:\n$output"
        }
        dict set found ${configuration}_mhz [number "$configuration crossing" $crossing]

        set pattern "^loop $configuration: the loop gain does not fall through 0 dB between 1 MHz and 10 GHz \\(from (\\S+) to \\S+ dB there, \\S+ dB at 10 GHz\\)"
        if {[regexp -line $pattern $output -> highest]} {
            dict lappend found band $configuration
            dict set found highest_db $configuration [number "$configuration highest gain" $highest]
        }
    }
    return $found
}

# BENCH RUNS

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets, a stand-in of the network that signoff/ota.toml includes and a
# stand-in cell, or no cell for an empty name. Each pair of replacements must
# change the deck.
proc deck {cell replacements} {
    set text [read_text [file join $::root benches loop.sp]]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            return -code error -errorcode {LOOP_BENCH NO_LINE} "no '$old' in the loop bench"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text "\n"]

    # ngspice takes the first line as the title, so insert after it
    set added [list \
        ".lib [file join $::kit models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $::kit models cornerRES.lib] res_typ" \
        ".lib [file join $::kit models cornerCAP.lib] cap_typ" \
        ".param vdd=1.2" ".temp 27" \
        ".include [file join $::root tests cases integrator network.sp]"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# Figures of one ngspice run of the bench on a stand-in case or on a netlist
# path. A run fails on a non-zero exit and on any error line, as signoff
# voids such a run.
proc bench {cell {replacements {}}} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {LOOP_BENCH NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory loop[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {[file pathtype $cell] eq "absolute"} {
        file copy $cell [file join $run cell.sp]
    } elseif {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
        file copy [file join $::cases ideal_ota.sp] $run
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $cell $replacements]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {LOOP_BENCH NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {LOOP_BENCH NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {LOOP_BENCH NGSPICE_ERROR} "$line\n$output"
    }
    read_output $output
}

# Error code of a run that must fail
proc refused {cell {replacements {}}} {
    if {![catch {bench $cell $replacements} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "LOOP_BENCH"} {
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

# Margins of a run against the two_pole hand values
proc two_pole_margins {values} {
    list [near [dict get $values pm_integrate_deg] 59.18 1.0] \
        [near [dict get $values pm_reset_deg] 81.53 1.0] \
        [near [dict get $values pm_deg] 59.18 1.0]
}

# MARGIN ON A TWO-POLE MODEL

# A = 1e4/((1 + jf/100 kHz)(1 + jf/1 GHz)) with an ideal output, so the loop
# gain is A times the network's feedback factor. Ac runs of the kit devices
# alone at tt, with 0.65 V on every terminal but the gates, read
#   R_IN, four rppd units: 2000.8 Ohm, 1.5 fF at the driven end
#   C_INT, eight cap_cmim units: 1249.3 fF
#   gate off, C_INT switch or input short: 92.2 fF at each side, none across
#   gate on, one side driven and the other grounded: 110.95 Ohm, 119.5 fF at
#     the driven side, and -1/110.95 Ohm + jw 9.2 fF into the grounded side
#   gate on, both sides driven in antiphase as the short is: 55.47 Ohm and
#     110.3 fF a side
#
# Integrate: both gates at each input are off, so the input carries
# 1.5 + 92.2 + 92.2 = 185.9 fF to ground. At 708.16 MHz |A| = 1e4/(7081.6 x
# 1.2254) = 1.1524 and arg A = -89.99 - atan(0.7082) = -125.30 deg. The
# feedback factor jwC/(1/R + jw(C + Cp)) = j5.559 mS/(0.500 mS + j6.386 mS)
# is 0.8677 at +4.48 deg, so |T| = 1.000 and the margin is 180 - 125.30 +
# 4.48 = 59.18 deg. Without the off short's 92.2 fF the same sum gives the
# earlier 57.91 deg at 743.95 MHz, more than the tolerance away.
#
# Reset: each output returns through its 111 Ohm switch to the opposite
# input, and the short joins the inputs, so in the differential half circuit
# each input sees its output through 111 Ohm and C_INT, and ground through
# half the short (55.47 Ohm), R_IN and the kit capacitance. The feedback
# factor is
# (1/110.95 + jw(C - 9.2 fF))/(1/2000.8 + 1/55.47 + 1/110.95 + jw(C + 1.5 + 110.3 + 119.5 fF)),
# 0.327 at low frequency. At 321.49 MHz that is (9.013 + j2.505 mS)/(27.539
# + j2.991 mS) = 0.3377 at +9.33 deg, |A| = 1e4/(3214.9 x 1.0504) = 2.9612
# at -89.98 - atan(0.3215) = -107.80 deg, so |T| = 1.000 and the margin is
# 180 - 107.80 + 9.33 = 81.53 deg. pm_deg is the integrate margin, the first
# printed.
test loop-two-pole {80 dB, 100 kHz and 1 GHz reads the hand margins within 1 deg, integrate the worse} -body {
    two_pole_margins [bench two_pole]
} -result {ok ok ok}

test loop-two-pole-crossings {the margins are read at the hand crossings within 2 %} -body {
    set values [bench two_pole]
    list [near [dict get $values integrate_mhz] 708.16 14] \
        [near [dict get $values reset_mhz] 321.49 6.4] \
        [dict get $values band]
} -result {ok ok {}}

# Gate levels swapped in the deck put the switches on in the first
# configuration and off in the second, so the lower margin is printed second,
# under the reset name, and must be picked there
test loop-worse-second {the lower margin is picked when it comes second} -body {
    set values [bench two_pole {
        "vreset reset 0 0" "vreset reset 0 {vdd}"
        "vresetb resetb 0 {vdd}" "vresetb resetb 0 0"
        "alter vreset dc = $supply" "alter vreset dc = 0"
        "alter vresetb dc = 0" "alter vresetb dc = $supply"
    }]
    list [near [dict get $values pm_integrate_deg] 81.53 1.0] \
        [near [dict get $values pm_reset_deg] 59.18 1.0] \
        [near [dict get $values pm_deg] 59.18 1.0]
} -result {ok ok ok}

# OUTPUT RESISTANCE

# With 1 kOhm at each output the current run matters, because the network
# no longer sees a source of zero impedance. Each output carries 0.5 pF, and
# the C_INT switch at its output side.
#
# Integrate, at 361.52 MHz: |A| = 2.6013 at -109.86 deg and the feedback
# factor is 0.8603 at +8.72 deg as for two_pole. C_INT into the input's R_IN
# and 185.9 fF, in parallel with 0.5 pF and the off switch's 92.2 fF, make a
# load of 113.2 - j541.4 Ohm, and the 1 kOhm divider into it is 0.4468 at
# -52.26 deg. |T| = 1.000 and the margin is 180 - 109.86 + 8.72 - 52.26 =
# 26.60 deg.
#
# Reset, at 46.25 MHz: |A| = 21.60 at -92.52 deg and the feedback factor is
# 0.3275 at +1.39 deg. The load is the on switch, C_INT across it, into half
# the short in parallel with R_IN, 110.95 + 55.47 || 2000.8 = 164.9 Ohm, with
# 0.5 pF beside it, 164.3 - j9.6 Ohm in all, so the divider is 0.1414 at
# -2.86 deg. |T| = 1.000 and the margin is 180 - 92.52 + 1.39 - 2.86 =
# 86.01 deg.
test loop-output-resistance {1 kOhm at each output reads the hand crossings within 2 % and margins within 1 deg} -body {
    set values [bench output_1k]
    list [near [dict get $values integrate_mhz] 361.52 7.2] \
        [near [dict get $values pm_integrate_deg] 26.60 1.0] \
        [near [dict get $values reset_mhz] 46.25 0.92] \
        [near [dict get $values pm_reset_deg] 86.01 1.0] \
        [near [dict get $values pm_deg] 26.60 1.0]
} -result {ok ok ok ok ok}

# RISING CROSSINGS

# A0 = 1592 (64.0 dB) and 628 kHz keep the 1 GHz product of two_pole. Below
# the first pole |T| = A0 wRC, which rises through 1 at
# 1/(2 pi x 2000.8 Ohm x 1249.3 fF x 1592) = 40.0 kHz, upward, at +90 deg and
# below the band. The same sums as for two_pole give 708.04 MHz and 59.23 deg
# integrating, 321.42 MHz and 81.62 deg in reset.
test loop-low-crossing {a rising crossing near 40 kHz is not read} -body {
    set values [bench low_gain]
    list [near [dict get $values integrate_mhz] 708.04 14] \
        [near [dict get $values reset_mhz] 321.42 6.4] \
        [near [dict get $values pm_integrate_deg] 59.23 1.0] \
        [near [dict get $values pm_deg] 59.23 1.0]
} -result {ok ok ok ok}

# A0 = 20 and 50 MHz, again 1 GHz of product, move the rising crossing into
# the band. |T| = A0 wRC/|1 + jwR(C + Cp)| reaches 1 at 3.19 MHz, where A is
# 20 at -3.8 deg and the feedback factor 0.0500 at +86.7 deg, so a margin read
# there would be 180 + 82.9 deg, folded to -97.1 deg. The falling crossing
# is at 706.83 MHz with |A| = 1.1524 at -121.21 deg and the feedback factor
# 0.8677 at +4.48 deg, a margin of 63.28 deg. Reset falls at 317.71 MHz,
# |A| = 2.9633 at -98.68 deg and 0.3375 at +9.23 deg, 90.55 deg.
test loop-rising-in-band {a rising crossing at 3.2 MHz is not read, the fall at 707 MHz is} -body {
    set values [bench rising_in_band]
    list [near [dict get $values integrate_mhz] 706.83 14] \
        [near [dict get $values pm_integrate_deg] 63.28 1.0] \
        [near [dict get $values reset_mhz] 317.71 6.4] \
        [near [dict get $values pm_reset_deg] 90.55 1.0] \
        [near [dict get $values pm_deg] 63.28 1.0]
} -result {ok ok ok ok ok}

# BAND EDGES
# The margin is read at the last downward crossing from 1 MHz to 10 GHz.
# With a product of a few MHz only the reset loop reaches 0 dB, at no more
# than 0.327 of the product. The integrate feedback factor is wRC/|1 + jwR(C + Cp)|, 0.0157
# at 1 MHz, so that loop stays below 0 dB and prints margin 0 with the band
# line.

# 80 dB, 400 Hz and 2 MHz. At 1.138 MHz |A| = 1e4/(2844.8 x 1.1504) = 3.0555
# at -89.98 - atan(0.569) = -119.62 deg and the feedback factor is 0.3273 at
# +0.03 deg, so |T| = 1.000 and the margin is 60.42 deg. The integrate loop
# peaks at 3.578 x 0.0157 = 0.056, -25.0 dB, at 1 MHz.
test loop-band-inside {a reset crossing at 1.14 MHz reads its hand margin} -body {
    set values [bench band_inside]
    list [near [dict get $values reset_mhz] 1.138 0.022] \
        [near [dict get $values pm_reset_deg] 60.42 1.0] \
        [dict get $values band] \
        [near [dict get $values highest_db integrate] -25.0 0.5] \
        [near [dict get $values pm_integrate_deg] 0 0] [near [dict get $values pm_deg] 0 0]
} -result {ok ok integrate ok ok ok}

# 80 dB, 357 Hz and 2 MHz put the crossing 0.016 decade into the band, at
# 1.037 MHz with |A| = 3.0555 at -117.39 deg, a margin of 62.64 deg.
test loop-band-edge {a reset crossing at 1.04 MHz reads its hand margin} -body {
    set values [bench band_edge]
    list [near [dict get $values reset_mhz] 1.037 0.020] \
        [near [dict get $values pm_reset_deg] 62.64 1.0] \
        [dict get $values band]
} -result {ok ok integrate}

# 80 dB, 280 Hz and 2 MHz. The reset loop crosses at 0.844 MHz, below the
# band. At 1 MHz |A| = 2.504 and |T| = 2.504 x 0.3273 = 0.820, -1.73 dB,
# which is the highest gain in the band because the search holds the 1 MHz
# point.
test loop-band-below {a reset crossing at 0.84 MHz prints margin 0 and the band line} -body {
    set values [bench band_below]
    list [near [dict get $values pm_reset_deg] 0 0] [near [dict get $values reset_mhz] 0 0] \
        [dict get $values band] [near [dict get $values highest_db reset] -1.73 0.1] \
        [near [dict get $values pm_deg] 0 0] [judge [dict get $values pm_deg] $limits]
} -result {ok ok {integrate reset} ok ok fail}

# A0 = 20, 700 MHz and 100 GHz. The integrate loop rises through 0 dB at
# 3.19 MHz and is still 1.65 dB above it at 10 GHz, because |A| = 1.39 there
# and the feedback factor is C/(C + Cp) = 0.870. It falls at 12.08 GHz. The
# reset loop, +16.3 dB at 1 MHz and +1.01 dB at 10 GHz, falls at 11.31 GHz.
# Neither loop falls through 0 dB in the band, so both print margin 0.
test loop-above-band {loops that fall through 0 dB only above 10 GHz print margin 0 and the band line} -body {
    set values [bench above_band]
    list [near [dict get $values pm_integrate_deg] 0 0] [near [dict get $values pm_reset_deg] 0 0] \
        [dict get $values band] [judge [dict get $values pm_deg] $limits]
} -result {ok ok {integrate reset} fail}

# A product of 1 MHz. At the 1 MHz point |A| = 1.000, the integrate loop is
# 0.0161, -35.9 dB, and the reset loop 0.3273, -9.70 dB.
test loop-no-crossing {a loop below 0 dB from 1 MHz up prints margin 0 and fails the row} -body {
    set values [bench no_crossing]
    list [near [dict get $values pm_deg] 0 0] [dict get $values band] \
        [near [dict get $values highest_db integrate] -35.9 0.5] \
        [near [dict get $values highest_db reset] -9.70 0.1] \
        [judge [dict get $values pm_deg] $limits]
} -result {ok {integrate reset} ok ok fail}

# PHASE MARGIN ROW

test loop-limits {the phase_margin row reads a minimum of 50 deg and no maximum} -body {
    list [dict get $limits min] [dict exists $limits max]
} -result {50 0}

test loop-judge {a margin just below 50 deg fails, just above passes} -body {
    list [judge 49.9 $limits] [judge 50.1 $limits] [judge 0 $limits]
} -result {fail pass fail}

# OFFSET IN SERIES WITH ONE INPUT

# vos puts the model's inner INP below its pin, so the loop holds INP vos
# above INN. Through the inductors INP sits at OUTN and INN at OUTP, so
# OUTP - OUTN = A0 (INP - vos - INN) = A0 (-(OUTP - OUTN) - vos), that is
# -vos A0/(1 + A0), -4.9995 mV for 5 mV
test loop-dr1-model {5 mV at one input leaves -5.00 mV at the outputs and the clean margins} -body {
    set clean [bench two_pole]
    set shifted [bench offset_5mv]
    list [near [dict get $shifted op_diff_mv] -4.9995 0.001] \
        [near [dict get $shifted pm_deg] [dict get $clean pm_deg] 1.0] \
        [near [dict get $shifted pm_integrate_deg] [dict get $clean pm_integrate_deg] 1.0] \
        [near [dict get $shifted pm_reset_deg] [dict get $clean pm_reset_deg] 1.0]
} -result {ok ok ok ok}

# OPERATING POINT
# The bench prints the operating point and goes on, so each planted error
# reads back and the margins of two_pole still print

test loop-offset-11mv {11 mV of offset reads -10.999 mV with the two_pole margins} -body {
    set values [bench offset_11mv]
    list [near [dict get $values op_diff_mv] -10.9989 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok}

test loop-offset-minus-11mv {-11 mV of offset reads +10.999 mV with the two_pole margins} -body {
    set values [bench offset_minus_11mv]
    list [near [dict get $values op_diff_mv] 10.9989 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok}

test loop-offset-9mv {9 mV of offset reads -8.999 mV with the two_pole margins} -body {
    set values [bench offset_9mv]
    list [near [dict get $values op_diff_mv] -8.9991 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok}

test loop-output-cm-15mv {output common mode 15 mV above VOCM reads 15 mV with the two_pole margins} -body {
    set values [bench output_cm_15mv]
    list [near [dict get $values output_cm_mv] 15 0.001] \
        [near [dict get $values first_cm_mv] 0 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok ok}

test loop-output-cm-minus-15mv {output common mode 15 mV below VOCM reads -15 mV with the two_pole margins} -body {
    set values [bench output_cm_minus_15mv]
    list [near [dict get $values output_cm_mv] -15 0.001] \
        [near [dict get $values first_cm_mv] 0 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok ok}

test loop-output-cm-9mv {output common mode 9 mV above VOCM reads 9 mV with the two_pole margins} -body {
    set values [bench output_cm_9mv]
    list [near [dict get $values output_cm_mv] 9 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok}

test loop-first-cm-15mv {first-stage common mode 15 mV above VREP reads 15 mV with the two_pole margins} -body {
    set values [bench first_cm_15mv]
    list [near [dict get $values first_cm_mv] 15 0.001] \
        [near [dict get $values output_cm_mv] 0 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok ok}

test loop-first-cm-9mv {first-stage common mode 9 mV above VREP reads 9 mV with the two_pole margins} -body {
    set values [bench first_cm_9mv]
    list [near [dict get $values first_cm_mv] 9 0.001] {*}[two_pole_margins $values]
} -result {ok ok ok ok}

# READER FAILURES

test loop-no-cell {run without an ota subcircuit fails} -body {
    refused ""
} -result NGSPICE_FAILED

test loop-garbled-cell {a model cut off in the middle of a line fails} -body {
    refused garbled
} -result NGSPICE_FAILED

test loop-figure-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "pm_deg = nan" pm_deg} message options
    dict get $options -errorcode
} -result {LOOP_BENCH NOT_A_NUMBER}

test loop-figure-missing {a figure that is not printed is an error} -body {
    catch {figure "pm_reset_deg = 60" pm_deg} message options
    dict get $options -errorcode
} -result {LOOP_BENCH NO_FIGURE}

# Bench output of two_pole, less one line or with one value garbled
set printed "op_diff_mv = 0
loop operating point: output common mode 0 mV from VOCM, first stage 0 mV from VREP
loop integrate: 0 dB at 708.156 MHz, margin 59.1791 deg
loop reset: 0 dB at 321.513 MHz, margin 81.5284 deg
pm_integrate_deg = 59.1791
pm_reset_deg = 81.5284
pm_deg = 59.1791"

proc read_error {output} {
    if {![catch {read_output $output} message options]} {
        return "read $message"
    }
    dict get $options -errorcode
}

test loop-read-whole {the whole output reads every key} -body {
    set values [read_output $printed]
    list [dict get $values integrate_mhz] [dict get $values reset_mhz] \
        [dict get $values output_cm_mv] [dict get $values band]
} -result {708.156 321.513 0 {}}

test loop-read-no-operating-point {an output without the operating-point line is an error} -body {
    read_error [regsub -line {^loop operating point.*$} $printed {}]
} -result {LOOP_BENCH NO_FIGURE}

test loop-read-no-reset-crossing {an output without the reset crossing line is an error} -body {
    read_error [regsub -line {^loop reset: 0 dB.*$} $printed {}]
} -result {LOOP_BENCH NO_FIGURE}

test loop-read-garbled-crossing {a crossing that is not a number is an error} -body {
    read_error [string map {"708.156 MHz" "nan MHz"} $printed]
} -result {LOOP_BENCH NOT_A_NUMBER}

test loop-read-garbled-common-mode {a common mode that is not a number is an error} -body {
    read_error [string map {"output common mode 0 mV" "output common mode inf mV"} $printed]
} -result {LOOP_BENCH NOT_A_NUMBER}

# SCHEMATIC AT TT

# The netlist is a build product, so make writes it under build/
set netlist [file join $root build xschem ota.spice]
set make_status [catch {exec -ignorestderr make -C $root ota-netlist 2>@1} make_output]

test loop-schematic-build {make ota-netlist writes the netlist} -body {
    list $make_status [file exists $netlist]
} -result {0 1}

# The source sits between the INP pin and the net of the deck, so the pin
# is 5 mV below the net and the outputs move by about 5 mV
test loop-dr1-schematic {5 mV in series with INP keeps the outputs within 10 mV and the margin within 1 deg} -body {
    set clean [bench $netlist]
    set shifted [bench $netlist [list $device_line \
        "xdut vdd vss inp_pin inn outp outn vocm ibias ota\nvshift inp inp_pin 5m"]]
    set difference [dict get $shifted op_diff_mv]
    list [expr {abs($difference) > 4 && abs($difference) < 10}] \
        [near [dict get $shifted pm_deg] [dict get $clean pm_deg] 1.0] \
        [near [dict get $shifted pm_integrate_deg] [dict get $clean pm_integrate_deg] 1.0]
} -result {1 ok ok}

cleanupTests
file delete -force [configure -tmpdir]

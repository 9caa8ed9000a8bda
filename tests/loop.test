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
set device_line "xdut vdd vss inp inn outp outn vocm ibias ota"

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
        return -code error -errorcode {LOOP_BENCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {LOOP_BENCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets and a stand-in cell, or no cell for an empty name. Each pair
# of replacements must change the deck.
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
        ".param vdd=1.2" ".temp 27"]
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

    set found [dict create]
    foreach name $::figures {
        dict set found $name [figure $output $name]
    }

    # The crossings that the margins were read at, integrate first
    set crossings [regexp -all -inline -line {^crossing_hz\s+=\s+(\S+)$} $output]
    dict set found crossings_mhz [lmap {- value} $crossings {expr {$value/1e6}}]
    return $found
}

# Error code and the bench's own message of a run that must fail
proc refused {cell {replacements {}}} {
    if {![catch {bench $cell $replacements} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "LOOP_BENCH"} {
        return $message
    }
    list [lindex $code 1] [lindex [regexp -inline -line {^loop bench error: .*$} $message] 0]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# MARGIN ON A TWO-POLE MODEL

# A = 1e4/((1 + jf/100 kHz)(1 + jf/1 GHz)) with an ideal output, so the loop
# gain is A times the network's feedback factor. R_IN = 2 kOhm, C_INT =
# 1.25 pF. An ac run of the kit devices at one input alone (four rppd units
# and both reset transistors, at 0.65 V) gives 93.8 fF to ground with the
# switch off, and 111 Ohm across C_INT with 121 fF to ground with it on.
#
# Integrate, at 743.96 MHz: |A| = 1e4/(7439.6 x 1.2459) = 1.0784 and
# arg A = -89.99 - atan(0.744) = -126.64 deg. The feedback factor is
# jwC/(1/R + jw(C + Cp)) = j5.843 mS/(0.5 mS + j6.282 mS), which is 0.9273 at
# +4.55 deg, so |T| = 1.000 there and the margin is 180 - 126.64 + 4.55 =
# 57.91 deg.
#
# Reset, at 749.30 MHz: |A| = 1.0680 at -126.84 deg. The switch and C_INT
# make 111 Ohm parallel to 1/(j5.885 mS), and the feedback factor
# (1/R + jwCp)^-1/((1/R + jwCp)^-1 + that) is 0.9363 at -1.01 deg, so |T| =
# 1.000 and the margin is 180 - 126.84 - 1.01 = 52.15 deg. pm_deg is the
# reset margin.
#
# Without the 94 and 121 fF the same sums give 56.54 and 54.38 deg, so the
# kit's capacitance at the inputs is needed to hold 1 deg.
test loop-two-pole {80 dB, 100 kHz and 1 GHz reads the hand margins within 1 deg} -body {
    set values [bench two_pole]
    list [near [dict get $values pm_integrate_deg] 57.91 1.0] \
        [near [dict get $values pm_reset_deg] 52.15 1.0] \
        [near [dict get $values pm_deg] 52.15 1.0]
} -result {ok ok ok}

# With 1 kOhm at each output the current run matters, because the network
# no longer sees a source of zero impedance. The off switch puts a further
# 92.2 fF on the output side (ac run at tt), so each output carries 0.5922 pF.
# Integrate, at 385.54 MHz: |A| = 2.4201 at -111.07 deg, and the feedback
# factor is 0.9194 at +8.73 deg as above. C_INT in series with R_IN and its
# 93.8 fF, in parallel with 0.5922 pF, make a load of 136.1 - j550.9 Ohm, and
# the 1 kOhm divider into it is 0.4494 at -50.26 deg. |T| = 1.000 and the
# margin is 180 - 111.07 + 8.73 - 50.26 = 27.40 deg.
test loop-output-resistance {1 kOhm at each output reads the hand integrate margin within 1 deg} -body {
    set values [bench output_1k]
    list [near [lindex [dict get $values crossings_mhz] 0] 385.54 8] \
        [near [dict get $values pm_integrate_deg] 27.40 1.0]
} -result {ok ok}

# The ideal model's integrate margin always lies above its reset margin,
# because C_INT alone leads by more than the switch does. Gate levels
# swapped in the deck put the switches on in the first configuration, so the
# lower margin is printed under the integrate name and must be picked there.
test loop-worse-first {the lower margin is picked when it comes first} -body {
    set values [bench two_pole {
        "vreset reset 0 0" "vreset reset 0 {vdd}"
        "vresetb resetb 0 {vdd}" "vresetb resetb 0 0"
        "alter vreset dc = $supply" "alter vreset dc = 0"
        "alter vresetb dc = 0" "alter vresetb dc = $supply"
    }]
    list [near [dict get $values pm_integrate_deg] 52.15 1.0] \
        [near [dict get $values pm_reset_deg] 57.91 1.0] \
        [near [dict get $values pm_deg] 52.15 1.0]
} -result {ok ok ok}

test loop-two-pole-crossings {the margins are read at the hand crossings within 2 %} -body {
    lassign [dict get [bench two_pole] crossings_mhz] integrate reset
    list [near $integrate 743.96 15] [near $reset 749.30 15]
} -result {ok ok}

# LOW CROSSING

# A0 = 1592 (64.0 dB) and 628 kHz keep the 1 GHz product of two_pole. Below
# the first pole |T| = A0 wRC, which rises through 1 at
# 1/(2 pi x 2 kOhm x 1.25 pF x 1592) = 40.0 kHz, upward and at +90 deg. The
# same sums as for two_pole give 743.84 MHz and 57.96 deg integrating,
# 749.18 MHz and 52.19 deg in reset.
test loop-low-crossing {a rising crossing near 40 kHz is not read} -body {
    set values [bench low_gain]
    lassign [dict get $values crossings_mhz] integrate reset
    list [near $integrate 743.84 15] [near $reset 749.18 15] \
        [near [dict get $values pm_integrate_deg] 57.96 1.0] \
        [near [dict get $values pm_deg] 52.19 1.0]
} -result {ok ok ok ok}

# A product of 1 MHz puts |A| at 0.1 at 10 MHz
test loop-no-crossing {a loop below 0 dB from 10 MHz up fails} -body {
    refused no_crossing
} -result {NGSPICE_FAILED {loop bench error: the integrate loop gain does not fall through 0 dB between 10 MHz and 10 GHz}}

# OFFSET IN SERIES WITH ONE INPUT

# Through the inductors the loop is unity feedback at DC, so the outputs
# differ by vos A0/(1 + A0), -4.9995 mV for 5 mV in this model
test loop-dr1-model {5 mV at one input leaves -5.00 mV at the outputs and the clean margins} -body {
    set clean [bench two_pole]
    set shifted [bench offset_5mv]
    list [near [dict get $shifted op_diff_mv] -4.9995 0.001] \
        [near [dict get $shifted pm_deg] [dict get $clean pm_deg] 1.0] \
        [near [dict get $shifted pm_integrate_deg] [dict get $clean pm_integrate_deg] 1.0]
} -result {ok ok ok}

# OPERATING-POINT CHECKS

test loop-output-difference-past {11 mV of offset leaves 10.999 mV and fails} -body {
    refused offset_11mv
} -result {NGSPICE_FAILED {loop bench error: the outputs differ by more than 10 mV}}

test loop-output-difference-below {-11 mV of offset leaves +10.999 mV and fails} -body {
    refused offset_minus_11mv
} -result {NGSPICE_FAILED {loop bench error: the outputs differ by more than 10 mV}}

test loop-output-difference-inside {9 mV of offset leaves 8.999 mV and passes} -body {
    near [dict get [bench offset_9mv] op_diff_mv] -8.9991 0.001
} -result ok

test loop-output-cm-past {output common mode 15 mV above VOCM fails} -body {
    refused output_cm_15mv
} -result {NGSPICE_FAILED {loop bench error: the output common mode is more than 10 mV from VOCM}}

test loop-output-cm-below {output common mode 15 mV below VOCM fails} -body {
    refused output_cm_minus_15mv
} -result {NGSPICE_FAILED {loop bench error: the output common mode is more than 10 mV from VOCM}}

test loop-output-cm-inside {output common mode 9 mV above VOCM passes} -body {
    dict size [bench output_cm_9mv]
} -result [expr {[llength $figures] + 1}]

test loop-first-cm-past {first-stage common mode 15 mV above VREP fails} -body {
    refused first_cm_15mv
} -result {NGSPICE_FAILED {loop bench error: first-stage common mode is more than 10 mV from VREP}}

test loop-first-cm-inside {first-stage common mode 9 mV above VREP passes} -body {
    dict size [bench first_cm_9mv]
} -result [expr {[llength $figures] + 1}]

# READER FAILURES

test loop-no-cell {run without an ota subcircuit fails} -body {
    lindex [refused ""] 0
} -result NGSPICE_FAILED

test loop-garbled-cell {a model cut off in the middle of a line fails} -body {
    lindex [refused garbled] 0
} -result NGSPICE_FAILED

test loop-figure-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "pm_deg = nan" pm_deg} message options
    dict get $options -errorcode
} -result {LOOP_BENCH NOT_A_NUMBER}

test loop-figure-missing {a figure that is not printed is an error} -body {
    catch {figure "pm_reset_deg = 60" pm_deg} message options
    dict get $options -errorcode
} -result {LOOP_BENCH NO_FIGURE}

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

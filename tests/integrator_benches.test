package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases integrator]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t integrator_benches.XXXXXX]
set runs 0

set bench_figures {
    step {cint_ff ugf_mhz sampled_mv eq13_mv eq13_error_pct}
    reset {residue_positive_mv residue_negative_mv residue_mv}
}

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
    return -code error -errorcode {INTEGRATOR_BENCH NO_ROW} "no row $row in $path"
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

set limits_file [file join $root signoff integrator.limits.toml]
set step_limits [row_limits $limits_file step_vs_eq13]
set reset_limits [row_limits $limits_file reset_residue]

# BENCH OUTPUT

# Number of a figure. Match the digits, because string is double takes nan
# and inf.
proc number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {INTEGRATOR_BENCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {INTEGRATOR_BENCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    number $name $value
}

# Every figure of one bench as a dict
proc read_output {bench output} {
    set found [dict create]
    foreach name [dict get $::bench_figures $bench] {
        dict set found $name [figure $output $name]
    }
    return $found
}

# BENCH RUNS

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets and a stand-in cell, or no cell for an empty name. The cell
# brings its own op-amp and network, as the integrator netlist will.
proc deck {bench cell} {
    set lines [split [read_text [file join $::root benches $bench.sp]] "\n"]

    # ngspice takes the first line as the title, so insert after it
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

# Figures of one ngspice run of a bench on a stand-in case. A run fails on a
# non-zero exit and on any error line, as signoff voids such a run.
proc bench {bench cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {INTEGRATOR_BENCH NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory $bench[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
        foreach part {ideal_opamp.sp ideal_network.sp} {
            file copy [file join $::cases $part] $run
        }
        file copy [file join $::root tests cases integrator network.sp] [file join $run integrator_network.sp]
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $bench $cell]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {INTEGRATOR_BENCH NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {INTEGRATOR_BENCH NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {INTEGRATOR_BENCH NGSPICE_ERROR} "$line\n$output"
    }
    read_output $bench $output
}

# Error code of a run that must fail
proc refused {bench cell} {
    if {![catch {bench $bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "INTEGRATOR_BENCH"} {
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

# STEP ON ONE-POLE MODELS

# The kit network gives R_IN = 2000.8 Ohm, C_INT = 1249.3 fF and 185.9 fF on
# each input while integrating (tests/cases/loop/README.md). Per side, with
# A = a0/(1 + s a0/wu), the output is I/(s D(s)) with
#   D(s) = s^2 (C + Cp)/wu + s (C + (C + Cp)/a0 + 1/(R wu)) + 1/(R a0),
# two real poles whose inverse transform at T_INT = 20 ns, doubled, is the
# sampled value. (13) is 2 I T_INT/C (1 - (1 - exp(-x))/x), x = wu T_INT,
# with I = 12.5 uA. The term 1/(R wu) is the drive that R_IN takes because
# the op-amp holds its input at the output slope over wu. (11) leaves it out
# and so does (13), which reads high by about 1/(wu R C) as a result.
#
#   model                sampled (mV)   (13) (mV)   error
#   80 dB, 10 GHz          397.128      399.906     -0.69 %
#   80 dB, 1.3 GHz         378.796      397.774     -4.77 %
#   80 dB, 1.2 GHz         377.128      397.570     -5.14 %
#   80 dB, 300 MHz         321.725      389.608    -17.42 %
#
# The bench reads C_INT and the unity-gain frequency from its ac run, so it
# is held to the hand C_INT within 0.1 % and to the model's frequency within
# 0.2 %. The sampled value is held within 0.1 %, the error within 0.1 points.
proc step_figures {values sampled eq13 error} {
    list [near [dict get $values sampled_mv] $sampled [expr {$sampled*1e-3}]] \
        [near [dict get $values eq13_mv] $eq13 [expr {$eq13*1e-3}]] \
        [near [dict get $values eq13_error_pct] $error 0.1] \
        [near [dict get $values cint_ff] 1249.3 1.25]
}

test step-fast {80 dB and 10 GHz read within 1 % of (13) and pass the row} -body {
    set values [bench step fast]
    list {*}[step_figures $values 397.128 399.906 -0.695] \
        [near [dict get $values ugf_mhz] 10000 20] \
        [expr {abs([dict get $values eq13_error_pct]) < 1}] \
        [judge [dict get $values eq13_error_pct] $step_limits]
} -result {ok ok ok ok ok 1 pass}

test step-one-pole {80 dB and 300 MHz read the hand value, 17.4 % under (13)} -body {
    set values [bench step one_pole]
    list {*}[step_figures $values 321.725 389.608 -17.423] \
        [near [dict get $values ugf_mhz] 300 0.6] \
        [judge [dict get $values eq13_error_pct] $step_limits]
} -result {ok ok ok ok ok fail}

test step-inside-limit {80 dB and 1.3 GHz read -4.77 % and pass the row} -body {
    set values [bench step gbw_1300]
    list {*}[step_figures $values 378.796 397.774 -4.771] \
        [judge [dict get $values eq13_error_pct] $step_limits]
} -result {ok ok ok ok pass}

test step-past-limit {80 dB and 1.2 GHz read -5.14 % and fail the row} -body {
    set values [bench step gbw_1200]
    list {*}[step_figures $values 377.128 397.570 -5.142] \
        [judge [dict get $values eq13_error_pct] $step_limits]
} -result {ok ok ok ok fail}

# At 100 GHz the 200 GHz model still has 6 dB, so no crossing is read, (13)
# cannot be formed and the error prints as 1e9, which fails the row
test step-no-crossing {a gain still above 0 dB at 100 GHz prints ugf 0 and fails the row} -body {
    set values [bench step beyond_sweep]
    list [near [dict get $values ugf_mhz] 0 0] \
        [near [dict get $values eq13_error_pct] 1e9 0] \
        [judge [dict get $values eq13_error_pct] $step_limits]
} -result {ok ok fail}

test step-limits {the step_vs_eq13 row reads -5 to 5 %} -body {
    list [dict get $step_limits min] [dict get $step_limits max]
} -result {-5 5}

# RESIDUE ON ONE-POLE MODELS

# With the loop closed through the C_INT switches the input short carries
# only (INP - INN)/R_short, so each C_INT switch carries the input current
# and the DAC current, 25 mV/R_IN + 12.5 uA. In the kit network that is
# 24.995 uA through 110.95 Ohm, 2 x 24.995 uA x 110.95 Ohm = 5.5464 mV
# across the two C_INT. Held within 1 %, well inside the 5 % of the plan.
test reset-kit-switches {the kit switches read 2 I R_on = 5.546 mV in both polarities} -body {
    set values [bench reset one_pole]
    list [near [dict get $values residue_positive_mv] 5.5464 0.055] \
        [near [dict get $values residue_negative_mv] -5.5464 0.055] \
        [near [dict get $values residue_mv] 5.5464 0.055]
} -result {ok ok ok}

# Ideal switches of R_on, R_IN of 2 kOhm, 25 uA a side. With the op-amp's
# finite gain and its offset vos (INP sits vos above INN), the voltage across
# the two C_INT is
#   vod + vid, vod = (R_on (Vs/R_IN + 2 I_DAC) - k vos)/(1 + k/a0),
#   vid = vos + vod/a0, k = R_on/R_IN + 2 R_on/R_short + 1
# with Vs = 50 mV. With R_short = R_on that is 2 R_on 25 uA less about
# 2.01 vos, the sign of Vs and I_DAC turning with the polarity and that of
# vos not.
#
#   switches, offset      positive (mV)   negative (mV)   residue_mv
#   19 Ohm                  0.94981        -0.94981         0.94981
#   21 Ohm                  1.04979        -1.04979         1.04979
#   20 Ohm, +0.1 mV         0.79886        -1.20074        -1.20074
#   20 Ohm, -0.1 mV         1.20074        -0.79886         1.20074
#
# Held within 0.5 %.
proc residue_figures {values positive negative worse} {
    list [near [dict get $values residue_positive_mv] $positive [expr {abs($positive)*5e-3}]] \
        [near [dict get $values residue_negative_mv] $negative [expr {abs($negative)*5e-3}]] \
        [near [dict get $values residue_mv] $worse [expr {abs($worse)*5e-3}]]
}

test reset-inside-limit {19 Ohm switches read 0.950 mV and pass the row} -body {
    set values [bench reset switch_19]
    list {*}[residue_figures $values 0.94981 -0.94981 0.94981] \
        [judge [dict get $values residue_mv] $reset_limits]
} -result {ok ok ok pass}

test reset-past-limit {21 Ohm switches read 1.050 mV and fail the row} -body {
    set values [bench reset switch_21]
    list {*}[residue_figures $values 1.04979 -1.04979 1.04979] \
        [judge [dict get $values residue_mv] $reset_limits]
} -result {ok ok ok fail}

test reset-worse-negative {the negative polarity is picked, with its sign, when it is the larger} -body {
    set values [bench reset offset_plus]
    list {*}[residue_figures $values 0.79886 -1.20074 -1.20074] \
        [judge [dict get $values residue_mv] $reset_limits]
} -result {ok ok ok fail}

test reset-worse-positive {the positive polarity is picked when it is the larger} -body {
    set values [bench reset offset_minus]
    list {*}[residue_figures $values 1.20074 -0.79886 1.20074] \
        [judge [dict get $values residue_mv] $reset_limits]
} -result {ok ok ok fail}

test reset-limits {the reset_residue row reads -1 to 1 mV} -body {
    list [dict get $reset_limits min] [dict get $reset_limits max]
} -result {-1 1}

# RUNS THAT MUST FAIL

test step-no-cell {a step run without an integrator subcircuit fails} -body {
    refused step ""
} -result NGSPICE_FAILED

test reset-no-cell {a reset run without an integrator subcircuit fails} -body {
    refused reset ""
} -result NGSPICE_FAILED

test step-garbled-cell {a stand-in cut off in the middle of a line fails the step run} -body {
    refused step garbled
} -result NGSPICE_FAILED

test reset-garbled-cell {a stand-in cut off in the middle of a line fails the reset run} -body {
    refused reset garbled
} -result NGSPICE_FAILED

test reset-missing-port {an integrator without its RESETB port fails the reset run} -body {
    refused reset missing_port
} -result NGSPICE_FAILED

# READER

test read-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "residue_mv = nan" residue_mv} message options
    dict get $options -errorcode
} -result {INTEGRATOR_BENCH NOT_A_NUMBER}

test read-missing {a figure that is not printed is an error} -body {
    catch {read_output reset "residue_positive_mv = 1\nresidue_negative_mv = -1"} message options
    dict get $options -errorcode
} -result {INTEGRATOR_BENCH NO_FIGURE}

cleanupTests
file delete -force [configure -tmpdir]

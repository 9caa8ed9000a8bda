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
    return -code error -errorcode {CMSTEP NO_ROW} "no row $row in $path"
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

# cm_stability is a sign-off row, cm_step and cm_settling are our own
set stability [row_limits [file join $root signoff ota.limits.toml] cm_stability]
set step_row [row_limits [file join $root signoff ota.toml] cm_step]
set settling [row_limits [file join $root signoff ota.toml] cm_settling]

# BENCH RUNS

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {CMSTEP NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {CMSTEP NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's typical models, the supply and temperature that
# signoff sets, a stand-in of the network that signoff/ota.toml includes and a
# stand-in cell, or no cell for an empty name
proc deck {cell} {
    set lines [split [read_text [file join $::root benches cmstep.sp]] "\n"]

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

# Every figure that one run prints, and its "cmstep ..." lines under the key
# lines. A run fails on a non-zero exit and on any error line, as signoff
# voids such a run. Runs are kept, so a case read by two tests runs once.
proc bench {cell} {
    if {[info exists ::done($cell)]} {
        return $::done($cell)
    }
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

    # Run inside the folder, ngspice reads .spiceinit from its working directory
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

    set found [dict create lines [regexp -all -inline -line {^cmstep .*$} $output]]
    set names {step_mv overshoot_pct settle_ns}
    foreach configuration {integrate reset} {
        foreach kind {step_%s_mv overshoot_%s_pct ringing_%s_pct settle_%s_ns} {
            lappend names [format $kind $configuration]
        }
    }
    foreach name $names {
        if {[regexp -line "^$name = " $output]} {
            dict set found $name [figure $output $name]
        }
    }
    set ::done($cell) $found
    return $found
}

# Error code of a run that must fail
proc refused {cell} {
    if {![catch {bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CMSTEP"} {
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

# Configurations whose own figure is the printed worse one. echo prints six
# digits and print seven, so they agree to 1e-5 of the value.
proc source_of {values name} {
    set worst [dict get $values $name]
    set sources {}
    foreach configuration {integrate reset} {
        set own [dict get $values [regsub {_} $name "_${configuration}_"]]
        if {abs($own - $worst) <= 1e-5*abs($worst) + 1e-9} {
            lappend sources $configuration
        }
    }
    return $sources
}

# Configurations named on the bench's lines that match a pattern with one
# group for the configuration
proc lines_of {values pattern} {
    set named {}
    foreach line [dict get $values lines] {
        if {[regexp $pattern $line -> configuration]} {
            lappend named $configuration
        }
    }
    return $named
}

# Shape figures present in a run
proc shapes {values} {
    lsearch -all -inline -regexp [dict keys $values] {^(overshoot|ringing|settle)_}
}

# IDEAL COMMON-MODE LOOPS
# Each gm integrates into cloop = 10 nF, so the model's loop is
# T = K/(s (1 + s/p2)), the two-pole loop with its first pole at the origin
# (T0 p1 = K). The error amplifier compares the sensed common mode with VOCM
# directly, so VOCM reaches the outputs through T/(1 + T) =
# 1/(1 + s/K + s^2/(K p2)), with wn = sqrt(K p2) and zeta = sqrt(p2/K)/2.
# Unity gain at fc = 20 MHz (wc = 125.66 Mrad/s) with margin m sets
# p2 = wc tan(m) and K = wc/sin(m), so zeta = sin(m)/(2 sqrt(cos(m))).
#   30 deg  zeta = 0.5000/(2 x 0.9306) = 0.2686  exp(-pi 0.2686/0.9632) = exp(-0.8762) = 41.64 %
#   45 deg  zeta = 0.7071/(2 x 0.8409) = 0.4204  exp(-pi 0.4204/0.9073) = exp(-1.4558) = 23.32 %
#   60 deg  zeta = 0.8660/(2 x 0.7071) = 0.6124  exp(-pi 0.6124/0.7906) = exp(-2.4335) = 8.77 %
#   70 deg  zeta = 0.9397/(2 x 0.5848) = 0.8034  exp(-pi 0.8034/0.5954) = exp(-4.2388) = 1.44 %
#   80 deg  zeta = 0.9848/(2 x 0.4167) = 1.1817  overdamped, 0 %
# Successive extrema of a second-order step fall by the same factor, so the
# ringing equals the overshoot.
# In integrate nothing loads the outputs at DC over the window, since the
# 1 GH coils are open there, so T0 is infinite. In reset R_IN and the gate,
# about 2.1 kOhm a side, give T0 = K cloop R, near 3000 at 60 deg, and
# p1 = 1/(R cloop) = 48 krad/s. zeta = (p1 + p2)/(2 sqrt(p2 (K + p1))) then
# moves by 1e-4 of itself, under 0.01 points, and the step reads
# 10 T0/(1 + T0) = 9.997 mV.
foreach {margin want verdict} {30 41.64 fail 45 23.32 fail 60 8.77 pass 70 1.44 pass 80 0 pass} {
    test cmstep-margin-$margin "a $margin deg loop reads $want % within 1 point and rings the same" -body {
        set values [bench margin_$margin]
        set overshoot [dict get $values overshoot_pct]
        list [near [dict get $values step_mv] 10 0.01] [near $overshoot $want 1.0] \
            [near [dict get $values ringing_integrate_pct] $want 1.0] \
            [near [dict get $values ringing_reset_pct] $want 1.0] [judge $overshoot $stability]
    } -result [list ok ok ok ok $verdict]
}

# FALLING COMMON MODE
# follow = -1 about 0.65 V turns the target over, so the outputs fall 10 mV
# through the same loop as margin_45
test cmstep-falling {a common mode that falls reads -10 mV, fails cm_step and keeps its twin's shape} -body {
    set values [bench falling_45]
    set twin [bench margin_45]
    list [near [dict get $values step_mv] -10 0.01] [judge [dict get $values step_mv] $step_row] \
        [near [dict get $values overshoot_pct] [dict get $twin overshoot_pct] 0.01] \
        [near [dict get $values overshoot_pct] 23.32 1.0] \
        [near [dict get $values ringing_integrate_pct] [dict get $twin ringing_integrate_pct] 0.01] \
        [near [dict get $values settle_ns] [dict get $twin settle_ns] 0.1]
} -result {ok fail ok ok ok ok}

# NO SETTLING
# At 1 deg zeta = 0.01745/(2 x 0.99992) = 0.00873, so the overshoot is
# exp(-0.0274) = 97.30 %. The envelope decays at p2/2 = wc tan(1 deg)/2 =
# 1.10 Mrad/s and keeps 76 % after 250 ns.
test cmstep-oscillating {a loop that rings through the window reads 250 ns with the bench's line} -body {
    set values [bench oscillating]
    set still {^cmstep (integrate|reset): still [-+0-9.eE]+ of the step from the final value at the end of the window$}
    list [near [dict get $values settle_ns] 250 0.01] [judge [dict get $values settle_ns] $settling] \
        [lines_of $values $still] [near [dict get $values overshoot_pct] 97.30 1.0] \
        [judge [dict get $values overshoot_pct] $stability]
} -result {ok fail {integrate reset} ok fail}

# At 2 MHz and 89 deg the loop is near a single pole. The slow closed-loop
# pole is s1 = 12.80 Mrad/s with weight A1 = 1.0184 (the fast one is at
# 0.71 Grad/s). The final mean then falls short by A1 (exp(-1.920) -
# exp(-3.199))/1.280 = 0.0843, so the step is 10 x 0.9157 = 9.157 mV in
# integrate (reset 0.3 % less, T0 near 260), and the last point is still
# (0.0843 - 1.0184 exp(-3.199))/0.9157 = 0.0467 of the step away.
test cmstep-drift {a slow loop still moving at 260 ns passes cm_step and fails cm_settling with the bench's line} -body {
    set values [bench drift]
    set still {^cmstep (integrate): still ([-+0-9.eE]+) of the step from the final value at the end of the window$}
    set left {}
    foreach line [dict get $values lines] {
        if {[regexp $still $line -> configuration deviation]} {
            set left [near $deviation 0.0467 0.002]
        }
    }
    list [near [dict get $values step_mv] 9.157 0.05] [judge [dict get $values step_mv] $step_row] \
        [near [dict get $values settle_ns] 250 0.01] [judge [dict get $values settle_ns] $settling] $left
} -result {ok pass ok fail ok}

# SETTLING LIMIT
# At 89 deg the poles of s^2 + p2 s + K p2 are s1 near K and s2 near p2, and
# the output is 1 - A1 exp(-s1 t) with A1 = s2/(s2 - s1) = 1.0184. The final
# mean falls short by e = A1 (exp(-s1 150 ns) - exp(-s1 250 ns))/(s1 100 ns),
# and the output stays within 1 % about it from A1 exp(-s1 t) = e + 0.01 (1 - e),
# t = ln(A1/(e + 0.01 (1 - e)))/s1 + 0.05 ns for half the edge.
#   4.5 MHz  s1 = 28.79 Mrad/s  e = 0.445 %  t = 147.95 ns
#   4.3 MHz  s1 = 27.51 Mrad/s  e = 0.560 %  t = 152.08 ns
# The reset loop reads 0.2 ns less, so the integrate figure is the longer.
test cmstep-settle-inside {a loop that settles in 148 ns passes cm_settling} -body {
    set values [bench settle_148ns]
    list [near [dict get $values settle_ns] 147.95 0.5] [judge [dict get $values settle_ns] $settling]
} -result {ok pass}

test cmstep-settle-past {a loop that settles in 152 ns fails cm_settling} -body {
    set values [bench settle_152ns]
    list [near [dict get $values settle_ns] 152.08 0.5] [judge [dict get $values settle_ns] $settling]
} -result {ok fail}

# STEP LIMITS
# The 60 deg loop with its common mode following VOCM by a factor f about
# 0.65 V reads 10 f mV in integrate and 0.03 % less in reset (T0 near 3000),
# so the worse is the reset figure below 10 mV and the integrate one above
foreach {cell want verdict} {step_7mv9 7.9 fail step_8mv1 8.1 pass step_11mv9 11.9 pass step_12mv1 12.1 fail} {
    test cmstep-$cell "a step of $want mV reads $want within 0.01 mV and [string map {pass passes fail fails} $verdict] cm_step" -body {
        set step [dict get [bench $cell] step_mv]
        list [near $step $want 0.01] [judge $step $step_row]
    } -result [list ok $verdict]
}

# NO REGULATION
# Held at 0.65 V the outputs do not move. At a 1 kHz crossing the integrate
# output moves by K p2 t^2/2 = 2.5e-5 mV by 250 ns and reads 0.0001 mV, as
# meas keeps seven digits (0.1 uV at 0.65 V). The reset loop has T0 = 1.5e-4.
foreach {cell about} {held_outputs "outputs held by ideal sources" tiny_gain "a loop of almost no gain"} {
    test cmstep-$cell "$about read no step, fail cm_step and leave the shape figures out" -body {
        set values [bench $cell]
        set little {^cmstep (integrate|reset): the output common mode moves by [-+0-9.eE]+ mV, too little to read overshoot or settling$}
        list [near [dict get $values step_mv] 0 0.01] [judge [dict get $values step_mv] $step_row] \
            [lines_of $values $little] [shapes $values]
    } -result {ok fail {integrate reset} {}}
}

# WORSE OF THE TWO CONFIGURATIONS
# input_cm adds that fraction of the input common mode to the target. In
# reset the gate and R_IN hold the inputs at about 0.95 of the output step,
# in integrate they return to 0.65 V within a few ns. So the reset step is
# 10 f/(1 - 0.95 input_cm) and the reset loop gain is (1 - 0.95 input_cm)
# times the integrate one.
#   worse_integrate   f 0.9, input_cm +0.15   step 9.00 and 10.49 mV, overshoot 11.1 and 6.3 %, settling 48 and 39 ns
#   worse_reset       f 1.0, input_cm -0.20   step 10.00 and 8.41 mV, overshoot 6.0 and 11.9 %, settling 35 and 44 ns
#   step_reset_above  f 1.0, input_cm +0.15   step 10.00 and 11.65 mV
# The worse step is the smaller in the first two and the larger in the last.
foreach {id cell name want} {
    step-integrate-worse worse_integrate step_mv integrate
    step-reset-worse worse_reset step_mv reset
    step-reset-above step_reset_above step_mv reset
    overshoot-integrate-worse worse_integrate overshoot_pct integrate
    overshoot-reset-worse worse_reset overshoot_pct reset
    settle-integrate-worse worse_integrate settle_ns integrate
    settle-reset-worse worse_reset settle_ns reset
} {
    test cmstep-$id "$name of $cell is the $want figure" -body {
        source_of [bench $cell] $name
    } -result $want
}

# MISSING OR GARBLED INPUT
# With OUTP open the model regulates its own net and OUTN. OUTP keeps its
# charge in integrate, so the bench sees half the step.
test cmstep-open-output {OUTP open inside the cell reads 5 mV and fails cm_step} -body {
    set values [bench no_outp]
    list [near [dict get $values step_integrate_mv] 5.0 0.05] [near [dict get $values step_mv] 5.0 0.05] \
        [judge [dict get $values step_mv] $step_row]
} -result {ok ok fail}

test cmstep-no-cell {a run without an ota subcircuit fails} -body {
    refused ""
} -result NGSPICE_FAILED

test cmstep-garbled-cell {a model cut off in the middle of a line fails} -body {
    refused garbled
} -result NGSPICE_FAILED

test cmstep-figure-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "step_mv = nan" step_mv} message options
    dict get $options -errorcode
} -result {CMSTEP NOT_A_NUMBER}

test cmstep-figure-missing {a figure that is not printed is an error} -body {
    catch {figure "step_integrate_mv = 10" step_mv} message options
    dict get $options -errorcode
} -result {CMSTEP NO_FIGURE}

# LIMITS READER

test cmstep-rows {cm_stability, cm_step and cm_settling read 15 %, 8 to 12 mV and 150 ns} -body {
    list [dict get $stability max] [dict get $step_row min] [dict get $step_row max] [dict get $settling max]
} -result {15 8 12 150}

test cmstep-judge {a figure past either bound fails, inside both passes} -body {
    list [judge 7.9 $step_row] [judge 12.1 $step_row] [judge 8.1 $step_row] [judge 11.9 $step_row]
} -result {fail fail pass pass}

cleanupTests
file delete -force [configure -tmpdir]

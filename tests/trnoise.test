package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases integrator]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ngspice runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t trnoise.XXXXXX]
set runs 0


proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NUMBERS

# Number of a figure or a sample. Match the digits, because string is double
# takes nan and inf.
proc number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {TRNOISE NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {TRNOISE NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    number $name $value
}

# VARIANCE AGAINST A TARGET

# Chi-square quantile on a number of degrees of freedom for a standard normal
# quantile z, from the Wilson-Hilferty cube. It is within 0.05 % of the exact
# quantile from 99 degrees of freedom up.
proc chi_square {freedom z} {
    set spread [expr {2.0/(9.0*$freedom)}]
    expr {$freedom*(1.0 - $spread + $z*sqrt($spread))**3}
}

# Sample variance about the mean, the two-sided interval of the true
# variance from chi-square on N - 1 degrees of freedom (99 % unless another
# normal quantile z is given), and pass when the target lies inside it
proc compare_variance {samples target {z 2.5758293035489}} {
    set count [llength $samples]
    if {$count < 2} {
        return -code error -errorcode {TRNOISE TOO_FEW} "$count samples give no variance"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples]/double($count)}]
    set squares 0.0
    foreach value $samples {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set freedom [expr {$count - 1}]
    set variance [expr {$squares/$freedom}]

    set low [expr {$squares/[chi_square $freedom $z]}]
    set high [expr {$squares/[chi_square $freedom [expr {-$z}]]}]
    set verdict fail
    if {$target >= $low && $target <= $high} {
        set verdict pass
    }
    dict create variance $variance low $low high $high verdict $verdict
}

# Samples of the static case from its ngspice output. The case prints
# "samples = N" and then N lines "sample K = value" in order.
proc read_samples {output} {
    set count [figure $output samples]
    if {$count != int($count) || $count < 2} {
        return -code error -errorcode {TRNOISE TOO_FEW} "a sample count of $count gives no variance"
    }
    set samples {}
    foreach {line index value} [regexp -all -inline -line {^sample (\S+) = (\S*)\s*$} $output] {
        if {$index ne [llength $samples]} {
            return -code error -errorcode {TRNOISE OUT_OF_ORDER} "sample $index where [llength $samples] was due"
        }
        lappend samples [number "sample $index" $value]
    }
    if {[llength $samples] != $count} {
        return -code error -errorcode {TRNOISE TRUNCATED} "[llength $samples] of [expr {int($count)}] samples in ngspice output"
    }
    return $samples
}

# NGSPICE RUNS

# Output of one ngspice run of a deck text in a scratch folder with the files
# that it includes. A run fails on a non-zero exit and on any error line, as
# signoff voids such a run.
proc simulate {text {files {}}} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {TRNOISE NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory trnoise[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    foreach {source name} $files {
        file copy $source [file join $run $name]
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel $text
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {TRNOISE NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {TRNOISE NO_RUN} "ngspice did not run: $output"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return -code error -errorcode {TRNOISE NGSPICE_ERROR} "$line\n$output"
    }
    return $output
}

# Deck text with each pair of replacements made, each of which must change it
proc replaced {text replacements} {
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            return -code error -errorcode {TRNOISE NO_LINE} "no '$old' in the deck"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Comparison of one run of the static case with kT/C at 27 C. trnoise does
# not repeat under a seed, so a test that gates on one run takes the interval
# of z = 6, which a right source misses once in 500 million runs, and prints
# the 99 % one as its score. Four times or a quarter of the variance still
# lies far outside it with 400 samples.
set gate_z 6.0
proc static_case {{replacements {}}} {
    set text [replaced [read_text [file join $::cases trnoise_static.sp]] $replacements]
    set target [expr {1.380649e-23*300.15/1e-12}]
    set samples [read_samples [simulate $text]]
    set score [compare_variance $samples $target]
    puts "static case, 99 % interval: [dict get $score low] to [dict get $score high], [dict get $score verdict]"
    compare_variance $samples $target $::gate_z
}

# Figures of one run of the trnoise bench with the kit's typical models, the
# supply and temperature that signoff sets, the integrator network and a
# stand-in cell, or no cell for an empty name
proc bench {cell {replacements {}}} {
    set lines [split [replaced [read_text [file join $::root benches trnoise.sp]] $replacements] "\n"]

    # ngspice takes the first line as the title, so insert after it
    set models [file join $::kit models]
    set added [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=1.2" ".temp 27" \
        ".include [file join $::root tests cases integrator network.sp]"]
    set files {}
    if {$cell eq "ota"} {
        lappend added ".include [file join $::root build xschem ota.spice]"
    }
    if {$cell ne ""} {
        lappend added ".include cell.sp"
        lappend files [file join $::cases trnoise_$cell.sp] cell.sp \
            [file join $::root tests cases loop ideal_ota.sp] ideal_ota.sp
    }
    set output [simulate [join [linsert $lines 1 {*}$added] "\n"] $files]

    set figures [dict create]
    foreach name {samples eq12_ratio eq12_low eq12_high} {
        dict set figures $name [figure $output $name]
    }
    return $figures
}

# Error code of a call that must fail
proc refused {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "TRNOISE"} {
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

# QUANTILES
# Table values of chi-square on 100 degrees of freedom at 0.5 % and 99.5 %

test trnoise-quantile-low {the lower quantile on 100 degrees of freedom is within 0.05 % of 67.328} -body {
    near [chi_square 100 -2.5758293035489] 67.328 0.034
} -result ok

test trnoise-quantile-high {the upper quantile on 100 degrees of freedom is within 0.05 % of 140.169} -body {
    near [chi_square 100 2.5758293035489] 140.169 0.070
} -result ok

# INTERVAL EDGES
# 100 samples of +1 and -1 alternately have the variance 100/99 about their
# mean of 0. The exact quantiles on 99 degrees of freedom, 66.510 and
# 138.987, put the interval at 100/138.987 to 100/66.510.

set alternating {}
for {set index 0} {$index < 100} {incr index} {
    lappend alternating [expr {$index % 2 ? -1.0 : 1.0}]
}
set edges [compare_variance $alternating 1.0]

test trnoise-edges {alternating samples give the variance 100/99 and their interval} -body {
    list [near [dict get $edges variance] [expr {100.0/99}] 1e-12] \
        [near [dict get $edges low] 0.71949 0.001] [near [dict get $edges high] 1.50353 0.001] \
        [dict get $edges verdict]
} -result {ok ok ok pass}

test trnoise-below-low-edge {a target just below the low edge fails} -body {
    dict get [compare_variance $alternating [expr {[dict get $edges low]*(1 - 1e-9)}]] verdict
} -result fail

test trnoise-at-low-edge {a target just above the low edge passes} -body {
    dict get [compare_variance $alternating [expr {[dict get $edges low]*(1 + 1e-9)}]] verdict
} -result pass

test trnoise-above-high-edge {a target just above the high edge fails} -body {
    dict get [compare_variance $alternating [expr {[dict get $edges high]*(1 + 1e-9)}]] verdict
} -result fail

test trnoise-at-high-edge {a target just below the high edge passes} -body {
    dict get [compare_variance $alternating [expr {[dict get $edges high]*(1 - 1e-9)}]] verdict
} -result pass

test trnoise-one-sample {one sample gives no variance} -body {
    refused {compare_variance {1.0} 1.0}
} -result TOO_FEW

# READER FAILURES

set printed "samples = 4.000000e+00
sample 0 = 1.5E-05
sample 1 = -2.25e-05
sample 2 = 3e-06
sample 3 = -4.0e-06"

test trnoise-read-whole {the whole output reads four samples} -body {
    read_samples $printed
} -result {1.5E-05 -2.25e-05 3e-06 -4.0e-06}

test trnoise-read-missing {an output without the sample count fails} -body {
    refused {read_samples [regsub -line {^samples = .*$} $printed {}]}
} -result NO_FIGURE

test trnoise-read-empty {an empty output fails} -body {
    refused {read_samples {}}
} -result NO_FIGURE

test trnoise-read-truncated {an output cut off after three samples fails} -body {
    refused {read_samples [string range $printed 0 [string first "sample 3" $printed]-1]}
} -result TRUNCATED

test trnoise-read-cut-line {an output cut off in the middle of a sample fails} -body {
    refused {read_samples [string range $printed 0 end-3]}
} -result NOT_A_NUMBER

test trnoise-read-garbled {a garbled sample fails} -body {
    refused {read_samples [string map {"3e-06" "3e-0x6"} $printed]}
} -result NOT_A_NUMBER

test trnoise-read-nan {a sample of nan fails} -body {
    refused {read_samples [string map {"3e-06" "nan"} $printed]}
} -result NOT_A_NUMBER

test trnoise-read-out-of-order {a sample out of order fails} -body {
    refused {read_samples [string map {"sample 2 =" "sample 5 ="} $printed]}
} -result OUT_OF_ORDER

test trnoise-read-garbled-count {a garbled sample count fails} -body {
    refused {read_samples [string map {"samples = 4.000000e+00" "samples = 4.0.0"} $printed]}
} -result NOT_A_NUMBER

# STATIC CASE
# The expected variance is 1 % below kT/C from the noise samples. A source of
# twice or half the amplitude gives four times or a quarter of the variance.

test trnoise-static {resistor noise into 1 pF reads kT/C within the interval of z = 6} -body {
    set comparison [static_case]
    puts "static case against kT/C = [expr {1.380649e-23*300.15/1e-12}] V2: $comparison"
    dict get $comparison verdict
} -result pass

test trnoise-static-four-times {a source of four times the variance fails} -body {
    dict get [static_case {"let amplitude_scale = 1" "let amplitude_scale = 2"}] verdict
} -result fail

test trnoise-static-quarter {a source of a quarter of the variance fails} -body {
    dict get [static_case {"let amplitude_scale = 1" "let amplitude_scale = 0.5"}] verdict
} -result fail

test trnoise-static-stopped {a static run that stops before its samples fails} -body {
    refused {static_case {"* SAMPLES" "quit 0"}}
} -result NO_FIGURE

# BENCH ON THE IDEAL STAND-IN
# With an op-amp of 100 GHz the sampled noise is that of an ideal integrator
# over the window from the switch opening at about 19.53 ns to 40 ns, with
# straight lines between noise samples 2 ns apart. Summing the squared
# weights of those samples over NT T_INT gives 0.9754, and (G/8)^2 of the
# kit's R_IN and C_INT adds 0.03 %.

test trnoise-ideal {the ideal stand-in prints 730 samples, an interval within +/-15 %, and 0.975 within the interval of z = 6} -body {
    set figures [bench ideal]
    puts "ideal stand-in: $figures"
    set ratio [dict get $figures eq12_ratio]
    set low [dict get $figures eq12_low]
    set high [dict get $figures eq12_high]
    set freedom [expr {int([dict get $figures samples]) - 1}]
    set gate_low [expr {$ratio*$freedom/[chi_square $freedom $::gate_z]}]
    set gate_high [expr {$ratio*$freedom/[chi_square $freedom [expr {-$::gate_z}]]}]
    puts "ideal stand-in, 99 % interval holds 0.975: [expr {$low <= 0.975 && $high >= 0.975}]"
    list [expr {int([dict get $figures samples])}] [expr {$gate_low <= 0.975 && $gate_high >= 0.975}] \
        [expr {$low >= 0.85*$ratio && $high <= 1.15*$ratio}]
} -result {730 1 1}

test trnoise-no-cell {the bench without an integrator cell fails} -body {
    refused {bench ""}
} -result NGSPICE_FAILED

test trnoise-figure-missing {a figure that is not printed fails} -body {
    refused {figure "eq12_low = 0.9" eq12_high}
} -result NO_FIGURE

test trnoise-figure-garbled {a figure that is not a number fails} -body {
    refused {figure "eq12_ratio = nan" eq12_ratio}
} -result NOT_A_NUMBER

cleanupTests
file delete -force [configure -tmpdir]

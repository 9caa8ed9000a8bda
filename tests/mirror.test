package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
set bench [file join $root benches mirror_ratio.sp]
set cases [file join $root tests cases mirror]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Magic and ngspice run in a scratch folder, never in the repository
configure -tmpdir [exec mktemp -d -t mirror.XXXXXX]

foreach part {common mirror} {
    source [file join $primitives $part.tcl]
}

# HELPERS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a Magic script in a fresh folder and returns {status output folder}
proc run_magic {body} {
    set folder [makeDirectory magic[incr ::run_count]]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "foreach part {common guard_ring mirror} {source [list $::primitives]/\$part.tcl}"
    puts $channel "file mkdir build/layout"
    puts $channel "path search \[concat \[file normalize build/layout\] \[path search\]\]"
    puts $channel "units internal"
    puts $channel "snap internal"
    puts $channel "if {\[catch {$body} message\]} {puts stderr \"generator failed: \$message\"; exit 1}"
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {
        exec -ignorestderr env -C $folder magic -dnull -noconsole -rcfile $::rcfile $script 2>@1
    } output]
    list $status $output $folder
}

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {MIRROR_RATIO NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {MIRROR_RATIO NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Figures of one ngspice run of the bench at tt on a stand-in, or on no
# cell for an empty name
proc bench {cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {MIRROR_RATIO NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory ngspice[incr ::run_count]]
    file copy -force [file join $::kit .spiceinit] $run
    set lines [split [read_text $::bench] "\n"]

    # ngspice takes the first line as the title, so insert after it
    set added [list ".lib [file join $::kit models cornerMOSlv.lib] mos_tt" ".param vdd = 1.2"]
    if {$cell ne ""} {
        file copy -force [file join $::cases $cell.sp] [file join $run cell.sp]
        lappend added ".include cell.sp"
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [linsert $lines 1 {*}$added] "\n"]
    close $channel

    # The kit's .spiceinit reads PDK and PDK_ROOT from the environment
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {MIRROR_RATIO NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {MIRROR_RATIO NO_RUN} "ngspice did not run: $output"
    }
    dict create gain_out [figure $output gain_out] gm_id [figure $output gm_id] \
        error_pct [figure $output error_pct]
}

# Error code and the bench's own complaint of a run that must fail
proc bench_failure {cell} {
    if {![catch {bench $cell} message options]} {
        return "ran and read $message"
    }
    set reason ""
    regexp -line {^mirror_ratio: (.*)$} $message -> reason
    list [lindex [dict get $options -errorcode] 1] $reason
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# 3-sigma ratio error in % from A_VT (V um), unit W and L (um) and the unit
# counts, times a sampling factor
proc mismatch_limit {gm_id a_vt w l n_ref n_out factor} {
    set sigma [expr {$gm_id * $a_vt * sqrt(1.0 / ($n_ref * $w * $l) + 1.0 / ($n_out * $w * $l))}]
    expr {300.0 * $sigma * $factor}
}

# Upper bound of a sample sigma over the true one, from the chi-square
# quantile by the Wilson-Hilferty approximation (z = 2.3263 for 99 %)
proc sigma_factor {degrees z} {
    set a [expr {2.0 / (9.0 * $degrees)}]
    set quantile [expr {$degrees * pow(1.0 - $a + $z * sqrt($a), 3)}]
    expr {sqrt($quantile / $degrees)}
}

# Bound of a spec row in the sign-off configuration
proc configured {row key} {
    set text [read_text [file join $::root signoff primitives.toml]]
    set start [string first "name = \"$row\"" $text]
    if {$start < 0} {
        error "no row $row in signoff/primitives.toml"
    }
    set block [lindex [split [string range $text $start end] "\["] 0]
    if {![regexp -line "^$key = (\\S+)\$" $block -> value]} {
        error "row $row has no $key"
    }
    return $value
}

set run_count 0
lassign [run_magic {mirror::build tail_mirror sg13_lv_nmos 5 1 {R 1 A 20} AAAAAAA/AAARAAA/AAAAAAA}] status output tail_folder
set built [file join $tail_folder build layout]
if {$status != 0} {
    puts "generator run failed: $output"
}

# PATTERNS

test rows-tail {three rows of seven hold 1 R and 20 A} -body {
    mirror::rows AAAAAAA/AAARAAA/AAAAAAA {R 1 A 20}
} -result {AAAAAAA AAARAAA AAAAAAA}

test rows-repeat {ARA repeated to 2 R and 4 A} -body {
    mirror::rows ARA {R 2 A 4}
} -result {ARAARA}

test rows-two-outputs {outputs A and B in one row} -body {
    list [mirror::rows BARAB {R 2 A 4 B 4}] [mirror::outputs BARAB]
} -result {BARABBARAB {A B}}

test rows-unfilled {19 A units do not fill a pattern of 20} -body {
    mirror::rows AAAAAAA/AAARAAA/AAAAAAA {R 1 A 19}
} -returnCodes error -match glob -result {*19 units of A do not fill*}

test rows-uneven {R filled twice and A once fails} -body {
    mirror::rows ARA {R 2 A 2}
} -returnCodes error -match glob -result {*do not fill pattern 'ARA' evenly*}

test rows-letters {a letter D in the pattern fails} -body {
    mirror::rows ADRA {R 1 A 2}
} -returnCodes error -match glob -result {*may hold only*}

test rows-garbled {a pattern with a digit and an empty row fails} -body {
    list [catch {mirror::rows AR1A {R 1 A 2}} one] [catch {mirror::rows ARA//ARA {R 2 A 4}} two]
} -result {1 1}

test rows-lengths {rows of unequal length fail} -body {
    mirror::rows ARA/AA {R 1 A 4}
} -returnCodes error -match glob -result {*differ in length*}

test rows-no-reference {a pattern without R fails} -body {
    mirror::rows AAAA {A 4}
} -returnCodes error -match glob -result {*needs R and at least one output*}

test rows-missing-pattern {an empty pattern fails} -body {
    mirror::rows "" {R 1 A 20}
} -returnCodes error -match glob -result {*may hold only*}

test rows-counts-letters {counts of a letter that the pattern lacks fail} -body {
    mirror::rows ARA {R 1 A 2 B 2}
} -returnCodes error -match glob -result {*counts name A B R but pattern 'ARA' holds A R*}

test rows-counts-garbled {counts that are no letter and count list fail} -body {
    list [catch {mirror::rows ARA {R 1 A}} one] $one [catch {mirror::rows ARA {R 1 A two}} two] $two
} -match glob -result {1 *not a list of letters* 1 *not a whole number*}

# DRAWN CELL

test tail-build {the tail mirror builds} -body {
    list $status [file exists [file join $built tail_mirror.mag]]
} -result {0 1}

test tail-subcircuit {subcircuit holds 1 reference, 20 output units and 6 dummies} -body {
    set text [read_text [file join $built tail_mirror.spice]]
    list [regexp -all -line {^XR\d+ G G S B sg13_lv_nmos w=5u l=1u ng=1 m=1$} $text] \
        [regexp -all -line {^XA\d+ DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1$} $text] \
        [regexp -all -line {^XD\d+ B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1$} $text] \
        [regexp -all -line {^X} $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {1 20 6 27 {{.subckt tail_mirror G DA S B}}}

test tail-pattern {the cell claims its order with the dummies} -body {
    regexp -inline -line {^string pattern .*$} [read_text [file join $built tail_mirror.mag]]
} -result {{string pattern DAAAAAAAD/DAAARAAAD/DAAAAAAAD}}

test tail-ports {ports and symbol pins follow the subcircuit order} -body {
    set text [read_text [file join $built tail_mirror.mag]]
    set ports {}
    foreach {- name index} [regexp -all -inline {rlabel metal3 [-\d ]+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name
    }
    set symbol [read_text [file join $built tail_mirror.sym]]
    list [lmap {index name} [lsort -stride 2 -integer $ports] {set name}] \
        [lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $symbol] {set name}]
} -result {{G DA S B} {G DA S B}}

test tail-checks {the flattened tail mirror passes the centroid, order, dummy and ring checks} -body {
    set script [file join $::root layout flatten.tcl]
    if {[catch {
        exec -ignorestderr env -C $::tail_folder CELL=tail_mirror magic -dnull -noconsole -rcfile $::rcfile $script 2>@1
    } output]} {
        error "flatten failed: $output"
    }
    set flat [file join $::tail_folder build check tail_mirror]
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $flat tail_mirror_flat.mag] -ext [file join $flat tail_mirror_flat.ext] \
            -centroid {G:1 DA:20} -order {R:G A:DA} -dummies -ring p 2>@1
    } result
    list [regexp {centroid G DA: .* dx 0.000 nm dy 0.000 nm} $result] \
        [regexp {dummies: 3 rows, 27 devices} $result] [lindex [split $result "\n"] end]
} -result {1 1 {layout check PASS}}

test two-outputs-build {a mirror of 2 R, 4 A and 4 B has its units, ports and drains} -body {
    lassign [run_magic {mirror::build pair_out sg13_lv_nmos 5 1 {R 2 A 4 B 4} BARAB}] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    set text [read_text [file join $folder build layout pair_out.spice]]
    list [regexp -all -line {^XR\d+ G G S B } $text] [regexp -all -line {^XA\d+ DA G S B } $text] \
        [regexp -all -line {^XB\d+ DB G S B } $text] [regexp -all -line {^XD\d+ B B B B } $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {2 4 4 2 {{.subckt pair_out G DA DB S B}}}

# GENERATOR FAILURES

test wide-finger {a finger of 5.01 um stops the build with status 1} -body {
    lassign [run_magic {mirror::build wide sg13_lv_nmos 5.01 1 {R 1 A 2} ARA}] code output
    list $code [string match "*over 5 um*" $output]
} -result {1 1}

test unfilled-build {counts that do not fill the pattern stop the build with status 1} -body {
    lassign [run_magic {mirror::build odd sg13_lv_nmos 5 1 {R 1 A 19} AAAAAAA/AAARAAA/AAAAAAA}] code output
    list $code [string match "*do not fill*" $output]
} -result {1 1}

test wrong-device {a kit device outside the two types stops the build} -body {
    lassign [run_magic {mirror::build odd nokit_nmos 5 1 {R 1 A 2} ARA}] code output
    list $code [string match "*must be sg13_lv_nmos or sg13_lv_pmos*" $output]
} -result {1 1}

# BENCH ON STAND-INS

test bench-clean {kit units at one Vds read no ratio error} -body {
    set figures [bench clean]
    list [near [dict get $figures error_pct] 0 0.001] [expr {[dict get $figures gain_out] >= 10}]
} -result {ok 1}

test bench-two-references {four reference units against 44 outputs read -50 %} -body {
    near [dict get [bench two_references] error_pct] -50 0.01
} -result ok

test bench-extra-output {46 output units against two references read +4.545 %} -body {
    # 46 / 44 - 1
    near [dict get [bench extra_output] error_pct] 4.5455 0.01
} -result ok

test bench-law {square law of known gm/ID and output conductance} -body {
    # dv = 0.2 (sqrt(1.01) - 1) for the 1 % step, gm/ID = 0.01/dv - 0.1 = 9.925
    # and gm/gds = (0.01/dv - 0.1)/0.1 = 99.25
    set figures [bench law]
    list [near [dict get $figures gm_id] 9.925 0.005] [near [dict get $figures gain_out] 99.25 0.05] \
        [near [dict get $figures error_pct] 0 1e-6]
} -result {ok ok ok}

test bench-gain-inside {output gm/gds of 10.5 passes} -body {
    near [dict get [bench law_gain_10p5] gain_out] 10.5 0.01
} -result ok

test bench-gain-past {output gm/gds of 9.5 fails the run} -body {
    bench_failure law_gain_9p5
} -result {NGSPICE_FAILED {output unit out of saturation}}

test bench-negative-output {an output whose current falls with its drain voltage fails the run} -body {
    bench_failure law_negative
} -result {NGSPICE_FAILED {output conductance not positive}}

test bench-triode {kit output units 0.3 V below their drain pin fail the run} -body {
    bench_failure triode
} -result {NGSPICE_FAILED {output unit out of saturation}}

test bench-no-cell {a run without a tail_mirror subcircuit is an error} -body {
    lindex [bench_failure ""] 0
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test bench-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "error_pct = nan" error_pct} message options
    dict get $options -errorcode
} -result {MIRROR_RATIO NOT_A_NUMBER}

# MISMATCH LIMIT

test limit-hand {3 sigma of 1 against 20 units of 5/1 um at gm/ID 11.2 is 6.00 %} -body {
    # 11.2 x 3.9e-3 x sqrt(1/5 + 1/100) = 2.002 %, times 3
    near [mismatch_limit 11.2 3.9e-3 5 1 1 20 1] 6.005 0.002
} -result ok

test limit-sampling {a 40-sample sigma stays under 1.265 of the true one at 99 %} -body {
    # chi-square 99 % point of 39 degrees of freedom is 62.43, sqrt(62.43/39) = 1.2652
    near [sigma_factor 39 2.3263] 1.2652 0.0005
} -result ok

test limit-configured {the configured limit follows from gm/ID of the reference at tt} -body {
    set gm_id [dict get [bench clean] gm_id]
    set limit [mismatch_limit $gm_id 3.9e-3 5 1 2 44 [sigma_factor 39 2.3263]]
    list [near $gm_id 14.45 0.1] [near [configured mirror_ratio_mismatch max] $limit 0.05] \
        [configured mirror_ratio_mismatch min] [configured mirror_ratio_mismatch statistic]
} -result {ok ok -6.9 {"3sigma"}}

test bench-ratio-sizes {the bench's ratio is M1T over MB0 in the sizes of the op-amp} -body {
    source [file join $::root sizing sizes.tcl]
    set counts [dict get $sizes mirrors tail_mirror]
    regexp -line {^let ratio = (\S+)$} [read_text $::bench] -> ratio
    expr {$ratio == [dict get $counts M1T] / [dict get $counts MB0]}
} -result 1

set scratch [configure -tmpdir]
cleanupTests
file delete -force $scratch

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
set bench [file join $root benches cint.sp]
set cases [file join $root tests cases capacitor_array]

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

# Keep every run outside the repository, one folder a run
set scratch [exec mktemp -d -t capacitor_array.XXXXXX]
set runs 0

foreach part {common capacitor_array} {
    source [file join $primitives $part.tcl]
}

# MAGIC RUNS

# Runs a generator call in a fresh folder and returns {status output folder}
proc run_magic {body} {
    set folder [file join $::scratch magic[incr ::runs]]
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "foreach part {common guard_ring capacitor_array} {source [list $::primitives]/\$part.tcl}"
    puts $channel "file mkdir build/layout"
    puts $channel "path search \[concat \[file normalize build/layout\] \[path search\]\]"
    puts $channel "units internal"
    puts $channel "if {\[catch {$body} message\]} {puts stderr \"generator failed: \$message\"; exit 1}"
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {
        exec -ignorestderr env -C $folder magic -dnull -noconsole -rcfile $::rcfile $script 2>@1
    } output]
    list $status $output $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NGSPICE RUNS

# Value of "name = number" in ngspice output, every occurrence in order
proc figures {output name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $output]
    if {$values eq {}} {
        return -code error -errorcode {CINT NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    set result {}
    foreach {- value} $values {
        # Match the digits, because string is double takes nan and inf
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            return -code error -errorcode {CINT NOT_A_NUMBER} "$name is not a number: $value"
        }
        lappend result $value
    }
    return $result
}

# ngspice on a deck in a fresh folder, with the kit's typical models
proc ngspice {text {cell ""}} {
    set executable [auto_execok ngspice]
    if {$executable eq ""} {
        return -code error -errorcode {CINT NO_NGSPICE} "ngspice is not installed"
    }
    set run [file join $::scratch run[incr ::runs]]
    file mkdir $run
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
    }

    # ngspice takes the first line as the title, so insert after it
    set lines [split $text "\n"]
    set added [list ".lib [file join $::kit models cornerCAP.lib] cap_typ"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [linsert $lines 1 {*}$added] "\n"]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::pdk_root {*}$executable -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {CINT NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {CINT NO_RUN} "ngspice did not run: $output"
    }
    return $output
}

# c_err_pct of side A and side B, and c_match_pct, of the bench on a stand-in
proc bench {cell} {
    set output [ngspice [read_text $::bench] $cell]
    set errors [figures $output c_err_pct]
    if {[llength $errors] != 2} {
        error "c_err_pct printed [llength $errors] times, not once a side"
    }
    dict create a [lindex $errors 0] b [lindex $errors 1] match [figures $output c_match_pct]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# PATTERNS

test capacitor_array-rows {rows of the pattern, first row at the bottom} -body {
    capacitor_array::rows ABBA/BAAB/ABBA/BAAB
} -result {ABBA BAAB ABBA BAAB}

test capacitor_array-grid {the dummy ring goes round the core} -body {
    join [capacitor_array::grid {ABBA BAAB}] /
} -result {DDDDDD/DABBAD/DBAABD/DDDDDD}

test capacitor_array-three {three capacitors are three letters} -body {
    capacitor_array::letters [capacitor_array::rows ABC/CBA/BCA]
} -result {A B C}

test capacitor_array-one-capacitor {a pattern of one letter fails} -body {
    capacitor_array::rows AAAA/AAAA
} -returnCodes error -match glob -result {*two or more capacitors*}

test capacitor_array-dummy-letter {D in the pattern fails, it is the ring's letter} -body {
    capacitor_array::rows ADDA/DAAD
} -returnCodes error -match glob -result {*uses D*}

test capacitor_array-garbled {a pattern with other characters fails} -body {
    capacitor_array::rows ab-BA
} -returnCodes error -match glob -result {*only capital letters*}

test capacitor_array-empty {an empty pattern fails} -body {
    capacitor_array::rows ""
} -returnCodes error -match glob -result {*only capital letters*}

test capacitor_array-empty-row {an empty row fails} -body {
    capacitor_array::rows ABBA//BAAB
} -returnCodes error -match glob -result {*only capital letters*}

test capacitor_array-lengths {rows of unequal length fail} -body {
    capacitor_array::rows ABBA/BA
} -returnCodes error -match glob -result {*differ in length*}

# DRAWN CELL

lassign [run_magic {capacitor_array::build cint 10.15 10.15 ABBA/BAAB/ABBA/BAAB}] status output folder
set built [file join $folder build layout]
if {$status != 0} {
    puts "generator run failed: $output"
}

test capacitor_array-build {the integrating capacitors build} -body {
    list $status [file exists [file join $built cint.mag]]
} -result {0 1}

test capacitor_array-subcircuit {subcircuit holds 8 units a side and 20 dummies, top plate first} -body {
    set text [read_text [file join $built cint.spice]]
    list [regexp -all -line {^XA\d+ TA BA cap_cmim w=10.15u l=10.15u m=1$} $text] \
        [regexp -all -line {^XB\d+ TB BB cap_cmim w=10.15u l=10.15u m=1$} $text] \
        [regexp -all -line {^XD\d+ VSS VSS cap_cmim w=10.15u l=10.15u m=1$} $text] \
        [regexp -all -line {^X} $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {8 8 20 36 {{.subckt cint TA BA TB BB VSS}}}

test capacitor_array-units {the cell places 36 kit units with a MIM plate 10.15 um wide} -body {
    set unit [read_text [file join $built cint_unit.mag]]
    set plate [lindex [regexp -inline {<< mimcap >>\n((?:rect [^\n]+\n)+)} $unit] 1]
    set xs {}
    foreach {- x1 x2} [regexp -all -inline -line {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $plate] {
        lappend xs $x1 $x2
    }
    list [regexp -all -line {^use cint_unit } [read_text [file join $built cint.mag]]] \
        [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * 0.005}]
} -result {36 10.15}

test capacitor_array-pattern {the cell claims the full grid, rows from the bottom} -body {
    regexp -inline -line {^string pattern .*$} [read_text [file join $built cint.mag]]
} -result {{string pattern DDDDDD/DABBAD/DBAABD/DABBAD/DBAABD/DDDDDD}}

test capacitor_array-ports {the .mag port indices follow the subcircuit order} -body {
    set text [read_text [file join $built cint.mag]]
    set ports {}
    foreach {- name index} [regexp -all -inline {rlabel \S+ [-\d ]+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name
    }
    lmap {index name} [lsort -stride 2 -integer $ports] {set name}
} -result {TA BA TB BB VSS}

test capacitor_array-symbol {the symbol's pins follow the subcircuit order} -body {
    set text [read_text [file join $built cint.sym]]
    lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}
} -result {TA BA TB BB VSS}

test capacitor_array-symbol-xschem {xschem netlists the symbol with the subcircuit's pins} -body {
    set folder [file join $scratch xschem]
    file mkdir $folder
    file copy -force [file join $built cint.sym] $folder
    set channel [open [file join $folder top.sch] w]
    puts $channel "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $channel "C {cint.sym} 0 0 0 0 {name=x1}"
    close $channel
    file mkdir [file join $::env(HOME) .xschem]
    exec -ignorestderr env -C $folder xschem -n -s -q -x -o $folder -N top.spice top.sch 2>@1
    regexp -line -inline {^x1 .*$} [read_text [file join $folder top.spice]]
} -result {{x1 net1 net2 net3 net4 net5 cint}}

test capacitor_array-three-build {three capacitors on wider units build with their own ports} -body {
    lassign [run_magic {capacitor_array::build three 14 14 ABC/CAB/BCA}] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    set text [read_text [file join $folder build layout three.spice]]
    list [regexp -line -inline {^\.subckt .*$} $text] [regexp -all -line {^XC\d+ TC BC } $text]
} -result {{{.subckt three TA BA TB BB TC BC VSS}} 3}

# SIZE LIMITS

test capacitor_array-side-just-past {a side of 30.01 um, just past the kit's 30 um, stops the build} -body {
    lassign [run_magic {capacitor_array::build long 10 30.01 ABBA}] code output
    list $code [string match "*unit l '30.01' is outside*" $output]
} -result {1 1}

test capacitor_array-side-just-inside {units of 30 um, the kit's largest, build} -body {
    lassign [run_magic {capacitor_array::build large 30 30 AB/BA}] code output folder
    list $code [regexp -all -line {^XA\d+ TA BA cap_cmim w=30u l=30u m=1$} \
        [read_text [file join $folder build layout large.spice]]]
} -result {0 2}

test capacitor_array-smallest {a 2 um unit passes the size check and stops on its straps} -body {
    lassign [run_magic {capacitor_array::build small 2 2 AB/BA}] code output
    list $code [string match "*2 capacitors do not fit their straps*" $output]
} -result {1 1}

# GENERATOR FAILURES

test capacitor_array-narrow {a side of 1.99 um, just under the kit's 2 um, stops the build with status 1} -body {
    lassign [run_magic {capacitor_array::build narrow 1.99 10 ABBA}] code output
    list $code [string match "*unit w '1.99' is outside 2.0 to 30.0 um*" $output]
} -result {1 1}

test capacitor_array-garbled-size {a size that is not a number stops the build} -body {
    lassign [run_magic {capacitor_array::build odd 10u 10 ABBA}] code output
    list $code [string match "*unit w '10u' is not a size in um*" $output]
} -result {1 1}

test capacitor_array-off-grid {a size off the 10 nm grid stops the build} -body {
    lassign [run_magic {capacitor_array::build odd 10.155 10 ABBA}] code output
    list $code [string match "*off the 10 nm grid*" $output]
} -result {1 1}

test capacitor_array-crowded {three capacitors on 10.15 um units do not fit their straps} -body {
    lassign [run_magic {capacitor_array::build crowded 10.15 10.15 ABC/CAB/BCA}] code output
    list $code [string match "*3 capacitors do not fit*" $output]
} -result {1 1}

test capacitor_array-bad-pattern {a pattern of one capacitor stops the build} -body {
    lassign [run_magic {capacitor_array::build single 10.15 10.15 AA/AA}] code output
    list $code [string match "*two or more capacitors*" $output]
} -result {1 1}

test capacitor_array-missing-argument {a call without the pattern stops the build} -body {
    lassign [run_magic {capacitor_array::build short 10.15 10.15}] code output
    list $code [string match "*wrong # args*" $output]
} -result {1 1}

# UNIT CAPACITANCE

# The kit's cmim_core model has CJ = 1.5 fF/um2 at the typical corner and
# CJSW = 40 aF/um, so one 10.15 um square unit is 154.534 + 1.624 fF
test capacitor_array-unit-value {one kit unit of 10.15 x 10.15 um reads 156.16 fF at 1 MHz} -body {
    set output [ngspice [join {
        "one cap_cmim unit"
        "xunit top bottom cap_cmim w=10.15u l=10.15u m=1"
        "vdrive top 0 dc 0 ac 1"
        "vsense bottom 0 0"
        ".control"
        "set num_threads=1"
        "ac lin 1 1meg 1meg"
        "let c_unit_ff = 1e15*imag(i(vsense))/(2*pi*1e6)"
        "print c_unit_ff"
        ".endc"
        ".end"
    } "\n"]]
    set hand [expr {1.5 * 10.15 * 10.15 + 2 * 0.040 * (10.15 + 10.15)}]
    near [figures $output c_unit_ff] $hand [expr {0.002 * $hand}]
} -result ok

# BENCH ON STAND-INS

test capacitor_array-bench-equal {equal sides read no error and no mismatch} -body {
    set result [bench equal]
    list [near [dict get $result a] 0 0.001] [near [dict get $result b] 0 0.001] \
        [near [dict get $result match] 0 0.001]
} -result {ok ok ok}

# (1.01 - 1)/1.005 and (1.04 - 1)/1.02 of the mean
test capacitor_array-bench-a-1pct {side A 1 % high reads +1 % and a match of +0.995 %} -body {
    set result [bench a_1pct]
    list [near [dict get $result a] 1.000 0.001] [near [dict get $result b] 0 0.001] \
        [near [dict get $result match] 0.995025 0.001]
} -result {ok ok ok}

test capacitor_array-bench-b-1pct {side B 1 % high reads +1 % on B and a match of -0.995 %} -body {
    set result [bench b_1pct]
    list [near [dict get $result a] 0 0.001] [near [dict get $result b] 1.000 0.001] \
        [near [dict get $result match] -0.995025 0.001]
} -result {ok ok ok}

test capacitor_array-bench-a-4pct {side A 4 % high reads +4 % and a match of +3.92 %} -body {
    set result [bench a_4pct]
    list [near [dict get $result a] 4.000 0.001] [near [dict get $result b] 0 0.001] \
        [near [dict get $result match] 3.921569 0.001]
} -result {ok ok ok}

test capacitor_array-bench-b-4pct {side B 4 % high reads +4 % on B and a match of -3.92 %} -body {
    set result [bench b_4pct]
    list [near [dict get $result a] 0 0.001] [near [dict get $result b] 4.000 0.001] \
        [near [dict get $result match] -3.921569 0.001]
} -result {ok ok ok}

# Either side of the 0.2 % match limit, (1.0015 - 1)/1.00075 and (1.0025 - 1)/1.00125
test capacitor_array-bench-a-0p15pct {side A 0.15 % high reads a match of +0.1499 %, inside the limit} -body {
    set result [bench a_0p15pct]
    list [near [dict get $result a] 0.150 0.001] [near [dict get $result b] 0 0.001] \
        [near [dict get $result match] 0.149892 0.001]
} -result {ok ok ok}

test capacitor_array-bench-b-0p25pct {side B 0.25 % high reads a match of -0.2497 %, past the limit} -body {
    set result [bench b_0p25pct]
    list [near [dict get $result a] 0 0.001] [near [dict get $result b] 0.250 0.001] \
        [near [dict get $result match] -0.249691 0.001]
} -result {ok ok ok}

# BENCH FAILURES

test capacitor_array-bench-no-cell {a run without the cint subcircuit fails} -body {
    if {![catch {ngspice [read_text $bench]} message options]} {
        return "ran: $message"
    }
    lindex [dict get $options -errorcode] 1
} -result NGSPICE_FAILED

test capacitor_array-bench-zero {a side with both plates on one net fails the run} -body {
    if {![catch {ngspice [read_text $bench] shorted_a} message options]} {
        return "ran: $message"
    }
    list [lindex [dict get $options -errorcode] 1] [string match "*capacitance not above zero*" $message]
} -result {NGSPICE_FAILED 1}

test capacitor_array-not-a-number {a figure that is not a number is an error} -body {
    catch {figures "c_err_pct = 0.5\nc_err_pct = nan" c_err_pct} message options
    dict get $options -errorcode
} -result {CINT NOT_A_NUMBER}

file delete -force $scratch
cleanupTests

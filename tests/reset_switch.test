package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
set bench [file join $root benches reset_switch.sp]
set cases [file join $root tests cases reset_switch]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Magic and ngspice run in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t reset_switch.XXXXXX]
set runs 0

foreach part {common reset_switch} {
    source [file join $primitives $part.tcl]
}

# MAGIC RUNS

# Runs a Magic script in a fresh folder and returns {status output folder}
proc run_magic {body} {
    set folder [makeDirectory magic[incr ::runs]]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "foreach part {common guard_ring reset_switch} {source [list $::primitives]/\$part.tcl}"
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

# Devices of a SPICE subcircuit as a sorted list of {model gate bulk ends size},
# the two diffusion ends sorted because extraction may swap drain and source
proc devices {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s(.*)$} $line \
                -> drain gate source bulk model parameters]} {
            continue
        }
        regexp {\mw=(\S+)} $parameters -> w
        regexp {\ml=(\S+)} $parameters -> l
        lappend found [list $model $gate $bulk [lsort [list $drain $source]] "w=$w l=$l"]
    }
    lsort $found
}

# Drawn cell, its flattened extraction and Magic's netlist of it
lassign [run_magic {
    reset_switch::build reset_switch 5 0.13 10 13
    load reset_switch
    flatten reset_switch_flat
    load reset_switch_flat
    save reset_switch_flat
    extract style ngspice()
    extract path [pwd]
    extract all
    ext2spice lvs
    ext2spice -o [file join [pwd] extracted.spice]
}] status output folder
set built [file join $folder build layout]
if {$status != 0} {
    puts "generator run failed: $output"
}

# BENCH RUNS

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {RESET_SWITCH NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {RESET_SWITCH NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's models, the supply that signoff sets and a
# stand-in cell, or no cell for an empty name
proc deck {cell} {
    set lines [split [read_text $::bench] "\n"]

    # ngspice takes the first line as the title, so insert after it
    set added [list ".lib [file join $::kit models cornerMOSlv.lib] mos_tt" ".param vdd=1.2"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# ron_ohm and q_inj_fc of one ngspice run of the bench
proc bench {cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {RESET_SWITCH NO_NGSPICE} "ngspice is not installed"
    }

    set run [makeDirectory bench[incr ::runs]]
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $cell]
    close $channel

    # Run inside the folder, ngspice reads .spiceinit from its working directory
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {RESET_SWITCH NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {RESET_SWITCH NO_RUN} "ngspice did not run: $output"
    }

    dict create ron_ohm [figure $output ron_ohm] q_inj_fc [figure $output q_inj_fc]
}

# Error code and the operating-point message of a run that must fail
proc refused {cell} {
    if {![catch {bench $cell} message options]} {
        return "passed with $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "RESET_SWITCH"} {
        return $message
    }
    list [lindex $code 1] [lindex [regexp -inline -line {^reset_switch operating point: .*$} $message] 0]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

proc within_factor {value want factor} {
    set ratio [expr {double($value) / $want}]
    if {$ratio >= 1.0 / $factor && $ratio <= $factor} {
        return ok
    }
    return "$value against $want, ratio $ratio"
}

# GENERATOR ARGUMENTS

test arguments-good {the characterised sizes are accepted} -body {
    reset_switch::check_arguments 5 0.13 10 13
} -result {}

test arguments-wide {a finger over 5 um fails} -body {
    reset_switch::check_arguments 5.01 0.13 10 13
} -returnCodes error -match glob -result {*over 5 um*}

test arguments-width-text {a width that is no number fails} -body {
    reset_switch::check_arguments five 0.13 10 13
} -returnCodes error -match glob -result {*W must be a positive number*}

test arguments-length-zero {a zero length fails} -body {
    reset_switch::check_arguments 5 0 10 13
} -returnCodes error -match glob -result {*L must be a positive number*}

test arguments-no-nmos {no NMOS units fails} -body {
    reset_switch::check_arguments 5 0.13 0 13
} -returnCodes error -match glob -result {*NMOS unit count*}

test arguments-half-pmos {a fractional PMOS count fails} -body {
    reset_switch::check_arguments 5 0.13 10 2.5
} -returnCodes error -match glob -result {*PMOS unit count*}

test arguments-missing {a missing unit count fails} -body {
    reset_switch::check_arguments 5 0.13 10 ""
} -returnCodes error -match glob -result {*PMOS unit count*}

test arguments-magic {a bad argument stops the Magic build with status 1} -body {
    lassign [run_magic {reset_switch::build wide 6 0.13 10 13}] code output
    list $code [string match "*over 5 um*" $output]
} -result {1 1}

# DRAWN CELL

test switch-build {the characterised switch builds} -body {
    list $status [file exists [file join $built reset_switch.mag]]
} -result {0 1}

test switch-subcircuit {subcircuit holds 10 NMOS and 13 PMOS units and a dummy at each row end} -body {
    set text [read_text [file join $built reset_switch.spice]]
    list [regexp -all -line {^XN\d+ A CK Z VSS sg13_lv_nmos w=5u l=0.13u } $text] \
        [regexp -all -line {^XP\d+ A CKB Z VDD sg13_lv_pmos w=5u l=0.13u } $text] \
        [regexp -all -line {^XDN\d VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u } $text] \
        [regexp -all -line {^XDP\d VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.13u } $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {10 13 2 2 {{.subckt reset_switch A Z CK CKB VDD VSS}}}

test switch-matches-extraction {the subcircuit holds the devices and ports that Magic extracts} -body {
    set written [read_text [file join $built reset_switch.spice]]
    set extracted [read_text [file join $folder extracted.spice]]
    list [expr {[devices $written] eq [devices $extracted]}] [llength [devices $extracted]] \
        [regexp -inline -line {^\.subckt reset_switch_flat .*$} $extracted]
} -result {1 27 {{.subckt reset_switch_flat A Z CK CKB VDD VSS}}}

test switch-ports {the .mag port indices follow the subcircuit order} -body {
    set text [read_text [file join $built reset_switch.mag]]
    set ports {}
    foreach {- name index} [regexp -all -inline {rlabel metal3 [-\d ]+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name
    }
    lmap {index name} [lsort -stride 2 -integer $ports] {set name}
} -result {A Z CK CKB VDD VSS}

test switch-symbol {the symbol's pins follow the subcircuit order} -body {
    set text [read_text [file join $built reset_switch.sym]]
    lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}
} -result {A Z CK CKB VDD VSS}

test switch-symbol-xschem {xschem netlists the symbol with the subcircuit's pins} -body {
    set schematic [makeDirectory xschem]
    file copy -force [file join $built reset_switch.sym] $schematic
    set channel [open [file join $schematic top.sch] w]
    puts $channel "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $channel "C {reset_switch.sym} 0 0 0 0 {name=x1}"
    close $channel
    file mkdir [file join $::env(HOME) .xschem]
    exec -ignorestderr env -C $schematic xschem -n -s -q -x -o $schematic -N top.spice top.sch 2>@1
    regexp -line -inline {^x1 .*$} [read_text [file join $schematic top.spice]]
} -result {{x1 net1 net2 net3 net4 net5 net6 reset_switch}}

test switch-layout-check {the flattened switch passes the dummy check and both ring checks} -body {
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $folder reset_switch_flat.mag] -ext [file join $folder reset_switch_flat.ext] \
            -dummies -ring p -ring n 2>@1
    } result
    list [regexp {dummies: 2 rows, 27 devices} $result] [regexp {ring p: .* 12 gates enclosed} $result] \
        [regexp {ring n: .* 15 gates enclosed} $result] [lindex [split $result "\n"] end]
} -result {1 1 1 {layout check PASS}}

# ON-RESISTANCE

test ron-ideal {a 500 Ohm stand-in reads 500 Ohm within 1 %} -body {
    near [dict get [bench ideal_500] ron_ohm] 500 5
} -result ok

# CHARGE INJECTION
# 10 fF kicked by 1.2 V onto Z after the switch opens, shared with 1.25 pF:
# 1.25 pF x 12 fC / 1.26 pF = 11.905 fC

test injection-kick-up {10 fF from CKB reads +11.905 fC within 2 %} -body {
    set figures [bench kick_up]
    list [near [dict get $figures q_inj_fc] 11.905 0.24] [near [dict get $figures ron_ohm] 500 5]
} -result {ok ok}

test injection-kick-down {10 fF from CK reads -11.905 fC within 2 %} -body {
    near [dict get [bench kick_down] q_inj_fc] -11.905 0.24
} -result ok

test injection-none {a plain resistor injects nothing} -body {
    near [dict get [bench ideal_500] q_inj_fc] 0 0.01
} -result ok

# Each side alone against the overlap and channel charge by hand
test injection-nmos-hand {10 NMOS units read within a factor of 1.5 of -20.8 fC by hand} -body {
    within_factor [dict get [bench nmos_only] q_inj_fc] -20.8 1.5
} -result ok

test injection-pmos-hand {13 PMOS units read within a factor of 1.5 of +31.5 fC by hand} -body {
    within_factor [dict get [bench pmos_only] q_inj_fc] 31.5 1.5
} -result ok

# OPERATING-POINT CHECKS

test op-leak-inside {30 nA from Z at zero offset, 0.75 % of the step, passes} -body {
    near [dict get [bench leak_30na] ron_ohm] 500 5
} -result ok

test op-leak-past {50 nA from Z at zero offset, 1.25 % of the step, fails the run} -body {
    refused leak_50na
} -match glob -result {NGSPICE_FAILED {*A into Z with A and Z both at 0.65 V}}

test op-supply-inside {0.8 uA from VDD passes} -body {
    near [dict get [bench supply_0u8] ron_ohm] 500 5
} -result ok

test op-supply-past {1.2 uA from VDD fails the run} -body {
    refused supply_1u2
} -match glob -result {NGSPICE_FAILED {*A from VDD with the switch on}}

test op-bend-inside {a bend of 0.5 % of the step passes} -body {
    near [dict get [bench bend_0p5] ron_ohm] 500 5
} -result ok

test op-bend-past {a bend of 1.5 % of the step fails the run} -body {
    refused bend_1p5
} -match glob -result {NGSPICE_FAILED {*current not linear over +/-1 mV*}}

test op-drift-inside {Z moving 60 uV in the last ns passes} -body {
    dict exists [bench drift_60uv] q_inj_fc
} -result 1

test op-drift-past {Z moving 100 uV in the last ns fails the run} -body {
    refused drift_100uv
} -match glob -result {NGSPICE_FAILED {*Z still moving*}}

# READER FAILURES

test bench-no-cell {run without a reset_switch subcircuit fails} -body {
    lindex [refused ""] 0
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test bench-garbled-cell {a stand-in cut off in the middle of a line fails} -body {
    lindex [refused garbled] 0
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test bench-not-a-number {a figure that is not a number is an error} -body {
    catch {figure "ron_ohm = nan\nq_inj_fc = 1.0" ron_ohm} message options
    dict get $options -errorcode
} -result {RESET_SWITCH NOT_A_NUMBER}

cleanupTests
file delete -force [configure -tmpdir]

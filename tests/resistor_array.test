package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
set bench [file join $root benches rin.sp]
set cases [file join $root tests cases resistor_array]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Magic and ngspice run in a scratch folder, never in the repository
configure -tmpdir [exec mktemp -d -t resistor_array.XXXXXX]

foreach part {common resistor_array} {
    source [file join $primitives $part.tcl]
}

# HELPERS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# Runs a Magic script in a fresh folder and returns {status output folder}
proc run_magic {body} {
    set folder [makeDirectory magic[incr ::run_count]]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "foreach part {common guard_ring resistor_array} {source [list $::primitives]/\$part.tcl}"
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

# Output of one ngspice run of a deck in a fresh folder
proc run_ngspice {name text {files {}}} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {RIN NO_NGSPICE} "ngspice is not installed"
    }
    set folder [makeDirectory $name[incr ::run_count]]
    file copy [file join $::kit .spiceinit] $folder
    foreach {source target} $files {
        file copy $source [file join $folder $target]
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel

    # ngspice reads .spiceinit from its working folder, and the kit's one reads PDK_ROOT
    set command [list env -C $folder PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {RIN NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {RIN NO_RUN} "ngspice did not run: $output"
    }
    return $output
}

# Every value printed as "name = number"
proc figures {output name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $output]
    if {$values eq {}} {
        return -code error -errorcode {RIN NO_FIGURE} "no $name in ngspice output:\n$output"
    }
    lmap {- value} $values {
        # Match the digits, because string is double takes nan and inf
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            return -code error -errorcode {RIN NOT_A_NUMBER} "$name is not a number: $value"
        }
        set value
    }
}

# Bench on a stand-in cell at the typical corner, or with no cell for an empty name
proc bench {cell} {
    set text [read_text $::bench]
    set lines [split $text "\n"]
    set added [list ".lib [file join $::kit models cornerRES.lib] res_typ"]
    set files {}
    if {$cell ne ""} {
        lappend added ".include cell.sp"
        set files [list [file join $::cases $cell.sp] cell.sp]
    }

    # ngspice takes the first line as the title, so insert after it
    set output [run_ngspice bench [join [linsert $lines 1 {*}$added] "\n"] $files]
    dict create r_err_pct [figures $output r_err_pct] r_match_pct [figures $output r_match_pct]
}

set run_count 0

# MEMBERS AND PATTERN

set two_sides {{A A1 A2 series} {B B1 B2 series}}

test members-two-sides {two series members read from the list} -body {
    resistor_array::members $two_sides ABBAABBA SUB
} -result {A {A1 A2 series} B {B1 B2 series}}

test members-dummy-letter {a D in the pattern fails, the generator adds the dummies} -body {
    resistor_array::members $two_sides DABBAD SUB
} -returnCodes error -match glob -result {*kept for the dummies*}

test members-unknown-letter {a pattern letter that is no member fails} -body {
    resistor_array::members $two_sides ABCA SUB
} -returnCodes error -match glob -result {*letter C is no member*}

test members-no-unit {a member without a unit in the pattern fails} -body {
    resistor_array::members $two_sides AAAA SUB
} -returnCodes error -match glob -result {*member B has no unit*}

test members-garbled-pattern {a pattern with a row mark fails} -body {
    resistor_array::members $two_sides ABBA/BAAB SUB
} -returnCodes error -match glob -result {*capital letters only*}

test members-empty-pattern {an empty pattern fails} -body {
    resistor_array::members $two_sides "" SUB
} -returnCodes error -match glob -result {*capital letters only*}

test members-twice {a member given twice fails} -body {
    resistor_array::members {{A A1 A2 series} {A B1 B2 series}} ABBA SUB
} -returnCodes error -match glob -result {*member A is given twice*}

test members-kind {a wiring other than series or parallel fails} -body {
    resistor_array::members {{A A1 A2 series} {B B1 B2 ladder}} ABBA SUB
} -returnCodes error -match glob -result {*series or parallel, not 'ladder'*}

test members-short-entry {a member without its wiring fails} -body {
    resistor_array::members {{A A1 A2} {B B1 B2 series}} ABBA SUB
} -returnCodes error -match glob -result {*needs a letter, two end nets*}

test members-shared-net {two members on one end net fail} -body {
    resistor_array::members {{A A1 A2 series} {B A2 B2 series}} ABBA SUB
} -returnCodes error -match glob -result {*net A2 is used twice*}

test members-ring-net {an end on the ring net fails} -body {
    resistor_array::members {{A A1 SUB series} {B B1 B2 series}} ABBA SUB
} -returnCodes error -match glob -result {*net SUB is used twice*}

test members-net-name {an end net with an underscore fails, link nets use it} -body {
    resistor_array::members {{A A1 A1_1 series} {B B1 B2 series}} ABBA SUB
} -returnCodes error -match glob -result {*'A1_1' of member A is not a plain name*}

# SIZES

test size-inside {0.5 um is the kit's smallest rppd size} -body {
    resistor_array::size w 0.5
} -result 0.5

test size-past {0.49 um is under the kit's smallest size} -body {
    resistor_array::size w 0.49
} -returnCodes error -match glob -result {*at least 0.5 um*}

test size-grid {3.605 um is off the 10 nm grid} -body {
    resistor_array::size l 3.605
} -returnCodes error -match glob -result {*not a multiple of 10 nm*}

test size-garbled {a size that is not a number fails} -body {
    resistor_array::size l 3,6
} -returnCodes error -match glob -result {*must be a number*}

# CONNECTIONS

test connections-series {ABBA chains each side up and down, dummies on the ring net} -body {
    resistor_array::connections DABBAD [resistor_array::members $two_sides ABBA SUB] SUB
} -result {{SUB SUB} {A1 A1_1} {B1 B1_1} {B2 B1_1} {A2 A1_1} {SUB SUB}}

test connections-odd {three series units end on top} -body {
    resistor_array::connections DAAAD [resistor_array::members {{A P N series}} AAA SUB] SUB
} -result {{SUB SUB} {P P_1} {P_2 P_1} {P_2 N} {SUB SUB}}

test connections-parallel {parallel units share both ends} -body {
    resistor_array::connections DABAD [resistor_array::members {{A P N parallel} {B Q R series}} ABA SUB] SUB
} -result {{SUB SUB} {P N} {Q R} {P N} {SUB SUB}}

test tracks-shared {a link takes the first track free over its span, ends take their own} -body {
    resistor_array::tracks {A1 B1 B1_2 A1_2 A1_2 B1_2 B2 A2} {A1 A2 B1 B2}
} -result {{A1 0 B1 1 B2 2 A2 3 B1_2 0 A1_2 1} 4}

# DRAWN CELL

lassign [run_magic {resistor_array::build rin 2 3.6 {{A A1 A2 series} {B B1 B2 series}} ABBAABBA
    load rin
    flatten rin_flat
    load rin_flat
    save rin_flat
    extract style ngspice()
    extract path [pwd]
    extract all
}] status output folder
set built [file join $folder build layout]
if {$status != 0} {
    puts "generator run failed: $output"
}

# Units of a subcircuit as {name a b} and of an extraction as {x a b}, with their sizes in um
proc spice_units {path} {
    set units {}
    foreach {- name a b body w l} [regexp -all -line -inline \
            {^(X\S+) (\S+) (\S+) (\S+) rppd w=(\S+)u l=(\S+)u b=0 m=1$} [read_text $path]] {
        lappend units [list $name $a $b $w $l]
    }
    return $units
}

proc ext_units {path} {
    set units {}
    foreach {- x w l a b} [regexp -all -line -inline \
            {^device rsubckt rppd (-?\d+) -?\d+ -?\d+ -?\d+ w=(\d+) l=(\d+) "[^"]*" "[^"]*" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} \
            [read_text $path]] {
        lappend units [list $x $a $b [format %g [expr {$w / 200.0}]] [format %g [expr {$l / 200.0}]]]
    }
    lsort -integer -index 0 $units
}

# Units met on the way from one net to another through resistors only
proc chain {units from to} {
    set count 0
    set net $from
    set left $units
    while {$net ne $to} {
        set index [lsearch -index 1 $left $net]
        if {$index < 0} {
            set index [lsearch -index 2 $left $net]
        }
        if {$index < 0} {
            return "stops at $net after $count units"
        }
        set unit [lindex $left $index]
        set net [expr {[lindex $unit 1] eq $net ? [lindex $unit 2] : [lindex $unit 1]}]
        set left [lreplace $left $index $index]
        incr count
    }
    return $count
}

test rin-build {rin builds} -body {
    list $status [file exists [file join $built rin.mag]] [file exists [file join $folder rin_flat.ext]]
} -result {0 1 1}

test rin-subcircuit {the subcircuit holds four series units a side and two dummies of 2/3.6 um} -body {
    set units [spice_units [file join $built rin.spice]]
    list [regexp -line -inline {^\.subckt .*$} [read_text [file join $built rin.spice]]] \
        [llength $units] [lsort -unique [lmap unit $units {lrange $unit 3 4}]] \
        [chain $units A1 A2] [chain $units B1 B2] \
        [llength [lsearch -all -index 1 [lsearch -all -inline -index 2 $units SUB] SUB]]
} -result {{{.subckt rin A1 A2 B1 B2 SUB}} 10 {{2 3.6}} 4 4 2}

test rin-extraction {the extraction holds the units of the subcircuit, chained the same way} -body {
    set units [ext_units [file join $folder rin_flat.ext]]
    list [llength $units] [lsort -unique [lmap unit $units {lrange $unit 3 4}]] \
        [chain $units A1 A2] [chain $units B1 B2] \
        [llength [lsearch -all -index 1 [lsearch -all -inline -index 2 $units SUB] SUB]]
} -result {10 {{2 3.6}} 4 4 2}

# Letter of each extracted unit from left to right, found by walking each side
proc drawn_order {units} {
    set letters [lrepeat [llength $units] D]
    foreach {letter from} {A A1 B B1} {
        set net $from
        while {true} {
            set index -1
            for {set position 0} {$position < [llength $units]} {incr position} {
                set pins [lrange [lindex $units $position] 1 2]
                if {[lindex $letters $position] eq "D" && $net in $pins && "SUB" ni $pins} {
                    set index $position
                    break
                }
            }
            if {$index < 0} {
                break
            }
            lset letters $index $letter
            set unit [lindex $units $index]
            set net [expr {[lindex $unit 1] eq $net ? [lindex $unit 2] : [lindex $unit 1]}]
        }
    }
    join $letters ""
}

test rin-order {the units lie left to right in the order of the pattern property} -body {
    set property [regexp -line -inline {^string pattern (\S+)$} [read_text [file join $built rin.mag]]]
    list [lindex $property 1] [drawn_order [ext_units [file join $folder rin_flat.ext]]]
} -result {DABBAABBAD DABBAABBAD}

# The kit's rules ask for 0.18 um of EXTBlock around the poly of every strip
test rin-extblock {the EXTBLOCK hint covers every strip's poly by 0.2 um, the kit asks 0.18 um} -body {
    set text [read_text [file join $built rin.mag]]
    set factor [expr {[regexp -line {^magscale 1 2$} $text] ? 1 : 2}]
    regexp -line {^string MASKHINTS_EXTBLOCK (.*)$} $text -> hint
    lassign [lmap value $hint {expr {$factor * $value}}] x1 y1 x2 y2
    lassign [prim::bbox [resistor_array::unit_rects [file join $built rin_unit.mag] poly]] px1 py1 px2 py2

    # The extraction places each strip by its body, whose left edge is the poly's
    set units [ext_units [file join $folder rin_flat.ext]]
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    list [expr {$first - $x1}] [expr {$x2 - ($last + $px2 - $px1)}] [expr {$py1 - $y1}] [expr {$y2 - $py2}]
} -result {40 40 40 40}

test rin-symbol {the symbol's pins follow the subcircuit order} -body {
    set text [read_text [file join $built rin.sym]]
    lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}
} -result {A1 A2 B1 B2 SUB}

test mixed-wiring {a parallel pair and an odd series chain wire as listed and pass the layout checks} -body {
    lassign [run_magic {
        resistor_array::build mixed 1 2 {{A P N parallel} {B Q R series}} ABBBA
        load mixed
        # Carry the pattern over, flatten drops cell properties
        set claim [property pattern]
        flatten mixed_flat
        load mixed_flat
        property pattern $claim
        save mixed_flat
        extract style ngspice()
        extract path [pwd]
        extract all
    }] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    set units [ext_units [file join $folder mixed_flat.ext]]
    set parallel [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $units N] P]
    lappend parallel {*}[lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $units P] N]
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $folder mixed_flat.mag] -ext [file join $folder mixed_flat.ext] \
            -order "A:P B:Q" -dummies -ring p 2>@1
    } result
    list [llength $units] [llength $parallel] [chain $units Q R] [lindex [split $result "\n"] end]
} -result {7 2 3 {layout check PASS}}

# GENERATOR FAILURES IN MAGIC

test rin-narrow {a strip under 0.5 um stops the build with status 1} -body {
    lassign [run_magic {resistor_array::build narrow 0.4 3.6 {{A A1 A2 series} {B B1 B2 series}} ABBA}] code output
    list $code [string match "*at least 0.5 um*" $output]
} -result {1 1}

test rin-bad-member {a pattern letter without a member stops the build with status 1} -body {
    lassign [run_magic {resistor_array::build odd 2 3.6 {{A A1 A2 series}} ABBA}] code output
    list $code [string match "*letter B is no member*" $output]
} -result {1 1}

# UNIT RESISTANCE

# The kit's rppd adds 6 nm to w in its subcircuit and the model another 6 nm
# (xw), and each end adds 35 Ohm um / w
test unit-resistance {one 2/3.6 um unit at the typical corner against 260 Ohm/sq and the end term} -body {
    set output [run_ngspice unit [join [list \
        "one rppd unit" \
        ".lib [file join $::kit models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $::kit models cornerRES.lib] res_typ" \
        "xunit a 0 0 rppd w=2u l=3.6u b=0 m=1" \
        "va a 0 0.05" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let r_unit = 0.05 / (-i(va))" \
        "print r_unit" \
        ".endc" \
        ".end"] "\n"]]
    set hand [expr {260.0 * 3.6 / (2.0 + 0.012) + 2 * 35.0 / 2.0}]
    list [near [lindex [figures $output r_unit] 0] $hand [expr {0.002 * $hand}]] [format %.2f $hand]
} -result {ok 500.21}

# BENCH ON STAND-INS

# Sides of 2000.84 Ohm, the planted ideal resistor adds 1 % or 3 % to one
test bench-equal {equal sides read zero error and zero match} -body {
    set figures [bench equal]
    list {*}[lmap value [dict get $figures r_err_pct] {near $value 0 1e-6}] \
        [near [dict get $figures r_match_pct] 0 1e-6]
} -result {ok ok ok}

test bench-a-1pct {side A 1 % high reads +1 % on A, 0 on B and +0.995 % match} -body {
    set figures [bench a_1pct]
    lassign [dict get $figures r_err_pct] a b
    list [near $a 1.000 0.005] [near $b 0 1e-6] [near [dict get $figures r_match_pct] 0.995 0.005]
} -result {ok ok ok}

test bench-b-1pct {side B 1 % high reads 0 on A, +1 % on B and -0.995 % match} -body {
    set figures [bench b_1pct]
    lassign [dict get $figures r_err_pct] a b
    list [near $a 0 1e-6] [near $b 1.000 0.005] [near [dict get $figures r_match_pct] -0.995 0.005]
} -result {ok ok ok}

test bench-a-3pct {side A 3 % high reads +3 % on A and +2.956 % match} -body {
    set figures [bench a_3pct]
    lassign [dict get $figures r_err_pct] a b
    list [near $a 3.000 0.005] [near $b 0 1e-6] [near [dict get $figures r_match_pct] 2.956 0.005]
} -result {ok ok ok}

test bench-b-3pct {side B 3 % high reads +3 % on B and -2.956 % match} -body {
    set figures [bench b_3pct]
    lassign [dict get $figures r_err_pct] a b
    list [near $a 0 1e-6] [near $b 3.000 0.005] [near [dict get $figures r_match_pct] -2.956 0.005]
} -result {ok ok ok}

# A side carries 50 mV / 40 MOhm = 1.25 nA and 50 mV / 60 MOhm = 0.83 nA
test bench-current-inside {a side of 40 MOhm still runs} -body {
    set figures [bench a_40meg]
    near [lindex [dict get $figures r_err_pct] 0] [expr {100 * (40e6 / 2000.84 - 1)}] 100
} -result ok

test bench-current-past {a side of 60 MOhm counts as no current and fails the run} -body {
    catch {bench a_60meg} message options
    list [lindex [dict get $options -errorcode] 1] [string match "*side A current * is zero or reversed*" $message]
} -result {NGSPICE_FAILED 1}

test bench-open {an open side fails the run} -body {
    catch {bench a_open} message options
    list [lindex [dict get $options -errorcode] 1] [string match "*side A current * is zero or reversed*" $message]
} -result {NGSPICE_FAILED 1}

test bench-reversed {a side whose current runs backwards fails the run} -body {
    catch {bench a_reversed} message options
    list [lindex [dict get $options -errorcode] 1] [string match "*side A current -* is zero or reversed*" $message]
} -result {NGSPICE_FAILED 1}

test bench-no-cell {a run without the rin subcircuit fails} -body {
    catch {bench ""} message options
    lindex [dict get $options -errorcode] 1
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test bench-garbled-cell {a stand-in without its SUB port fails the run} -body {
    catch {bench no_sub_port} message options
    lindex [dict get $options -errorcode] 1
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test bench-not-a-number {a figure that is not a number is an error} -body {
    catch {figures "r_err_pct = 0.1\nr_err_pct = nan" r_err_pct} message options
    dict get $options -errorcode
} -result {RIN NOT_A_NUMBER}

cleanupTests
file delete -force [configure -tmpdir]

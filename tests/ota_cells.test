package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [exec mktemp -d -t ota_cells.XXXXXX]
configure -tmpdir $scratch

source [file join $primitives ota_cells.tcl]
source [file join $root sizing sizes.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Mean column and row of every letter of a pattern
proc centroids {pattern} {
    set sums [dict create]
    set y 0
    foreach row [split $pattern /] {
        set x 0
        foreach letter [split $row ""] {
            dict lappend sums $letter [list $x $y]
            incr x
        }
        incr y
    }
    dict map {letter points} $sums {
        set n [llength $points]
        list [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / double($n)}] \
            [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]] / double($n)}]
    }
}

proc letter_counts {pattern} {
    set counts [dict create]
    foreach letter [split [string map {/ ""} $pattern] ""] {
        dict incr counts $letter
    }
    lsort -stride 2 $counts
}

# PATTERNS

test palindrome-even {two even counts read the same both ways} -body {
    ota_cells::palindrome {A 2 B 2}
} -result {ABBA}

test palindrome-odd-centre {the one odd letter sits in the centre} -body {
    ota_cells::palindrome {A 4 R 1}
} -result {AARAA}

test palindrome-two-odd {two odd counts have no palindrome} -body {
    ota_cells::palindrome {A 3 B 3}
} -result {}

test symmetric-groups {every letter of each op-amp group shares one centroid and keeps its count} -body {
    set result {}
    foreach counts {
        {A 12 B 12} {A 56 B 56} {R 6 A 30 B 30} {R 2 A 44 B 2 C 2 E 4 F 4 H 4}
        {R 2 A 11 B 2 C 2 E 4 F 4 H 4} {R 8 A 8} {A 4 B 4} {R 2 A 11}
    } {
        set pattern [ota_cells::symmetric $counts]
        set points [lsort -unique [dict values [centroids $pattern]]]
        lappend result [llength $points] [expr {[letter_counts $pattern] eq [lsort -stride 2 $counts]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test symmetric-row-limit {rows stay within 24 units where the counts allow} -body {
    lmap counts {{A 56 B 56} {R 6 A 30 B 30} {A 12 B 12}} {
        string length [lindex [split [ota_cells::symmetric $counts] /] 0]
    }
} -result {16 22 24}

test symmetric-long-row {counts that allow one row only get one long row} -body {
    string length [ota_cells::symmetric {R 2 A 44 B 2 C 2 E 4 F 4 H 4}]
} -result 62

test symmetric-none {odd counts of two letters have no symmetric rows} -body {
    list [ota_cells::symmetric {A 3 B 3}] [ota_cells::symmetric {R 1 A 1}]
} -result {{} {}}

test pair-pattern-odd {an odd pair takes A and B in turn} -body {
    ota_cells::pair_pattern 3
} -result {ABABAB}

# BUILDS FROM THE SIZES

# Builds every cell in a copy of the layout folder with the given sizes
proc build_with {folder sizes_text} {
    file mkdir [file join $folder layout primitives] [file join $folder sizing] [file join $folder xschem]
    foreach path [glob -directory $::primitives *.tcl] {
        file copy $path [file join $folder layout primitives]
    }
    file copy [file join $::root xschem schematic.tcl] [file join $folder xschem]
    set channel [open [file join $folder sizing sizes.tcl] w]
    puts -nonewline $channel $sizes_text
    close $channel
    set status [catch {
        exec -ignorestderr env -C $folder magic -dnull -noconsole -rcfile $::rcfile \
            layout/primitives/build.tcl 2>@1
    } output]
    list $status $output
}

proc units_on {path pattern} {
    regexp -all -line $pattern [read_text $path]
}

set sizes_text [read_text [file join $root sizing sizes.tcl]]
set built [makeDirectory built]
lassign [build_with $built $sizes_text] built_status built_output

# The two width faults as the sizing code would write them
set faulted_text [string map [list \
    "M1 \{model sg13_lv_nmos w 5 l 0.5 units 8 " "M1 \{model sg13_lv_nmos w 5 l 0.5 units 4 " \
    "M1T \{model sg13_lv_nmos w 5 l 1 units 44 " "M1T \{model sg13_lv_nmos w 5 l 1 units 11 " \
    "tail_mirror \{MB0 2 M1T 44\}" "tail_mirror \{MB0 2 M1T 11\}"] $sizes_text]
set faulted [makeDirectory faulted]
lassign [build_with $faulted $faulted_text] faulted_status faulted_output

test build-sizes {every cell builds from the committed sizes} -body {
    list $built_status [llength [glob -nocomplain -directory [file join $built build layout] ota_*.spice]]
} -result {0 20}

test build-counts {unit counts follow the sizes} -body {
    set layout [file join $built build layout]
    list [units_on [file join $layout pair.spice] {^XA\d+ }] \
        [units_on [file join $layout ota_bias.spice] {^XA\d+ DA G S B }] \
        [units_on [file join $layout ota_bias.spice] {^XR\d+ G G S B }] \
        [units_on [file join $layout ota_m4.spice] {^XA\d+ DA GA S B sg13_lv_pmos w=5u l=0.3u }] \
        [units_on [file join $layout ota_m3.spice] {^XA\d+ DA G S B sg13_lv_pmos w=5u l=3u }] \
        [units_on [file join $layout ota_cc.spice] {^XA\d+ TA BA cap_cmim w=10.15u l=10.15u }] \
        [units_on [file join $layout ota_cp.spice] {^XA\d+ TA BA cap_cmim w=10.15u l=10.15u }]
} -result {8 44 2 56 30 7 46}

test build-faults {the halved input pair and the quarter tail rebuild with their counts} -body {
    set layout [file join $faulted build layout]
    list $faulted_status [units_on [file join $layout pair.spice] {^XA\d+ }] \
        [units_on [file join $layout ota_bias.spice] {^XA\d+ DA G S B }] \
        [units_on [file join $layout tail_mirror.spice] {^XA\d+ DA G S B }] \
        [units_on [file join $layout ota_bias.spice] {^XR\d+ G G S B }]
} -result {0 4 11 11 2}

test build-faults-rest {the faults leave the cells of other groups as they were} -body {
    set changed {}
    foreach path [lsort [glob -directory [file join $built build layout] ota_*.spice]] {
        set name [file tail $path]
        if {[read_text $path] ne [read_text [file join $faulted build layout $name]]} {
            lappend changed $name
        }
    }
    set changed
} -result {ota_bias.spice}

test build-odd-single {a singleton of an odd count over one unit stops the build} -body {
    set text [string map [list "MCL \{model sg13_lv_pmos w 5 l 3 units 6 " "MCL \{model sg13_lv_pmos w 5 l 3 units 5 "] $sizes_text]
    lassign [build_with [makeDirectory odd] $text] status output
    list $status [string match "*ota_mcl has an odd count of 5 units*" $output]
} -result {1 1}

# VALUES AGAINST THE SIZES

# Resistance of each chain and capacitance of each side at the typical
# corner, from ngspice on the generated subcircuits
proc passive_values {layout folder} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set lines [list "passive arrays at the typical corner" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ"]
    foreach cell {ota_rb ota_rf ota_rs ota_cc ota_cf ota_cs ota_cp} {
        lappend lines ".include [file join $layout $cell.spice]"
    }
    lappend lines "vb b 0 1" "xrb b 0 0 ota_rb" \
        "vfa fa 0 1" "vfb fb 0 1" "xrf fa 0 fb 0 0 ota_rf" \
        "vsa sa 0 1" "vsb sb 0 1" "xrs sa 0 sb 0 0 ota_rs"
    foreach cell {cc cf cs cp} {
        lappend lines "v${cell} t$cell 0 dc 0 ac 1" "v${cell}a ${cell}a 0 0" "v${cell}b ${cell}b 0 0" \
            "x$cell t$cell ${cell}a t$cell ${cell}b 0 ota_$cell"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach {name source} {rb vb rfa vfa rfb vfb rsa vsa rsb vsb} {
        lappend lines "let $name = -1 / i($source)" "print $name"
    }
    lappend lines "ac lin 1 1meg 1meg"
    foreach cell {cc cf cs cp} {
        foreach side {a b} {
            lappend lines "let $cell$side = imag(i(v$cell$side)) / (2 * pi * 1e6)" "print $cell$side"
        }
    }
    lappend lines ".endc" ".end" ""
    set channel [open [file join $folder values.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    if {[catch {exec -ignorestderr env -C $folder ngspice -b values.sp 2>@1} output]} {
        error "ngspice failed: $output"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    if {[dict size $values] != 13} {
        error "ngspice printed [dict size $values] of 13 values: $output"
    }
    return $values
}

set values [passive_values [file join $built build layout] [makeDirectory values]]

proc within {value reference fraction} {
    expr {abs($value / $reference - 1) <= $fraction}
}

test values-resistors {each resistor chain within 0.1 % of its sized value} -body {
    lmap {name group} {rb RB rfa RF rfb RF rsa RS rsb RS} {
        within [dict get $values $name] [dict get $sizes $group value] 0.001
    }
} -result {1 1 1 1 1}

test values-capacitors {C_C, CF and CP within 0.1 % of their sized value a side} -body {
    lmap {name group} {cca C_C ccb C_C cfa CF cfb CF cpa CP cpb CP} {
        within [dict get $values $name] [dict get $sizes $group value] 0.001
    }
} -result {1 1 1 1 1 1}

# Two 8.5 by 7.74 um units a side, 1.5 fF/um2 and 40 aF/um of edge
test values-cs {CS matches two units of 8.5 by 7.74 um by hand, 199.97 fF, 0.02 % under the sizes} -body {
    set hand [expr {2 * (1.5e-15 * 8.5 * 7.74 + 40e-18 * 2 * (8.5 + 7.74))}]
    list [within [dict get $values csa] $hand 0.001] [within [dict get $values csb] $hand 0.001] \
        [format %.2f [expr {100 * ($hand / [dict get $sizes CS value] - 1)}]]
} -result {1 1 -0.02}

cleanupTests
file delete -force $scratch

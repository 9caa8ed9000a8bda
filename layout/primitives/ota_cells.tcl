# Unit layouts of the op-amp groups, our choices rather than sizes
namespace eval ota_cells {
    variable row_units 24           ;# longest row of MOS units before a second row
    variable strip_w 1              ;# rppd strip width, um
    variable sense_strip_w 0.5      ;# RS strips, the kit's narrowest rppd
    variable strip_l 20             ;# longest rppd strip, um
    variable rppd_sheet 260.0       ;# kit rppd at the typical corner, Ohm/sq
    variable rppd_end 35.0          ;# each strip end, Ohm um over w
    variable rppd_dw 0.012          ;# width the kit adds, um
    variable cmim_area 1.5e-15      ;# F/um2 at the typical corner
    variable cmim_edge 40e-18       ;# F/um
    variable cmim_min 2.0           ;# kit minimum side, um
    variable cmim_two 8.5           ;# narrowest unit that carries the straps of two capacitors, um
}

# One row that reads the same both ways, so each letter's centroid is its
# middle. Letters are spread in proportion, the odd letter sits in the centre.
proc ota_cells::palindrome {counts} {
    set odd {}
    set half [dict create]
    dict for {letter count} $counts {
        if {$count % 2} {
            lappend odd $letter
        }
        dict set half $letter [expr {$count / 2}]
    }
    if {[llength $odd] > 1} {
        return ""
    }
    set total [tcl::mathop::+ {*}[dict values $half]]
    set left ""
    set placed [dict map {letter count} $half {string cat 0}]
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        set best_lag -1.0
        dict for {letter count} $half {
            if {[dict get $placed $letter] >= $count} {
                continue
            }
            set lag [expr {($k + 1.0) * $count / $total - [dict get $placed $letter]}]
            if {$lag > $best_lag + 1e-9} {
                set best $letter
                set best_lag $lag
            }
        }
        append left $best
        dict incr placed $best
    }
    string cat $left [join $odd ""] [string reverse $left]
}

# Equal rows, each a palindrome, in as few rows as keep a row within
# row_units. Returns "" when no such rows exist.
proc ota_cells::symmetric {counts {longest {}}} {
    variable row_units
    if {$longest eq {}} {
        set longest $row_units
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set found ""
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {[lsearch -not -exact [lmap count [dict values $counts] {expr {$count % $rows}}] 0] >= 0} {
            continue
        }
        set row [palindrome [dict map {letter count} $counts {expr {$count / $rows}}]]
        if {$row eq ""} {
            continue
        }
        set found [join [lrepeat $rows $row] /]
        if {[string length $row] <= $longest} {
            break
        }
    }
    return $found
}

# Pair pattern: symmetric rows when the counts allow, else A and B in turn
proc ota_cells::pair_pattern {units} {
    set pattern [symmetric [dict create A $units B $units]]
    if {$pattern eq ""} {
        set pattern [string repeat AB $units]
    }
    return $pattern
}

proc ota_cells::pair {name group connection} {
    set units [dict get $group units]
    pair::build $name [dict get $group model] [dict get $group w] [dict get $group l] \
        $units [pair_pattern $units] $connection
}

# Mirror of reference R and outputs, one letter each, from unit counts
proc ota_cells::mirror {name group counts} {
    set pattern [symmetric $counts]
    if {$pattern eq ""} {
        set pattern [join [lmap {letter count} $counts {string repeat $letter $count}] ""]
    }
    mirror::build $name [dict get $group model] [dict get $group w] [dict get $group l] $counts $pattern
}

# Diode on its own: a single unit in a ring, or two equal halves of a pair
proc ota_cells::single {name group} {
    set units [dict get $group units]
    set kind [expr {[dict get $group model] eq "sg13_lv_nmos" ? "p" : "n"}]
    if {$units == 1} {
        guard_ring::build $name $kind [dict get $group model] [dict get $group w] [dict get $group l]
        return
    }
    if {$units % 2} {
        error "ota cells: $name has an odd count of $units units, which no pair halves"
    }
    pair::build $name [dict get $group model] [dict get $group w] [dict get $group l] \
        [expr {$units / 2}] [pair_pattern [expr {$units / 2}]] source
}

# rppd strips of width, an even count a side when two sides interleave,
# each strip long enough that the chain has the value at the typical corner
proc ota_cells::resistor {name group strip_w} {
    variable strip_l
    variable rppd_sheet
    variable rppd_end
    variable rppd_dw
    set value [dict get $group value]
    set sides [dict get $group count]
    set squares [expr {$value / $rppd_sheet}]
    set strips [expr {int(ceil($squares * ($strip_w + $rppd_dw) / $strip_l))}]
    if {$sides == 2 && $strips % 2} {
        incr strips
    }
    set strip [expr {$value / $strips}]
    set length [expr {($strip - 2 * $rppd_end / $strip_w) * ($strip_w + $rppd_dw) / $rppd_sheet}]
    set length [format %.2f $length]
    if {$sides == 1} {
        set members {{A A1 A2 series}}
        set pattern [string repeat A $strips]
    } else {
        set members {{A A1 A2 series} {B B1 B2 series}}
        set pattern [palindrome [dict create A $strips B $strips]]
    }
    resistor_array::build $name $strip_w $length $members $pattern
}

# cap_cmim units from the sizes, or for a value alone two units a side of the
# narrowest width that carries two capacitors
proc ota_cells::capacitor {name group} {
    variable cmim_area
    variable cmim_edge
    variable cmim_min
    variable cmim_two
    if {[dict exists $group units]} {
        set units [dict get $group units]
        set w [dict get $group unit_w]
        set l [dict get $group unit_l]
    } else {
        set units 2
        set w $cmim_two
        set unit [expr {[dict get $group value] / $units}]
        set l [expr {($unit - 2 * $cmim_edge * $w) / ($cmim_area * $w + 2 * $cmim_edge)}]
        set l [format %.2f [expr {max($cmim_min, $l)}]]
    }
    set pattern [symmetric [dict create A $units B $units] $units]
    if {$pattern eq ""} {
        # Odd counts have no common centroid on a full grid, so two rows in turn
        set first [string range [string repeat AB $units] 0 $units-1]
        set pattern $first/[string map {A B B A} $first]
    }
    capacitor_array::build $name $w $l $pattern
}

proc ota_cells::build {sizes} {
    # INPUT PAIR, CASCODES AND LOADS
    pair ota_m2 [dict get $sizes M2] gate
    set counts [dict create R [dict get $sizes mirrors first_cmfb MCD]]
    dict set counts A [dict get $sizes mirrors first_cmfb M3]
    dict set counts B [dict get $sizes mirrors first_cmfb M3]
    mirror ota_m3 [dict get $sizes M3] $counts

    # SECOND STAGE
    pair ota_m4 [dict get $sizes M4] source
    pair ota_m5 [dict get $sizes M5] source
    pair ota_m5c [dict get $sizes M5C] gate

    # BIAS MIRRORS
    # Tail, cascode branch, replica, both first-stage CMFB tails and the
    # output CMFB tail, all from MB0
    set bias [dict get $sizes mirrors bias_n]
    set counts [dict create R [dict get $bias MB0] A [dict get $sizes mirrors tail_mirror M1T] \
        B [dict get $bias MBN] C [dict get $bias MR4N] E [dict get $bias MCT] F [dict get $bias MCT] \
        H [dict get $bias MOT]]
    mirror ota_bias [dict get $sizes MB0] $counts
    set bias_p [dict get $sizes mirrors bias_p]
    mirror ota_biasp [dict get $sizes MBPD] [dict create R [dict get $bias_p MBPD] A [dict get $bias_p MBP]]
    single ota_mb2 [dict get $sizes MB2]
    single ota_mr4 [dict get $sizes MR4]

    # FIRST-STAGE CMFB
    pair ota_mc [dict get $sizes MC] source
    single ota_mcl [dict get $sizes MCL]

    # OUTPUT CMFB
    pair ota_mo [dict get $sizes MO] source
    set output [dict get $sizes mirrors output_cmfb]
    mirror ota_mop [dict get $sizes MOP] [dict create R [dict get $output MOP] A [dict get $output MOM]]

    # RESISTORS AND CAPACITORS
    # RS is drawn narrow, because its body capacitance at VCM against CS
    # makes the output CMFB overshoot a step of VOCM
    variable strip_w
    variable sense_strip_w
    resistor ota_rb [dict get $sizes RB] $strip_w
    resistor ota_rf [dict get $sizes RF] $strip_w
    resistor ota_rs [dict get $sizes RS] $sense_strip_w
    capacitor ota_cc [dict get $sizes C_C]
    capacitor ota_cf [dict get $sizes CF]
    capacitor ota_cs [dict get $sizes CS]
    capacitor ota_cp [dict get $sizes CP]
}

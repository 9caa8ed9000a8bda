namespace eval mirror {
    variable space 60           ;# metal2 and metal3 spacing between wires, 0.3 um
    variable narrow 60          ;# gate, reference drain and bulk wires, 0.3 um
    variable source_track 240   ;# row source track, 1.2 um
    variable source_strap 300   ;# source strap, 1.5 um
    variable drain_track 120    ;# row track of an output drain, 0.6 um
    variable drain_strap 200    ;# strap of an output drain, 1 um
    variable bus_unit 14        ;# metal4 bus width for each unit it feeds, 70 nm
    variable bus_min 120        ;# narrowest bus, 0.6 um
    variable bus_max 800        ;# widest bus, 4 um
    variable margin 200         ;# content to the inner edge of the ring, 1 um
}

# Output letters of a pattern in alphabetical order
proc mirror::outputs {pattern} {
    lsort -unique [regexp -all -inline {[A-CE-QS-Z]} $pattern]
}

# Letters of each row: every row of the pattern repeated so that each
# letter gets the unit count that counts gives it
proc mirror::rows {pattern counts} {
    set rows [prim::pattern_rows mirror $pattern A-CE-Z "R, output letters other than D and R,"]
    if {[regexp -all R $pattern] == 0 || [outputs $pattern] eq {}} {
        error "mirror: pattern '$pattern' needs R and at least one output letter"
    }

    if {[catch {dict size $counts}]} {
        error "mirror: counts '$counts' is not a list of letters and unit counts"
    }
    set letters [lsort [list R {*}[outputs $pattern]]]
    if {[lsort [dict keys $counts]] ne $letters} {
        error "mirror: counts name [lsort [dict keys $counts]] but pattern '$pattern' holds $letters"
    }

    # One repeat for every letter, or the counts do not fill the pattern
    set repeat {}
    dict for {letter count} $counts {
        if {![string is entier -strict $count] || $count < 1} {
            error "mirror: unit count '$count' of $letter is not a whole number above 0"
        }
        set per_pattern [regexp -all $letter $pattern]
        if {$count % $per_pattern != 0} {
            error "mirror: $count units of $letter do not fill pattern '$pattern'"
        }
        lappend repeat [expr {$count / $per_pattern}]
    }
    if {[llength [lsort -unique $repeat]] != 1} {
        error "mirror: counts '$counts' do not fill pattern '$pattern' evenly"
    }

    set result {}
    foreach row $rows {
        lappend result [string repeat $row [lindex $repeat 0]]
    }
    return $result
}

# Current mirror cell: reference R (drain and every gate on G) and outputs
# A, B ... (drains DA, DB ...) with a common source S, dummies on B at each
# row end, inside a ring
proc mirror::build {name device w l counts pattern} {
    variable space
    variable narrow
    variable source_track
    variable source_strap
    variable drain_track
    variable drain_strap
    variable bus_unit
    variable bus_min
    variable bus_max
    variable margin

    set gate [prim::unit_gate mirror $device $w]
    set kind [expr {$gate eq "nmos" ? "p" : "n"}]
    set rows [rows $pattern $counts]
    set outputs [outputs $pattern]

    # UNIT
    set unit ${name}_unit
    prim::unit_cell $unit $device $w $l
    set shapes [prim::unit_shapes [file join $prim::outdir $unit.mag] $gate]
    lassign [dict get $shapes centre] ucx ucy
    lassign [dict get $shapes left] lx1 ly1 lx2 ly2
    lassign [dict get $shapes right] rx1 ry1 rx2 ry2
    lassign [dict get $shapes pad] px1 py1 px2 py2

    set pitch [prim::unit_pitch $shapes]
    set gate_bottom [lindex [dict get $shapes gate] 1]

    # Tracks of one row as {net low high} relative to its gate centre line.
    # The reference drain has its own track, so the gate wires carry no current.
    set widths [list S $source_track G $narrow]
    foreach letter $outputs {
        lappend widths D$letter $drain_track
    }
    lappend widths B $narrow
    set top [expr {min($ly1, $gate_bottom) - 130}]
    set tracks {}
    foreach {net width} $widths {
        lappend tracks [list $net [expr {$top - $width}] $top]
        set top [expr {$top - $width - $space}]
    }
    set gate_low [expr {$py2 + 90 + $narrow / 2}]
    set gate_track [list G $gate_low [expr {$gate_low + $narrow}]]
    set row_pitch [expr {[lindex $gate_track 2] - [lindex $tracks end 1] + 2 * $space}]

    set columns [expr {[string length [lindex $rows 0]] + 2}]
    set x_last [expr {($columns - 1) * $pitch}]
    set x_end [expr {$x_last + $rx2}]

    # Straps from the array outwards, the high-current ones wide
    set straps [list S $source_strap]
    foreach letter $outputs {
        lappend straps D$letter $drain_strap
    }
    lappend straps G $narrow B $narrow
    set right [expr {$lx1 - $margin}]
    foreach {net width} $straps {
        set strap($net) [list [expr {$right - $width}] $right]
        set right [expr {$right - $width - $space}]
    }

    # S and the output drains have a second strap on the right, the mirror
    # image of the left one about the middle column, so each of their row
    # tracks is fed from both ends
    set fed [list S {*}[lmap letter $outputs {string cat D $letter}]]
    foreach net $fed {
        lassign $strap($net) sx1 sx2
        set far($net) [list [expr {$x_last - $sx2}] [expr {$x_last - $sx1}]]
    }

    cellname create $name
    load $name

    set row_index 0
    foreach row $rows {
        set y0 [expr {$row_index * $row_pitch}]
        foreach track $tracks {
            lassign $track net low high
            set centre($net) [expr {$y0 + ($low + $high) / 2}]
        }
        set letters "D${row}D"
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$column * $pitch}]
            set letter [string index $letters $column]
            prim::place $unit [expr {$cx - $ucx}] [expr {$y0 - $ucy}]

            if {$letter eq "D"} {
                prim::tie_dummy $shapes $cx $y0 $centre(B)
                continue
            }

            # Drain strip down to G for the reference, to its own track for an output
            set drain [expr {$letter eq "R" ? "G" : "D$letter"}]
            set strip_x [expr {$cx + ($lx1 + $lx2) / 2}]
            prim::paint_box metal1 [expr {$cx + $lx1}] [expr {$centre($drain) - 30}] \
                [expr {$cx + $lx2}] [expr {$y0 + $ly1}]
            prim::via via1 $strip_x $centre($drain)

            # Source strip down to S
            set strip_x [expr {$cx + ($rx1 + $rx2) / 2}]
            prim::paint_box metal1 [expr {$cx + $rx1}] [expr {$centre(S) - 30}] \
                [expr {$cx + $rx2}] [expr {$y0 + $ry1}]
            prim::via via1 $strip_x $centre(S)

            # Gate pad up to the gate track
            set gate_y [expr {$y0 + $gate_low + $narrow / 2}]
            prim::paint_box metal1 [expr {$cx - 30}] [expr {$y0 + $py1}] \
                [expr {$cx + 30}] [expr {$gate_y + 30}]
            prim::via via1 $cx $gate_y
        }

        # Tracks of this row, each from its strap to the last column or on
        # to its right strap
        foreach track [list {*}$tracks $gate_track] {
            lassign $track net low high
            lassign $strap($net) sx1 sx2
            set y1 [expr {$y0 + $low}]
            set y2 [expr {$y0 + $high}]
            if {[info exists far($net)]} {
                lassign $far($net) fx1 fx2
                prim::paint_box metal2 $sx1 $y1 $fx2 $y2
                junction $fx1 $y1 $fx2 $y2
            } else {
                prim::paint_box metal2 $sx1 $y1 $x_end $y2
            }
            junction $sx1 $y1 $sx2 $y2
        }
        incr row_index
    }

    # STRAPS
    set y_low [expr {[lindex $tracks end 1]}]
    set y_high [expr {($row_index - 1) * $row_pitch + [lindex $gate_track 2]}]
    set x_right $x_end
    foreach {net width} $straps {
        lassign $strap($net) sx1 sx2
        prim::paint_box metal3 $sx1 $y_low $sx2 $y_high
        if {[info exists far($net)]} {
            lassign $far($net) fx1 fx2
            prim::paint_box metal3 $fx1 $y_low $fx2 $y_high
            set x_right [expr {max($x_right, $fx2)}]
        }
    }

    # BUSES
    # A metal4 bus joins the two straps of each fed net, and its port sits
    # on a metal3 pad in the middle, above the middle column. The buses lie
    # one above the other about half the strap height, as wide as the units
    # they feed ask.
    set y_mid [expr {(($y_low + $y_high) / 2 / 10) * 10}]
    set x_mid [expr {$x_last / 2}]
    set stack [expr {-$space}]
    foreach net $fed {
        if {$net eq "S"} {
            set units [tcl::mathop::+ {*}[dict values $counts]]
        } else {
            set units [dict get $counts [string range $net 1 end]]
        }
        set bus_width($net) [expr {min($bus_max, max($bus_min, $units * $bus_unit)) / 2 * 2}]
        incr stack [expr {$bus_width($net) + $space}]
    }
    if {$stack > $y_high - $y_low} {
        error "mirror: buses of [join $fed {, }] need [expr {$stack * 0.005}] um, the straps are [expr {($y_high - $y_low) * 0.005}] um high"
    }
    set y [expr {$y_mid + $stack / 2}]
    foreach net $fed {
        set y2 $y
        set y1 [expr {$y2 - $bus_width($net)}]
        lassign $strap($net) sx1 sx2
        lassign $far($net) fx1 fx2
        prim::paint_box metal4 $sx1 $y1 $fx2 $y2
        junction $sx1 $y1 $sx2 $y2 via3
        junction $fx1 $y1 $fx2 $y2 via3
        junction [expr {$x_mid - 100}] $y1 [expr {$x_mid + 100}] $y2 via3
        set port_box($net) [list [expr {$x_mid - 100}] $y1 [expr {$x_mid + 100}] $y2]
        set y [expr {$y1 - $space}]
    }

    # RING
    set clear_x1 [expr {[lindex $strap(B) 0] - $margin}]
    set clear_x2 [expr {$x_right + $margin}]
    set clear_y1 [expr {$y_low - $margin}]
    set clear_y2 [expr {$y_high + $margin}]
    set ring ${name}_ring
    guard_ring::draw $ring $kind $clear_x1 $clear_y1 $clear_x2 $clear_y2 B
    load $name
    prim::place $ring 0 0

    # B tracks run on into the ring's right side
    set ring_x [expr {$clear_x2 + $guard_ring::width / 2}]
    lassign [lsearch -inline -index 0 $tracks B] - low high
    for {set row 0} {$row < $row_index} {incr row} {
        set y [expr {$row * $row_pitch + ($low + $high) / 2}]
        prim::paint_box metal2 $x_end [expr {$y - 30}] [expr {$ring_x + 30}] [expr {$y + 30}]
        prim::via via1 $ring_x $y
    }

    # PORTS
    # G and B halfway up their straps, the fed nets on their bus pads
    set order [list G {*}[lmap letter $outputs {string cat D $letter}] S B]
    foreach net $order {
        set index [expr {[lsearch -exact $order $net] + 1}]
        if {[info exists port_box($net)]} {
            prim::port_label $net metal3 {*}$port_box($net) $index
            continue
        }
        lassign $strap($net) sx1 sx2
        prim::port_label $net metal3 $sx1 [expr {$y_mid - 30}] $sx2 [expr {$y_mid + 30}] $index
    }

    # Claimed order for the layout checker, rows from the bottom up
    property pattern [join [lmap row $rows {string cat D $row D}] /]

    prim::save_cell $name
    write_views $name $device $w $l $rows $order
    return $name
}

# Via2 between a track and a strap, or via3 between a strap and a bus, over
# their overlap: one via for a narrow crossing, a cut array wherever both
# are wide
proc mirror::junction {x1 y1 x2 y2 {via via2}} {
    if {$x2 - $x1 <= 60 || $y2 - $y1 <= 60} {
        prim::via $via [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
        return
    }
    foreach metal [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $via] {
        prim::paint_box $metal $x1 $y1 $x2 $y2
    }
    prim::paint_box $via [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
}

# Schematic subcircuit as drawn, dummies included, and the symbol
proc mirror::write_views {name device w l rows order} {
    set text "* written by layout/primitives/mirror.tcl\n"
    append text ".subckt $name $order\n"
    set size "$device w=${w}u l=${l}u ng=1 m=1"
    foreach row $rows {
        foreach letter [split "D${row}D" ""] {
            incr count($letter)
            switch $letter {
                R {append text "XR$count(R) G G S B $size\n"}
                D {append text "XD$count(D) B B B B $size\n"}
                default {append text "X$letter$count($letter) D$letter G S B $size\n"}
            }
        }
    }
    append text ".ends\n"
    prim::write_file [file join $prim::outdir $name.spice] $text
    prim::write_symbol $name $order
}

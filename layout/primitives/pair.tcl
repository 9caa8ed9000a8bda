namespace eval pair {
    variable track_pitch 120    ;# metal2 tracks, 0.3 um wide at 0.6 um
    variable strap_pitch 120    ;# metal3 straps at the left side
    variable margin 200         ;# content to the inner edge of the ring, 1 um

    # Tracks below and above each row, and the port order, of each connection
    variable connections {
        source {below {S DA DB B} above {GA GB} ports {DA DB GA GB S B}}
        gate {below {SA SB DA DB B} above {G} ports {DA DB G SA SB B}}
        neither {below {SA SB DA DB B} above {GA GB} ports {DA DB GA GB SA SB B}}
    }
}

# Letters of each row: the pattern's rows repeated until each device has
# its units
proc pair::rows {pattern units} {
    set rows [prim::pattern_rows pair $pattern AB "A, B"]
    set per_pattern [regexp -all A $pattern]
    if {$per_pattern == 0 || [regexp -all B $pattern] != $per_pattern} {
        error "pair: pattern '$pattern' must hold as many A as B"
    }
    if {$units % $per_pattern != 0} {
        error "pair: $units units per device do not fill pattern '$pattern'"
    }
    set repeat [expr {$units / $per_pattern}]
    set result {}
    foreach row $rows {
        lappend result [string repeat $row $repeat]
    }
    return $result
}

# Track and port lists of a connection
proc pair::connection {connection} {
    variable connections
    if {![dict exists $connections $connection]} {
        error "pair: connection must be source, gate or neither, not '$connection'"
    }
    dict get $connections $connection
}

# Differential pair cell: device A (DA) and device B (DB), dummies tied to B
# at each row end, inside a ring. The connection joins the sources (S), the
# gates (G) or neither.
proc pair::build {name device w l units pattern {connection source}} {
    variable track_pitch
    variable strap_pitch
    variable margin

    set gate [prim::unit_gate pair $device $w]
    set kind [expr {$gate eq "nmos" ? "p" : "n"}]
    set rows [rows $pattern $units]
    set wiring [connection $connection]
    set below [dict get $wiring below]
    set above [dict get $wiring above]
    set nets [concat $below $above]

    # UNIT
    set unit ${name}_unit
    prim::unit_cell $unit $device $w $l
    set shapes [prim::unit_shapes [file join $prim::outdir $unit.mag] $gate]
    lassign [dict get $shapes centre] ucx ucy
    lassign [dict get $shapes left] lx1 ly1 lx2 ly2
    lassign [dict get $shapes right] rx1 ry1 rx2 ry2
    lassign [dict get $shapes pad] px1 py1 px2 py2

    set pitch [prim::unit_pitch $shapes]
    set strip_bottom [expr {min($ly1, $ry1)}]
    set gate_bottom [lindex [dict get $shapes gate] 1]
    set bottom_first [expr {min($strip_bottom, $gate_bottom) - 100 - $track_pitch / 2}]
    set top_first [expr {$py2 + 90 + $track_pitch / 2}]

    # Track centres of one row relative to its gate centre line
    set index 0
    foreach net $below {
        set track($net) [expr {$bottom_first - $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $above {
        set track($net) [expr {$top_first + $index * $track_pitch}]
        incr index
    }
    set top_net [lindex $above end]
    set row_pitch [expr {$track($top_net) - $track(B) + 2 * $track_pitch}]

    cellname create $name
    load $name

    set columns [expr {[string length [lindex $rows 0]] + 2}]
    set x_last [expr {($columns - 1) * $pitch}]
    set strap_x0 [expr {$lx1 - $margin}]

    set row_index 0
    foreach row $rows {
        set y0 [expr {$row_index * $row_pitch}]
        set letters "D${row}D"
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$column * $pitch}]
            set letter [string index $letters $column]
            prim::place $unit [expr {$cx - $ucx}] [expr {$y0 - $ucy}]

            if {$letter eq "D"} {
                prim::tie_dummy $shapes $cx $y0 [expr {$y0 + $track(B)}]
                continue
            }

            # Drain strip down to its track
            set strip_x [expr {$cx + ($lx1 + $lx2) / 2}]
            set drain_y [expr {$y0 + $track(D$letter)}]
            prim::paint_box metal1 [expr {$cx + $lx1}] [expr {$drain_y - 30}] \
                [expr {$cx + $lx2}] [expr {$y0 + $ly1}]
            prim::via via1 $strip_x $drain_y

            # Source strip down to S, or to its own track
            set source [expr {[info exists track(S)] ? "S" : "S$letter"}]
            set strip_x [expr {$cx + ($rx1 + $rx2) / 2}]
            set source_y [expr {$y0 + $track($source)}]
            prim::paint_box metal1 [expr {$cx + $rx1}] [expr {$source_y - 30}] \
                [expr {$cx + $rx2}] [expr {$y0 + $ry1}]
            prim::via via1 $strip_x $source_y

            # Gate pad up to G, or to its own track
            set gate_net [expr {[info exists track(G)] ? "G" : "G$letter"}]
            set gate_y [expr {$y0 + $track($gate_net)}]
            prim::paint_box metal1 [expr {$cx - 30}] [expr {$y0 + $py1}] \
                [expr {$cx + 30}] [expr {$gate_y + 30}]
            prim::via via1 $cx $gate_y
        }

        # Tracks of this row, each from its strap to the last column
        set index 0
        foreach net $nets {
            set y [expr {$y0 + $track($net)}]
            set strap_x [expr {$strap_x0 - $index * $strap_pitch}]
            set x_end [expr {$x_last + $rx2}]
            prim::paint_box metal2 [expr {$strap_x - 30}] [expr {$y - 30}] $x_end [expr {$y + 30}]
            prim::via via2 $strap_x $y
            incr index
        }
        incr row_index
    }

    # STRAPS
    set y_low [expr {$track(B) - 30}]
    set y_high [expr {($row_index - 1) * $row_pitch + $track($top_net) + 30}]
    set index 0
    foreach net $nets {
        set strap_x [expr {$strap_x0 - $index * $strap_pitch}]
        prim::paint_box metal3 [expr {$strap_x - 30}] $y_low [expr {$strap_x + 30}] $y_high
        incr index
    }

    # RING
    set strap_left [expr {$strap_x0 - ([llength $nets] - 1) * $strap_pitch - 30}]
    set clear_x1 [expr {$strap_left - $margin}]
    set clear_x2 [expr {$x_last + $rx2 + $margin}]
    set clear_y1 [expr {$y_low - $margin}]
    set clear_y2 [expr {$y_high + $margin}]
    set ring ${name}_ring
    guard_ring::draw $ring $kind $clear_x1 $clear_y1 $clear_x2 $clear_y2 B
    load $name
    prim::place $ring 0 0

    # B tracks run on into the ring's right side
    set ring_x [expr {$clear_x2 + $guard_ring::width / 2}]
    for {set row 0} {$row < $row_index} {incr row} {
        set y [expr {$row * $row_pitch + $track(B)}]
        prim::paint_box metal2 [expr {$x_last + $rx2}] [expr {$y - 30}] [expr {$ring_x + 30}] [expr {$y + 30}]
        prim::via via1 $ring_x $y
    }

    # PORTS
    set index 0
    set order [dict get $wiring ports]
    foreach net $nets {
        set strap_x [expr {$strap_x0 - $index * $strap_pitch}]
        prim::port_label $net metal3 [expr {$strap_x - 30}] $y_low [expr {$strap_x + 30}] [expr {$y_low + 60}] \
            [expr {[lsearch -exact $order $net] + 1}]
        incr index
    }

    prim::save_cell $name
    write_views $name $device $w $l $rows $order
    return $name
}

# Schematic subcircuit as drawn, dummies included, and the symbol
proc pair::write_views {name device w l rows order} {
    set text "* written by layout/primitives/pair.tcl\n"
    append text ".subckt $name [join $order]\n"
    set count(A) 0; set count(B) 0; set count(D) 0
    foreach row $rows {
        foreach letter [split "D${row}D" ""] {
            incr count($letter)
            if {$letter eq "D"} {
                append text "XD$count(D) B B B B $device w=${w}u l=${l}u ng=1 m=1\n"
                continue
            }
            set gate [expr {"G" in $order ? "G" : "G$letter"}]
            set source [expr {"S" in $order ? "S" : "S$letter"}]
            append text "X$letter$count($letter) D$letter $gate $source B $device w=${w}u l=${l}u ng=1 m=1\n"
        }
    }
    append text ".ends\n"
    prim::write_file [file join $prim::outdir $name.spice] $text
    prim::write_symbol $name $order
}

namespace eval reset_switch {
    variable track_pitch 120    ;# bulk and gate tracks, 0.3 um wide at 0.6 um
    variable strap_pitch 120    ;# bulk and gate straps at the left side
    variable wide 240           ;# A and Z tracks and straps, 1.2 um
    variable space 60           ;# between a wide wire and its neighbour, 0.3 um
    variable margin 200         ;# content to the inner edge of a ring, 1 um
    variable well_gap 200       ;# p ring to the n-well of the PMOS block, 1 um
    variable roles {A Z bulk gate}
}

proc reset_switch::check_arguments {w l nmos_units pmos_units} {
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "reset_switch: $name must be a positive number in um, not '$value'"
        }
    }
    if {$w > 5} {
        error "reset_switch: unit finger width $w um is over 5 um"
    }
    foreach {name value} [list NMOS $nmos_units PMOS $pmos_units] {
        if {![string is entier -strict $value] || $value < 1} {
            error "reset_switch: $name unit count must be a positive integer, not '$value'"
        }
    }
}

# Track centres of a row whose gate centre line is at y0
proc reset_switch::tracks {shapes y0} {
    variable track_pitch
    variable wide
    variable space
    lassign [dict get $shapes left] - ly1
    lassign [dict get $shapes right] - ry1
    lassign [dict get $shapes pad] - - - py2
    set gate_bottom [lindex [dict get $shapes gate] 1]
    set z [expr {$y0 + min($ly1, $ry1, $gate_bottom) - 100 - $wide / 2}]
    set a [expr {$z - $wide - $space}]
    dict create Z $z A $a bulk [expr {$a - $wide / 2 - $space - $track_pitch / 4}] \
        gate [expr {$y0 + $py2 + 90 + $track_pitch / 2}]
}

# Half width of the track and strap of a role
proc reset_switch::half {role} {
    variable wide
    variable track_pitch
    expr {$role in {A Z} ? $wide / 2 : $track_pitch / 4}
}

# Via array over the crossing of two wires, 50 nm inside both
proc reset_switch::via_array {layer x1 y1 x2 y2} {
    prim::paint_box $layer [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x2 - 10}] [expr {$y2 - 10}]
}

# One row of units and its metal2 tracks, gate centre line at y0, with a
# dummy at each end. Returns the track centres.
proc reset_switch::row {unit shapes y0 units straps} {
    variable roles

    lassign [dict get $shapes centre] ucx ucy
    lassign [dict get $shapes left] lx1 ly1 lx2 ly2
    lassign [dict get $shapes right] rx1 ry1 rx2 ry2
    lassign [dict get $shapes pad] px1 py1 px2 py2
    set pitch [dict get $shapes pitch]

    array set track [tracks $shapes $y0]

    set columns [expr {$units + 2}]
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$column * $pitch}]
        prim::place $unit [expr {$cx - $ucx}] [expr {$y0 - $ucy}]

        if {$column == 0 || $column == $columns - 1} {
            prim::tie_dummy $shapes $cx $y0 $track(bulk)
            continue
        }

        # Left strip down to A, right strip down to Z, each through a
        # column of via1 cuts as tall as the track allows
        foreach role {A Z} x1 [list $lx1 $rx1] x2 [list $lx2 $rx2] y1 [list $ly1 $ry1] {
            set half [half $role]
            prim::paint_box metal1 [expr {$cx + $x1}] [expr {$track($role) - $half}] \
                [expr {$cx + $x2}] [expr {$y0 + $y1}]
            set strip_x [expr {$cx + ($x1 + $x2) / 2}]
            prim::paint_box via1 [expr {$strip_x - 20}] [expr {$track($role) - $half + 10}] \
                [expr {$strip_x + 20}] [expr {$track($role) + $half - 10}]
        }

        # Gate pad up to its track
        prim::paint_box metal1 [expr {$cx - 30}] [expr {$y0 + $py1}] \
            [expr {$cx + 30}] [expr {$track(gate) + 30}]
        prim::via via1 $cx $track(gate)
    }

    # Tracks, each from its strap to the last column
    set x_end [expr {($columns - 1) * $pitch + $rx2}]
    foreach role $roles {
        set x [dict get $straps $role]
        set y $track($role)
        set half [half $role]
        prim::paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] $x_end [expr {$y + $half}]
        if {$role in {A Z}} {
            via_array via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        } else {
            prim::via via2 $x $y
        }
    }
    return [array get track]
}

# Ring around the units and tracks of one row
proc reset_switch::ring {name kind tracks x1 x2 net} {
    variable margin
    set y1 [expr {[dict get $tracks bulk] - 30 - $margin}]
    set y2 [expr {[dict get $tracks gate] + 30 + $margin}]
    guard_ring::draw $name $kind $x1 $y1 $x2 $y2 $net
    return [list $y1 $y2]
}

# Transmission gate: NMOS units (gate CK) and PMOS units (gate CKB) between A
# and Z, one row each with a dummy at each end, the NMOS row in a p ring on
# VSS and the PMOS row above it in an n ring on VDD
proc reset_switch::build {name w l nmos_units pmos_units} {
    variable strap_pitch
    variable wide
    variable space
    variable margin
    variable well_gap
    variable roles

    check_arguments $w $l $nmos_units $pmos_units

    # UNITS
    foreach {kind device gate} {n sg13_lv_nmos nmos p sg13_lv_pmos pmos} {
        set unit($kind) ${name}_${kind}unit
        prim::unit_cell $unit($kind) $device $w $l
        set shapes($kind) [prim::unit_shapes [file join $prim::outdir $unit($kind).mag] $gate]
        dict set shapes($kind) pitch [prim::unit_pitch $shapes($kind)]
    }

    cellname create $name
    load $name

    # Straps left of both rows, A nearest, A and Z wide
    set left [expr {min([lindex [dict get $shapes(n) left] 0], [lindex [dict get $shapes(p) left] 0])}]
    set edge [expr {$left - $margin}]
    foreach role $roles {
        set half [half $role]
        dict set straps $role [expr {$edge - $half}]
        set edge [expr {$edge - 2 * $half - ($role in {A Z} ? $space : $strap_pitch / 2)}]
    }
    set clear_x1 [expr {[dict get $straps gate] - [half gate] - $margin}]

    # NMOS ROW
    set tracks(n) [row $unit(n) $shapes(n) 0 $nmos_units $straps]
    set right(n) [expr {($nmos_units + 1) * [dict get $shapes(n) pitch] + [lindex [dict get $shapes(n) right] 2]}]
    set clear_x2(n) [expr {$right(n) + $margin}]
    lassign [ring ${name}_pring p $tracks(n) $clear_x1 $clear_x2(n) VSS] - ring_top
    load $name
    prim::place ${name}_pring 0 0

    # PMOS ROW
    # The n-well reaches width + well_margin past the n ring's clear box
    set well_reach [expr {$guard_ring::width + $guard_ring::well_margin}]
    set clear_y1 [expr {$ring_top + $guard_ring::width + $well_gap + $well_reach}]
    set y0 [expr {$clear_y1 - ([dict get [tracks $shapes(p) 0] bulk] - 30 - $margin)}]
    set tracks(p) [row $unit(p) $shapes(p) $y0 $pmos_units $straps]
    set right(p) [expr {($pmos_units + 1) * [dict get $shapes(p) pitch] + [lindex [dict get $shapes(p) right] 2]}]
    set clear_x2(p) [expr {$right(p) + $margin}]
    ring ${name}_nring n $tracks(p) $clear_x1 $clear_x2(p) VDD
    load $name
    prim::place ${name}_nring 0 0

    # Bulk tracks run on into the right side of each ring
    foreach kind {n p} {
        set ring_x [expr {$clear_x2($kind) + $guard_ring::width / 2}]
        set y [dict get $tracks($kind) bulk]
        prim::paint_box metal2 $right($kind) [expr {$y - 30}] [expr {$ring_x + 30}] [expr {$y + 30}]
        prim::via via1 $ring_x $y
    }

    # STRAPS
    # A and Z cross both rings in metal3 to join the rows
    set bottom [expr {[dict get $tracks(n) bulk] - 30}]
    set top [expr {[dict get $tracks(p) gate] + 30}]
    foreach role $roles {
        set x [dict get $straps $role]
        set half [half $role]
        switch $role {
            A - Z {set span [list $bottom [expr {[dict get $tracks(p) $role] + $half}]]}
            default {set span [list $bottom [expr {[dict get $tracks(n) gate] + 30}]]}
        }
        prim::paint_box metal3 [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]
        if {$role in {bulk gate}} {
            set low [expr {[dict get $tracks(p) bulk] - 30}]
            prim::paint_box metal3 [expr {$x - 30}] $low [expr {$x + 30}] $top
        }
    }

    # PORTS
    set x [dict get $straps A]
    prim::port_label A metal3 [expr {$x - $wide / 2}] $bottom [expr {$x + $wide / 2}] [expr {$bottom + 60}] 1
    set x [dict get $straps Z]
    prim::port_label Z metal3 [expr {$x - $wide / 2}] $bottom [expr {$x + $wide / 2}] [expr {$bottom + 60}] 2
    set x [dict get $straps gate]
    prim::port_label CK metal3 [expr {$x - 30}] $bottom [expr {$x + 30}] [expr {$bottom + 60}] 3
    prim::port_label CKB metal3 [expr {$x - 30}] [expr {$top - 60}] [expr {$x + 30}] $top 4
    set x [dict get $straps bulk]
    prim::port_label VDD metal3 [expr {$x - 30}] [expr {$top - 60}] [expr {$x + 30}] $top 5
    prim::port_label VSS metal3 [expr {$x - 30}] $bottom [expr {$x + 30}] [expr {$bottom + 60}] 6

    prim::save_cell $name
    write_views $name $w $l $nmos_units $pmos_units
    return $name
}

# Schematic subcircuit as drawn, dummies included, and the symbol
proc reset_switch::write_views {name w l nmos_units pmos_units} {
    set size "w=${w}u l=${l}u ng=1 m=1"
    set text "* written by layout/primitives/reset_switch.tcl\n"
    append text ".subckt $name A Z CK CKB VDD VSS\n"
    foreach {kind device gate bulk units} [list N sg13_lv_nmos CK VSS $nmos_units P sg13_lv_pmos CKB VDD $pmos_units] {
        append text "XD${kind}1 $bulk $bulk $bulk $bulk $device $size\n"
        for {set i 1} {$i <= $units} {incr i} {
            append text "X$kind$i A $gate Z $bulk $device $size\n"
        }
        append text "XD${kind}2 $bulk $bulk $bulk $bulk $device $size\n"
    }
    append text ".ends\n"
    prim::write_file [file join $prim::outdir $name.spice] $text
    prim::write_symbol $name {A Z CK CKB VDD VSS}
}

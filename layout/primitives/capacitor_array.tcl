namespace eval capacitor_array {
    # coordinates are Magic internal units of 5 nm
    variable plate_gap 130      ;# Metal5 plates 0.65 um apart, over the 0.6 um of M5.f
    variable strap 400          ;# TopMetal2 width and space, 2 um
    variable strap_via 380      ;# TopVia2 with its 0.5 um enclosures, 1.9 um
    variable bottom_strap 120   ;# Metal4 straps, 0.6 um
    variable tab 164            ;# half width of a dummy tie tab, 1.64 um wide
    variable tab_reach 285      ;# dummy tab beyond the Metal5 plate edge
    variable clearance 400      ;# tabs to spines and everything to the ring, 2 um
    variable hop_room 1000      ;# below the first spine where an outer strap changes layer
    variable width_range {2.0 30.0}  ;# kit limits of a cap_cmim side, um
}

# PATTERN

# Core rows from the pattern, checked, first row at the bottom
proc capacitor_array::rows {pattern} {
    set rows [prim::pattern_rows capacitor_array $pattern A-Z "capital letters"]
    if {[string first D $pattern] >= 0} {
        error "capacitor_array: pattern '$pattern' uses D, the letter of the dummy ring"
    }
    if {[llength [letters $rows]] < 2} {
        error "capacitor_array: pattern '$pattern' needs two or more capacitors"
    }
    return $rows
}

proc capacitor_array::letters {rows} {
    lsort -unique [split [join $rows ""] ""]
}

# Full grid with the dummy ring, as the pattern property holds it
proc capacitor_array::grid {rows} {
    set columns [expr {[string length [lindex $rows 0]] + 2}]
    set ring [string repeat D $columns]
    set grid [list $ring]
    foreach row $rows {
        lappend grid "D${row}D"
    }
    lappend grid $ring
    return $grid
}

# DRAWING

proc capacitor_array::unit_cell {name w l} {
    set parameters [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $w l $l nx 1 ny 1 guard 0 doports 0]]
    set parameters [sg13g2::cap_cmim_check $parameters]
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw $parameters
    prim::save_cell $name
    return $name
}

# Square cut of a lower via with 0.4 um metal pads, over the 0.144 um2 minimum area
proc capacitor_array::cut {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
    foreach metal $metals {
        prim::paint_box $metal [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }
    prim::paint_box $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc capacitor_array::top_via {x y} {
    variable strap_via
    set half [expr {$strap_via / 2}]
    prim::paint_box via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Dummy tie: a TopMetal1 tab out of the top plate and a Metal5 tab out of
# the bottom plate, joined by TopVia1 1.3 um beyond the MIM edge. dx dy
# point outwards.
proc capacitor_array::tie_dummy {cx cy dx dy half_plate half_mim} {
    variable tab
    variable tab_reach
    set top_half [expr {$half_mim - 40}]   ;# top plate inside the MIM by 0.2 um
    set reach [expr {$half_plate + $tab_reach}]
    set via_centre [expr {$half_mim + 260}]
    foreach {layer from} [list metal6 [expr {$top_half - 10}] metal5 [expr {$half_plate - 10}]] {
        paint_along $layer $cx $cy $dx $dy $from $reach $tab
    }
    # TopVia1 of 0.42 um with its 0.1 um Metal5 enclosure
    paint_along via5 $cx $cy $dx $dy [expr {$via_centre - 62}] [expr {$via_centre + 62}] 62
}

# Rectangle from distance a to b along the direction, half width across it
proc capacitor_array::paint_along {layer cx cy dx dy a b half} {
    if {$dx != 0} {
        set x1 [expr {$cx + $dx * $a}]
        set x2 [expr {$cx + $dx * $b}]
        prim::paint_box $layer [expr {min($x1, $x2)}] [expr {$cy - $half}] [expr {max($x1, $x2)}] [expr {$cy + $half}]
    } else {
        set y1 [expr {$cy + $dy * $a}]
        set y2 [expr {$cy + $dy * $b}]
        prim::paint_box $layer [expr {$cx - $half}] [expr {min($y1, $y2)}] [expr {$cx + $half}] [expr {max($y1, $y2)}]
    }
}

# Array cell: capacitors from the pattern, each with a top plate net T<letter>
# and a bottom plate net B<letter>, inside a ring of dummy units tied to VSS
# and a p guard ring. TopMetal2 straps join the top plates and Metal4 straps
# the bottom plates of each capacitor along the columns, and end on spines
# above the array (first, third ... capacitor) or below it.
proc capacitor_array::build {name w l pattern} {
    variable plate_gap
    variable strap
    variable strap_via
    variable bottom_strap
    variable tab
    variable tab_reach
    variable clearance
    variable hop_room
    variable width_range

    lassign $width_range low high
    foreach {value side} [list $w w $l l] {
        if {![string is double -strict $value]} {
            error "capacitor_array: unit $side '$value' is not a size in um"
        }
        if {$value < $low || $value > $high} {
            error "capacitor_array: unit $side '$value' is outside $low to $high um"
        }
        if {abs(round($value * 100) - $value * 100) > 1e-6} {
            error "capacitor_array: unit $side $value um is off the 10 nm grid"
        }
    }
    set rows [rows $pattern]
    set letters [letters $rows]
    set count [llength $letters]
    set grid [grid $rows]
    set row_count [llength $grid]
    set column_count [string length [lindex $grid 0]]

    # UNIT
    set unit ${name}_unit
    unit_cell $unit $w $l
    set half_mim_x [expr {round($w * 100)}]
    set half_mim_y [expr {round($l * 100)}]
    set half_plate_x [expr {$half_mim_x + 120}]
    set half_plate_y [expr {$half_mim_y + 120}]
    set half_top_x [expr {$half_mim_x - 40}]
    set margin_y [expr {$half_mim_y + 60}]   ;# middle of the Metal5 margin round the MIM
    set pitch_x [expr {((2 * $half_plate_x + $plate_gap + 9) / 10) * 10}]
    set pitch_y [expr {((2 * $half_plate_y + $plate_gap + 9) / 10) * 10}]

    # Strap offsets from the column centre, one a capacitor
    set step [expr {$pitch_x / $count / 10 * 10}]
    if {$step < 2 * $strap} {
        error "capacitor_array: $count capacitors do not fit their straps on a unit $w um wide"
    }
    set offset [dict create]
    set spine_side [dict create]
    set index 0
    foreach letter $letters {
        dict set offset $letter [expr {round(($index - ($count - 1) / 2.0) * $step)}]
        incr index
    }
    set widest [tcl::mathfunc::max {*}[lmap letter $letters {expr {abs([dict get $offset $letter])}}]]
    if {$widest + $strap_via / 2 + 100 > $half_top_x} {   ;# 0.5 um of TopMetal1 round TopVia2
        error "capacitor_array: $count capacitors do not fit their TopVia2 on a unit $w um wide"
    }

    # Spines: side +1 above, -1 below, and their order outwards on that side
    set index 0
    foreach letter $letters {
        dict set spine_side $letter [expr {$index % 2 == 0 ? 1 : -1}]
        dict set order $letter [expr {$index / 2}]
        incr index
    }
    set y_top [expr {($row_count - 1) * $pitch_y}]
    foreach sign {1 -1} edge [list [expr {$y_top + $half_plate_y}] [expr {-$half_plate_y}]] {
        set base($sign) [expr {$edge + $sign * ($tab_reach + $clearance)}]
        set on_side [llength [lmap letter $letters {
            if {[dict get $spine_side $letter] != $sign} continue
            set letter
        }]]
        set room($sign) [expr {$on_side > 1 ? $hop_room : 0}]
    }
    foreach letter $letters {
        set sign [dict get $spine_side $letter]
        dict set spine $letter [expr {$base($sign) + $sign * ($room($sign) + $strap / 2 \
            + [dict get $order $letter] * 2 * $strap)}]
    }

    cellname create $name
    load $name

    # UNITS AND DUMMY TIES
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $column_count} {incr c} {
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            prim::place $unit $x $y
            if {[string index [lindex $grid $r] $c] ne "D"} {
                continue
            }
            if {$r == 0} {
                tie_dummy $x $y 0 -1 $half_plate_y $half_mim_y
            } elseif {$r == $row_count - 1} {
                tie_dummy $x $y 0 1 $half_plate_y $half_mim_y
            } elseif {$c == 0} {
                tie_dummy $x $y -1 0 $half_plate_x $half_mim_x
            } else {
                tie_dummy $x $y 1 0 $half_plate_x $half_mim_x
            }
        }
    }

    # Bottom plates of neighbouring dummies joined across the gap
    set last_row [expr {$row_count - 1}]
    set last_column [expr {$column_count - 1}]
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $column_count} {incr c} {
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            if {$c < $last_column && [string index [lindex $grid $r] $c] eq "D"
                    && [string index [lindex $grid $r] $c+1] eq "D"} {
                prim::paint_box metal5 [expr {$x + $half_plate_x - 10}] [expr {$y - $tab}] \
                    [expr {$x + $pitch_x - $half_plate_x + 10}] [expr {$y + $tab}]
            }
            if {$r < $last_row && [string index [lindex $grid $r] $c] eq "D"
                    && [string index [lindex $grid $r+1] $c] eq "D"} {
                prim::paint_box metal5 [expr {$x - $tab}] [expr {$y + $half_plate_y - 10}] \
                    [expr {$x + $tab}] [expr {$y + $pitch_y - $half_plate_y + 10}]
            }
        }
    }

    # COLUMN STRAPS
    set strap_half [expr {$strap / 2}]
    set via_half [expr {$strap_via / 2}]
    set bottom_half [expr {$bottom_strap / 2}]
    foreach letter $letters {
        set sign [dict get $spine_side $letter]
        set spine_y [dict get $spine $letter]
        set hop [expr {[dict get $order $letter] > 0}]
        set top_x {}
        set bottom_x {}
        for {set c 1} {$c < $last_column} {incr c} {
            set used {}
            for {set r 1} {$r < $last_row} {incr r} {
                if {[string index [lindex $grid $r] $c] eq $letter} {
                    lappend used $r
                }
            }
            if {$used eq {}} {
                continue
            }
            set x_top [expr {$c * $pitch_x + [dict get $offset $letter]}]
            set x_bottom [expr {$c * $pitch_x - [dict get $offset $letter]}]
            lappend top_x $x_top
            lappend bottom_x $x_bottom

            # TopVia2 on each top plate, Via4 in both Metal5 margins
            foreach r $used {
                set y [expr {$r * $pitch_y}]
                top_via $x_top $y
                foreach side_y [list [expr {$y - $margin_y}] [expr {$y + $margin_y}]] {
                    prim::paint_box via4 [expr {$x_bottom - 65}] [expr {$side_y - 20}] \
                        [expr {$x_bottom + 65}] [expr {$side_y + 20}]
                }
            }

            # Straps from the farthest unit to the spine, or to a layer
            # change below the first spine when an inner spine is in the way
            set far [expr {$sign > 0 ? [lindex $used 0] : [lindex $used end]}]
            set far_y [expr {$far * $pitch_y}]
            if {$hop} {
                set top_end [expr {$base($sign) + $sign * $strap_via}]
                set bottom_end [expr {$base($sign) + $sign * 130}]
            } else {
                set top_end $spine_y
                set bottom_end $spine_y
            }
            set y1 [expr {$far_y - $sign * $via_half}]
            prim::paint_box metal7 [expr {$x_top - $strap_half}] [expr {min($y1, $top_end)}] \
                [expr {$x_top + $strap_half}] [expr {max($y1, $top_end)}]
            set y1 [expr {$far_y - $sign * ($margin_y + 40)}]
            prim::paint_box metal4 [expr {$x_bottom - $bottom_half}] [expr {min($y1, $bottom_end)}] \
                [expr {$x_bottom + $bottom_half}] [expr {max($y1, $bottom_end)}]

            # Layer change: TopMetal1 under the inner TopMetal2 spines,
            # Metal3 under the inner Metal4 spines
            if {$hop} {
                set low [expr {$base($sign) + $sign * $via_half}]
                top_via $x_top $low
                top_via $x_top $spine_y
                prim::paint_box metal6 [expr {$x_top - $via_half}] [expr {min($low, $spine_y)}] \
                    [expr {$x_top + $via_half}] [expr {max($low, $spine_y)}]
                set low [expr {$base($sign) + $sign * 100}]
                cut via3 $x_bottom $low
                cut via3 $x_bottom $spine_y
                prim::paint_box metal3 [expr {$x_bottom - 30}] [expr {min($low, $spine_y)}] \
                    [expr {$x_bottom + 30}] [expr {max($low, $spine_y)}]
            }
        }

        # SPINES
        set x1 [expr {[tcl::mathfunc::min {*}$top_x] - $strap_half}]
        set x2 [expr {[tcl::mathfunc::max {*}$top_x] + $strap_half}]
        prim::paint_box metal7 $x1 [expr {$spine_y - $strap_half}] $x2 [expr {$spine_y + $strap_half}]
        dict set label T$letter [list metal7 $x1 [expr {$spine_y - $strap_half}] \
            [expr {$x1 + $strap}] [expr {$spine_y + $strap_half}]]
        set x1 [expr {[tcl::mathfunc::min {*}$bottom_x] - $bottom_half}]
        set x2 [expr {[tcl::mathfunc::max {*}$bottom_x] + $bottom_half}]
        prim::paint_box metal4 $x1 [expr {$spine_y - 100}] $x2 [expr {$spine_y + 100}]
        dict set label B$letter [list metal4 $x1 [expr {$spine_y - 100}] \
            [expr {$x1 + 200}] [expr {$spine_y + 100}]]
    }

    # RING
    set spine_ys [dict values $spine]
    set clear_x1 [expr {-$half_plate_x - $tab_reach - $clearance}]
    set clear_x2 [expr {$last_column * $pitch_x + $half_plate_x + $tab_reach + $clearance}]
    set clear_y1 [expr {[tcl::mathfunc::min {*}$spine_ys] - $strap_half - $clearance}]
    set clear_y2 [expr {[tcl::mathfunc::max {*}$spine_ys] + $strap_half + $clearance}]
    set ring ${name}_ring
    guard_ring::draw $ring p $clear_x1 $clear_y1 $clear_x2 $clear_y2 VSS
    load $name
    prim::place $ring 0 0

    # Corner dummies down to the ring, Metal5 to Metal1
    set ring_half [expr {$guard_ring::width / 2}]
    foreach {x_ring c} [list [expr {$clear_x1 - $ring_half}] 0 [expr {$clear_x2 + $ring_half}] $last_column] {
        set x_plate [expr {$c * $pitch_x + ($c == 0 ? -1 : 1) * ($half_plate_x - 10)}]
        foreach r [list 0 $last_row] {
            set y [expr {$r * $pitch_y}]
            prim::paint_box metal5 [expr {min($x_ring, $x_plate)}] [expr {$y - $tab}] \
                [expr {max($x_ring, $x_plate)}] [expr {$y + $tab}]
            foreach layer {via4 via3 via2 via1} {
                cut $layer $x_ring $y
            }
        }
    }

    # PORTS
    set ports {}
    foreach letter $letters {
        lappend ports T$letter B$letter
    }
    lappend ports VSS
    set index 1
    foreach port [lrange $ports 0 end-1] {
        lassign [dict get $label $port] layer x1 y1 x2 y2
        prim::port_label $port $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    set metal $guard_ring::metal
    set y [expr {$clear_y1 - $guard_ring::width + ($guard_ring::width - $metal) / 2}]
    prim::paint_box metal1 $clear_x1 $y [expr {$clear_x1 + $metal}] [expr {$y + $metal}]
    prim::port_label VSS metal1 $clear_x1 $y [expr {$clear_x1 + $metal}] [expr {$y + $metal}] $index

    property pattern [join $grid /]
    prim::save_cell $name
    write_views $name $w $l $grid $ports
    return $name
}

# Schematic subcircuit as drawn, dummies included, and the symbol
proc capacitor_array::write_views {name w l grid ports} {
    set text "* written by layout/primitives/capacitor_array.tcl\n"
    append text ".subckt $name [join $ports]\n"
    foreach row $grid {
        foreach letter [split $row ""] {
            set number [incr count($letter)]
            if {$letter eq "D"} {
                append text "XD$number VSS VSS cap_cmim w=${w}u l=${l}u m=1\n"
            } else {
                append text "X$letter$number T$letter B$letter cap_cmim w=${w}u l=${l}u m=1\n"
            }
        }
    }
    append text ".ends\n"
    prim::write_file [file join $prim::outdir $name.spice] $text
    prim::write_symbol $name $ports
}

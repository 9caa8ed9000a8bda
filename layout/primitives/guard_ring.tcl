namespace eval guard_ring {
    variable width 60        ;# tap diffusion, 0.3 um
    variable contact 32      ;# contact strip, 0.16 um
    variable metal 52        ;# metal1 over the contacts
    variable well_margin 62  ;# n-well beyond the n tap, 0.31 um
}

# Four sides as rectangles around the clear box, each a width w wide band at
# distance d outside it
proc guard_ring::sides {x1 y1 x2 y2 d w} {
    set ox1 [expr {$x1 - $d - $w}]
    set oy1 [expr {$y1 - $d - $w}]
    set ox2 [expr {$x2 + $d + $w}]
    set oy2 [expr {$y2 + $d + $w}]
    set ix1 [expr {$x1 - $d}]
    set iy1 [expr {$y1 - $d}]
    set ix2 [expr {$x2 + $d}]
    set iy2 [expr {$y2 + $d}]
    return [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]
}

# Ring cell around the clear box x1 y1 x2 y2 (internal units). Kind p draws
# a pSD substrate tie, kind n an n-well tap. The ring net is labelled net.
proc guard_ring::draw {name kind x1 y1 x2 y2 {net B}} {
    variable width
    variable contact
    variable metal
    variable well_margin

    switch -- $kind {
        p {set diffusion psubdiff; set cut psubdiffcont}
        n {set diffusion nsubdiff; set cut nsubdiffcont}
        default {error "guard_ring: kind must be p or n, not '$kind'"}
    }

    cellname create $name
    load $name

    # TAP DIFFUSION
    foreach side [sides $x1 $y1 $x2 $y2 0 $width] {
        prim::paint_box $diffusion {*}$side
    }

    # CONTACTS AND METAL1
    set inset [expr {($width - $contact) / 2}]
    foreach side [sides $x1 $y1 $x2 $y2 $inset $contact] {
        prim::paint_box $cut {*}$side
    }
    set inset [expr {($width - $metal) / 2}]
    foreach side [sides $x1 $y1 $x2 $y2 $inset $metal] {
        prim::paint_box metal1 {*}$side
    }

    # WELL
    if {$kind eq "n"} {
        set grow [expr {$width + $well_margin}]
        prim::paint_box nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }

    # PORT
    set y [expr {$y1 - $width + ($width - $metal) / 2}]
    prim::port_label $net metal1 $x1 $y [expr {$x1 + $metal}] [expr {$y + $metal}] 1

    prim::save_cell $name
    return $name
}

# Test structure: the ring around one device whose terminals are ports, so
# the cell has a schematic to compare and an inside to prove closed
proc guard_ring::build {name kind device w l} {
    variable width
    variable metal
    set gate [expr {$kind eq "p" ? "nmos" : "pmos"}]
    set unit ${name}_unit
    prim::unit_cell $unit $device $w $l
    set shapes [prim::unit_shapes [file join $prim::outdir $unit.mag] $gate]
    lassign [dict get $shapes centre] ucx ucy

    set ring ${name}_ring
    lassign [prim::bbox [list [dict get $shapes left] [dict get $shapes right] \
        [dict get $shapes pad] [dict get $shapes gate]]] x1 y1 x2 y2
    set margin 200
    draw $ring $kind [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}] B

    cellname create $name
    load $name
    prim::place $ring 0 0
    prim::place $unit [expr {-$ucx}] [expr {-$ucy}]

    # PORTS
    set index 1
    foreach {port side} {D left G pad S right} {
        lassign [dict get $shapes $side] a b c d
        if {$side eq "pad"} {
            set d [expr {$d + 40}]    ;# a lone gate pad is under the metal1 minimum area
        }
        prim::paint_box metal1 $a $b $c $d
        prim::port_label $port metal1 $a $b $c $d $index
        incr index
    }
    set y [expr {$y1 - $margin - $width + ($width - $metal) / 2}]
    prim::paint_box metal1 $x1 $y [expr {$x1 + $metal}] [expr {$y + $metal}]
    prim::port_label B metal1 $x1 $y [expr {$x1 + $metal}] [expr {$y + $metal}] 4
    prim::save_cell $name

    prim::write_file [file join $prim::outdir $name.spice] [join [list \
        "* written by layout/primitives/guard_ring.tcl" \
        ".subckt $name D G S B" \
        "XM D G S B $device w=${w}u l=${l}u ng=1 m=1" \
        ".ends" ""] \n]
    prim::write_symbol $name {D G S B}
}

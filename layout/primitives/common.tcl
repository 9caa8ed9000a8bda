source [file join [file dirname [file normalize [info script]]] .. .. xschem schematic.tcl]

namespace eval prim {
    # coordinates everywhere are Magic internal units of 5 nm
    variable viasize 60     ;# metal pad of a via, 0.3 um square around a 0.2 um cut
    variable outdir build/layout
}

# DRAWING

proc prim::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via with a 0.3 um pad on the metal below and above, so both enclosures hold
proc prim::via {layer x y} {
    variable viasize
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    set half [expr {$viasize / 2}]
    foreach metal $metals {
        paint_box $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    paint_box $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# Label on metal, made a port with a fixed index so the subcircuit order holds
proc prim::port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc prim::place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Kit device drawn into a cell of its own, gate centred on the origin
proc prim::unit_cell {name device w l} {
    set defaults [sg13g2::${device}_defaults]
    set parameters [dict merge $defaults [dict create w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    set parameters [sg13g2::${device}_check $parameters]
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::${device}_draw $parameters
    save_cell $name
    return $name
}

# Rectangles of one layer group in a saved .mag file, as {x1 y1 x2 y2} lists
proc prim::mag_rects {path layers} {
    set channel [open $path r]
    set layer ""
    set rects {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[lsearch -exact $layers $layer] >= 0 && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $channel
    return $rects
}

proc prim::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Strips and gate pad of the unit relative to its gate centre
proc prim::unit_shapes {path gate} {
    set type [expr {$gate eq "nmos" ? "n" : "p"}]
    lassign [prim::bbox [prim::mag_rects $path [list $gate]]] gx1 gy1 gx2 gy2
    set cx [expr {($gx1 + $gx2) / 2}]
    set cy [expr {($gy1 + $gy2) / 2}]
    set left {}; set right {}; set pad {}
    foreach r [prim::mag_rects $path [list metal1 ${type}diffc polycont]] {
        lassign $r x1 y1 x2 y2
        set r [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
        if {$y1 >= $gy2} {
            lappend pad $r
        } elseif {$x2 <= $gx1} {
            lappend left $r
        } elseif {$x1 >= $gx2} {
            lappend right $r
        }
    }
    return [dict create centre [list $cx $cy] left [prim::bbox $left] right [prim::bbox $right] \
        pad [prim::bbox $pad] gate [list [expr {$gx1 - $cx}] [expr {$gy1 - $cy}] \
        [expr {$gx2 - $cx}] [expr {$gy2 - $cy}]]]
}

# Gate layer of a unit device, whose finger width the gm/ID tables must cover
proc prim::unit_gate {who device w} {
    switch -- $device {
        sg13_lv_nmos {set gate nmos}
        sg13_lv_pmos {set gate pmos}
        default {error "$who: device must be sg13_lv_nmos or sg13_lv_pmos, not '$device'"}
    }
    if {$w > 5} {
        error "$who: unit finger width $w um is over 5 um"
    }
    return $gate
}

# Rows of a pattern, each of the same length, after its letters are checked
proc prim::pattern_rows {who pattern letters text} {
    set expression [string map [list @ $letters] {^[@]+(/[@]+)*$}]
    if {![regexp $expression $pattern]} {
        error "$who: pattern '$pattern' may hold only $text and / between rows"
    }
    set rows [split $pattern /]
    foreach row $rows {
        if {[string length $row] != [string length [lindex $rows 0]]} {
            error "$who: rows of pattern '$pattern' differ in length"
        }
    }
    return $rows
}

# Dummy unit at column centre cx of the row at y0: strips and gate shorted in
# metal1 and taken down to the bulk track at bulk_y
proc prim::tie_dummy {shapes cx y0 bulk_y} {
    lassign [dict get $shapes left] lx1 ly1
    lassign [dict get $shapes right] - - rx2
    lassign [dict get $shapes pad] - - - py2
    paint_box metal1 [expr {$cx + $lx1}] [expr {$y0 + $ly1}] [expr {$cx + $rx2}] [expr {$y0 + $py2}]
    paint_box metal1 [expr {$cx - 30}] [expr {$bulk_y - 30}] [expr {$cx + 30}] [expr {$y0 + $ly1}]
    via via1 $cx $bulk_y
}

# Unit pitch: outer strip edges plus 0.46 um, rounded up to 50 nm
proc prim::unit_pitch {shapes} {
    lassign [dict get $shapes left] lx1
    lassign [dict get $shapes right] - - rx2
    expr {(($rx2 - $lx1 + 92 + 9) / 10) * 10}
}

proc prim::save_cell {name} {
    variable outdir
    file mkdir $outdir
    save [file join $outdir $name]
}

# VIEWS

proc prim::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Box symbol with the ports down the left side
proc prim::write_symbol {name ports} {
    variable outdir
    schematic::write_symbol [file join $outdir $name.sym] "layout/primitives, do not edit" $ports primitive
}

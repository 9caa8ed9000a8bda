namespace eval schematic {}

# Pin names of a symbol, in its order
proc schematic::symbol_pins {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}
}

# Schematic of ports and instances. Each instance pin gets a net label on its
# end, so the nets join by name. Symbols are looked up in the folders given.
proc schematic::write {output generator ports instances folders} {
    set text "v {xschem version=3.4.6 file_version=1.2 generator=$generator}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {written by $generator from the primitive symbols} 0 -200 0 0 0.4 0.4 {}\n"

    # PORTS
    set y 0
    set number 1
    foreach port $ports {
        append text "C {iopin.sym} -400 $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}\n"
        incr y 40
        incr number
    }

    # INSTANCES
    set column 0
    set label 1
    foreach {name cell nets} $instances {
        set path ""
        foreach folder $folders {
            if {[file exists [file join $folder $cell.sym]]} {
                set path [file join $folder $cell.sym]
                break
            }
        }
        if {$path eq ""} {
            error "no symbol $cell.sym in [join $folders {, }]"
        }
        set pins [symbol_pins $path]
        if {[lsort $pins] ne [lsort [dict keys $nets]]} {
            error "$name names pins [dict keys $nets], the symbol of $cell has $pins"
        }
        set x [expr {($column % 6) * 400}]
        set y [expr {($column / 6) * 400}]
        append text "C {$cell.sym} $x $y 0 0 {name=$name}\n"
        set pin_y $y
        foreach pin $pins {
            append text "C {lab_pin.sym} [expr {$x - 60}] $pin_y 0 0 {name=l$label sig_type=std_logic lab=[dict get $nets $pin]}\n"
            incr pin_y 20
            incr label
        }
        incr column
    }

    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

# Box symbol with the ports down the left side, of a subcircuit whose
# schematic sits beside it or of a primitive cell
proc schematic::write_symbol {output generator ports {type subcircuit}} {
    set height [expr {20 * [llength $ports] + 20}]
    set text "v {xschem version=3.4.6 file_version=1.2}\n"
    append text "G {type=$type\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "T {written by $generator} -60 [expr {-$height - 30}] 0 0 0.2 0.2 {}\n"
    append text "P 4 5 -40 -20 40 -20 40 $height -40 $height -40 -20 {}\n"
    set y 0
    foreach port $ports {
        append text "L 4 -60 $y -40 $y {}\n"
        append text "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] {name=$port dir=inout}\n"
        append text "T {$port} -35 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }
    append text "T {@symname} -30 [expr {$height + 5}] 0 0 0.25 0.25 {}\n"
    append text "T {@name} -30 -35 0 0 0.25 0.25 {}\n"
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

set here [file dirname [file normalize [info script]]]

# Stand-in of tail_mirror from kit units, the outputs behind an optional drop
proc stand_in {name refs outputs {drop 0}} {
    set unit "sg13_lv_nmos w=5u l=1u ng=1 m=1"
    set drain [expr {$drop > 0 ? "DI" : "DA"}]
    set text ".subckt tail_mirror G DA S B\n"
    if {$drop > 0} {
        append text "VDROP DA DI $drop\n"
    }
    for {set i 1} {$i <= $refs} {incr i} {
        append text "XR$i G G S B $unit\n"
    }
    for {set i 1} {$i <= $outputs} {incr i} {
        append text "XA$i $drain G S B $unit\n"
    }
    for {set i 1} {$i <= 4} {incr i} {
        append text "XD$i B B B B $unit\n"
    }
    append text ".ends\n"
    set f [open [file join $::here $name.sp] w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

stand_in clean 2 44
stand_in two_references 4 44
stand_in extra_output 2 46
stand_in triode 2 44 0.3

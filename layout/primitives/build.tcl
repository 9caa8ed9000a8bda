set here [file dirname [file normalize [info script]]]
foreach part {common guard_ring pair mirror resistor_array capacitor_array reset_switch} {
    source [file join $here $part.tcl]
}

proc build_all {} {
    file mkdir build/layout
    path search [concat [file normalize build/layout] [path search]]
    units internal
    snap internal

    # OP-AMP INPUT PAIR
    pair::build pair sg13_lv_nmos 5 0.5 8 ABBA/BAAB

    # PMOS PAIR IN ONE ROW
    pair::build pair_p1 sg13_lv_pmos 4 1 4 ABBA

    # OP-AMP TAIL MIRROR, 20 uA TO 400 uA
    mirror::build tail_mirror sg13_lv_nmos 5 1 {R 1 A 20} AAAAAAA/AAARAAA/AAAAAAA

    # PMOS MIRROR WITH TWO OUTPUTS IN ONE ROW
    mirror::build mirror_p1 sg13_lv_pmos 4 1 {R 2 A 4 B 4} BARAB

    # RINGS ON THEIR OWN
    guard_ring::build ring_p p sg13_lv_nmos 2 0.5
    guard_ring::build ring_n n sg13_lv_pmos 2 0.5

    # INPUT RESISTORS OF THE INTEGRATOR
    resistor_array::build rin 2 3.6 {{A A1 A2 series} {B B1 B2 series}} ABBAABBA

    # INTEGRATING CAPACITORS, 1.25 PF EACH
    capacitor_array::build cint 10.15 10.15 ABBA/BAAB/ABBA/BAAB

    # C_INT RESET SWITCH
    reset_switch::build reset_switch 5 0.13 10 13
}

# Magic ends a script with status 0 whatever failed, so report and exit here
if {[catch build_all message]} {
    puts stderr "layout build failed: $message"
    exit 1
}
quit -noprompt

set here [file dirname [file normalize [info script]]]
foreach part {common guard_ring pair mirror resistor_array capacitor_array reset_switch ota_cells} {
    source [file join $here $part.tcl]
}

# Mirror rows with one reference unit in the middle of each row, so that the
# reference and output centroids fall on one point. Counts that do not split
# round the references, as with the quarter tail, take one symmetric row.
proc centred_rows {refs outputs} {
    if {$outputs % (2 * $refs) != 0} {
        return [ota_cells::symmetric [dict create R $refs A $outputs]]
    }
    set side [string repeat A [expr {$outputs / (2 * $refs)}]]
    join [lrepeat $refs ${side}R$side] /
}

proc build_all {sizes} {
    file mkdir build/layout
    path search [concat [file normalize build/layout] [path search]]
    units internal
    snap internal

    # OP-AMP INPUT PAIR
    set m1 [dict get $sizes M1]
    pair::build pair [dict get $m1 model] [dict get $m1 w] [dict get $m1 l] [dict get $m1 units] ABBA/BAAB

    # OP-AMP TAIL MIRROR, IBIAS INTO MB0, M1T OUT
    set tail [dict get $sizes M1T]
    set refs [dict get $sizes mirrors tail_mirror MB0]
    set outputs [dict get $sizes mirrors tail_mirror M1T]
    mirror::build tail_mirror [dict get $tail model] [dict get $tail w] [dict get $tail l] \
        [list R $refs A $outputs] [centred_rows $refs $outputs]

    # PMOS PAIR IN ONE ROW
    pair::build pair_p1 sg13_lv_pmos 4 1 4 ABBA

    # PMOS MIRROR WITH TWO OUTPUTS IN ONE ROW
    mirror::build mirror_p1 sg13_lv_pmos 4 1 {R 2 A 4 B 4} BARAB

    # NMOS PAIR WITH NEITHER SOURCES NOR GATES JOINED
    pair::build pair_n1 sg13_lv_nmos 2 0.5 2 ABBA neither

    # RINGS ON THEIR OWN
    guard_ring::build ring_p p sg13_lv_nmos 2 0.5
    guard_ring::build ring_n n sg13_lv_pmos 2 0.5

    # INPUT RESISTORS OF THE INTEGRATOR
    resistor_array::build rin 2 3.6 {{A A1 A2 series} {B B1 B2 series}} ABBAABBA

    # INTEGRATING CAPACITORS, 1.25 PF EACH
    capacitor_array::build cint 10.15 10.15 ABBA/BAAB/ABBA/BAAB

    # C_INT RESET SWITCH
    reset_switch::build reset_switch 5 0.13 10 13

    ota_cells::build $sizes
}

# Magic ends a script with status 0 whatever failed, so report and exit here
if {[catch {
    source [file join $here .. .. sizing sizes.tcl]
    build_all $sizes
} message]} {
    puts stderr "layout build failed: $message"
    exit 1
}
quit -noprompt

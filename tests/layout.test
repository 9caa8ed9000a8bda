package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root checks layout.tcl]
set cases [file join $root tests cases layout]
set all {-centroid {DA DB} -dummies -ring p}

# HELPERS

# Exit status, last line and whole output of one checker run
proc check {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::checker {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "checker did not run: $output"
        }
        set status [lindex $code 2]

        # exec adds its own line after the output of a child that exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split $output "\n"] end] $output
}

proc case {name args} {
    check -mag [file join $::cases $name.mag] -ext [file join $::cases $name.ext] {*}$args
}

proc damaged {mag ext} {
    check -mag [file join $::cases $mag] -ext [file join $::cases $ext] {*}$::all
}

# Verdict word at the end of the line that starts with prefix
proc verdict {output prefix} {
    foreach line [split $output "\n"] {
        if {[string first $prefix $line] == 0} {
            return [string trim [lindex [split $line ,] end]]
        }
    }
    return "no line"
}

# GOOD PAIR

test layout-good-pair {ABBA row with dummies in a closed ring passes all checks} -body {
    lassign [case good {*}$all] status last output
    list $status $last [verdict $output centroid] [verdict $output dummies] [verdict $output ring]
} -result {0 {layout check PASS} pass pass pass}

# CENTROID

test layout-centroid-aabb {AABB row fails centroid only} -body {
    lassign [case aabb {*}$all] status last output
    list $status [string match "layout check FAIL: centroid DA DB *" $last] \
        [verdict $output centroid] [verdict $output dummies] [verdict $output ring]
} -result {1 1 FAIL pass pass}

test layout-centroid-over {mean offset of 5.625 nm fails} -body {
    lassign [case shift_x9 -centroid {DA DB}] status last output
    list $status [regexp {worst DA-DB dx 5.625 nm dy 0.000 nm} $output] [string match "layout check FAIL: centroid*" $last]
} -result {1 1 1}

test layout-centroid-limit {mean offset of exactly 5 nm passes} -body {
    lassign [case shift_x8 -centroid {DA DB}] status last output
    list $status [regexp {worst DA-DB dx 5.000 nm dy 0.000 nm} $output] $last
} -result {0 1 {layout check PASS}}

test layout-centroid-y-over {x at the limit, y over it, fails} -body {
    lassign [case shift_x8_y9 -centroid {DA DB}] status last output
    list $status [regexp {dx 5.000 nm dy 5.625 nm} $output] [string match "layout check FAIL: centroid*" $last]
} -result {1 1 1}

test layout-centroid-x-over {y at the limit, x over it, fails} -body {
    lassign [case shift_x9_y8 -centroid {DA DB}] status last output
    list $status [regexp {dx 5.625 nm dy 5.000 nm} $output] [string match "layout check FAIL: centroid*" $last]
} -result {1 1 1}

# Both offsets at 5 nm pass because x and y are judged apart, not as a distance of 7.07 nm
test layout-centroid-both-limit {x and y both at the limit pass} -body {
    lassign [case shift_x8_y8 -centroid {DA DB}] status last output
    list $status [regexp {dx 5.000 nm dy 5.000 nm} $output] $last
} -result {0 1 {layout check PASS}}

test layout-centroid-triple-first {three members, first pair worst} -body {
    lassign [case triple_first -centroid {DA DB DC}] status last output
    list $status [regexp {worst DA-DB dx 5.625 nm} $output] [string match "*(DA-DB)" $last]
} -result {1 1 1}

test layout-centroid-triple-last {three members, last pair worst} -body {
    lassign [case triple_last -centroid {DA DB DC}] status last output
    list $status [regexp {worst DB-DC dx 5.625 nm} $output] [string match "*(DB-DC)" $last]
} -result {1 1 1}

test layout-centroid-no-unit {member without a unit fails} -body {
    lassign [case good -centroid {DA DX}] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DX, DX has no unit}}

# Hand calculation for DA in hand.mag, in units of 5 nm.
# Unit 1 has an L-shaped gate of two rectangles, 120000 in all, so w 1200 at l 100:
#   0..100 by 0..1000, area 100000, centre (50, 500)
#   100..300 by 0..100, area 20000, centre (200, 50)
#   x = (100000*50 + 20000*200) / 120000 = 75
#   y = (100000*500 + 20000*50) / 120000 = 425
# Units 2 to 4 are 100 by 1000 at x 400, 1300 and 2100, centres 450, 1350, 2150 at y 500.
# Mean x = (75 + 450 + 1350 + 2150) / 4 = 1006.25, that is 5.03125 um
# Mean y = (425 + 500 + 500 + 500) / 4 = 481.25, that is 2.40625 um
test layout-centroid-hand {DA centroid matches the hand calculation} -body {
    lassign [case hand -centroid {DA DB}] status last output
    if {![regexp {DA \(([-0-9.]+), ([-0-9.]+)\) um (\d+) units} $output -> x y units]} {
        error "no DA figure in: $output"
    }
    list $units [expr {abs($x - 5.03125) < 5e-6}] [expr {abs($y - 2.40625) < 5e-6}]
} -result {4 1 1}

# GATE NETS

set twin {-centroid {G:1 DA:6} -dummies -ring p}
set twinGated {-centroid {G:1@G DA:6@G} -dummies -ring p}

test layout-gate-twin {two rows TTTRTTT pass at 1:6, with and without the gate named} -body {
    list [lindex [case mirror_twin {*}$twin] 0] [lindex [case mirror_twin {*}$twinGated] 0]
} -result {0 0}

test layout-gate-reference-on-s {a reference unit gated by S fails with its place and nets} -body {
    lassign [case mirror_reference_on_s {*}$twin] status last output
    lassign [case mirror_reference_on_s {*}$twinGated] gatedStatus gatedLast
    list $status $last [expr {$gatedLast eq $last}] [verdict $output dummies]
} -result {1 {layout check FAIL: centroid G DA, unit at (8.25000, 2.50000) um on G has its gate on S (diffusions G, S), not on G} 1 pass}

test layout-gate-output-diode {an output unit gated by its drain DA fails} -body {
    lassign [case mirror_output_diode {*}$twin] status last
    lassign [case mirror_output_diode {*}$twinGated] gatedStatus gatedLast
    list $status $last [expr {$gatedLast eq $last}]
} -result {1 {layout check FAIL: centroid G DA, unit at (2.25000, 10.00000) um on DA has its gate on DA (diffusions DA, S), not on G} 1}

test layout-gate-unstated-tie {without a named gate, a member gated half by G and half by S fails} -body {
    lassign [case mirror_reference_on_s -centroid {G DA}] status last
    list $status [string match "layout check FAIL: centroid G DA, no gate is named for G and its units are gated by S and G in equal numbers*" $last]
} -result {1 1}

test layout-gate-swapped {an A unit gated by GB fails, with and without the gates named} -body {
    lassign [case gate_swapped {*}$all] status last
    lassign [case gate_swapped -centroid {DA@GA DB@GB} -dummies -ring p] gatedStatus gatedLast
    list $status $last $gatedStatus [expr {$gatedLast eq $last}]
} -result {1 {layout check FAIL: centroid DA DB, unit at (8.25000, 2.50000) um on DA has its gate on GB (diffusions DA, S), not on GA} 1 1}

test layout-gate-mostly-swapped {three A units of four gated by GB fail, the odd one out named without a gate} -body {
    lassign [case gate_mostly_swapped {*}$all] status last
    lassign [case gate_mostly_swapped -centroid {DA@GA DB@GB}] gatedStatus - gatedOutput
    list $status $last $gatedStatus [regexp -all {on DA has its gate on GB} [lindex [split $gatedOutput "\n"] 1]]
} -result {1 {layout check FAIL: centroid DA DB, unit at (16.25000, 2.50000) um on DA has its gate on GA (diffusions DA, S), not on GB} 1 3}

test layout-gate-named-swapped {gates named the wrong way round fail every unit, in either order} -body {
    lassign [case good -centroid {DA@GB DB@GA}] status last output
    lassign [case good -centroid {DB@GA DA@GB}] otherStatus otherLast
    list $status [regexp -all {has its gate on} [lindex [split $output "\n"] 1]] \
        [string match "*on DA has its gate on GA*" $last] $otherStatus [string match "*on DB has its gate on GB*" $otherLast]
} -result {1 4 1 1 1}

test layout-gate-cascode {A and B units sharing G pass with G named and fail with GA named} -body {
    lassign [case cascode_good -centroid {DA@GA DB@GB}] status last
    list [lindex [case cascode_good {*}$all] 0] [lindex [case cascode_good -centroid {DA@G DB@G} -dummies -ring p] 0] \
        $status $last
} -result {0 0 1 {layout check FAIL: centroid DA DB, gate GA of DA is no net of the cell}}

test layout-usage-gate {an empty gate, two gates or a count on one member only is a usage error} -body {
    lmap value {{DA@ DB@GB} {DA@GA@GB DB} {DA:2@G DB@G}} {
        lindex [case good -centroid $value] 0
    }
} -result {2 2 2}

test layout-units-gates {-units judges gates and counts without the centroids} -body {
    lassign [case gate_swapped -units {DA@GA DB@GB}] status last
    list [lindex [case aabb -units {DA@GA DB@GB}] 0] [lindex [case count_4a_8b -units {DA DB}] 0] $status $last
} -result {0 1 1 {layout check FAIL: units DA DB, unit at (8.25000, 2.50000) um on DA has its gate on GB (diffusions DA, S), not on GA}}

test layout-usage-units {-units takes the members of -centroid} -body {
    lmap value {{DA} {DA@GA DA@GB} {DA:1 DB}} {
        lindex [case good -units $value] 0
    }
} -result {2 2 2}

# UNEQUAL AND SHORTED MEMBERS

test layout-count-4a-8b {four A units against eight B fail} -body {
    lassign [case count_4a_8b {*}$all] status last output
    list $status $last [verdict $output dummies] [verdict $output ring]
} -result {1 {layout check FAIL: centroid DA DB, unequal units, DA 4 units, DB 8 units} pass pass}

test layout-count-8a-4b {eight A units against four B fail} -body {
    lassign [case count_8a_4b {*}$all] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DB, unequal units, DA 8 units, DB 4 units}}

test layout-count-floating {A units with floating drains are not units of DA} -body {
    lassign [case floating_drains {*}$all] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DB, unequal units, DA 4 units, DB 8 units}}

test layout-count-one-short {one unit fewer fails} -body {
    lassign [case one_short_b {*}$all] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DB, unequal units, DA 8 units, DB 7 units}}

test layout-size-narrow-a {narrower A units fail with their centroids kept} -body {
    lassign [case narrow_a -centroid {DA DB}] status last output
    list $status [regexp {dx 0.000 nm dy 0.000 nm} $output] $last
} -result {1 1 {layout check FAIL: centroid DA DB, unit sizes differ, DA sg13_lv_nmos W 2.00000 L 0.50000 um, DB sg13_lv_nmos W 5.00000 L 0.50000 um}}

test layout-size-narrow-b {narrower B units fail} -body {
    lassign [case narrow_b -centroid {DA DB}] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DB, unit sizes differ, DA sg13_lv_nmos W 5.00000 L 0.50000 um, DB sg13_lv_nmos W 2.00000 L 0.50000 um}}

test layout-size-short-a {shorter A units fail} -body {
    lassign [case short_a -centroid {DA DB}] status last
    list $status [string match "*DA sg13_lv_nmos W 5.00000 L 0.12000 um, DB sg13_lv_nmos W 5.00000 L 0.50000 um" $last]
} -result {1 1}

test layout-size-one-step {B units one grid step wider fail} -body {
    lassign [case wide_b_by_one -centroid {DA DB}] status last
    list $status [string match "*DB sg13_lv_nmos W 5.00500 L 0.50000 um" $last]
} -result {1 1}

test layout-size-mixed-rows {one wide A unit against two narrow B units a row fails on count and size} -body {
    lassign [case rows_3um_1um -centroid {DA DB}] status last output
    list $status [regexp {unequal units, DA 3 units, DB 6 units, unit sizes differ, DA sg13_lv_nmos W 3.00000 L 0.50000 um, DB sg13_lv_nmos W 1.00000 L 0.50000 um, FAIL} $output]
} -result {1 1}

test layout-dead-unit {an A unit with its gate on the bulk fails, and as an off device on DA} -body {
    lassign [case dead_unit -centroid {DA DB} -dummies] status last output
    list $status [regexp {dummy at \(16.25000, 2.50000\) um has its diffusion on DA} $output] $last
} -result {1 1 {layout check FAIL: centroid DA DB, device at (16.25000, 2.50000) um on DA is off, dummies, dummy at (16.25000, 2.50000) um has its diffusion on DA, which active devices reach}}

test layout-shorted-equiv {DA and DB joined into one net fail} -body {
    lassign [damaged good.mag good_shorted.ext] status last
    list $status $last
} -result {1 {layout check FAIL: centroid DA DB, DA and DB are one net}}

test layout-shorted-bridge {a unit from DA to DB fails} -body {
    lassign [case bridge {*}$all] status last output
    list $status $last [verdict $output dummies]
} -result {1 {layout check FAIL: centroid DA DB, device at (6.25000, 2.50000) um has terminals on DA and DB} pass}

# DUMMIES

test layout-dummies-left {row without a left dummy fails} -body {
    lassign [case no_left_dummy -dummies] status last
    list $status [string match "*left end*gate GA tied to neither*" $last]
} -result {1 1}

test layout-dummies-right {row without a right dummy fails} -body {
    lassign [case no_right_dummy -dummies] status last
    list $status [string match "*right end*gate GA tied to neither*" $last]
} -result {1 1}

test layout-dummies-length {dummy of another l fails} -body {
    lassign [case long_dummy -dummies] status last
    list $status [string match "*left end*l 120 against 100" $last]
} -result {1 1}

test layout-dummies-short-row {row of two devices fails} -body {
    lassign [case short_row -dummies] status last
    list $status [string match "*has 2 devices" $last]
} -result {1 1}

test layout-dummies-diode-ends {diode-connected units at both ends are not dummies} -body {
    lassign [case diode_ends {*}$all] status last output
    list $status [verdict $output dummies] \
        [regexp {left end at x 0.25000 um has gate DA tied to neither its bulk B nor both diffusions \(DA, S\)} $output] \
        [regexp {right end at x 10.25000 um has gate DA tied} $output]
} -result {1 FAIL 1 1}

test layout-dummies-gate-on-ga {ends with gate and one diffusion on GA are not dummies} -body {
    lassign [case ga_ends {*}$all] status last output
    list $status [verdict $output centroid] \
        [string match "*left end at x 0.25000 um has gate GA tied to neither its bulk B nor both diffusions (GA, B)" $last]
} -result {1 pass 1}

test layout-dummies-mirror-reference {a mirror row ending in its diode-connected reference fails} -body {
    lassign [case mirror_no_dummies -centroid {R O} -dummies -ring p] status last output
    list $status [verdict $output centroid] [string match "*left end*has gate R tied to neither*" $last]
} -result {1 pass 1}

test layout-dummies-on-member {off dummies with a diffusion on DA fail} -body {
    lassign [case dummies_on_da {*}$all] status last output
    list $status [regexp {unequal units, DA 4 units, DB 2 units} $output] \
        [regexp {left end at x 0.25000 um is off but has a terminal on a matched net} $output]
} -result {1 1 1}

test layout-dummies-off-source {dummies with the gate on B and both diffusions on the source S fail} -body {
    lassign [case dummy_off_s {*}$all] status last output
    list $status $last [verdict $output centroid]
} -result {1 {layout check FAIL: dummies, dummy at (0.25000, 2.50000) um has its diffusion on S, which active devices reach} pass}

test layout-dummies-second-diffusion {a dummy with only its second diffusion on S fails} -body {
    lassign [case dummy_source_s {*}$all] status last
    list $status $last
} -result {1 {layout check FAIL: dummies, dummy at (10.25000, 2.50000) um has its diffusion on S, which active devices reach}}

test layout-dummies-on-input {a dummy with gate and diffusions on the input GA fails} -body {
    lassign [case dummy_on_ga {*}$all] status last output
    list $status [verdict $output centroid] $last
} -result {1 pass {layout check FAIL: dummies, dummy at (0.25000, 2.50000) um has its gate on GA, which active devices reach}}

test layout-dummies-away {a dummy 5 um from its row fails} -body {
    lassign [case dummy_away {*}$all] status last output
    list $status [regexp {row at y 2.50000 um has 1 device} $output] \
        [regexp {left end at x 2.25000 um has gate GA tied to neither} $output]
} -result {1 1 1}

test layout-dummies-gap {a 1.2 um gap in the middle of a row fails} -body {
    lassign [case gap_middle {*}$all] status last output
    list $status [verdict $output centroid] $last
} -result {1 pass {layout check FAIL: dummies, row at y 2.50000 um has a spacing of 3.20000 um after x 4.25000 um, pitch 2.00000 um}}

test layout-dummies-pitch-limit {a dummy one grid step beyond the pitch passes} -body {
    lassign [case dummy_far_1 {*}$all] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-dummies-pitch-over {a dummy two grid steps beyond the pitch fails} -body {
    lassign [case dummy_far_2 {*}$all] status last
    list $status [string match "*spacing of 2.01000 um after x 0.24000 um, pitch 2.00000 um" $last]
} -result {1 1}

test layout-dummies-pitch-under {a dummy two grid steps inside the pitch fails} -body {
    lassign [case dummy_near_2 {*}$all] status last
    list $status [string match "*spacing of 2.00000 um after x 2.25000 um, pitch 1.99000 um" $last]
} -result {1 1}

test layout-dummies-turned {the good pair turned by 90 degrees passes} -body {
    lassign [case rotated {*}$all] status last output
    list $status $last [regexp {dummies: 1 row, 6 devices} $output] [regexp {left end|right end} $output]
} -result {0 {layout check PASS} 1 0}

test layout-dummies-square {a row of square gates passes} -body {
    lassign [case square {*}$all] status last output
    list $status $last [regexp {dummies: 1 row, 6 devices} $output]
} -result {0 {layout check PASS} 1}

test layout-dummies-square-turned {a row of square gates turned by 90 degrees takes its axis from the diffusion} -body {
    lassign [case square_turned {*}$all] status last output
    list $status $last [regexp {dummies: 1 row, 6 devices} $output]
} -result {0 {layout check PASS} 1}

test layout-input-square-no-diffusion {a square gate without diffusion fails} -body {
    lassign [check -mag [file join $cases square_no_diffusion.mag] -ext [file join $cases square.ext] {*}$all] status last
    list $status [string match "*has a square gate with diffusion on no side" $last]
} -result {1 1}

test layout-dummies-two-sizes {a second block of another size on the same line is a row of its own} -body {
    lassign [case two_blocks -dummies] status last output
    list $status $last [regexp {dummies: 2 rows, 12 devices} $output]
} -result {0 {layout check PASS} 1}

# RING

test layout-ring-gap {ring with a gap on one side fails} -body {
    lassign [case ring_gap -ring p] status last
    list $status [string match "layout check FAIL: ring p open*" $last]
} -result {1 1}

test layout-ring-corner {sides that meet at a corner only fail} -body {
    lassign [case ring_corner -ring p] status last
    list $status [string match "layout check FAIL: ring p open*" $last]
} -result {1 1}

test layout-ring-alone {closed ring without devices passes} -body {
    lassign [case ring_alone -ring p] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-ring-alone-open {open ring without devices fails} -body {
    lassign [case ring_alone_open -ring p] status last
    list $status $last
} -result {1 {layout check FAIL: ring p is not closed}}

test layout-ring-no-tap {cell without n tap fails the n ring} -body {
    lassign [case good -ring n] status last
    list $status [string match "*no nsubdiff/nsubdiffcont*" $last]
} -result {1 1}

# UNREADABLE INPUT

test layout-input-missing-mag {missing .mag fails} -body {
    lassign [damaged absent.mag good.ext] status last
    list $status [string match "layout check FAIL: .mag file *absent.mag not found" $last]
} -result {1 1}

test layout-input-missing-ext {missing .ext fails} -body {
    lassign [damaged good.mag absent.ext] status last
    list $status [string match "layout check FAIL: .ext file *absent.ext not found" $last]
} -result {1 1}

test layout-input-mag-no-end {.mag without << end >> fails} -body {
    lassign [damaged good_no_end.mag good.ext] status last
    list $status [string match "*has no << end >> line*" $last]
} -result {1 1}

test layout-input-mag-garbled {garbled rect line fails} -body {
    lassign [damaged good_garbled.mag good.ext] status last
    list $status [string match "*line 6 is not a rect line*" $last]
} -result {1 1}

test layout-input-mag-magscale {magscale 1 1 fails} -body {
    lassign [damaged good_magscale.mag good.ext] status last
    list $status [string match "*only 1 2 (5 nm) or none (10 nm) is read*" $last]
} -result {1 1}

test layout-input-mag-no-magscale {missing magscale with 5 nm coordinates fails} -body {
    lassign [damaged good_no_magscale.mag good.ext] status last
    list $status [string match "*layout check FAIL*" $last]
} -result {1 1}

test layout-input-mag-lambda {the same cell written in lambda without magscale passes} -body {
    lassign [damaged good_lambda.mag good.ext] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-input-ext-lost-devices {.ext without its last device lines fails} -body {
    lassign [damaged good.mag good_lost_devices.ext] status last
    list $status [string match "*gate region at * holds 0 devices*" $last]
} -result {1 1}

test layout-input-ext-cut-line {.ext cut mid-line fails} -body {
    lassign [damaged good.mag good_cut_line.ext] status last
    list $status [string match "*truncated, last line has no newline" $last]
} -result {1 1}

test layout-input-ext-cut-field {device line cut short fails} -body {
    lassign [damaged good.mag good_cut_field.ext] status last
    list $status [string match "*has 11 fields, a MOS device line needs 19" $last]
} -result {1 1}

test layout-input-ext-scale {other lambda scale fails} -body {
    lassign [damaged good.mag good_scale.ext] status last
    list $status [string match "*has scale 1000 1 1*" $last]
} -result {1 1}

test layout-input-ext-unknown {unknown line kind fails} -body {
    lassign [damaged good.mag good_unknown.ext] status last
    list $status [string match "*not understood: wire 1 2 3" $last]
} -result {1 1}

test layout-input-ext-cut-value {last field cut with the field count and newline kept fails} -body {
    lassign [damaged good.mag good_cut_value.ext] status last
    list $status [string match "*line 31 has a perimeter of 21 for an area of 68000, the line is cut short" $last]
} -result {1 1}

test layout-input-ext-perimeter-under {perimeter just under twice the root of the area fails} -body {
    lassign [damaged good.mag good_perimeter_521.ext] status last
    list $status [string match "*perimeter of 521 for an area of 68000*" $last]
} -result {1 1}

test layout-input-ext-perimeter-over {perimeter just over twice the root of the area passes} -body {
    lassign [damaged good.mag good_perimeter_522.ext] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-input-ext-size {.ext sizes that are not the drawn gates fail} -body {
    lassign [damaged good.mag good_narrow.ext] status last
    list $status [string match "*has l 100 w 400 in the .ext but a gate of 100 by 1000 in the .mag" $last]
} -result {1 1}

test layout-input-ext-size-one-step {one .ext width one grid step off the drawn gate fails even with the ring check alone} -body {
    lassign [case good -ring p] status last
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good_w_1001.ext] -ring p] badStatus badLast
    list $status $badStatus [string match "*has l 100 w 1001 in the .ext but a gate of 100 by 1000 in the .mag" $badLast]
} -result {0 1 1}

test layout-input-ext-area {an L-shaped gate whose area is not l times w fails} -body {
    lassign [check -mag [file join $cases hand.mag] -ext [file join $cases hand_area.ext] -centroid {DA DB}] status last
    list $status [string match "*has l 100 w 1000 in the .ext but a gate of area 120000 in the .mag" $last]
} -result {1 1}

test layout-input-ext-stale {an .ext of another timestamp than the .mag fails} -body {
    lassign [damaged good.mag good_stale.ext] status last
    list $status $last
} -result {1 {layout check FAIL: the .ext has timestamp 1700000001 and the .mag 1700000000, not one extraction of this layout}}

test layout-input-mag-no-timestamp {.mag without a timestamp fails} -body {
    lassign [damaged good_no_timestamp.mag good.ext] status last
    list $status [string match "*has no timestamp line" $last]
} -result {1 1}

test layout-input-ext-bad-timestamp {.ext with a garbled timestamp fails} -body {
    lassign [damaged good.mag good_bad_timestamp.ext] status last
    list $status [string match "*has a bad timestamp line" $last]
} -result {1 1}

test layout-input-ext-bad-attributes {garbled terminal area and perimeter fail} -body {
    lassign [damaged good.mag good_bad_attributes.ext] status last
    list $status [string match "*has a bad terminal area and perimeter '68000x2136'" $last]
} -result {1 1}

test layout-input-ext-bad-fingers {a finger count of 0 fails} -body {
    lassign [damaged good.mag good_bad_nf.ext] status last
    list $status [string match "*line 26 has a bad nf" $last]
} -result {1 1}

test layout-size-fingers {A units of two fingers against B units of one fail} -body {
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good_nf2.ext] -centroid {DA DB}] status last
    list $status [string match "*unit sizes differ, DA sg13_lv_nmos W 5.00000 L 0.50000 um nf 2, DB sg13_lv_nmos W 5.00000 L 0.50000 um" $last]
} -result {1 1}

test layout-usage-no-check {no check chosen is a usage error} -body {
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good.ext]] status last
    list $status $last
} -result {2 {layout check FAIL: no check chosen}}

# RESISTOR ARRAYS

set resistor {-centroid {A1 B1} -order {A:A1 B:B1} -dummies -ring p}

test layout-res-good {rppd row DABBAABBAD with series chains and its claim passes} -body {
    lassign [case res_good {*}$resistor] status last output
    list $status [verdict $output centroid] [verdict $output {unit order}] [verdict $output dummies] [verdict $output ring]
} -result {0 pass pass pass pass}

test layout-res-chain-members {each series chain of four units is one member} -body {
    lassign [case res_good {*}$resistor] status last output
    regexp {centroid A1 B1: A1 \(\S+, \S+\) um 4 units, B1 \(\S+, \S+\) um 4 units} $output
} -result 1

test layout-res-swapped {two units swapped fail the unit order and the centroid} -body {
    lassign [case res_swapped {*}$resistor] status last
    list $status [string match "*centroid A1 B1 off by dx 1000.000 nm*unit order DBABAABBAD in the layout against DABBAABBAD claimed" $last]
} -result {1 1}

test layout-res-order-only {a mirrored order with coinciding centroids fails the unit order alone} -body {
    lassign [case res_mirrored {*}$resistor] status last output
    list $status [verdict $output centroid] $last
} -result {1 pass {layout check FAIL: unit order DBAABBAABD in the layout against DABBAABBAD claimed}}

test layout-res-no-claim {a cell without a pattern property fails the unit order} -body {
    lassign [case res_no_claim {*}$resistor] status last
    list $status [string match "*unit order, the cell has no pattern property" $last]
} -result {1 1}

test layout-res-claim-garbled {a pattern property with a question mark fails} -body {
    lassign [case res_claim_garbled {*}$resistor] status last
    list $status [string match "*unit order, pattern 'DAB?AABBAD' is garbled" $last]
} -result {1 1}

test layout-res-claim-letter {a pattern letter that -order does not name fails} -body {
    lassign [case res_claim_letter {*}$resistor] status last
    list $status [string match "*unit order, pattern letter C is not named" $last]
} -result {1 1}

test layout-res-claim-short {a claim one dummy short fails} -body {
    lassign [case res_claim_short {*}$resistor] status last
    list $status [string match "*unit order DABBAABBAD in the layout against DABBAABBA claimed" $last]
} -result {1 1}

test layout-res-joined {a B unit ending on an inner net of A joins the chains and fails} -body {
    lassign [case res_joined {*}$resistor] status last
    list $status [string match "*A1 and B1 are joined through resistors, unit order DA??AA??AD*" $last]
} -result {1 1}

test layout-res-shorted-unit {a unit shorted in metal inside a chain is off and fails} -body {
    lassign [case res_shorted_unit {*}$resistor] status last
    list $status [string match "*device at (10.50000, 2.00000) um on A1 is off*" $last]
} -result {1 1}

test layout-res-dummy-open {a dummy with its ends on two nets fails the dummy check} -body {
    lassign [case res_dummy_open -dummies] status last
    list $status [string match "*left end at x 0.50000 um is a unit, its terminals B and R1 are not tied together" $last]
} -result {1 1}

test layout-res-dummy-floating {a dummy with both ends on a net of its own fails, the ring net is named} -body {
    lassign [case res_dummy_floating {*}$resistor] status last output
    list $status [verdict $output centroid] [verdict $output {unit order}] $last
} -result {1 pass pass {layout check FAIL: dummies, rppd dummy at (0.50000, 2.00000) um has its ends on DF and DF, not on the ring net B}}

test layout-res-long-unit {one B unit 4.1 um long against 4 um fails the unit size} -body {
    lassign [case res_long_b -centroid {A1 B1}] status last
    list $status [string match "*unit sizes differ, A1 rppd W 1.00000 L 4.00000 um, B1 rppd W 1.00000 L 4.00000 um and rppd W 1.00000 L 4.10000 um" $last]
} -result {1 1}

test layout-res-two-rows {two rows, chains running through both, pass with a two-row claim} -body {
    lassign [case res_two_rows {*}$resistor] status last output
    list $status [verdict $output {unit order}] [verdict $output dummies]
} -result {0 pass pass}

test layout-res-turned {the rppd row turned by 90 degrees keeps its rows across the current} -body {
    lassign [case res_turned -centroid {A1 B1} -dummies -ring p] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-res-turned-order {the rppd row turned by 90 degrees keeps its claimed order} -body {
    lassign [case res_turned -order {A:A1 B:B1}] status last
    list $status $last
} -result {0 {layout check PASS}}

test layout-res-cut-line {an rppd line cut after its body net fails} -body {
    lassign [check -mag [file join $cases res_good.mag] -ext [file join $cases res_cut_line.ext] -dummies] status last
    list $status [string match "*has 11 fields, a resistor device line needs 19" $last]
} -result {1 1}

test layout-res-other-model {a resistor model that is not checked fails} -body {
    lassign [check -mag [file join $cases res_good.mag] -ext [file join $cases res_rhigh.ext] -dummies] status last
    list $status [string match "*is an rsubckt device rhigh, only rppd and cap_cmim are checked" $last]
} -result {1 1}

test layout-usage-order {-order with D, a lower-case letter or a letter twice is a usage error} -body {
    lmap value {{D:A1} {a:A1} {A:A1 A:B1}} {
        lindex [case res_good -order $value] 0
    }
} -result {2 2 2}

# CAPACITOR ARRAYS

set capacitor {-centroid {TA TB} -centroid {BA BB} -dummies -ring p}

test layout-cap-good {cap_cmim core ABBA/BAAB twice in a ring of dummies passes} -body {
    lassign [case cap_good {*}$capacitor] status last output
    list $status [verdict $output {centroid TA}] [verdict $output {centroid BA}] [verdict $output dummies] [verdict $output ring]
} -result {0 pass pass pass pass}

test layout-cap-lines {cap_cmim units are checked in lines both ways, six and six} -body {
    lassign [case cap_good -dummies] status last output
    string match "dummies: 12 rows, 36 devices*" [lindex [split $output "\n"] 1]
} -result 1

test layout-cap-ring-top {the ring of dummies missing its top side fails the dummy check} -body {
    lassign [case cap_ring_top {*}$capacitor] status last output
    list $status [verdict $output {centroid TA}] \
        [string match "*dummies, row at x 9.50000 um, top end at y 30.50000 um is a unit, its terminals TB and BB are not tied together" $last]
} -result {1 pass 1}

test layout-cap-ring-left {the ring of dummies missing its left side fails the dummy check} -body {
    lassign [case cap_ring_left {*}$capacitor] status last
    list $status [string match "*dummies, row at y 9.50000 um, left end at x 2.50000 um is a unit*" $last]
} -result {1 1}

test layout-cap-swapped {one A and one B unit swapped fail the centroid} -body {
    lassign [case cap_swapped {*}$capacitor] status last
    list $status [string match "*centroid TA TB off by dx 1750.000 nm dy 0.000 nm (TA-TB)*" $last]
} -result {1 1}

test layout-cap-dummy-on-plate {a corner dummy with its top plate on TA fails both checks} -body {
    lassign [case cap_dummy_on_ta {*}$capacitor] status last
    list $status [string match "*unequal units, TA 9 units, TB 8 units*left end at x 2.50000 um is a unit, its terminals TA and B*" $last]
} -result {1 1}

test layout-cap-bottom-plate {an A unit with its bottom plate on BB passes the top plates and fails the bottom} -body {
    lassign [case cap_bridge {*}$capacitor] status last output
    list $status [verdict $output {centroid TA}] $last
} -result {1 pass {layout check FAIL: centroid BA BB, unequal units, BA 7 units, BB 9 units}}

test layout-cap-no-ring {a cap array without a tap ring fails the ring check} -body {
    lassign [case cap_unring {*}$capacitor] status last
    list $status $last
} -result {1 {layout check FAIL: ring p, no psubdiff/psubdiffcont in the cell}}

set claimedCapacitor [concat $capacitor -order {{A:TA B:TB}}]

test layout-cap-claimed {cap_good with its claimed pattern passes the order} -body {
    lassign [case cap_claimed {*}$claimedCapacitor] status last output
    list $status [verdict $output {unit order}]
} -result {0 pass}

test layout-cap-corner-missing {an array without its top right dummy fails, whatever the claim says} -body {
    lassign [case cap_corner_missing {*}$claimedCapacitor] status last output
    list $status [verdict $output {centroid TA}] [verdict $output {unit order}] $last
} -result {1 pass pass {layout check FAIL: dummies, cap_cmim array of 6 by 6 places misses 1 place, first at (37.50000, 37.50000) um}}

test layout-cap-corner-missing-first {an array without its bottom left dummy fails} -body {
    lassign [case cap_corner_missing_first {*}$claimedCapacitor] status last output
    list $status [verdict $output {unit order}] $last
} -result {1 pass {layout check FAIL: dummies, cap_cmim array of 6 by 6 places misses 1 place, first at (2.50000, 2.50000) um}}

test layout-cap-cut-line {a cap_cmim line without its last field fails} -body {
    lassign [check -mag [file join $cases cap_good.mag] -ext [file join $cases cap_cut_line.ext] -dummies] status last
    list $status [string match "*has 15 fields, a capacitor device line needs 16" $last]
} -result {1 1}

test layout-cap-wide {a cap_cmim given w 6 um on a 5 um plate fails} -body {
    lassign [check -mag [file join $cases cap_good.mag] -ext [file join $cases cap_wide.ext] -dummies] status last
    list $status [string match "*has l 1000 w 1200 in the .ext but a plate of 1000 by 1000 in the .mag" $last]
} -result {1 1}

# MIRRORS

test layout-mirror-good {one reference unit centred among 20 outputs passes at 1:20} -body {
    lassign [case mirror_good -centroid {G:1 DA:20} -dummies -ring p] status last output
    list $status [verdict $output centroid] [verdict $output dummies]
} -result {0 pass pass}

# Gate centres at x = 400 k + 50 and y = 1500 j + 500 units. The outputs fill
# columns 1 to 7 of three rows, so both means are x 1650, y 2000 units.
test layout-mirror-hand {mirror centroids against the hand values} -body {
    lassign [case mirror_good -centroid {G:1 DA:20}] status last output
    regexp {G \(8.25000, 10.00000\) um 1 unit, DA \(8.25000, 10.00000\) um 20 units} $output
} -result 1

test layout-mirror-order {the ratio is read per member, in either order} -body {
    list [lindex [case mirror_good -centroid {DA:20 G:1}] 0] [lindex [case mirror_good -centroid {G:20 DA:1}] 0]
} -result {0 1}

test layout-mirror-moved {one output unit moved to the row end fails the centroid} -body {
    lassign [case mirror_moved -centroid {G:1 DA:20} -dummies] status last output
    list $status [verdict $output dummies] [string match "*centroid G DA off by dx 2100.000 nm dy 0.000 nm (G-DA)" $last]
} -result {1 pass 1}

test layout-mirror-19 {19 outputs against a stated 1:20 fail the ratio} -body {
    lassign [case mirror_19 -centroid {G:1 DA:20}] status last
    list $status [string match "*units not in the ratio 1:20, G 1 unit, DA 19 units*" $last]
} -result {1 1}

test layout-mirror-three-refs {three reference units and 18 outputs pass at 1:6 and fail at 1:20} -body {
    list [lindex [case mirror_two_refs -centroid {G:1 DA:6}] 0] [lindex [case mirror_two_refs -centroid {G:1 DA:20}] 0]
} -result {0 1}

test layout-mirror-unstated {without counts the 1:20 mirror fails as unequal units} -body {
    lassign [case mirror_good -centroid {G DA}] status last
    list $status [string match "*unequal units, G 1 unit, DA 20 units" $last]
} -result {1 1}

test layout-usage-ratio {a count on one member only, a zero or a fraction is a usage error} -body {
    lmap value {{G:1 DA} {G:0 DA:20} {G:1 DA:2.5}} {
        lindex [case mirror_good -centroid $value] 0
    }
} -result {2 2 2}

# TRANSMISSION GATES

test layout-tg-good {NMOS in a p ring and PMOS in an n ring pass both ring checks} -body {
    lassign [case tg_good -dummies -ring p -ring n] status last output
    list $status [verdict $output {ring p}] [verdict $output {ring n}]
} -result {0 pass pass}

test layout-tg-swapped {rings of the wrong polarity around each half fail both} -body {
    lassign [case tg_swapped -ring p -ring n] status last
    list $status [string match "*ring p open, gate at (0.25000, 2.50000) um*ring n open, gate at (0.25000, 17.50000) um*" $last]
} -result {1 1}

test layout-tg-no-pmos {an n ring with no PMOS to enclose fails} -body {
    lassign [case tg_nmos_only -ring p -ring n] status last output
    list $status [verdict $output {ring p}] $last
} -result {1 pass {layout check FAIL: ring n has no pmos device to enclose}}

test layout-tg-dummy-on-a {an NMOS dummy gated by its bulk with a diffusion on A fails} -body {
    lassign [case tg_dummy_on_a -dummies -ring p -ring n] status last output
    list $status [verdict $output {ring p}] $last
} -result {1 pass {layout check FAIL: dummies, dummy at (6.25000, 2.50000) um has its diffusion on A, which active devices reach}}

cleanupTests

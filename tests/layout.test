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

test layout-dead-unit {an A unit with its gate on the bulk fails} -body {
    lassign [case dead_unit -centroid {DA DB} -dummies] status last output
    list $status [verdict $output dummies] $last
} -result {1 pass {layout check FAIL: centroid DA DB, device at (16.25000, 2.50000) um on DA is off}}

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

test layout-dummies-off-source {dummies with the gate on B and both diffusions on S pass} -body {
    lassign [case dummy_off_s {*}$all] status last output
    list $status $last [verdict $output dummies]
} -result {0 {layout check PASS} pass}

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
    list $status [string match "*line 34 has a perimeter of 21 for an area of 68000, the line is cut short" $last]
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
    list $status [string match "*line 29 has a bad nf" $last]
} -result {1 1}

test layout-size-fingers {A units of two fingers against B units of one fail} -body {
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good_nf2.ext] -centroid {DA DB}] status last
    list $status [string match "*unit sizes differ, DA sg13_lv_nmos W 5.00000 L 0.50000 um nf 2, DB sg13_lv_nmos W 5.00000 L 0.50000 um" $last]
} -result {1 1}

test layout-usage-no-check {no check chosen is a usage error} -body {
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good.ext]] status last
    list $status $last
} -result {2 {layout check FAIL: no check chosen}}

cleanupTests

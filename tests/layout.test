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
# Unit 1 has an L-shaped gate of two rectangles:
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

test layout-usage-no-check {no check chosen is a usage error} -body {
    lassign [check -mag [file join $cases good.mag] -ext [file join $cases good.ext]] status last
    list $status $last
} -result {2 {layout check FAIL: no check chosen}}

cleanupTests

set here [file dirname [file normalize [info script]]]
set stamp 1700000000
set pitch 400 ;# gate to gate, internal units of 5 nm
set length 100
set width 1000
set cases {}

# DEVICES

proc unit {x y gate drain {source S} args} {
    set device [dict create x $x y $y l $::length w $::width model sg13_lv_nmos \
        gate $gate one $drain two $source]
    dict merge $device $args
}

# One row from a pattern such as DABBAD, D being a dummy tied to the bulk B
proc row {pattern {y 0}} {
    set devices {}
    set x 0
    foreach letter [split $pattern ""] {
        if {$letter eq "D"} {
            lappend devices [unit $x $y B B B]
        } else {
            lappend devices [unit $x $y G$letter D$letter]
        }
        incr x $::pitch
    }
    return $devices
}

proc move {devices index dx dy} {
    set device [lindex $devices $index]
    dict incr device x $dx
    dict incr device y $dy
    lset devices $index $device
}

proc retie {devices index args} {
    lset devices $index [dict merge [lindex $devices $index] $args]
}

proc shift {devices from dx} {
    for {set index $from} {$index < [llength $devices]} {incr index} {
        set devices [move $devices $index $dx 0]
    }
    return $devices
}

# Units of another size, centred on the gate centre of a 100 by 1000 unit.
# The letters pick units by their gate net GA, GB and so on, * takes every device.
proc resize {devices letters args} {
    set result {}
    foreach device $devices {
        set gate [dict get $device gate]
        if {$letters eq "*" || ($gate ne "B" && [string index $gate end] in $letters)} {
            set device [dict merge $device $args]
            dict incr device x [expr {($::length - [dict get $device l]) / 2}]
            dict incr device y [expr {($::width - [dict get $device w]) / 2}]
        }
        lappend result $device
    }
    return $result
}

proc stack {args} {
    set devices {}
    set y 0
    foreach pattern $args {
        lappend devices {*}[row $pattern $y]
        incr y 1500
    }
    return $devices
}

proc ring_of {devices} {
    ring_layers [dict values [ring_sides [box_of $devices]]]
}

# MOS current runs along x, rppd current along y, cap_cmim plates are square
proc gate_rects {device} {
    if {[dict exists $device rects]} {
        return [dict get $device rects]
    }
    if {[kind $device] eq "res"} {
        dict with device {
            return [list [list $x $y [expr {$x + $w}] [expr {$y + $l}]]]
        }
    }
    dict with device {
        list [list $x $y [expr {$x + $l}] [expr {$y + $w}]]
    }
}

proc kind {device} {
    expr {[dict exists $device kind] ? [dict get $device kind] : "mos"}
}

# Bulk of a MOS device and ring net of an rppd, B unless given
proc bulk {device} {
    expr {[dict exists $device bulk] ? [dict get $device bulk] : "B"}
}

# RINGS

proc box_of {devices} {
    set box {}
    foreach device $devices {
        foreach rect [gate_rects $device] {
            lassign $rect x1 y1 x2 y2
            set rect [list [expr {$x1 - 60}] [expr {$y1 - 74}] [expr {$x2 + 60}] [expr {$y2 + 74}]]
            if {$box eq {}} {
                set box $rect
            } else {
                lassign $box a b c d
                set box [list [expr {min($a, [lindex $rect 0])}] [expr {min($b, [lindex $rect 1])}] \
                    [expr {max($c, [lindex $rect 2])}] [expr {max($d, [lindex $rect 3])}]]
            }
        }
    }
    return $box
}

# Closed ring of four sides, each cut into alternating tap and contact pieces
proc ring_sides {box {margin 200} {thickness 68}} {
    lassign $box x1 y1 x2 y2
    set ox1 [expr {$x1 - $margin - $thickness}]
    set oy1 [expr {$y1 - $margin - $thickness}]
    set ox2 [expr {$x2 + $margin + $thickness}]
    set oy2 [expr {$y2 + $margin + $thickness}]
    set ix1 [expr {$ox1 + $thickness}]
    set iy1 [expr {$oy1 + $thickness}]
    set ix2 [expr {$ox2 - $thickness}]
    set iy2 [expr {$oy2 - $thickness}]
    dict create \
        bottom [list $ox1 $oy1 $ox2 $iy1] \
        top [list $ox1 $iy2 $ox2 $oy2] \
        left [list $ox1 $iy1 $ix1 $iy2] \
        right [list $ix2 $iy1 $ox2 $iy2]
}

proc pieces {rect} {
    lassign $rect x1 y1 x2 y2
    set taps {}
    set contacts {}
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    set from [expr {$horizontal ? $x1 : $y1}]
    set to [expr {$horizontal ? $x2 : $y2}]
    set step 200
    set count 0
    for {set a $from} {$a < $to} {incr a $step} {
        set b [expr {min($a + $step, $to)}]
        set piece [expr {$horizontal ? [list $a $y1 $b $y2] : [list $x1 $a $x2 $b]}]
        if {$count % 2} {
            lappend contacts $piece
        } else {
            lappend taps $piece
        }
        incr count
    }
    list $taps $contacts
}

proc ring_layers {sides {side p}} {
    set taps {}
    set contacts {}
    foreach rect $sides {
        lassign [pieces $rect] t c
        lappend taps {*}$t
        lappend contacts {*}$c
    }
    dict create ${side}subdiff $taps ${side}subdiffcont $contacts
}

# WRITERS

proc nets_of {devices} {
    set nets {}
    foreach device $devices {
        foreach net [list [dict get $device gate] [dict get $device one] [dict get $device two] [bulk $device]] {
            if {$net ne "" && $net ni $nets && $net ne "B"} {
                lappend nets $net
            }
        }
    }
    lappend nets B
}

proc write_file {name text} {
    set f [open [file join $::here $name] w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

proc mag_text {devices rings {properties {}}} {
    set text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp $::stamp\n"
    set layers [dict create nmos {} ndiff {} pmos {} pdiff {} poly {} ppolyres {} mimcap {} mimcapcontact {}]
    foreach device $devices {
        lassign [lindex [gate_rects $device] 0] x1 y1 x2 y2
        switch -- [kind $device] {
            res {
                dict lappend layers ppolyres [list $x1 $y1 $x2 $y2]
                dict lappend layers poly [list $x1 [expr {$y1 - 100}] $x2 $y1] [list $x1 $y2 $x2 [expr {$y2 + 100}]]
                continue
            }
            cap {
                dict lappend layers mimcap [list $x1 $y1 $x2 [expr {$y1 + 20}]] [list $x1 [expr {$y2 - 20}] $x2 $y2] \
                    [list $x1 [expr {$y1 + 20}] [expr {$x1 + 20}] [expr {$y2 - 20}]] \
                    [list [expr {$x2 - 20}] [expr {$y1 + 20}] $x2 [expr {$y2 - 20}]]
                dict lappend layers mimcapcontact [list [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]]
                continue
            }
        }
        set type [expr {[string match *pmos* [dict get $device model]] ? "p" : "n"}]
        dict lappend layers ${type}mos {*}[gate_rects $device]
        if {[dict exists $device rects]} {
            continue
        }
        dict lappend layers ${type}diff [list [expr {$x1 - 60}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + 60}] $y2]
        dict lappend layers poly [list $x1 [expr {$y1 - 74}] $x2 $y1] [list $x1 $y2 $x2 [expr {$y2 + 74}]]
    }
    set layers [dict merge $layers $rings]
    dict for {layer rects} $layers {
        if {$rects eq {}} {
            continue
        }
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join $rect { }]\n"
        }
    }
    append text "<< labels >>\n"
    set number 0
    foreach net [nets_of $devices] {
        incr number
        append text "rlabel metal1 [expr {-200 - 40 * $number}] -400 [expr {-170 - 40 * $number}] -370 0 $net\n"
        append text "port $number nsew\n"
    }
    if {$properties ne {}} {
        append text "<< properties >>\n"
        dict for {key value} $properties {
            append text "string $key $value\n"
        }
    }
    append text "<< end >>\n"
}

proc ext_text {devices} {
    set text "timestamp $::stamp\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"
    append text "resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000\n"
    append text "parameters sg13_lv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd\n"
    set models [lsort -unique [lmap device $devices {dict get $device model}]]
    foreach {model line} {
        sg13_lv_pmos "sg13_lv_pmos l=l w=w a1=as p1=ps a2=ad p2=pd" rppd "rppd w=w l=l" cap_cmim "cap_cmim w=w l=l"
    } {
        if {$model in $models} {
            append text "parameters $line\n"
        }
    }
    set nets [nets_of $devices]
    set number 0
    foreach net $nets {
        incr number
        set x [expr {-200 - 40 * $number}]
        append text "port \"$net\" $number $x -400 [expr {$x + 30}] -370 metal1\n"
    }
    set number 0
    foreach net $nets {
        incr number
        set x [expr {-200 - 40 * $number}]
        append text "node \"$net\" 12 250.5 $x -400 metal1 [lrepeat 24 0]\n"
    }
    append text "substrate \"sub!\" 0 0 -1073741817 -1073741817 space [lrepeat 24 0]\n"
    foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
        append text "cap \"$a\" \"$b\" 12.5\n"
    }
    foreach device $devices {
        set kind [kind $device]
        dict with device {
            switch -- $kind {
                res {
                    append text "device rsubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] w=$w l=$l\
                        \"[bulk $device]\" \"$gate\" 0 0 \"$one\" 200 17200,572 \"$two\" 200 17200,572\n"
                }
                cap {
                    append text "device csubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] w=$w l=$l\
                        \"None\" \"$one\" 0 0 \"$two\" 0 1000000,4000\n"
                }
                default {
                    append text "device msubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] l=$l w=$w\
                        \"[bulk $device]\" \"$gate\" 200 0 \"$one\" 1000 68000,2136 \"$two\" 1000 68000,2136\n"
                }
            }
        }
    }
    return $text
}

proc cell {name purpose devices {rings {}} {properties {}}} {
    write_file $name.mag [mag_text $devices $rings $properties]
    write_file $name.ext [ext_text $devices]
    lappend ::cases $name $purpose
}

proc damage {from to purpose edit} {
    set f [open [file join $::here $from]]
    set text [read $f]
    close $f
    set damaged [apply [list text $edit] $text]
    if {$damaged eq $text} {
        error "damage to $to changed nothing"
    }
    write_file $to $damaged
    lappend ::cases $to $purpose
}

# CASES

set good [row DABBAD]
set ring [ring_layers [dict values [ring_sides [box_of $good]]]]
cell good "ABBA row with tied dummies in a closed p ring" $good $ring
cell aabb "AABB row, centroids apart" [row DAABBD] $ring

set sides [ring_sides [box_of $good]]
lassign [dict get $sides right] x1 y1 x2 y2
set gapped [dict replace $sides right [list $x1 $y1 $x2 [expr {$y1 + 300}]] gap [list $x1 [expr {$y1 + 400}] $x2 $y2]]
cell ring_gap "right side of the ring broken for 100 units" $good [ring_layers [dict values $gapped]]

# Bottom side stops where the right side begins, so they meet at one corner point
lassign [dict get $sides bottom] bx1 by1 bx2 by2
set cornered [dict replace $sides bottom [list $bx1 $by1 $x1 $by2] right [list $x1 $by2 $x2 $y2]]
cell ring_corner "bottom and right sides touch only at a corner" $good [ring_layers [dict values $cornered]]

set alone [ring_sides {0 0 1000 1000}]
cell ring_alone "closed ring, no devices" {} [ring_layers [dict values $alone]]
lassign [dict get $alone top] tx1 ty1 tx2 ty2
cell ring_alone_open "ring with a gap in the top side, no devices" {} \
    [ring_layers [dict values [dict replace $alone top [list $tx1 $ty1 [expr {$tx1 + 400}] $ty2] gap [list [expr {$tx1 + 500}] $ty1 $tx2 $ty2]]]]

# Eight units per member, one A unit moved, mean shift is move/8 units of 5 nm
set octet [row ABBAABBAABBAABBA]
cell shift_x9 "one A unit moved 9 units in x, 5.625 nm" [move $octet 0 9 0]
cell shift_x8 "one A unit moved 8 units in x, 5.000 nm" [move $octet 0 8 0]
cell shift_x8_y9 "one A unit moved 8 in x and 9 in y" [move $octet 0 8 9]
cell shift_x9_y8 "one A unit moved 9 in x and 8 in y" [move $octet 0 9 8]
cell shift_x8_y8 "one A unit moved 8 in x and 8 in y, both at the limit" [move $octet 0 8 8]

set triple [row ABCCBAABCCBAABCCBAABCCBA]
cell triple_first "A up 0.625, B down 0.5 units, worst pair A-B" [move [move $triple 0 5 0] 1 -4 0]
cell triple_last "B up 0.625, C down 0.5 units, worst pair B-C" [move [move $triple 1 5 0] 2 -4 0]

cell no_left_dummy "row ABBAD" [row ABBAD] $ring
cell no_right_dummy "row DABBA" [row DABBA] $ring
set long [row DABBAD]
lset long 0 [dict replace [lindex $long 0] l 120]
cell long_dummy "left dummy 120 units long, units 100" $long $ring
cell short_row "row of two tied dummies" [row DD] $ring

# UNEQUAL MEMBERS

set rows [stack DBBBBD DAAAAD DBBBBD]
cell count_4a_8b "rows BBBB, AAAA, BBBB, four A units against eight B" $rows [ring_of $rows]
set rows [stack DAAAAD DBBBBD DAAAAD]
cell count_8a_4b "rows AAAA, BBBB, AAAA, eight A units against four B" $rows [ring_of $rows]

set floating [row DABBAABBAABBAABBAD]
foreach index {1 8 9 16} {
    set floating [retie $floating $index one DF]
}
cell floating_drains "four A units of 16 with their drains on a floating net DF, symmetric" $floating [ring_of $floating]
set short [retie [row DABBAABBAABBAABBAD] 2 one DF]
cell one_short_b "one B unit of eight with its drain on DF" $short [ring_of $short]

cell narrow_a "A units 100 by 400, B units 100 by 1000, gate centres kept" [resize [row DABBAD] A w 400]
cell narrow_b "B units 100 by 400, A units 100 by 1000, gate centres kept" [resize [row DABBAD] B w 400]
cell short_a "A units 24 by 1000 (0.12 um), B units 100 by 1000" [resize [row DABBAD] A l 24]
cell wide_b_by_one "B units 100 by 1001, one grid step wider than A" [resize [row DABBAD] B w 1001]

set mixed {}
foreach y {0 1500 3000} {
    lappend mixed [unit 0 [expr {$y + 400}] GB DB S w 200] [unit 400 [expr {$y + 200}] GA DA S w 600] \
        [unit 800 [expr {$y + 400}] GB DB S w 200]
}
cell rows_3um_1um "three rows of B A B, A one unit of 100 by 600, B two of 100 by 200" $mixed

# SHORTED MEMBERS

set bridge [retie [row DABABAD] 3 gate GA one DA two DB]
cell bridge "row DABXBAD, X with its drain on DA and its source on DB" $bridge [ring_of $bridge]

# GATE NETS OF MATCHED UNITS

set gated [row DABBAABBAD]
cell gate_swapped "row DABBAABBAD, the second A unit with its gate on GB" [retie $gated 4 gate GB] [ring_of $gated]
cell gate_mostly_swapped "row DABBAABBAD, three of the four A units with their gates on GB" \
    [retie [retie [retie $gated 1 gate GB] 4 gate GB] 5 gate GB] [ring_of $gated]
set cascode [lmap device $gated {
    expr {[dict get $device gate] eq "B" ? $device : [dict replace $device gate G]}
}]
cell cascode_good "row DABBAABBAD, A and B units sharing the gate G" $cascode [ring_of $cascode]

# ACTIVE DEVICES AT THE ROW ENDS

set ends [row DABBAD]
set ends [retie [retie $ends 0 gate DA one DA two S] 5 gate DA one DA two S]
cell diode_ends "both row ends diode-connected on DA" $ends $ring
set ends [row DABBAD]
set ends [retie [retie $ends 0 gate GA one GA two B] 5 gate GA one B two GA]
cell ga_ends "both row ends with gate and one diffusion on GA, the other on B" $ends $ring
set mirror [list [unit 0 0 R R] [unit 400 0 R O] [unit 800 0 R O] [unit 1200 0 R R]]
cell mirror_no_dummies "mirror row ROOR, no dummies, the ends are the diode-connected reference" $mirror [ring_of $mirror]
set shared [row DABBAD]
set shared [retie [retie $shared 0 one DA two B] 5 one DA two B]
cell dummies_on_da "both dummies off, each with one diffusion on DA" $shared $ring

# DUMMIES AWAY FROM THE ROW

set away [move [row DABBAD] 0 -1000 0]
cell dummy_away "left dummy 1000 units (5 um) from its row" $away [ring_of $away]
set gap [shift [row DABBAD] 3 240]
cell gap_middle "gap of 240 units (1.2 um) in the middle of the row" $gap [ring_of $gap]
set dead [retie $octet 7 gate B]
cell dead_unit "one A unit of eight with its gate on the bulk B, so it carries no current" [concat [row D] [shift $dead 0 400] [shift [row D] 0 6800]]
set far [move [row DABBAD] 0 -1 0]
cell dummy_far_1 "left dummy one grid step (5 nm) beyond the pitch, at the limit" $far [ring_of $far]
set far [move [row DABBAD] 0 -2 0]
cell dummy_far_2 "left dummy two grid steps beyond the pitch" $far [ring_of $far]
set near [move [row DABBAD] 0 2 0]
cell dummy_near_2 "left dummy two grid steps inside the pitch" $near [ring_of $near]

# DUMMIES ON SIGNAL NETS

set loaded [retie [row DABBAD] 5 two S]
cell dummy_source_s "right dummy off with its second diffusion on the source S" $loaded $ring
set loaded [retie [row DABBAD] 0 gate GA one GA two GA]
cell dummy_on_ga "left dummy with its gate and both diffusions on the input GA" $loaded $ring

# GOOD LAYOUTS

set off [row DABBAD]
set off [retie [retie $off 0 one S two S] 5 one S two S]
cell dummy_off_s "dummies with the gate on B and both diffusions on S" $off $ring
set square {}
foreach letter [split DABBAD ""] x {0 1400 2800 4200 5600 7000} {
    set gate [expr {$letter eq "D" ? "B" : "G$letter"}]
    set drain [expr {$letter eq "D" ? "B" : "D$letter"}]
    set source [expr {$letter eq "D" ? "B" : "S"}]
    lappend square [unit $x 0 $gate $drain $source l 1000]
}
cell square "row DABBAD of square 1000 by 1000 gates at a pitch of 1400" $square [ring_of $square]
set blocks [concat [row DABBAD] [shift [resize [row DCEECD] * w 400] 0 2800]]
cell two_blocks "row DABBAD and, on the same gate centre line, a row DCEECD of 100 by 400 units" $blocks [ring_of $blocks]

# Four A units, the first with an L-shaped gate of area 120000
set hand [list [unit 0 0 GA DA S w 1200 rects {{0 0 100 1000} {100 0 300 100}}]]
foreach x {400 1300 2100} {
    lappend hand [unit $x 0 GA DA]
}
foreach x {800 1700 2500 2900} {
    lappend hand [unit $x 0 GB DB]
}
cell hand "A centroid worked by hand in layout.test" $hand

# RESISTOR ARRAYS

# rppd strips 200 wide and 800 long at a pitch of 400. Each member is a series
# chain from X1 to X2 through inner nets Xn1, Xn2 and so on, dummies tied to B.
proc resistor_row {pattern {y 0} {pitch 400}} {
    set devices {}
    set x 0
    set next [dict create]
    set count [dict create]
    foreach letter [split $pattern ""] {
        dict incr count $letter
    }
    set body 0
    foreach letter [split $pattern ""] {
        incr body
        set unit [dict create kind res model rppd x $x y $y w 200 l 800 gate R$body]
        if {$letter eq "D"} {
            lappend devices [dict merge $unit {one B two B}]
        } else {
            set index [expr {[dict exists $next $letter] ? [dict get $next $letter] : 0}]
            set total [dict get $count $letter]
            set one [expr {$index == 0 ? "${letter}1" : "${letter}n$index"}]
            set two [expr {$index == $total - 1 ? "${letter}2" : "${letter}n[expr {$index + 1}]"}]
            dict set next $letter [expr {$index + 1}]
            lappend devices [dict merge $unit [dict create one $one two $two]]
        }
        incr x $pitch
    }
    return $devices
}

set resistors [resistor_row DABBAABBAD]
set claim [dict create pattern DABBAABBAD]
cell res_good "rppd row DABBAABBAD, A and B four units in series each, claim DABBAABBAD" \
    $resistors [ring_of $resistors] $claim
cell res_swapped "rppd row DBABAABBAD, the first A and B swapped, claim DABBAABBAD" \
    [resistor_row DBABAABBAD] [ring_of $resistors] $claim
cell res_mirrored "rppd row DBAABBAABD, centroids still together, claim DABBAABBAD" \
    [resistor_row DBAABBAABD] [ring_of $resistors] $claim
cell res_no_claim "res_good without its pattern property" $resistors [ring_of $resistors]
cell res_claim_garbled "res_good claiming DAB?AABBAD" $resistors [ring_of $resistors] [dict create pattern DAB?AABBAD]
cell res_claim_letter "res_good claiming DACBAABBAD, C named nowhere" $resistors [ring_of $resistors] [dict create pattern DACBAABBAD]
cell res_claim_short "res_good claiming DABBAABBA, one dummy short" $resistors [ring_of $resistors] [dict create pattern DABBAABBA]
set joined [retie $resistors 2 two An1]
cell res_joined "second unit of B ends on the inner net An1 of A, joining the chains" $joined [ring_of $joined] $claim
set shorted [retie $resistors 5 one An2 two An2]
cell res_shorted_unit "third A unit with both ends on An2, shorted in metal" $shorted [ring_of $shorted] $claim
set open [retie $resistors 0 one B two R1]
cell res_dummy_open "left dummy with one end on B and the other on its body net" $open [ring_of $open] $claim
set floating [retie $resistors 0 one DF two DF]
cell res_dummy_floating "left dummy with both ends on DF, joined to each other and to nothing else" \
    $floating [ring_of $floating] $claim
set long [resistor_row DABBAABBAD]
set long [lreplace $long 3 3 [dict merge [lindex $long 3] {l 820 y -10}]]
cell res_long_b "one B unit 820 long against 800, centre kept" $long [ring_of $long] $claim
set stacked [resistor_row DABBADDBAABD]
for {set index 6} {$index < 12} {incr index} {
    set stacked [move $stacked $index -2400 1200]
}
cell res_two_rows "rows DABBAD and DBAABD above it, each member one chain of four units through both rows" $stacked [ring_of $stacked] [dict create pattern DABBAD/DBAABD]

# CAPACITOR ARRAYS

# cap_cmim squares of 1000 at a pitch of 1400, plates TX and BX, dummies on B
proc capacitor_grid {rows} {
    set devices {}
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row ""] {
            set unit [dict create kind cap model cap_cmim x $x y $y w 1000 l 1000 gate ""]
            if {$letter eq "D"} {
                lappend devices [dict merge $unit {one B two B}]
            } else {
                lappend devices [dict merge $unit [dict create one T$letter two B$letter]]
            }
            incr x 1400
        }
        incr y 1400
    }
    return $devices
}

set grid {DDDDDD DABBAD DBAABD DABBAD DBAABD DDDDDD}
set capacitors [capacitor_grid $grid]
cell cap_good "cap_cmim 4 by 4 core ABBA/BAAB/ABBA/BAAB in a ring of dummies" $capacitors [ring_of $capacitors]
set topless [capacitor_grid [lrange $grid 0 end-1]]
cell cap_ring_top "cap_good without the top row of dummies" $topless [ring_of $capacitors]
set leftless [capacitor_grid [lmap row $grid {string range $row 1 end}]]
cell cap_ring_left "cap_good without the left column of dummies" $leftless [ring_of $capacitors]
cell cap_swapped "second row DBABAD, one A and one B swapped" [capacitor_grid {DDDDDD DBABAD DBAABD DABBAD DBAABD DDDDDD}] \
    [ring_of $capacitors]
set plate [retie $capacitors 0 one TA]
cell cap_dummy_on_ta "corner dummy with its top plate on TA" $plate [ring_of $capacitors]
set bridged [retie $capacitors 7 two BB]
cell cap_bridge "one A unit with its bottom plate on BB" $bridged [ring_of $capacitors]
cell cap_unring "cap_good without a tap ring" $capacitors
set claimed [dict create pattern [join $grid /]]
cell cap_claimed "cap_good with its pattern claimed" $capacitors [ring_of $capacitors] $claimed
set cornerless [lrange $capacitors 0 end-1]
cell cap_corner_missing "cap_good without its top right dummy, the claim DDDDDD/.../DDDDD to match" \
    $cornerless [ring_of $capacitors] [dict create pattern [join [lreplace $grid end end DDDDD] /]]
set cornerless [lrange $capacitors 1 end]
cell cap_corner_missing_first "cap_good without its bottom left dummy, the claim DDDDD/.../DDDDDD to match" \
    $cornerless [ring_of $capacitors] [dict create pattern [join [lreplace $grid 0 0 DDDDD] /]]

# MIRRORS

# Reference units R are diode-connected on G, output units T drain into DA
proc mirror_grid {rows} {
    set devices {}
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row ""] {
            switch -- $letter {
                D {lappend devices [unit $x $y B B B]}
                R {lappend devices [unit $x $y G G]}
                T {lappend devices [unit $x $y G DA]}
            }
            incr x $::pitch
        }
        incr y 1500
    }
    return $devices
}

set mirror [mirror_grid {DTTTTTTTD DTTTRTTTD DTTTTTTTD}]
cell mirror_good "mirror rows TTTTTTT, TTTRTTT, TTTTTTT with dummies, 1 reference unit and 20 outputs" $mirror [ring_of $mirror]
cell mirror_moved "middle row DTTRTTTTD, one output unit moved from its left side to its right end" \
    [mirror_grid {DTTTTTTTD DTTRTTTTD DTTTTTTTD}] [ring_of $mirror]
cell mirror_19 "mirror rows TTTTTTT, TTTRTTT, TTTTTTT with the centre unit of the top row a dummy" \
    [mirror_grid {DTTTTTTTD DTTTRTTTD DTTTDTTTD}] [ring_of $mirror]
cell mirror_two_refs "rows TTTTTTT, TTRRRTT, TTTTTTT, three reference units and 18 outputs, 1:6" \
    [mirror_grid {DTTTTTTTD DTTRRRTTD DTTTTTTTD}] [ring_of $mirror]

# Two rows TTTRTTT, as the tail mirror draws them. Unit 4 is the lower
# reference and unit 10 an output of the upper row.
set twin [mirror_grid {DTTTRTTTD DTTTRTTTD}]
cell mirror_twin "rows TTTRTTT and TTTRTTT, 2 reference units and 12 outputs, 1:6" $twin [ring_of $twin]
cell mirror_reference_on_s "mirror_twin with the lower reference gated by S, its drain still on G, so 12:1" \
    [retie $twin 4 gate S] [ring_of $twin]
cell mirror_output_diode "mirror_twin with one output unit gated by its drain DA" [retie $twin 10 gate DA] [ring_of $twin]

# TRANSMISSION GATES

# NMOS row in a p ring below a PMOS row in an n ring
proc gate_rows {} {
    set nmos [list [unit 0 0 B B B] [unit 400 0 CK A Z] [unit 800 0 CK Z A] [unit 1200 0 B B B]]
    set pmos {}
    foreach device [list [unit 0 3000 V V V] [unit 400 3000 CKB A Z] [unit 800 3000 CKB Z A] [unit 1200 3000 V V V]] {
        lappend pmos [dict merge $device {model sg13_lv_pmos bulk V}]
    }
    list $nmos $pmos
}
lassign [gate_rows] nmos pmos
set pring [ring_layers [dict values [ring_sides [box_of $nmos]]] p]
set nring [ring_layers [dict values [ring_sides [box_of $pmos]]] n]
cell tg_good "transmission gate, NMOS in a p ring, PMOS above in an n ring" [concat $nmos $pmos] [dict merge $pring $nring]
set pswap [ring_layers [dict values [ring_sides [box_of $pmos]]] p]
set nswap [ring_layers [dict values [ring_sides [box_of $nmos]]] n]
cell tg_swapped "transmission gate with the p ring around the PMOS and the n ring around the NMOS" \
    [concat $nmos $pmos] [dict merge $pswap $nswap]
cell tg_nmos_only "tg_good without its PMOS devices, both rings kept" $nmos [dict merge $pring $nring]
cell tg_dummy_on_a "tg_good with the right NMOS dummy gated by B and its first diffusion on A" \
    [concat [retie $nmos 3 one A] $pmos] [dict merge $pring $nring]

# DAMAGED COPIES

# Last line cut where marker first appears in it, newline kept
proc cut_last_line {text marker} {
    set lines [split [string trimright $text "\n"] "\n"]
    set last [lindex $lines end]
    set cut [string first $marker $last]
    string cat [join [lrange $lines 0 end-1] "\n"] "\n" [string range $last 0 $cut-1] "\n"
}

damage good.mag good_no_end.mag "good.mag without its last three lines" {
    string cat [join [lrange [split $text "\n"] 0 end-4] "\n"] "\n"
}
damage good.mag good_garbled.mag "one rect line with a letter in a number" {
    regsub {\nrect (-?\d+) (-?\d+) 1(\d+)} $text "\nrect \\1 \\2 l\\3"
}
damage good.mag good_magscale.mag "magscale 1 1" {
    string map {"magscale 1 2" "magscale 1 1"} $text
}
damage good.mag good_no_magscale.mag "no magscale line, coordinates left at 5 nm" {
    string map {"magscale 1 2\n" ""} $text
}
damage good.mag good_lambda.mag "good.mag as Magic writes it in lambda, no magscale line" {
    set lines {}
    foreach line [split [string map {"magscale 1 2\n" ""} $text] "\n"] {
        if {[lindex $line 0] eq "rect"} {
            set line "rect [lmap value [lrange $line 1 4] {expr {$value / 2}}]"
        }
        lappend lines $line
    }
    join $lines "\n"
}
damage good.ext good_lost_devices.ext "good.ext without its last two device lines" {
    set lines [split [string trimright $text "\n"] "\n"]
    string cat [join [lrange $lines 0 end-2] "\n"] "\n"
}
damage good.ext good_cut_line.ext "good.ext cut in the middle of its last line" {
    string range $text 0 end-40
}
damage good.ext good_cut_field.ext "last device line cut after its gate net, newline kept" {
    cut_last_line $text "200 0"
}
damage good.ext good_scale.ext "scale 1000 1 1" {
    string map {"scale 1000 1 0.5" "scale 1000 1 1"} $text
}
damage good.ext good_unknown.ext "a line of an unknown kind" {
    string map {"\ncap " "\nwire 1 2 3\ncap "} $text
}

damage good.ext good_shorted.ext "DA and DB joined by an equiv line" {
    string map {"\ncap " "\nequiv \"DA\" \"DB\"\ncap "} $text
}
damage good.ext good_cut_value.ext "last field of the last line cut from 68000,2136 to 68000,21, newline kept" {
    regsub {68000,2136\n$} $text "68000,21\n"
}
damage good.ext good_perimeter_521.ext "last perimeter 521, its square just under four times the area" {
    regsub {68000,2136\n$} $text "68000,521\n"
}
damage good.ext good_perimeter_522.ext "last perimeter 522, its square just over four times the area" {
    regsub {68000,2136\n$} $text "68000,522\n"
}
damage good.ext good_narrow.ext "every device given w 400 while the .mag draws 1000" {
    string map {"l=100 w=1000" "l=100 w=400"} $text
}
damage good.ext good_w_1001.ext "one A unit given w 1001 while the .mag draws 1000" {
    regsub {l=100 w=1000 ("B" "GA")} $text {l=100 w=1001 \1}
}
damage hand.ext hand_area.ext "L-shaped gate given w 1000 while its area is 120000" {
    string map {"l=100 w=1200" "l=100 w=1000"} $text
}
damage good.mag good_no_timestamp.mag "good.mag without its timestamp line" {
    regsub {timestamp \d+\n} $text ""
}
damage good.ext good_bad_timestamp.ext "timestamp with a letter in it" {
    string map [list "timestamp $::stamp" "timestamp 17O0000000"] $text
}
damage good.ext good_bad_attributes.ext "last area and perimeter joined by x instead of a comma" {
    regsub {68000,2136\n$} $text "68000x2136\n"
}
damage good.ext good_bad_nf.ext "first device given nf=0" {
    regsub {l=100 w=1000 } $text {l=100 w=1000 nf=0 }
}
damage good.ext good_nf2.ext "A units given nf=2, B units none" {
    regsub -all {l=100 w=1000 ("B" "GA")} $text {l=100 w=1000 nf=2 \1}
}
damage good.ext good_stale.ext "timestamp one second later than the .mag" {
    string map [list "timestamp $::stamp" "timestamp [expr {$::stamp + 1}]"] $text
}

damage res_good.ext res_cut_line.ext "last rppd line cut after its body net, newline kept" {
    cut_last_line $text " 0 0 "
}
damage cap_good.ext cap_cut_line.ext "last cap_cmim line without its bottom plate area, newline kept" {
    regsub { 1000000,4000\n$} $text "\n"
}
damage cap_good.ext cap_wide.ext "every cap_cmim given w 1200 while the .mag draws 1000" {
    string map {"w=1000 l=1000" "w=1200 l=1000"} $text
}
damage res_good.ext res_rhigh.ext "first rppd line renamed rhigh" {
    regsub {rsubckt rppd} $text {rsubckt rhigh}
}

# TURNED COPIES

# Quarter turn anticlockwise, (x, y) to (-y, x)
proc turn {x1 y1 x2 y2} {
    list [expr {-$y2}] $x1 [expr {-$y1}] $x2
}
proc turn_mag {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "rect"} {
            set line "rect [join [turn {*}[lrange $line 1 4]] { }]"
        } elseif {[lindex $line 0] eq "rlabel"} {
            set line [lreplace $line 2 5 {*}[turn {*}[lrange $line 2 5]]]
        }
        lappend lines $line
    }
    join $lines "\n"
}
proc turn_ext {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "device"} {
            set words [split $line " "]
            set line [join [lreplace $words 3 6 {*}[turn {*}[lrange $words 3 6]]] " "]
        }
        lappend lines $line
    }
    join $lines "\n"
}
damage good.mag rotated.mag "good.mag turned by 90 degrees" {turn_mag $text}
damage good.ext rotated.ext "good.ext turned by 90 degrees" {turn_ext $text}
damage square.mag square_no_diffusion.mag "square.mag without its ndiff" {
    regsub {<< ndiff >>\n(rect [^\n]*\n)+} $text ""
}
damage square.mag square_turned.mag "square.mag turned by 90 degrees" {turn_mag $text}
damage square.ext square_turned.ext "square.ext turned by 90 degrees" {turn_ext $text}

damage res_good.mag res_turned.mag "res_good.mag turned by 90 degrees" {turn_mag $text}
damage res_good.ext res_turned.ext "res_good.ext turned by 90 degrees" {turn_ext $text}

# README

set readme "# Layout checker cases\n\nmake_cases.tcl wrote every .mag and .ext file in this folder and this README.\n"
append readme "We rerun it after changing it (`tclsh tests/cases/layout/make_cases.tcl`) and commit its output.\n"
append readme "Units are internal units of 5 nm. Unit gates are 100 by 1000 units at a pitch of $pitch.\n\n"
append readme "| File | Content |\n|---|---|\n"
foreach {name purpose} $cases {
    append readme "| $name | $purpose |\n"
}
write_file README.md $readme

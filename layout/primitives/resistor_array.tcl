namespace eval resistor_array {
    variable gap 100            ;# poly to poly between strips, 0.5 um
    variable track_width 140    ;# metal2 tracks of the members, 0.7 um
    variable track_pitch 200    ;# 1 um, so 0.3 um apart
    variable track_clearance 130 ;# contact metal to the first track centre
    variable narrow 60          ;# ring net tracks and dummy stubs, 0.3 um
    variable search_limit 4000  ;# track layouts tried on one side
    variable extblock_margin 40 ;# EXTBlock beyond the poly, 0.2 um against 0.18 um (Rppd.d)
    variable margin 200         ;# content to the inner edge of the ring, 1 um
}

# ARGUMENTS

# Member list as a dict letter -> {first last kind}, checked against the pattern
proc resistor_array::members {members pattern ring} {
    if {![regexp {^[A-Z]+$} $pattern]} {
        error "resistor_array: pattern '$pattern' must be capital letters only, the dummies are added"
    }
    if {[string first D $pattern] >= 0} {
        error "resistor_array: pattern '$pattern' holds D, which is kept for the dummies"
    }
    if {[llength $members] == 0} {
        error "resistor_array: no members given"
    }

    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $ring]} {
        error "resistor_array: ring net name '$ring' is not a plain name"
    }
    set result [dict create]
    set nets [list $ring]
    foreach member $members {
        if {[llength $member] != 4} {
            error "resistor_array: member '$member' needs a letter, two end nets and series or parallel"
        }
        lassign $member letter first last kind
        if {![regexp {^[A-Z]$} $letter] || $letter eq "D"} {
            error "resistor_array: member letter '$letter' must be one capital letter other than D"
        }
        if {[dict exists $result $letter]} {
            error "resistor_array: member $letter is given twice"
        }
        if {$kind ni {series parallel}} {
            error "resistor_array: member $letter must be series or parallel, not '$kind'"
        }
        foreach net [list $first $last] {
            if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $net]} {
                error "resistor_array: net name '$net' of member $letter is not a plain name"
            }
            if {$net in $nets} {
                error "resistor_array: net $net is used twice"
            }
            lappend nets $net
        }
        if {[string first $letter $pattern] < 0} {
            error "resistor_array: member $letter has no unit in pattern '$pattern'"
        }
        dict set result $letter [list $first $last $kind]
    }
    foreach letter [split $pattern ""] {
        if {![dict exists $result $letter]} {
            error "resistor_array: pattern letter $letter is no member"
        }
    }
    return $result
}

proc resistor_array::size {name value} {
    if {![string is double -strict $value] || $value < 0.5} {
        error "resistor_array: $name '$value' must be a number of at least 0.5 um"
    }

    # Units are drawn about their centre, so half of each size must sit on the 5 nm grid
    set steps [expr {$value * 100}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "resistor_array: $name $value um is not a multiple of 10 nm"
    }
    format %g [expr {round($steps) / 100.0}]
}

# CONNECTIONS

# Links over span columns and the summed distance of both ends from the left
# edge, where the port wires start
proc resistor_array::chain_key {order} {
    set span 0
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        incr span [expr {abs($b - $a)}]
    }
    list $span [expr {[lindex $order 0] + [lindex $order end]}]
}

# Every order of the columns, the given one first
proc resistor_array::permutations {columns} {
    if {[llength $columns] <= 1} {
        return [list $columns]
    }
    set result {}
    foreach column $columns {
        set rest [lsearch -all -inline -exact -not $columns $column]
        foreach tail [permutations $rest] {
            lappend result [list $column {*}$tail]
        }
    }
    return $result
}

# Chain orders worth trying: all of them for up to 7 units, else left to
# right and that order with one neighbouring pair swapped
proc resistor_array::candidate_orders {columns} {
    if {[llength $columns] <= 7} {
        return [lmap order [permutations $columns] {
            expr {[lindex $order 0] < [lindex $order end] ? $order : [continue]}
        }]
    }
    set result [list $columns]
    for {set i 0} {$i < [llength $columns] - 1} {incr i} {
        set order [lreplace $columns $i [expr {$i + 1}] [lindex $columns [expr {$i + 1}]] [lindex $columns $i]]
        if {[lindex $order 0] > [lindex $order end]} {
            set order [lreverse $order]
        }
        lappend result $order
    }
    return $result
}

# Columns of each series member in chain order. Members of one unit count
# take the shortest orders whose links span the same number of columns and
# whose ends lie as far from the left edge in sum, so that every member has
# the same metal in its links and port wires. Left to right where none exist.
proc resistor_array::chain_orders {letters members} {
    set result [dict create]
    set column 0
    foreach letter [split $letters ""] {
        if {$letter ne "D" && [lindex [dict get $members $letter] 2] eq "series"} {
            dict lappend result $letter $column
        }
        incr column
    }
    set counts [lsort -unique [lmap {letter columns} $result {llength $columns}]]
    if {[dict size $result] < 2 || [llength $counts] != 1} {
        return $result
    }

    # Best order of each member for every key, the shortest longest link first
    set common {}
    set first 1
    dict for {letter columns} $result {
        set best [dict create]
        foreach order [candidate_orders $columns] {
            set key [chain_key $order]
            set longest [tcl::mathfunc::max 0 {*}[lmap a [lrange $order 0 end-1] b [lrange $order 1 end] {
                expr {abs($b - $a)}
            }]]
            if {![dict exists $best $key] || $longest < [lindex [dict get $best $key] 0]} {
                dict set best $key [list $longest $order]
            }
        }
        set choice($letter) $best
        set keys [dict keys $best]
        set common [expr {$first ? $keys : [lmap key $common {expr {$key in $keys ? $key : [continue]}}]}]
        set first 0
    }
    if {$common eq {}} {
        return $result
    }
    set key [lindex [lsort -integer -index 0 [lsort -integer -index 1 $common]] 0]
    dict for {letter columns} $result {
        dict set result $letter [lindex [dict get $choice($letter) $key] 1]
    }
    return $result
}

# Bottom and top net of every column, dummies first and last. A series member
# runs up its first unit in chain order, down the next and so on. Its link
# nets are named after its first end with _1, _2 and so on, which no end name
# can take.
proc resistor_array::connections {letters members ring} {
    set orders [chain_orders $letters $members]
    set result {}
    set column 0
    foreach letter [split $letters ""] {
        if {$letter eq "D"} {
            lappend result [list $ring $ring]
            incr column
            continue
        }
        lassign [dict get $members $letter] first last kind
        if {$kind eq "parallel"} {
            lappend result [list $first $last]
            incr column
            continue
        }
        set total [llength [dict get $orders $letter]]
        set k [lsearch -exact [dict get $orders $letter] $column]
        incr column
        set in [expr {$k == 0 ? $first : "${first}_$k"}]
        set out [expr {$k == $total - 1 ? $last : "${first}_[expr {$k + 1}]"}]
        if {$k % 2 == 0} {
            lappend result [list $in $out]
        } else {
            lappend result [list $out $in]
        }
    }
    return $result
}

# First and last column of every net on one side, ends from the left edge
proc resistor_array::spans {nets ends} {
    set spans [dict create]
    set column 0
    foreach net $nets {
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $column]
        } else {
            dict set spans $net [list [expr {$net in $ends ? -1 : $column}] $column]
        }
        incr column
    }
    return $spans
}

# Track index of every net on one side. Ends take their own tracks from the
# left edge, links share tracks where their spans do not overlap.
proc resistor_array::tracks {nets ends} {
    set spans [spans $nets $ends]
    set order [lsort -integer -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0]
    }]]
    set track_stops {}
    set result [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] start stop
        set index 0
        foreach stop_before $track_stops {
            if {$stop_before < $start} {
                break
            }
            incr index
        }
        if {$index == [llength $track_stops]} {
            lappend track_stops $stop
        } else {
            lset track_stops $index $stop
        }
        dict set result $net $index
    }
    list $result [llength $track_stops]
}

# Every way to put the nets of one side on count tracks with no two nets of
# one track overlapping, as dicts net -> index, or {} past search_limit ways
proc resistor_array::layouts {nets ends count} {
    variable search_limit
    set spans [spans $nets $ends]
    set order [lmap item [lsort -integer -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0]
    }]] {lindex $item 0}]

    set found {}
    set stack [list [dict create]]
    while {[llength $stack] > 0} {
        set layout [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[dict size $layout] == [llength $order]} {
            lappend found $layout
            if {[llength $found] > $search_limit} {
                return {}
            }
            continue
        }
        set net [lindex $order [dict size $layout]]
        lassign [dict get $spans $net] start stop

        # Highest index pushed first, so the lowest is tried first
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            set free 1
            dict for {other other_index} $layout {
                lassign [dict get $spans $other] other_start other_stop
                if {$other_index == $index && $other_start <= $stop && $start <= $other_stop} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend stack [dict set layout $net $index]
                dict unset layout $net
            }
        }
    }
    return $found
}

# Stub lengths of each member on one side, in track pitches, as a list in
# the order of letters
proc resistor_array::stub_sums {nets layout owners letters} {
    set sums [dict create]
    foreach letter $letters {
        dict set sums $letter 0
    }
    foreach net $nets {
        if {[dict exists $owners $net]} {
            dict incr sums [dict get $owners $net] [dict get $layout $net]
        }
    }
    dict values $sums
}

# Tracks of both sides as {bottom count top count}. With two or more
# members, the layout within the first-fit track counts whose stubs add up
# to the same length for every member, or come nearest to it, the shortest
# of those. First fit where the sides have too many ways to try.
proc resistor_array::balanced_tracks {bottom_nets top_nets ends owners} {
    lassign [tracks $bottom_nets $ends] bottom bottom_count
    lassign [tracks $top_nets $ends] top top_count
    set letters [lsort -unique [dict values $owners]]
    if {[llength $letters] < 2} {
        return [list $bottom $bottom_count $top $top_count]
    }

    # One layout for each set of member sums on a side
    foreach side {bottom top} nets [list $bottom_nets $top_nets] count [list $bottom_count $top_count] {
        set ways [layouts $nets $ends $count]
        if {$ways eq {}} {
            return [list $bottom $bottom_count $top $top_count]
        }
        set choices($side) [dict create]
        foreach layout $ways {
            set sums [stub_sums $nets $layout $owners $letters]
            if {![dict exists $choices($side) $sums]} {
                dict set choices($side) $sums $layout
            }
        }
    }

    set best {}
    dict for {bottom_sums bottom_layout} $choices(bottom) {
        dict for {top_sums top_layout} $choices(top) {
            set sums [lmap a $bottom_sums b $top_sums {expr {$a + $b}}]
            set score [list [expr {[tcl::mathfunc::max {*}$sums] - [tcl::mathfunc::min {*}$sums]}] \
                [tcl::mathop::+ {*}$sums]]
            if {$best eq {} || [lindex $score 0] < [lindex $best 0 0] ||
                    ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
                set best [list $score $bottom_layout $top_layout]
            }
        }
    }
    list [lindex $best 1] $bottom_count [lindex $best 2] $top_count
}

# UNIT

# Rectangles of one layer in internal units. Magic saves a cell whose
# coordinates are all even in lambda and leaves out the magscale line.
proc resistor_array::unit_rects {path layer} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set factor [expr {[regexp -line {^magscale 1 2$} $text] ? 1 : 2}]
    lmap rect [prim::mag_rects $path [list $layer]] {
        lmap value $rect {expr {$factor * $value}}
    }
}

# Kit rppd strip drawn straight about the origin, contacts without vias
proc resistor_array::unit_cell {name w l} {
    set parameters [dict merge [sg13g2::rppd_defaults] [dict create w $w l $l m 1 nx 1 \
        guard 0 bar 0 vias 0 snake 0 doports 0]]
    set parameters [sg13g2::rppd_check $parameters]
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw $parameters
    prim::save_cell $name
    return $name
}

# Via1 array where a stub of half width half_x crosses a track of half
# width half_y: 50 nm of metal beside the cuts, 5 nm above and below
proc resistor_array::via_array {x y half_x half_y} {
    prim::paint_box via1 [expr {$x - $half_x + 10}] [expr {$y - $half_y + 1}] \
        [expr {$x + $half_x - 10}] [expr {$y + $half_y - 1}]
}

# ARRAY

# Resistor array cell: one row of rppd strips side by side in pattern order,
# an end dummy on either side tied to the ring net, the members wired in
# series or in parallel as listed, inside a p guard ring
proc resistor_array::build {name w l members pattern {ring SUB}} {
    variable gap
    variable track_width
    variable track_pitch
    variable track_clearance
    variable narrow
    variable extblock_margin
    variable margin

    set w [size w $w]
    set l [size l $l]
    set member_dict [members $members $pattern $ring]
    set letters "D${pattern}D"
    set columns [connections $letters $member_dict $ring]

    # UNIT
    set unit ${name}_unit
    unit_cell $unit $w $l
    set path [file join $prim::outdir $unit.mag]
    lassign [prim::bbox [unit_rects $path poly]] px1 py1 px2 py2
    set upper {}
    set lower {}
    foreach rect [unit_rects $path polycont] {
        if {[lindex $rect 1] > 0} {
            lappend upper $rect
        } else {
            lappend lower $rect
        }
    }
    set contact_top [lindex [prim::bbox $upper] 3]
    set contact_bottom [lindex [prim::bbox $lower] 1]
    set pitch [expr {$px2 - $px1 + $gap}]

    # Stubs as wide as the contact metal, on the 10 nm grid
    set contact_metal [prim::bbox [concat $upper [lmap rect [unit_rects $path metal1] {
        expr {[lindex $rect 1] > 0 ? $rect : [continue]}
    }]]]
    set half_stub [expr {max($narrow, [lindex $contact_metal 2] - [lindex $contact_metal 0]) / 4 * 2}]
    set x_last [expr {([string length $letters] - 1) * $pitch}]

    # TRACKS
    set ends {}
    dict for {letter member} $member_dict {
        lappend ends {*}[lrange $member 0 1]
    }
    set owners [dict create]
    foreach pins [lrange $columns 1 end-1] letter [split $pattern ""] {
        foreach net $pins {
            dict set owners $net $letter
        }
    }
    set bottom_nets [lmap column $columns {lindex $column 0}]
    set top_nets [lmap column $columns {lindex $column 1}]
    lassign [balanced_tracks [lrange $bottom_nets 1 end-1] [lrange $top_nets 1 end-1] $ends $owners] \
        bottom_tracks bottom_count top_tracks top_count
    set bottom_first [expr {$contact_bottom - $track_clearance}]
    set top_first [expr {$contact_top + $track_clearance}]
    dict set bottom_tracks $ring $bottom_count
    dict set top_tracks $ring $top_count
    dict for {net index} $bottom_tracks {
        set track_y(bottom,$net) [expr {$bottom_first - $index * $track_pitch}]
    }
    dict for {net index} $top_tracks {
        set track_y(top,$net) [expr {$top_first + $index * $track_pitch}]
    }

    cellname create $name
    load $name

    # UNITS AND STUBS
    # A unit's stub is as wide as its contact metal and meets its track
    # through a via1 array. The dummies carry no current and keep one via.
    set x_left [expr {$px1 - $extblock_margin}]
    set half_track [expr {$track_width / 2}]
    set column 0
    foreach pins $columns {
        set x [expr {$column * $pitch}]
        prim::place $unit $x 0
        lassign $pins bottom top
        foreach net [list $bottom $top] side {bottom top} {
            set y $track_y($side,$net)
            if {$net eq $ring} {
                set half [expr {$narrow / 2}]
            } else {
                set half $half_stub
            }
            if {$side eq "bottom"} {
                set reach [expr {$net eq $ring ? $y - $half : $y - $half_track}]
                prim::paint_box metal1 [expr {$x - $half}] $reach [expr {$x + $half}] $contact_bottom
            } else {
                set reach [expr {$net eq $ring ? $y + $half : $y + $half_track}]
                prim::paint_box metal1 [expr {$x - $half}] $contact_top [expr {$x + $half}] $reach
            }
            if {$net eq $ring} {
                prim::via via1 $x $y
            } else {
                via_array $x $y $half_stub $half_track
            }
            lappend stubs($side,$net) $x
        }
        incr column
    }

    # Track of each net between its outer stubs, ends from the left edge
    foreach key [array names stubs] {
        lassign [split $key ,] side net
        if {$net eq $ring} {
            continue
        }
        set xs [lsort -integer $stubs($key)]
        set x1 [expr {$net in $ends ? $x_left : [lindex $xs 0] - $half_stub}]
        set x2 [expr {[lindex $xs end] + $half_stub}]
        set y $track_y($side,$net)
        prim::paint_box metal2 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
        set port_place($net) [list $x1 $y]
    }

    # EXTBLOCK
    # Magic writes rppd without EXTBlock (111/0), so the kit's decks see no resistor.
    # Give it one rectangle over every strip through the EXTBLOCK mask hint.
    set e_x1 $x_left
    set e_y1 [expr {$py1 - $extblock_margin}]
    set e_x2 [expr {$x_last + $px2 + $extblock_margin}]
    set e_y2 [expr {$py2 + $extblock_margin}]
    property MASKHINTS_EXTBLOCK $e_x1 $e_y1 $e_x2 $e_y2

    # RING
    set y_low [expr {$track_y(bottom,$ring) - 30}]
    set y_high [expr {$track_y(top,$ring) + 30}]
    set clear_x1 [expr {$e_x1 - $margin}]
    set clear_x2 [expr {$e_x2 + $margin}]
    set clear_y1 [expr {$y_low - $margin}]
    set clear_y2 [expr {$y_high + $margin}]
    set ring_cell ${name}_ring
    guard_ring::draw $ring_cell p $clear_x1 $clear_y1 $clear_x2 $clear_y2 $ring
    load $name
    prim::place $ring_cell 0 0

    # Ring net tracks run into both sides of the ring
    set ring_x1 [expr {$clear_x1 - $guard_ring::width / 2}]
    set ring_x2 [expr {$clear_x2 + $guard_ring::width / 2}]
    foreach y [list [expr {$y_low + 30}] [expr {$y_high - 30}]] {
        prim::paint_box metal2 [expr {$ring_x1 - 30}] [expr {$y - 30}] [expr {$ring_x2 + 30}] [expr {$y + 30}]
        prim::via via1 $ring_x1 $y
        prim::via via1 $ring_x2 $y
    }
    set port_place($ring) [list [expr {$ring_x1 + 30}] [expr {$y_low + 30}]]

    # PORTS
    set ports [concat $ends [list $ring]]
    set index 1
    foreach net $ports {
        lassign $port_place($net) x y
        prim::port_label $net metal2 $x [expr {$y - 30}] [expr {$x + 60}] [expr {$y + 30}] $index
        incr index
    }

    property pattern $letters
    prim::save_cell $name
    write_views $name $w $l $letters $columns $ports
    return $name
}

# Schematic subcircuit as drawn, dummies included, and the symbol
proc resistor_array::write_views {name w l letters columns ports} {
    set ring [lindex $ports end]
    set text "* written by layout/primitives/resistor_array.tcl\n"
    append text ".subckt $name [join $ports]\n"
    foreach letter [split $letters ""] pins $columns {
        incr count($letter)
        append text "X$letter$count($letter) [join $pins] $ring rppd w=${w}u l=${l}u b=0 m=1\n"
    }
    append text ".ends\n"
    prim::write_file [file join $prim::outdir $name.spice] $text
    prim::write_symbol $name $ports
}

package require Tcl 8.6

set usage {usage: tclsh checks/layout.tcl -mag CELL.mag -ext CELL.ext ?-centroid {NET ...}? ... ?-units {NET ...}? ... ?-order {L:NET ...}? ?-dummies? ?-ring p|n? ...
  -mag FILE             flattened Magic cell, magscale 1 2 or none (lambda)
  -ext FILE             Magic extraction of the same flattened cell, scale 1000 1 0.5
  -centroid {NET ...}   matched group, repeatable. A MOS unit has its drain or source on NET, a cap_cmim
                        unit a plate, an rppd unit is any resistor joined to NET through resistors.
                        NET:COUNT gives every member a unit-count ratio (a mirror), else counts are equal.
                        NET@GATE names the gate of every MOS unit of the member, else the units of a
                        member (of every member, with counts) share the gate that most of them have
  -units {NET ...}      as -centroid without the centroids, for members of odd or single units
  -order {L:NET ...}    the cell's property pattern (letters L, D for a dummy, / between rows from the
                        bottom) against the order of the units in the layout
  -dummies              every row ends in an off dummy of the row's size, one pitch from its last unit.
                        A cap_cmim array fills its grid with dummies all round. A MOS dummy has its
                        terminals on its bulk or on nets that no active device reaches, an rppd dummy
                        both ends on its ring net
  -ring p|n             the p (psubdiff) tap ring encloses every NMOS and every rppd and cap_cmim, the
                        n (nsubdiff) ring every PMOS, repeatable
Exit status 0 on pass, 1 on a failed check or unreadable input, 2 on a usage error.}

set gateLayers {nmos nmos nfet nmos hvnmos nmos pmos pmos pfet pmos hvpmos pmos
    ppolyres res mimcap cap mimcapcontact cap} ;# layer, polarity
set tapLayers {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}}
set diffusionLayers {mos {ndiff ndiffc pdiff pdiffc hvndiff hvndiffc hvpdiff hvpdiffc} res {poly polycont}}
set limit 1 ;# one 5 nm grid step in internal units
set micron 200 ;# internal units per um

source [file join [file dirname [file normalize [info script]]] layout_read.tcl]

# FAILURE

proc finish {code reason} {
    if {$code == 0} {
        puts "layout check PASS"
    } else {
        puts "layout check FAIL: $reason"
    }
    exit $code
}

# POSITIONS

# Gate centres are held as whole numbers of a fraction of the 5 nm grid, set
# once for the cell so that every centre is exact, and centroids are compared
# by cross-multiplying sums and counts.
set steps 1 ;# position units per grid step

proc gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc plural {count word} {
    expr {$count == 1 ? "1 $word" : "$count ${word}s"}
}

proc um {value {count 1}} {
    format %.5f [expr {double($value) / ($count * $::steps * $::micron)}]
}

proc nm {value {count 1}} {
    format %.3f [expr {double($value) * 1000.0 / ($count * $::steps * $::micron)}]
}

# GATE REGIONS

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlapX [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlapY [expr {min($ay2, $by2) - max($ay1, $by1)}]

    # Rects that meet only at a corner are not connected in Magic
    expr {$overlapX >= 0 && $overlapY >= 0 && ($overlapX > 0 || $overlapY > 0)}
}

proc gate_regions {layers} {
    set regions {}
    foreach polarity {nmos pmos res cap} {
        set rects {}
        foreach {layer kind} $::gateLayers {
            if {$kind eq $polarity && [dict exists $layers $layer]} {
                lappend rects {*}[dict get $layers $layer]
            }
        }
        set rects [lsort -integer -index 0 $rects]
        set count [llength $rects]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }

        # Union of touching rects
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $rects $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $rects $j]
                if {[lindex $b 0] > [lindex $a 2]} {
                    break
                }
                if {[touches $a $b]} {
                    set ri [rect_root $parent $i]
                    set rj [rect_root $parent $j]
                    if {$ri != $rj} {
                        lset parent $rj $ri
                    }
                }
            }
        }

        set groups [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict lappend groups [rect_root $parent $i] [lindex $rects $i]
        }
        foreach group [dict values $groups] {
            lappend regions [region $polarity $group]
        }
    }

    # Centres in the finest step that holds every one whole
    set ::steps 1
    foreach region $regions {
        set twice [expr {2 * [dict get $region area]}]
        foreach key {sumX sumY} {
            set den [expr {$twice / [gcd [dict get $region $key] $twice]}]
            set ::steps [expr {$::steps * $den / [gcd $::steps $den]}]
        }
    }
    lmap region $regions {
        set twice [expr {2 * [dict get $region area]}]
        dict set region x [expr {[dict get $region sumX] * $::steps / $twice}]
        dict set region y [expr {[dict get $region sumY] * $::steps / $twice}]
    }
}

proc rect_root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc region {polarity rects} {
    set area 0
    set sumX 0
    set sumY 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set a [expr {($x2 - $x1) * ($y2 - $y1)}]
        incr area $a
        incr sumX [expr {$a * ($x1 + $x2)}]
        incr sumY [expr {$a * ($y1 + $y2)}]
    }
    dict create polarity $polarity rects $rects area $area box [bounding_box [dict create gate $rects]] \
        sumX $sumX sumY $sumY
}

# DEVICES ON GATES

proc place_devices {regions devices diffusion} {
    set held [lrepeat [llength $regions] {}]
    set placed {}
    foreach device $devices {
        set model [dict get $device model]
        set polarity [dict get $device kind]
        if {$polarity eq "mos"} {
            set polarity ""
            if {[string match -nocase *nmos* $model]} {
                set polarity nmos
            } elseif {[string match -nocase *pmos* $model]} {
                set polarity pmos
            }
        }
        set x1 [dict get $device x]
        set y1 [dict get $device y]
        set x2 [expr {max([dict get $device x2], $x1 + 1)}]
        set y2 [expr {max([dict get $device y2], $y1 + 1)}]
        set found -1
        set index 0
        foreach region $regions {
            if {[dict get $region polarity] eq $polarity
                    || ($polarity eq "" && [dict get $region polarity] in {nmos pmos})} {
                foreach rect [dict get $region rects] {
                    lassign $rect rx1 ry1 rx2 ry2
                    if {$rx1 <= $x1 && $x2 <= $rx2 && $ry1 <= $y1 && $y2 <= $ry2} {
                        set found $index
                        break
                    }
                }
            }
            if {$found >= 0} {
                break
            }
            incr index
        }
        set label "$model at ([um [expr {$x1 * $::steps}]], [um [expr {$y1 * $::steps}]]) um"
        if {$found < 0} {
            bad "device $label lies on no [expr {$polarity eq {} ? {gate} : $polarity}] region of the .mag"
        }
        lset held $found [concat [lindex $held $found] [list $label]]
        set region [lindex $regions $found]
        dict set device cx [dict get $region x]
        dict set device cy [dict get $region y]
        dict set device rects [dict get $region rects]
        dict set device polarity [dict get $region polarity]
        dict set device axis [unit_axis $device $region $diffusion $label]
        lappend placed $device
    }

    # An empty region means lost device lines, a crowded one means garbled positions
    foreach region $regions labels $held {
        set count [llength $labels]
        if {$count != 1} {
            lassign [lindex [dict get $region rects] 0] x y
            bad "[dict get $region polarity] gate region at ([um [expr {$x * $::steps}]], [um [expr {$y * $::steps}]]) um holds $count devices in the .ext"
        }
    }
    return $placed
}

# The .ext sizes must be the drawn gate, l along the current and w across it.
# MOS units lie in a row along their current, rppd strips side by side across
# it, and cap_cmim units in lines both ways (axis xy).
proc unit_axis {device region diffusion label} {
    set l [dict get $device l]
    set w [dict get $device w]
    set kind [dict get $device kind]
    lassign [dict get $region box] x1 y1 x2 y2
    set dx [expr {$x2 - $x1}]
    set dy [expr {$y2 - $y1}]
    set turn [dict create x y y x]
    if {$dx * $dy == [dict get $region area]} {
        if {$kind eq "cap" && (($dx == $l && $dy == $w) || ($dx == $w && $dy == $l))} {
            return xy
        }
        if {$dx == $l && $dy == $w && $l == $w && $kind ne "cap"} {
            set axis [square_axis [dict get $region box] [dict get $diffusion $kind] $label]
        } elseif {$dx == $l && $dy == $w} {
            set axis x
        } elseif {$dx == $w && $dy == $l} {
            set axis y
        } else {
            bad "device $label has l $l w $w in the .ext but a [dict get {mos gate res body cap plate} $kind] of $dx by $dy in the .mag"
        }
        return [expr {$kind eq "res" ? [dict get $turn $axis] : $axis}]
    }
    if {$kind ne "mos"} {
        bad "device $label has a [dict get {res body cap plate} $kind] that is no rectangle in the .mag"
    }
    if {$l * $w != [dict get $region area]} {
        bad "device $label has l $l w $w in the .ext but a gate of area [dict get $region area] in the .mag"
    }
    expr {$dx <= $dy ? "x" : "y"}
}

# A square gate has its row along the sides that its diffusion abuts
proc square_axis {box diffusion label} {
    lassign $box gx1 gy1 gx2 gy2
    set sides {}
    foreach rect $diffusion {
        lassign $rect x1 y1 x2 y2
        if {($x2 == $gx1 || $x1 == $gx2) && min($y2, $gy2) > max($y1, $gy1)} {
            lappend sides x
        }
        if {($y2 == $gy1 || $y1 == $gy2) && min($x2, $gx2) > max($x1, $gx1)} {
            lappend sides y
        }
    }
    set sides [lsort -unique $sides]
    if {[llength $sides] != 1} {
        bad "device $label has a square gate with diffusion on [expr {$sides eq {} ? {no side} : {all sides}}]"
    }
    return $sides
}

# CENTROID CHECK

proc unit_size {device} {
    lmap key {model w l nf m} {dict get $device $key}
}

proc size_text {size} {
    lassign $size model w l nf m
    set text "$model W [um [expr {$w * $::steps}]] L [um [expr {$l * $::steps}]] um"
    if {$nf != 1} {
        append text " nf $nf"
    }
    if {$m != 1} {
        append text " m $m"
    }
    return $text
}

proc device_place {device} {
    return "([um [dict get $device cx]], [um [dict get $device cy]]) um"
}

# Off is a MOS gate on the bulk, or gate and both diffusions on one net, and
# an rppd or cap_cmim with both terminals on one net
proc is_off {device nets} {
    foreach role {one two} {
        set root($role) [dict get $nets [dict get $device $role]]
    }
    if {[dict get $device kind] ne "mos"} {
        return [expr {$root(one) eq $root(two)}]
    }
    foreach role {substrate gate} {
        set root($role) [dict get $nets [dict get $device $role]]
    }
    expr {$root(gate) eq $root(substrate) || ($root(gate) eq $root(one) && $root(gate) eq $root(two))}
}

# Nets joined through resistor bodies, as net to root of its chain
proc chains {devices nets} {
    set parent [dict create]
    foreach root [lsort -unique [dict values $nets]] {
        dict set parent $root $root
    }
    foreach device $devices {
        if {[dict get $device kind] ne "res"} {
            continue
        }
        set a [net_root parent [dict get $nets [dict get $device one]]]
        set b [net_root parent [dict get $nets [dict get $device two]]]
        if {$a ne $b} {
            dict set parent $b $a
        }
    }
    set chain [dict create]
    dict for {name root} $nets {
        dict set chain $name [net_root parent $root]
    }
    return $chain
}

# Indices of the members that a device belongs to: the member of its chain
# for a resistor, the members on its drain and source or its plates otherwise
proc member_hits {device roots chainRoots chain nets} {
    set hits {}
    if {[dict get $device kind] eq "res"} {
        set index [lsearch -exact $chainRoots [dict get $chain [dict get $device one]]]
        if {$index >= 0} {
            lappend hits $index
        }
    }
    foreach terminal {one two} {
        set index [lsearch -exact $roots [dict get $nets [dict get $device $terminal]]]
        if {$index >= 0 && $index ni $hits} {
            lappend hits $index
        }
    }
    return $hits
}

# Every MOS unit of a member on the member's gate: the stated net, else the
# gate that most units of the member share, of the whole group for a mirror
proc check_gates {group gates gated counted nets} {
    set problems {}
    set pool {}
    foreach units $gated {
        lappend pool {*}$units
    }
    foreach member $group gate $gates units $gated {
        if {$gate ne ""} {
            if {![dict exists $nets $gate]} {
                lappend problems "gate $gate of $member is no net of the cell"
                continue
            }
            set expected [dict get $nets $gate]
        } else {
            set tally [dict create]
            foreach device [expr {$counted ? $pool : $units}] {
                dict incr tally [dict get $nets [dict get $device gate]]
            }
            if {[dict size $tally] == 0} {
                continue
            }
            set ranked [lsort -integer -decreasing -stride 2 -index 1 $tally]
            lassign $ranked expected most - next
            if {$next eq $most} {
                lappend problems "no gate is named for $member and its units are gated by\
                    [join [dict keys $tally] { and }] in equal numbers"
                continue
            }
        }
        foreach device $units {
            set net [dict get $device gate]
            if {[dict get $nets $net] ne $expected} {
                lappend problems "unit at [device_place $device] on $member has its gate on $net\
                    (diffusions [dict get $device one], [dict get $device two]), not on $expected"
            }
        }
    }
    return $problems
}

# Net, count and gate of a member written NET:COUNT@GATE, the last two optional
proc member_parts {member} {
    regexp {^([^:@]+)(?::([0-9]+))?(?:@([^:@]+))?$} $member -> name count gate
    list $name $count $gate
}

proc check_centroid {kind group devices nets} {
    set names {}
    set ratios {}
    set gates {}
    set counted 0
    foreach member $group {
        lassign [member_parts $member] name ratio gate
        lappend names $name
        lappend ratios [expr {$ratio eq "" ? 1 : $ratio}]
        lappend gates $gate
        if {$ratio ne ""} {
            set counted 1
        }
    }
    set chain [chains $devices $nets]
    set roots {}
    set chainRoots {}
    foreach name $names {
        if {[dict exists $nets $name]} {
            lappend roots [dict get $nets $name]
            lappend chainRoots [dict get $chain $name]
        } else {
            lappend roots ""
            lappend chainRoots ""
        }
    }
    set group $names

    # Shorted members, or members joined through resistors
    set count [llength $group]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set pair "[lindex $group $i] and [lindex $group $j]"
            if {[lindex $roots $i] ne "" && [lindex $roots $i] eq [lindex $roots $j]} {
                return [list "$kind $group: $pair are one net, FAIL" "$kind $group, $pair are one net"]
            }
            if {[lindex $chainRoots $i] ne "" && [lindex $chainRoots $i] eq [lindex $chainRoots $j]} {
                return [list "$kind $group: $pair are joined through resistors, FAIL" \
                    "$kind $group, $pair are joined through resistors"]
            }
        }
    }

    # Units of each member
    set problems {}
    set sums [lrepeat $count {0 0}]
    set units [lrepeat $count 0]
    set sizes [lrepeat $count {}]
    set gated [lrepeat $count {}]
    foreach device $devices {
        set hits [member_hits $device $roots $chainRoots $chain $nets]
        if {[llength $hits] > 1} {
            set names [lmap index [lsort -integer $hits] {lindex $group $index}]
            lappend problems "device at [device_place $device] has terminals on [join $names { and }]"
        }
        if {$hits ne {} && [is_off $device $nets]} {
            lappend problems "device at [device_place $device] on [lindex $group [lindex $hits 0]] is off"
        }
        if {[llength $hits] == 1 && [dict get $device kind] eq "mos"} {
            set index [lindex $hits 0]
            lset gated $index [concat [lindex $gated $index] [list $device]]
        }
        foreach index $hits {
            lassign [lindex $sums $index] sumX sumY
            lset sums $index [list [expr {$sumX + [dict get $device cx]}] [expr {$sumY + [dict get $device cy]}]]
            lset units $index [expr {[lindex $units $index] + 1}]
            set size [unit_size $device]
            if {$size ni [lindex $sizes $index]} {
                lset sizes $index [concat [lindex $sizes $index] [list $size]]
            }
        }
    }

    lappend problems {*}[check_gates $group $gates $gated $counted $nets]

    set figures {}
    foreach member $group sum $sums number $units {
        if {$number == 0} {
            return [list "$kind $group: $member has no unit device on it, FAIL" "$kind $group, $member has no unit"]
        }
        lassign $sum sumX sumY
        lappend figures "$member ([um $sumX $number], [um $sumY $number]) um [plural $number unit]"
    }

    # Units in the stated ratio, equal where none is stated, and of one size
    set inRatio 1
    foreach number $units ratio $ratios {
        if {$number * [lindex $ratios 0] != [lindex $units 0] * $ratio} {
            set inRatio 0
        }
    }
    if {!$inRatio} {
        set counts [lmap member $group number $units {string cat "$member " [plural $number unit]}]
        if {[llength [lsort -unique $ratios]] > 1} {
            lappend problems "units not in the ratio [join $ratios :], [join $counts {, }]"
        } else {
            lappend problems "unequal units, [join $counts {, }]"
        }
    }
    if {[llength [lsort -unique [concat {*}$sizes]]] > 1} {
        set texts [lmap member $group size $sizes {
            string cat "$member " [join [lmap one $size {size_text $one}] " and "]
        }]
        lappend problems "unit sizes differ, [join $texts {, }]"
    }

    if {$kind eq "units"} {
        set line "units $group: [join $figures {, }]"
        if {$problems eq {}} {
            return [list "$line, pass" ""]
        }
        return [list "$line, [join $problems {, }], FAIL" "units $group, [lindex $problems 0]"]
    }

    # Worst pair by the larger of its x and y differences, first pair on a tie.
    # A pair's differences are held times the product of its unit counts.
    set limit [expr {$::limit * $::steps}]
    set worst {}
    set off 0
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sums $i] xi yi
            lassign [lindex $sums $j] xj yj
            set ni [lindex $units $i]
            set nj [lindex $units $j]
            set scale [expr {$ni * $nj}]
            set dx [expr {abs($xi * $nj - $xj * $ni)}]
            set dy [expr {abs($yi * $nj - $yj * $ni)}]
            if {$dx > $limit * $scale || $dy > $limit * $scale} {
                set off 1
            }
            set size [expr {max($dx, $dy)}]
            if {$worst eq {} || $size * [lindex $worst end] > [lindex $worst 2] * $scale} {
                set worst [list [lindex $group $i] [lindex $group $j] $size $dx $dy $scale]
            }
        }
    }
    lassign $worst a b - dx dy scale
    set line "$kind $group: [join $figures {, }], worst $a-$b dx [nm $dx $scale] nm dy [nm $dy $scale] nm, limit 5 nm"
    if {$off} {
        lappend problems "off by dx [nm $dx $scale] nm dy [nm $dy $scale] nm ($a-$b)"
    }
    if {$problems eq {}} {
        return [list "$line, pass" ""]
    }

    # Reason from the first problem
    set first [lindex $problems 0]
    set reason [expr {[string match "off by *" $first] ? "$kind $group $first" : "$kind $group, $first"}]
    list "$line, [join $problems {, }], FAIL" $reason
}

# DUMMY CHECK

proc sort_by {key devices} {
    lsort -command [list apply {{key a b} {
        set d [expr {[dict get $a $key] - [dict get $b $key]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
    }} $key] $devices
}

# Spacings of neighbours sorted along a line, and the smallest of them
proc spacings {line} {
    set spacings {}
    foreach a [lrange $line 0 end-1] b [lrange $line 1 end] {
        lappend spacings [expr {[dict get $b along] - [dict get $a along]}]
    }
    list $spacings [lindex [lsort -integer $spacings] 0]
}

# Runs of units along one line, a new run wherever a spacing exceeds twice
# the smallest spacing of the line
proc runs {line} {
    set line [sort_by along $line]
    lassign [spacings $line] spacings smallest
    if {$spacings eq {}} {
        return [list $line]
    }
    set split [expr {2 * $smallest}]
    set runs {}
    set run [list [lindex $line 0]]
    foreach device [lrange $line 1 end] spacing $spacings {
        if {$spacing > $split} {
            lappend runs $run
            set run {}
        }
        lappend run $device
    }
    lappend runs $run
}

# Lines of one axis and size whose cross positions lie within one grid step
proc lines {devices} {
    set lines {}
    set line {}
    set start {}
    foreach device [sort_by cross $devices] {
        set cross [dict get $device cross]
        if {$line ne {} && $cross - $start > $::limit * $::steps} {
            lappend lines $line
            set line {}
        }
        if {$line eq {}} {
            set start $cross
        }
        lappend line $device
    }
    lappend lines $line
}

# Nearest device of another size beyond a row end, within two pitches
proc beyond {devices end sign pitch} {
    set reach [expr {2 * $pitch}]
    set nearest {}
    foreach device $devices {
        if {[dict get $device axis] ne [dict get $end axis]
                || [unit_size $device] eq [unit_size $end]
                || abs([dict get $device cross] - [dict get $end cross]) > $::limit * $::steps} {
            continue
        }
        set distance [expr {$sign * ([dict get $device along] - [dict get $end along])}]
        if {$distance <= 0 || $distance > $reach} {
            continue
        }
        if {$nearest eq {} || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $device]
        }
    }
    lindex $nearest 1
}

proc check_dummies {devices nets members} {
    if {[llength $devices] == 0} {
        return [list "dummies: no devices, FAIL" "dummies, no devices"]
    }

    # Off devices, and dummies that touch no matched net
    set marked {}
    set index 0
    foreach device $devices {
        set off [is_off $device $nets]
        set touched 0
        foreach role {gate one two} {
            set net [dict get $device $role]
            if {$net ne "" && [dict get $nets $net] in $members} {
                set touched 1
            }
        }

        # A cap_cmim unit stands in a line each way
        foreach axis [split [dict get $device axis] ""] {
            set along [expr {$axis eq "x" ? "cx" : "cy"}]
            set cross [expr {$along eq "cx" ? "cy" : "cx"}]
            lappend marked [dict merge $device [dict create axis $axis index $index off $off \
                dummy [expr {$off && !$touched}] along [dict get $device $along] cross [dict get $device $cross]]]
        }
        incr index
    }

    # Rows of one axis and size
    set sizes [dict create]
    foreach device $marked {
        dict lappend sizes [list [dict get $device axis] {*}[unit_size $device]] $device
    }
    set rows {}
    foreach group [dict values $sizes] {
        foreach line [lines $group] {
            lappend rows {*}[runs $line]
        }
    }

    set found {}
    set explained {}
    foreach row $rows {
        set problems {}
        set first [lindex $row 0]
        if {[dict get $first axis] eq "x"} {
            lassign {y x left right} across coordinate low high
        } else {
            lassign {x y bottom top} across coordinate low high
        }
        set name "row at $across [um [dict get $first cross]] um"
        set count [llength $row]
        if {$count < 3} {
            lappend found [list $row [list "$name has [plural $count device]"]]
            continue
        }

        # One pitch throughout
        lassign [spacings $row] spacings pitch
        foreach a [lrange $row 0 end-1] spacing $spacings {
            if {abs($spacing - $pitch) > $::limit * $::steps} {
                lappend problems "$name has a spacing of [um $spacing] um after $coordinate [um [dict get $a along]] um, pitch [um $pitch] um"
                break
            }
        }

        # Off dummies at both ends
        foreach end [list $first [lindex $row end]] side [list $low $high] sign {-1 1} {
            if {[dict get $end dummy]} {
                continue
            }
            set place "$name, $side end at $coordinate [um [dict get $end along]] um"
            if {[dict get $end off]} {
                lappend problems "$place is off but has a terminal on a matched net"
                continue
            }
            set neighbour [beyond $marked $end $sign $pitch]
            if {$neighbour ne {} && [dict get $neighbour dummy]} {
                set mismatch {}
                foreach key {model l w nf m} {
                    if {[dict get $neighbour $key] ne [dict get $end $key]} {
                        lappend mismatch "$key [dict get $neighbour $key] against [dict get $end $key]"
                    }
                }
                lappend explained [dict get $neighbour index]
                lappend problems "$place is a unit, the dummy beyond it has [join $mismatch {, }]"
                continue
            }
            if {[dict get $end kind] ne "mos"} {
                lappend problems "$place is a unit, its terminals [dict get $end one] and [dict get $end two] are not tied together"
                continue
            }
            set gate [dict get $end gate]
            lappend problems "$place has gate $gate tied to neither its bulk [dict get $end substrate]\
                nor both diffusions ([dict get $end one], [dict get $end two])"
        }
        lappend found [list $row $problems]
    }

    # A dummy of the wrong size is reported with the row it ends
    set problems {}
    foreach item $found {
        lassign $item row rowProblems
        foreach device $row {
            if {[dict get $device index] ni $explained} {
                lappend problems {*}$rowProblems
                break
            }
        }
    }

    lappend problems {*}[check_grids $marked] {*}[check_ties $devices $nets]

    set line "dummies: [plural [llength $rows] row], [plural [llength $devices] device]"
    if {$problems ne {}} {
        return [list "$line, [join $problems {, }], FAIL" "dummies, [lindex $problems 0]"]
    }
    list "$line, every row ends in an off dummy of its size one pitch from its last unit,\
        every dummy is tied off, pass" ""
}

# Positions within one grid step of the first of their cluster, as cluster starts
proc clusters {values} {
    set starts {}
    foreach value [lsort -integer -unique $values] {
        if {$starts eq {} || $value - [lindex $starts end] > $::limit * $::steps} {
            lappend starts $value
        }
    }
    return $starts
}

proc cluster_of {starts value} {
    set index [lsearch -bisect -integer $starts $value]
    expr {$index < 0 ? 0 : $index}
}

# A cap_cmim array of one size fills a rectangular grid whose outer ring is
# dummies. The row ends already catch a unit on a side, so corners are the
# places that only the grid can miss.
proc check_grids {marked} {
    set sizes [dict create]
    foreach device $marked {
        if {[dict get $device kind] eq "cap" && [dict get $device axis] eq "x"} {
            dict lappend sizes [unit_size $device] $device
        }
    }
    set problems {}
    dict for {size units} $sizes {
        set columns [clusters [lmap device $units {dict get $device cx}]]
        set rows [clusters [lmap device $units {dict get $device cy}]]
        set nx [llength $columns]
        set ny [llength $rows]
        set places [dict create]
        foreach device $units {
            dict lappend places [list [cluster_of $columns [dict get $device cx]] [cluster_of $rows [dict get $device cy]]] $device
        }
        set missing {}
        set units {}
        for {set j 0} {$j < $ny} {incr j} {
            for {set i 0} {$i < $nx} {incr i} {
                set place "([um [lindex $columns $i]], [um [lindex $rows $j]]) um"
                if {![dict exists $places [list $i $j]]} {
                    lappend missing $place
                    continue
                }
                set ring [expr {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1}]
                if {$ring && ![dict get [lindex [dict get $places [list $i $j]] 0] dummy]} {
                    lappend units $place
                }
            }
        }
        set name "cap_cmim array of ${nx} by $ny places"
        if {$missing ne {}} {
            lappend problems "$name misses [plural [llength $missing] place], first at [lindex $missing 0]"
        }
        if {$units ne {}} {
            lappend problems "$name has [plural [llength $units] unit] in its outer ring, first at [lindex $units 0]"
        }
    }
    return $problems
}

# Dummies tied to their bulk, rppd dummies to the ring net at both ends, and
# any other terminal on a net that no active device reaches
proc check_ties {devices nets} {
    set active [dict create]
    foreach device $devices {
        if {![is_off $device $nets]} {
            foreach role {substrate gate one two} {
                set net [dict get $device $role]
                if {$net ne ""} {
                    dict set active [dict get $nets $net] 1
                }
            }
        }
    }
    set problems {}
    foreach device $devices {
        if {![is_off $device $nets]} {
            continue
        }
        set bulk [dict get $device substrate]
        set bulkRoot [expr {$bulk eq "" ? "" : [dict get $nets $bulk]}]
        set kind [dict get $device kind]
        set place [device_place $device]
        if {$kind eq "res"} {
            set one [dict get $device one]
            set two [dict get $device two]
            if {[dict get $nets $one] ne $bulkRoot || [dict get $nets $two] ne $bulkRoot} {
                lappend problems "rppd dummy at $place has its ends on $one and $two, not on the ring net $bulk"
            }
            continue
        }
        set roles [expr {$kind eq "mos" ? {gate gate one diffusion two diffusion} : {one plate two plate}}]
        foreach {role word} $roles {
            set net [dict get $device $role]
            set root [dict get $nets $net]
            if {$root ne $bulkRoot && [dict exists $active $root]} {
                lappend problems "dummy at $place has its $word on $net, which active devices reach"
                break
            }
        }
    }
    return $problems
}

# UNIT ORDER CHECK

# Letters of the devices of the members' unit size, rows from the bottom and
# units from the left, against the pattern that the cell claims. A device of
# that size on no member, or on two, is a question mark.
proc check_order {map devices nets properties} {
    set letters {}
    set roots {}
    set chainRoots {}
    set chain [chains $devices $nets]
    foreach item $map {
        lassign [split $item :] letter name
        lappend letters $letter
        if {[dict exists $nets $name]} {
            lappend roots [dict get $nets $name]
            lappend chainRoots [dict get $chain $name]
        } else {
            return [list "unit order: $name is no net of the cell, FAIL" "unit order, $name is no net of the cell"]
        }
    }
    if {![dict exists $properties pattern]} {
        return [list "unit order: the cell claims no order, it has no pattern property, FAIL" \
            "unit order, the cell has no pattern property"]
    }
    set claim [join [dict get $properties pattern] ""]
    if {![regexp {^[A-Z]+(/[A-Z]+)*$} $claim]} {
        return [list "unit order: the pattern property '$claim' is not rows of capital letters, FAIL" \
            "unit order, pattern '$claim' is garbled"]
    }
    foreach letter [lsort -unique [split [string map {/ ""} $claim] ""]] {
        if {$letter ne "D" && $letter ni $letters} {
            return [list "unit order: the pattern '$claim' holds $letter, which -order does not name, FAIL" \
                "unit order, pattern letter $letter is not named"]
        }
    }

    # Units of the members and off devices of their size
    set placed {}
    set size ""
    foreach device $devices {
        set hits [member_hits $device $roots $chainRoots $chain $nets]
        if {[llength $hits] == 1} {
            lappend placed [dict merge $device [dict create letter [lindex $letters [lindex $hits 0]]]]
            set size [unit_size $device]
        } elseif {[llength $hits] > 1} {
            lappend placed [dict merge $device [dict create letter ?]]
        }
    }
    if {$placed eq {}} {
        return [list "unit order: no unit on [join $letters {, }], FAIL" "unit order, no units found"]
    }
    foreach device $devices {
        if {[unit_size $device] eq $size && [member_hits $device $roots $chainRoots $chain $nets] eq {}} {
            lappend placed [dict merge $device [dict create letter [expr {[is_off $device $nets] ? "D" : "?"}]]]
        }
    }

    # Rows within one grid step in y
    set rows [lines [lmap device $placed {dict set device cross [dict get $device cy]}]]
    set found [join [lmap row $rows {join [lmap device [sort_by cx $row] {dict get $device letter}] ""}] /]

    set line "unit order: the layout has $found, the cell claims $claim"
    if {$found ne $claim} {
        return [list "$line, FAIL" "unit order $found in the layout against $claim claimed"]
    }
    list "$line, pass" ""
}

# RING CHECK

proc check_ring {side layers devices} {
    set taps {}
    foreach layer [dict get $::tapLayers $side] {
        if {[dict exists $layers $layer]} {
            lappend taps {*}[dict get $layers $layer]
        }
    }
    set names [join [dict get $::tapLayers $side] /]
    if {$taps eq {}} {
        return [list "ring $side: no $names rectangles, FAIL" "ring $side, no $names in the cell"]
    }

    # Compressed grid on the tap edges and the grown cell box
    lassign [bounding_box $layers] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set cells [lrepeat [expr {$nx * $ny}] 0]

    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -sorted -integer $xs $x1]
        set i2 [lsearch -exact -sorted -integer $xs $x2]
        set j1 [lsearch -exact -sorted -integer $ys $y1]
        set j2 [lsearch -exact -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lset cells [expr {$i * $ny + $j}] 1
            }
        }
    }

    # Flood from outside, 8-connected so a corner touch leaks
    set queue [list 0]
    lset cells 0 2
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} {
                continue
            }
            set next [expr {$ni * $ny + $nj}]
            if {[lindex $cells $next] == 0} {
                lset cells $next 2
                lappend queue $next
            }
        }
    }

    set line "ring $side: [llength $taps] $names rectangles, grid ${nx}x$ny"
    set kinds [expr {$side eq "p" ? {nmos res cap} : {pmos}}]
    set inside [lmap device $devices {
        expr {[dict get $device polarity] in $kinds ? $device : [continue]}
    }]
    if {$devices ne {} && $inside eq {}} {
        return [list "$line, none of the [plural [llength $devices] device] is [join $kinds { or }], FAIL" \
            "ring $side has no [join $kinds { or }] device to enclose"]
    }
    set devices $inside
    if {$devices eq {}} {
        set enclosed [llength [lsearch -all -exact $cells 0]]
        if {$enclosed == 0} {
            return [list "$line, no devices, nothing enclosed, FAIL" "ring $side is not closed"]
        }
        return [list "$line, no devices, $enclosed cells enclosed, pass" ""]
    }

    set reached {}
    foreach device $devices {
        set hit 0
        foreach rect [dict get $device rects] {
            lassign $rect x1 y1 x2 y2
            set i1 [lsearch -bisect -integer $xs $x1]
            set i2 [lsearch -bisect -integer $xs [expr {$x2 - 1}]]
            set j1 [lsearch -bisect -integer $ys $y1]
            set j2 [lsearch -bisect -integer $ys [expr {$y2 - 1}]]
            for {set i $i1} {$i <= $i2 && !$hit} {incr i} {
                for {set j $j1} {$j <= $j2} {incr j} {
                    if {[lindex $cells [expr {$i * $ny + $j}]] == 2} {
                        set hit 1
                        break
                    }
                }
            }
        }
        if {$hit} {
            lappend reached "([um [dict get $device cx]], [um [dict get $device cy]]) um"
        }
    }
    set count [llength $devices]
    if {$reached ne {}} {
        return [list "$line, [llength $reached] of $count gates reached from outside, first at [lindex $reached 0], FAIL" \
            "ring $side open, gate at [lindex $reached 0] reached from outside"]
    }
    list "$line, [plural $count gate] enclosed, pass" ""
}

# COMMAND LINE

proc usage_error {message} {
    puts $::usage
    puts "layout check FAIL: $message"
    exit 2
}

set magPath ""
set extPath ""
set groups {}
set order {}
set dummies 0
set rings {}
set arguments $argv
while {$arguments ne {}} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -mag - -ext - -centroid - -units - -order - -ring {
            if {$arguments eq {}} {
                usage_error "$option needs a value"
            }
            set arguments [lassign $arguments value]
            switch -- $option {
                -mag {set magPath $value}
                -ext {set extPath $value}
                -centroid - -units {
                    if {[catch {llength $value} size] || $size < 2} {
                        usage_error "$option needs two or more different nets, got '$value'"
                    }
                    foreach member $value {
                        if {![regexp {^[^:@]+(:[1-9][0-9]*)?(@[^:@]+)?$} $member]} {
                            usage_error "$option member '$member' needs NET, NET:COUNT with a whole count, or either with @GATE"
                        }
                    }
                    set names [lmap member $value {lindex [member_parts $member] 0}]
                    set stated [llength [lsearch -all $value *:*]]
                    if {[llength [lsort -unique $names]] != $size || ($stated != 0 && $stated != $size)} {
                        usage_error "$option needs two or more different nets, each with a count or none, got '$value'"
                    }
                    lappend groups [list [string range $option 1 end] $value]
                }
                -order {
                    if {[catch {llength $value} size] || $size < 1} {
                        usage_error "-order needs LETTER:NET pairs, got '$value'"
                    }
                    foreach item $value {
                        if {![regexp {^[A-CE-Z]:[^:]+$} $item]} {
                            usage_error "-order takes LETTER:NET with a capital letter other than D, got '$item'"
                        }
                    }
                    set letters [lmap item $value {string index $item 0}]
                    if {[llength [lsort -unique $letters]] != $size} {
                        usage_error "-order names a letter twice in '$value'"
                    }
                    set order $value
                }
                -ring {
                    if {$value ni {p n}} {
                        usage_error "-ring takes p or n, got '$value'"
                    }
                    lappend rings $value
                }
            }
        }
        -dummies {set dummies 1}
        -h - -help - --help {
            puts $usage
            exit 0
        }
        default {usage_error "unknown option '$option'"}
    }
}
if {$magPath eq "" || $extPath eq ""} {
    usage_error "both -mag and -ext are needed"
}
if {$groups eq {} && $order eq {} && !$dummies && $rings eq {}} {
    usage_error "no check chosen"
}

# RUN

if {[catch {
    set layout [read_mag $magPath]
    set layers [dict get $layout layers]
    set extraction [read_ext $extPath]
    if {[dict get $layout timestamp] ne [dict get $extraction timestamp]} {
        bad "the .ext has timestamp [dict get $extraction timestamp] and the .mag [dict get $layout timestamp], not one extraction of this layout"
    }
    set regions [gate_regions $layers]
    set diffusion [dict create]
    dict for {kind names} $diffusionLayers {
        dict set diffusion $kind {}
        foreach layer $names {
            if {[dict exists $layers $layer]} {
                dict lappend diffusion $kind {*}[dict get $layers $layer]
            }
        }
    }
    set devices [place_devices $regions [dict get $extraction devices] $diffusion]
} message options]} {
    if {[lindex [dict get $options -errorcode] 0] ne "LAYOUT"} {
        set message "checker error: $message"
    }
    finish 1 $message
}
set nets [dict get $extraction nets]
puts "cross-check: [plural [llength $devices] device] on [plural [llength $regions] {gate region}], timestamp [dict get $layout timestamp]"

set reasons {}
foreach item $groups {
    lassign $item kind group
    lassign [check_centroid $kind $group $devices $nets] line reason
    puts $line
    if {$reason ne ""} {
        lappend reasons $reason
    }
}
if {$order ne {}} {
    lassign [check_order $order $devices $nets [dict get $layout properties]] line reason
    puts $line
    if {$reason ne ""} {
        lappend reasons $reason
    }
}
if {$dummies} {
    set members {}
    foreach item $groups {
        foreach member [lmap member [lindex $item 1] {lindex [member_parts $member] 0}] {
            if {[dict exists $nets $member]} {
                lappend members [dict get $nets $member]
            }
        }
    }
    lassign [check_dummies $devices $nets $members] line reason
    puts $line
    if {$reason ne ""} {
        lappend reasons $reason
    }
}
foreach side $rings {
    lassign [check_ring $side $layers $devices] line reason
    puts $line
    if {$reason ne ""} {
        lappend reasons $reason
    }
}

if {$reasons ne {}} {
    finish 1 [join $reasons {, }]
}
finish 0 ""

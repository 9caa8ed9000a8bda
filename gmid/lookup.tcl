package require Tcl 8.6
package provide gmid 1.0

namespace eval gmid {
    namespace export load use at vgs grid

    variable axes {l vsb vds vgs}
    variable needed {id_w gm_id gm_gds ft cgg_w cdd_w vdsat sid_1m sid_100m}
    variable keys {generator device corner temp w l vsb vds vgs columns}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable folder ""
    variable tables
    array set tables {}
}

# HELPERS

proc gmid::Fail {kind message} {
    return -code error -level 2 -errorcode [list GMID $kind] $message
}

proc gmid::Number {what value} {
    variable number
    if {![regexp $number $value]} {
        Fail ARGS "$what is not a number: $value"
    }
    return $value
}

# Index below the value and the fraction to the next grid point
proc gmid::Locate {axis grid value} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack [expr {1e-9 * max(1.0, $high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        Fail OUT_OF_GRID "$axis $value is outside the table's $axis range $low to $high"
    }

    set count [llength $grid]
    if {$count == 1} {
        return {0 0.0}
    }
    set i [lsearch -sorted -real -bisect $grid $value]
    if {$i < 0} {
        return {0 0.0}
    }
    if {$i >= $count - 1} {
        return [list [expr {$count - 2}] 1.0]
    }
    set below [lindex $grid $i]
    set above [lindex $grid $i+1]
    set t [expr {($value - $below) / double($above - $below)}]
    list $i [expr {min(1.0, max(0.0, $t))}]
}

# Row offsets and weights of the cell around a point, for the given axes
proc gmid::Weights {table point names} {
    set pairs {0 1.0}
    foreach axis $names value $point {
        lassign [Locate $axis [dict get $table $axis] $value] i t
        set stride [dict get $table stride $axis]
        set next {}
        foreach {offset weight} $pairs {
            if {$t < 1.0} {
                lappend next [expr {$offset + $i * $stride}] [expr {$weight * (1.0 - $t)}]
            }
            if {$t > 0.0} {
                lappend next [expr {$offset + ($i + 1) * $stride}] [expr {$weight * $t}]
            }
        }
        set pairs $next
    }
    return $pairs
}

# Table of a device and corner, loaded from the folder on first use
proc gmid::Table {device corner} {
    variable tables
    variable folder
    set key [list $device $corner]
    if {[info exists tables($key)]} {
        return $tables($key)
    }
    if {$folder eq ""} {
        Fail NO_TABLE "no table loaded for $device $corner and no folder set"
    }

    set path [file join $folder ${device}_$corner.tbl]
    if {![file isfile $path]} {
        Fail NO_TABLE "no table for $device $corner in $folder"
    }
    set loaded [load $path]
    if {$loaded ne $key} {
        unset tables($loaded)
        Fail MISMATCH "$path holds [join $loaded { }], not $device $corner"
    }
    return $tables($key)
}

# READING

proc gmid::load {path} {
    variable keys
    variable needed
    variable axes
    variable number
    variable tables

    if {![file isfile $path]} {
        Fail NO_FILE "no table file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split $text "\n"]

    # Header
    if {[string trim [lindex $lines 0]] ne "gmid table"} {
        Fail HEADER "$path does not start with 'gmid table'"
    }
    set header [dict create]
    set n 1
    while 1 {
        if {$n >= [llength $lines]} {
            Fail HEADER "$path has no data line"
        }
        set line [string trim [lindex $lines $n]]
        incr n
        if {$line eq "data"} {
            break
        }
        set key [lindex [split $line] 0]
        if {$key ni $keys} {
            Fail HEADER "$path line $n is not a header line: $line"
        }
        if {[dict exists $header $key]} {
            Fail HEADER "$path line $n repeats $key"
        }
        set rest [string trim [string range $line [string length $key] end]]
        if {$rest eq ""} {
            Fail HEADER "$path line $n gives no value for $key"
        }
        dict set header $key $rest
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            Fail HEADER "$path has no $key line"
        }
    }
    foreach key {device corner generator} {
        if {[llength [dict get $header $key]] != 1} {
            Fail HEADER "$path has more than one word for $key"
        }
    }

    # Grid
    foreach key {temp w} {
        set value [dict get $header $key]
        if {![regexp $number $value]} {
            Fail GRID "$path gives $key as '$value', not one number"
        }
    }
    if {[dict get $header w] <= 0} {
        Fail GRID "$path gives a finger width of [dict get $header w]"
    }
    foreach axis $axes {
        set grid [dict get $header $axis]
        set previous ""
        foreach value $grid {
            if {![regexp $number $value]} {
                Fail GRID "$path has '$value' in the $axis grid"
            }
            if {$previous ne "" && $value <= $previous} {
                Fail GRID "$path $axis grid does not rise at $value"
            }
            set previous $value
        }
        set grids($axis) $grid
        dict set header $axis [lmap value $grid {expr {double($value)}}]
    }
    if {[lindex [dict get $header l] 0] <= 0} {
        Fail GRID "$path has a length of [lindex [dict get $header l] 0] um"
    }

    # Columns
    set columns [dict get $header columns]
    foreach column $columns {
        if {$column in $axes || ![regexp {^[a-z][a-z0-9_]*$} $column]} {
            Fail HEADER "$path has '$column' as a column"
        }
        if {[llength [lsearch -all -exact $columns $column]] > 1} {
            Fail HEADER "$path repeats column $column"
        }
    }
    foreach column $needed {
        if {$column ni $columns} {
            Fail HEADER "$path has no $column column"
        }
    }

    # Data block up to end
    set last [expr {[llength $lines] - 1}]
    while {$last >= $n && [string trim [lindex $lines $last]] eq ""} {
        incr last -1
    }
    if {$last < $n || [string trim [lindex $lines $last]] ne "end"} {
        Fail NO_END "$path does not close with 'end', it is truncated"
    }
    set rows [lrange $lines $n $last-1]
    set block [join $rows "\n"]

    # Refuse integers with a leading zero too, because Tcl reads 010 as octal
    if {[regexp -indices {[^-+0-9.eE \t\r\n]} $block where]} {
        set at [lindex $where 0]
        set row [expr {[regexp -all "\n" [string range $block 0 $at]] + 1}]
        Fail NUMBER "$path data row $row has a character that is not part of a number"
    }
    if {[regexp {\s[-+]?0[0-9]+\s} " $block "]} {
        Fail NUMBER "$path has an integer with a leading zero"
    }

    # Rows in grid order, l slowest and vgs fastest
    set expected 1
    foreach axis $axes {
        set expected [expr {$expected * [llength [dict get $header $axis]]}]
    }
    if {[llength $rows] != $expected} {
        Fail ROWS "$path has [llength $rows] data rows, its grid needs $expected"
    }
    set width [expr {4 + [llength $columns]}]
    set row 0
    set values {}
    try {
        foreach l $grids(l) {
            foreach vsb $grids(vsb) {
                foreach vds $grids(vds) {
                    foreach vgs $grids(vgs) {
                        set line [lindex $rows $row]
                        incr row
                        if {[llength $line] != $width} {
                            Fail ROWS "$path data row $row has [llength $line] fields, not $width"
                        }
                        lappend values {*}[lrange $line 4 end]

                        # Compare as text first, numbers only when the writer formats differently
                        if {[lrange $line 0 3] eq "$l $vsb $vds $vgs"} {
                            continue
                        }
                        lassign $line rl rvsb rvds rvgs
                        if {abs($rl - $l) > 1e-9 || abs($rvsb - $vsb) > 1e-9
                                || abs($rvds - $vds) > 1e-9 || abs($rvgs - $vgs) > 1e-9} {
                            Fail ORDER "$path data row $row is at l vsb vds vgs $rl $rvsb $rvds $rvgs, expected $l $vsb $vds $vgs"
                        }
                    }
                }
            }
        }
    } on error {message} {
        Fail NUMBER "$path data row $row does not read as numbers: $message"
    }

    # One sum parses every value and fails on any that is not a finite number
    if {[catch {::tcl::mathop::+ {*}$values} total] || ![string is double -strict $total]
            || $total != $total || abs($total) == Inf} {
        Fail NUMBER "$path has a value in its data that is not a finite number"
    }

    # Strides in rows, vgs fastest
    set stride 1
    foreach axis [lreverse $axes] {
        dict set header stride $axis $stride
        set stride [expr {$stride * [llength [dict get $header $axis]]}]
    }
    dict set header path [file normalize $path]
    dict set header values $values

    set key [list [dict get $header device] [dict get $header corner]]
    set tables($key) $header
    return $key
}

proc gmid::use {dir} {
    variable folder
    variable tables
    if {![file isdirectory $dir]} {
        Fail NO_FILE "no table folder $dir"
    }

    # Forget every table, so none of an earlier folder is used
    array unset tables
    set folder [file normalize $dir]
    return $folder
}

proc gmid::grid {device corner} {
    set table [Table $device $corner]
    dict remove $table values stride path
}

# LOOK-UP

proc gmid::at {device corner l vsb vds vgs} {
    variable axes
    set table [Table $device $corner]
    set point {}
    foreach axis $axes value [list $l $vsb $vds $vgs] {
        lappend point [Number $axis $value]
    }
    set pairs [Weights $table $point $axes]

    # id_w in its logarithm, the rest linearly
    set columns [dict get $table columns]
    set width [llength $columns]
    set values [dict get $table values]
    set result [dict create]
    set c 0
    foreach column $columns {
        set sum 0.0
        foreach {offset weight} $pairs {
            set value [lindex $values [expr {$offset * $width + $c}]]
            if {$column eq "id_w"} {
                if {$value <= 0} {
                    Fail VALUE "id_w is $value at a grid point next to l $l vsb $vsb vds $vds vgs $vgs, no logarithm"
                }
                set value [expr {log($value)}]
            }
            set sum [expr {$sum + $weight * $value}]
        }
        if {$column eq "id_w"} {
            set sum [expr {exp($sum)}]
        }
        dict set result $column $sum
        incr c
    }
    return $result
}

proc gmid::vgs {device corner l vsb vds quantity value} {
    if {$quantity ni {id_w gm_id}} {
        Fail ARGS "look-up by $quantity, only id_w and gm_id are monotonic in vgs"
    }
    set table [Table $device $corner]
    set point {}
    foreach axis {l vsb vds} given [list $l $vsb $vds] {
        lappend point [Number $axis $given]
    }
    Number $quantity $value
    if {$quantity eq "id_w" && $value <= 0} {
        Fail ARGS "id_w of $value has no vgs"
    }
    set pairs [Weights $table $point {l vsb vds}]

    # Curve over the vgs grid at this l, vsb and vds
    set columns [dict get $table columns]
    set width [llength $columns]
    set c [lsearch -exact $columns $quantity]
    set values [dict get $table values]
    set grid [dict get $table vgs]
    set curve {}
    for {set k 0} {$k < [llength $grid]} {incr k} {
        set sum 0.0
        foreach {offset weight} $pairs {
            set entry [lindex $values [expr {($offset + $k) * $width + $c}]]
            if {$quantity eq "id_w"} {
                if {$entry <= 0} {
                    Fail VALUE "id_w is $entry at vgs [lindex $grid $k] next to l $l vsb $vsb vds $vds, no logarithm"
                }
                set entry [expr {log($entry)}]
            }
            set sum [expr {$sum + $weight * $entry}]
        }
        lappend curve $sum
    }

    # Search id_w above its lowest point and gm_id above its peak
    set sign [expr {$quantity eq "id_w" ? 1 : -1}]
    set target [expr {$quantity eq "id_w" ? log($value) : double($value)}]
    set start 0
    for {set k 1} {$k < [llength $curve]} {incr k} {
        if {$sign * [lindex $curve $k] < $sign * [lindex $curve $start]} {
            set start $k
        }
    }
    set part [lrange $curve $start end]
    set low [tcl::mathfunc::min {*}$part]
    set high [tcl::mathfunc::max {*}$part]
    for {set k $start} {$k < [llength $grid] - 1} {incr k} {
        set a [lindex $curve $k]
        set b [lindex $curve $k+1]
        if {($target - $a) * ($target - $b) <= 0} {
            set below [lindex $grid $k]
            set above [lindex $grid $k+1]
            if {$a == $b} {
                return $below
            }
            return [expr {$below + ($target - $a) / ($b - $a) * ($above - $below)}]
        }
    }
    if {[llength $part] == 1 && $target == $low} {
        return [lindex $grid $start]
    }
    if {$quantity eq "id_w"} {
        set low [expr {exp($low)}]
        set high [expr {exp($high)}]
    }
    Fail OUT_OF_TABLE "$quantity $value is outside the table's [format %.4g $low] to [format %.4g $high] at l $l vsb $vsb vds $vds"
}

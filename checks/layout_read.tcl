package require Tcl 8.6

set unitModels {rppd res cap_cmim cap} ;# two-terminal models that are checked

# FAILURE

proc bad {message} {
    return -code error -errorcode {LAYOUT INPUT} $message
}

# FILE TEXT

proc read_lines {path kind} {
    if {$path eq ""} {
        bad "no $kind file given"
    }
    if {![file isfile $path]} {
        bad "$kind file $path not found"
    }
    if {[catch {open $path r} f]} {
        bad "$kind file $path cannot be opened"
    }
    set text [read $f]
    close $f
    if {$text eq ""} {
        bad "$kind file $path is empty"
    }

    # Magic ends every line with a newline, so a missing one means the write was cut short
    if {[string index $text end] ne "\n"} {
        bad "$kind file $path is truncated, last line has no newline"
    }
    split [string range $text 0 end-1] "\n"
}

# MAG READER

proc is_integer {args} {
    foreach value $args {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

proc read_mag {path} {
    set lines [read_lines $path .mag]
    set where "$path line"
    if {[lindex $lines 0] ne "magic"} {
        bad "$where 1 is not 'magic', not a Magic cell"
    }

    set layers [dict create]
    set properties [dict create]
    set section ""
    set header [dict create]
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$ended} {
            bad "$where $number follows << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "use"} {
            bad "$path holds subcell [lindex $words 1], flatten the cell first"
        }

        if {$section eq ""} {
            if {$keyword ni {tech magscale timestamp} || [llength $words] < 2} {
                bad "$where $number not understood: $line"
            }
            if {[dict exists $header $keyword]} {
                bad "$where $number repeats the $keyword line"
            }
            dict set header $keyword [lrange $words 1 end]
            continue
        }

        switch -- $section {
            labels {
                switch -- $keyword {
                    rlabel - flabel {
                        if {[llength $words] < 8} {
                            bad "$where $number is a short label line: $line"
                        }
                    }
                    port {
                        if {[llength $words] < 2 || ![is_integer [lindex $words 1]]} {
                            bad "$where $number is a bad port line: $line"
                        }
                    }
                    default {
                        bad "$where $number not understood in labels: $line"
                    }
                }
            }
            properties {
                if {$keyword ne "string" || [llength $words] < 2} {
                    bad "$where $number not understood in properties: $line"
                }
                dict set properties [lindex $words 1] [lrange $words 2 end]
            }
            default {
                if {$keyword ne "rect" || [llength $words] != 5 || ![is_integer {*}[lrange $words 1 4]]} {
                    bad "$where $number is not a rect line: $line"
                }
                lassign $words - x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    bad "$where $number has an empty or inverted rect: $line"
                }
                dict lappend layers $section [list $x1 $y1 $x2 $y2]
            }
        }
    }

    if {!$ended} {
        bad "$path has no << end >> line, the file is truncated"
    }
    if {![dict exists $header tech] || [dict get $header tech] ne "ihp-sg13g2"} {
        bad "$path is not an ihp-sg13g2 cell"
    }
    if {![dict exists $header timestamp] || ![is_integer [dict get $header timestamp]]} {
        bad "$path has no timestamp line"
    }
    set stamp [dict get $header timestamp]

    # Magic drops the magscale line when every coordinate is even, and then
    # writes lambda (10 nm), so those are doubled to the 5 nm of the .ext
    if {![dict exists $header magscale]} {
        set scaled {}
        dict for {layer rects} $layers {
            set doubled {}
            foreach rect $rects {
                lappend doubled [lmap value $rect {expr {2 * $value}}]
            }
            dict set scaled $layer $doubled
        }
        return [dict create layers $scaled timestamp $stamp properties $properties]
    }
    if {[dict get $header magscale] ne "1 2"} {
        bad "$path has 'magscale [dict get $header magscale]', only 1 2 (5 nm) or none (10 nm) is read"
    }
    dict create layers $layers timestamp $stamp properties $properties
}

proc bounding_box {layers} {
    set box {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach rect $rects {
            if {$box eq {}} {
                set box $rect
                continue
            }
            lassign $box bx1 by1 bx2 by2
            lassign $rect x1 y1 x2 y2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $box
}

# EXT READER

proc net_name {token where} {
    if {![regexp {^"([^"]*)"$} $token -> name] || $name eq ""} {
        bad "$where has a bad net name $token"
    }
    return $name
}

proc read_ext {path} {
    set lines [read_lines $path .ext]
    set header [dict create]
    set declared [dict create]
    set aliases {}
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        foreach word $words {
            if {[string first \" $word] >= 0 && ![regexp {^"[^"]*"$} $word]} {
                bad "$where has a broken quoted name: $line"
            }
        }
        set count [llength $words]
        set keyword [lindex $words 0]
        switch -- $keyword {
            timestamp - version - tech - style - scale {
                if {$count < 2 || [dict exists $header $keyword]} {
                    bad "$where is a bad or repeated $keyword line"
                }
                dict set header $keyword [lrange $words 1 end]
            }
            resistclasses - parameters {
                if {$count < 2} {
                    bad "$where is a short $keyword line"
                }
            }
            port {
                if {$count != 8 || ![is_integer {*}[lrange $words 2 6]]} {
                    bad "$where is a bad port line"
                }
                dict set declared [net_name [lindex $words 1] $where] 1
            }
            node - substrate {
                if {$count < 7 || ![string is double -strict [lindex $words 2]]
                        || ![string is double -strict [lindex $words 3]]
                        || ![is_integer [lindex $words 4] [lindex $words 5]]
                        || ![is_integer {*}[lrange $words 7 end]]} {
                    bad "$where is a bad $keyword line"
                }
                dict set declared [net_name [lindex $words 1] $where] 1
            }
            cap - resist {
                if {$count != 4 || ![string is double -strict [lindex $words 3]]} {
                    bad "$where is a bad $keyword line"
                }
                net_name [lindex $words 1] $where
                net_name [lindex $words 2] $where
            }
            merge - equiv {
                if {$count < 3} {
                    bad "$where is a short $keyword line"
                }
                lappend aliases [list [net_name [lindex $words 1] $where] [net_name [lindex $words 2] $where]]
            }
            attr {
                if {$count < 8} {
                    bad "$where is a short attr line"
                }
            }
            killnode {
                if {$count != 2} {
                    bad "$where is a bad killnode line"
                }
            }
            device {
                lappend devices [read_device $words $where]
            }
            use {
                bad "$path holds subcell [lindex $words 1], extract the flattened cell"
            }
            default {
                bad "$where not understood: $line"
            }
        }
    }

    foreach keyword {timestamp version tech style scale} {
        if {![dict exists $header $keyword]} {
            bad "$path has no $keyword line"
        }
    }
    if {[dict get $header tech] ne "ihp-sg13g2"} {
        bad "$path is not an ihp-sg13g2 extraction"
    }
    if {[dict get $header scale] ne "1000 1 0.5"} {
        bad "$path has scale [dict get $header scale], need 1000 1 0.5 (5 nm units)"
    }

    # Nets
    set parent [dict create]
    foreach name [dict keys $declared] {
        dict set parent $name $name
    }
    foreach pair $aliases {
        foreach name $pair {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        }
        lassign $pair a b
        set ra [net_root parent $a]
        set rb [net_root parent $b]
        if {$ra ne $rb} {
            dict set parent $rb $ra
        }
    }
    foreach device $devices {
        foreach role {substrate gate one two} {
            set name [dict get $device $role]
            if {$name eq ""} {
                continue
            }
            if {![dict exists $parent $name]} {
                bad "$path device at [dict get $device x] [dict get $device y] names net $name that no node line declares"
            }
        }
    }
    set nets [dict create]
    foreach name [dict keys $parent] {
        dict set nets $name [net_root parent $name]
    }
    if {![is_integer [dict get $header timestamp]]} {
        bad "$path has a bad timestamp line"
    }
    dict create devices $devices nets $nets timestamp [dict get $header timestamp]
}

proc net_root {parentVar name} {
    upvar 1 $parentVar parent
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

proc read_device {words where} {
    set class [lindex $words 1]
    set model [lindex $words 2]
    switch -- $class {
        msubckt {
            set kind mos
            set count 10
        }
        rsubckt - csubckt {
            if {![dict exists $::unitModels $model]} {
                bad "$where is an $class device $model, only [join [dict keys $::unitModels] { and }] are checked"
            }
            set kind [dict get $::unitModels $model]
            set count [expr {$class eq "rsubckt" ? 10 : 7}]
        }
        default {
            bad "$where is a device of class $class, only msubckt, rsubckt and csubckt devices are checked"
        }
    }
    if {![is_integer {*}[lrange $words 3 6]]} {
        bad "$where has a bad device position"
    }
    lassign [lrange $words 3 6] x1 y1 x2 y2

    set parameters [dict create]
    set index 7
    while {$index < [llength $words] && [regexp {^([A-Za-z_]\w*)=(.*)$} [lindex $words $index] -> key value]} {
        dict set parameters $key $value
        incr index
    }
    set terminals [lrange $words $index end]
    if {[llength $terminals] != $count} {
        set noun [dict get {mos MOS res resistor cap capacitor} $kind]
        bad "$where has [llength $words] fields, a $noun device line needs [expr {$index + $count}]"
    }
    foreach key {l w} {
        if {![dict exists $parameters $key] || ![is_integer [dict get $parameters $key]]} {
            bad "$where has no whole-number $key"
        }
    }
    foreach key {nf m} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 1
        } elseif {![is_integer [dict get $parameters $key]] || [dict get $parameters $key] < 1} {
            bad "$where has a bad $key"
        }
    }

    # A capacitor has no gate, and Magic gives its substrate as None
    if {$class eq "csubckt"} {
        lassign $terminals substrate one length1 attributes1 two length2 attributes2
        set gate ""
        set lengths [list $length1 $length2]
        set attributeList [list $attributes1 $attributes2]
    } else {
        lassign $terminals substrate gate glength gattributes one length1 attributes1 two length2 attributes2
        set gate [net_name $gate $where]
        set lengths [list $glength $length1 $length2]
        set attributeList [list $gattributes $attributes1 $attributes2]
    }
    if {![is_integer {*}$lengths]} {
        bad "$where has a bad terminal length"
    }
    foreach attributes $attributeList {
        terminal_attributes $attributes $where
    }
    if {$class eq "csubckt" && $substrate eq "\"None\""} {
        set substrate ""
    } else {
        set substrate [net_name $substrate $where]
    }
    dict create kind $kind model $model x $x1 y $y1 x2 $x2 y2 $y2 \
        l [dict get $parameters l] w [dict get $parameters w] \
        nf [dict get $parameters nf] m [dict get $parameters m] \
        substrate $substrate gate $gate \
        one [net_name $one $where] two [net_name $two $where]
}

# A terminal ends in 0 or in area,perimeter of its diffusion. A perimeter under
# 2 sqrt(area) fits no shape, even one that Magic shares among devices, so it
# marks a value cut short with the rest of the file.
proc terminal_attributes {text where} {
    if {$text eq "0"} {
        return
    }
    if {![regexp {^(\d+),(\d+)$} $text -> area perimeter]} {
        bad "$where has a bad terminal area and perimeter '$text'"
    }
    if {$perimeter * $perimeter < 4 * $area} {
        bad "$where has a perimeter of $perimeter for an area of $area, the line is cut short"
    }
}

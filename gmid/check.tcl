package require Tcl 8.6

namespace eval check {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss ff sf fs}
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable keys {name model w l units id vds vsb}
    variable optional {vgs}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Limits of the table against the direct operating point
    variable vgs_limit 5e-3
    variable id_w_limit 0.02
    variable gm_id_limit 0.02
    variable width_slack 1e-9
}
source [file join $check::here lookup.tcl]

proc check::fail {kind message} {
    return -code error -level 2 -errorcode [list GMID_CHECK $kind] $message
}

# DEVICE LIST

proc check::read_devices {path} {
    variable keys
    variable optional
    variable models
    variable number

    if {![file isfile $path]} {
        fail DEVICES "no device list $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    # Drop comment lines, the rest is one Tcl list of dicts or "set devices" of one
    set kept {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set text [join $kept "\n"]
    if {![string is list $text]} {
        fail DEVICES "$path is not a Tcl list"
    }
    if {[llength $text] == 3 && [lrange $text 0 1] eq "set devices"} {
        set text [lindex $text 2]
        if {![string is list $text]} {
            fail DEVICES "$path sets devices to something that is not a Tcl list"
        }
    }
    if {[llength $text] == 0} {
        fail DEVICES "$path lists no device"
    }

    set names {}
    set devices {}
    set index 0
    foreach device $text {
        incr index
        if {[catch {dict size $device}] || [llength $device] % 2} {
            fail DEVICES "$path device $index is not a dict: $device"
        }
        foreach key [dict keys $device] {
            if {$key ni $keys && $key ni $optional} {
                fail DEVICES "$path device $index has an unknown key $key"
            }
        }
        if {[dict size $device] != [llength $device] / 2} {
            fail DEVICES "$path device $index repeats a key"
        }
        foreach key $keys {
            if {![dict exists $device $key]} {
                fail DEVICES "$path device $index has no $key"
            }
        }

        set name [dict get $device name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail DEVICES "$path device $index has '$name' as its name"
        }
        if {$name in $names} {
            fail DEVICES "$path names $name twice"
        }
        lappend names $name
        if {[dict get $device model] ni $models} {
            fail DEVICES "$name has model '[dict get $device model]', not one of $models"
        }
        foreach key {w l id vds vsb vgs} {
            if {![dict exists $device $key]} {
                continue
            }
            set value [dict get $device $key]
            if {![regexp $number $value]} {
                fail DEVICES "$name has $key '$value', not a number"
            }
        }
        foreach key {w l id vds} {
            if {[dict get $device $key] <= 0} {
                fail DEVICES "$name has $key [dict get $device $key], it must be above 0"
            }
        }
        if {[dict get $device vsb] < 0} {
            fail DEVICES "$name has vsb [dict get $device vsb], a magnitude below 0"
        }
        set units [dict get $device units]
        if {![regexp {^[1-9][0-9]*$} $units]} {
            fail DEVICES "$name has $units units, not a whole count"
        }
        lappend devices $device
    }
    return $devices
}

# DIRECT OPERATING POINT

proc check::kit {} {
    global env
    set root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set root $env(PDK_ROOT)
    }
    list $root [file join $root ihp-sg13g2 libs.tech ngspice]
}

# Sweep the gate in 1 mV steps at the held drain and source, then take the
# operating point at the interpolated gate voltage of the wanted current. A
# gate loop closed on the drain current failed to converge at long PMOS.
proc check::deck {device corner} {
    lassign [kit] root ngspice
    dict with device {}
    set instance n.xm.n$model
    set lines [list \
        "* direct operating point of $name at $corner" \
        ".lib [file join $ngspice models cornerMOSlv.lib] mos_$corner" \
        ".temp 27" \
        ".option reltol=1e-5"]
    if {$model eq "sg13_lv_nmos"} {
        lappend lines \
            "Vb b 0 0" \
            "Vs s 0 $vsb" \
            "Vd d s $vds" \
            "Vg g s 0"
        set sweep "dc Vg 0 1.2 0.001"
        set current "-i(Vd)"
        set measure [list \
            "let vgs = v(g) - v(s)" \
            "let vds = v(d) - v(s)" \
            "let vsb = v(s) - v(b)"]
    } else {
        lappend lines \
            "Vb b 0 1.2" \
            "Vs s 0 [expr {1.2 - $vsb}]" \
            "Vd d s [expr {-$vds}]" \
            "Vg g s 0"
        set sweep "dc Vg 0 -1.2 -0.001"
        set current "i(Vd)"
        set measure [list \
            "let vgs = v(s) - v(g)" \
            "let vds = v(s) - v(d)" \
            "let vsb = v(b) - v(s)"]
    }
    lappend lines \
        "XM d g s b $model w=${w}u l=${l}u ng=1 m=$units" \
        ".control" \
        "set num_threads=1" \
        $sweep \
        "let current = $current" \
        "meas dc gate when current=$id" \
        "alter Vg dc = \$&gate" \
        "op" \
        {*}$measure \
        "let id = $current" \
        "let gm = abs(@$instance\[gm\])" \
        "print vgs vds vsb id gm" \
        ".endc" \
        ".end"
    join $lines "\n"
}

# Value of "name = number" in ngspice output
proc check::figure {output name} {
    variable number
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        fail NO_FIGURE "no $name in ngspice output"
    }
    if {![regexp $number $value]} {
        fail NOT_A_NUMBER "$name is not a number: $value"
    }
    return $value
}

# vgs, vds, vsb, id and gm of one ngspice run in its own folder
proc check::direct {device corner folder} {
    lassign [kit] root ngspice
    set program [auto_execok ngspice]
    if {$program eq ""} {
        fail NO_NGSPICE "ngspice is not installed"
    }
    if {![file isfile [file join $ngspice .spiceinit]]} {
        fail NO_KIT "no ihp-sg13g2 ngspice set-up under $root"
    }

    file mkdir $folder
    file copy -force [file join $ngspice .spiceinit] $folder
    set f [open [file join $folder deck.sp] w]
    puts $f [deck $device $corner]
    close $f

    # Stop a run that hangs in its operating point, so it fails instead
    set command [list env -C $folder PDK=ihp-sg13g2 PDK_ROOT=$root timeout 300 {*}$program -b deck.sp]
    set status [catch {exec {*}$command 2>@1} output options]
    set f [open [file join $folder run.log] w]
    puts $f $output
    close $f
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail NGSPICE "ngspice did not finish in 300 s"
        }
        set tail [join [lrange [split [string trim $output] "\n"] end-2 end] " / "]
        fail NGSPICE "ngspice failed, its last lines: $tail"
    }

    set result [dict create]
    foreach name {vgs vds vsb id gm} {
        dict set result $name [figure $output $name]
    }

    # Drain and source are held, the current as close as the sweep finds it
    foreach name {vds vsb} {
        if {abs([dict get $result $name] - [dict get $device $name]) > 1e-6} {
            fail OPERATING_POINT "$name is [dict get $result $name], not [dict get $device $name]"
        }
    }
    set want [dict get $device id]
    if {abs([dict get $result id] / $want - 1) > 0.01} {
        fail OPERATING_POINT "no gate voltage up to 1.2 V gives $want A, the operating point has [dict get $result id] A"
    }
    return $result
}

# COMPARISON

# Figures of one device at one corner, with a verdict of pass or miss
proc check::compare {device corner direct} {
    variable vgs_limit
    variable id_w_limit
    variable gm_id_limit
    variable width_slack
    dict with device {}

    set notes {}
    set table_w [dict get [gmid::grid $model $corner] w]
    if {abs($table_w - $w) > $width_slack} {
        lappend notes "table finger width $table_w um against $w um drawn"
    }

    # Table at the direct current and at the direct vgs
    set id_w [expr {[dict get $direct id] / ($w * $units)}]
    set gm_id [expr {[dict get $direct gm] / [dict get $direct id]}]
    set vgs [dict get $direct vgs]
    set table_vgs [gmid::vgs $model $corner $l $vsb $vds id_w $id_w]
    set table_id_w [dict get [gmid::at $model $corner $l $vsb $vds $vgs] id_w]
    set table_gm_id [dict get [gmid::at $model $corner $l $vsb $vds $table_vgs] gm_id]

    set vgs_margin [expr {$vgs_limit - abs($table_vgs - $vgs)}]
    set id_w_margin [expr {$id_w_limit - abs($table_id_w / $id_w - 1)}]
    set gm_id_margin [expr {$gm_id_limit - abs($table_gm_id / $gm_id - 1)}]
    foreach figure {vgs id_w gm_id} {
        if {[set ${figure}_margin] < 0} {
            lappend notes "$figure outside its limit"
        }
    }

    dict create vgs $vgs table_vgs $table_vgs vgs_margin $vgs_margin \
        id_w $id_w table_id_w $table_id_w id_w_margin $id_w_margin \
        gm_id $gm_id table_gm_id $table_gm_id gm_id_margin $gm_id_margin \
        verdict [expr {$notes eq "" ? "pass" : "miss"}] notes $notes
}

proc check::line {name corner figures} {
    dict with figures {}
    format "%-10s %-6s %8.5f %8.5f %7.2f   %11.4e %11.4e %7.2f   %7.3f %7.3f %7.2f   %s" \
        $name $corner $vgs $table_vgs [expr {$vgs_margin * 1e3}] \
        $id_w $table_id_w [expr {$id_w_margin * 100}] \
        $gm_id $table_gm_id [expr {$gm_id_margin * 100}] \
        [join [list $verdict {*}$notes] ", "]
}

# RUN

proc check::usage {} {
    puts stderr "usage: tclsh gmid/check.tcl -devices FILE -tables FOLDER ?-corners LIST? ?-runs FOLDER?"
    exit 1
}

proc check::main {arguments} {
    variable corners
    set options [dict create -corners $corners -runs ""]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {option value} $arguments {
        if {$option ni {-devices -tables -corners -runs}} {
            usage
        }
        dict set options $option $value
    }
    foreach option {-devices -tables} {
        if {![dict exists $options $option]} {
            usage
        }
    }
    set chosen [dict get $options -corners]
    if {$chosen eq ""} {
        usage
    }
    foreach corner $chosen {
        if {$corner ni $corners} {
            puts stderr "gmid check: no MOS corner $corner"
            exit 1
        }
    }

    if {[catch {read_devices [dict get $options -devices]} devices]} {
        puts "gmid check: $devices"
        exit 1
    }
    if {[catch {gmid::use [dict get $options -tables]} message]} {
        puts "gmid check: $message"
        exit 1
    }

    # Keep the run folders only when asked for
    set runs [dict get $options -runs]
    set scratch ""
    if {$runs eq ""} {
        set runs [exec mktemp -d -t gmid_check.XXXXXX]
        set scratch $runs
    }

    puts [format "%-10s %-6s %8s %8s %7s   %11s %11s %7s   %7s %7s %7s   %s" \
        device corner vgs table mV id_w table % gm_id table % verdict]
    set passed 0
    set missed 0
    foreach device $devices {
        set name [dict get $device name]
        foreach corner $chosen {
            try {
                set direct [direct $device $corner [file join $runs ${name}_$corner]]
                set figures [compare $device $corner $direct]
                puts [line $name $corner $figures]
                if {[dict get $figures verdict] eq "pass"} {
                    incr passed
                } else {
                    incr missed
                }
            } on error {message} {
                puts [format "%-10s %-6s cannot check, %s" $name $corner $message]
                incr missed
            }
        }
    }
    if {$scratch ne ""} {
        file delete -force $scratch
    }

    puts "gmid check: $passed passed, $missed missed"
    exit [expr {$missed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    check::main $::argv
}

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval cmfb {
    variable root $::corners::root

    variable usage {usage: tclsh checks/cmfb.tcl ?-jobs N? ?-limits FILE? ?-netlist FILE? ?-network FILE? ?-build DIR?
       tclsh checks/cmfb.tcl judge -log FILE -corner NAME
  Cuts both CMFB control lines of the ota netlist between driver and loads, writes the probed copy
  DIR/ota_probed.spice, and runs checks/cmfb.sp at every corner of the limits file. Prints the
  common-mode loop margin and crossing of each line in the integrate configuration and judges each
  margin against the least margin. The reset configuration is judged by the cmstep bench.
  (defaults signoff/ota.limits.toml, build/xschem/ota.spice, build/cmfb, 1 job)
  judge reads one run.log that the check wrote and judges it as the row of the named corner.
Each run.log ends in the line "exit status N", and a log without it is truncated.
Exit status 0 when every margin is read and meets the least margin, 1 when a netlist, run, log or
figure fails, a margin cannot be read or falls short, 2 on a usage error.}

    # Cut nets, and the cells on the load side of each
    variable lines {
        p3  {net P3 loads {ota_m3}}
        vgc {net VGC loads {ota_m5c ota_rf}}
    }
    variable configurations {integrate}

    # Least margin of each loop, the phase_margin row of the differential loop
    variable least_margin 50
}

# PROBED NETLIST

# Copy of the netlist whose subcircuit ota becomes ota_probed, with each cut
# net's loads moved to NET_LOAD and both sides of every cut made ports
proc cmfb::probed_netlist {text} {
    variable lines
    set header {^\.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS$}
    set output {}
    set inside 0
    set found 0
    set moved [dict create]
    set driven [dict create]
    foreach line [split $text "\n"] {
        set trimmed [string trim $line]
        if {[regexp $header $trimmed]} {
            set ports {}
            dict for {name line_data} $lines {
                set net [dict get $line_data net]
                lappend ports $net ${net}_LOAD
            }
            lappend output ".subckt ota_probed VDD VSS INP INN OUTP OUTN VOCM IBIAS [join $ports]"
            set inside 1
            incr found
            continue
        }
        if {$inside && [string match -nocase .ends* $trimmed]} {
            set inside 0
        }
        if {!$inside || ![string match -nocase x* $trimmed]} {
            lappend output $line
            continue
        }

        # Instance of ota: move the cut net on load cells, note it on the rest
        set tokens [regexp -all -inline {\S+} $trimmed]
        set cell [lindex [lsearch -all -inline -not $tokens *=*] end]
        dict for {name line_data} $lines {
            set net [dict get $line_data net]
            set count [llength [lsearch -all -exact [lrange $tokens 1 end-1] $net]]
            if {$count == 0} {
                continue
            }
            if {$cell in [dict get $line_data loads]} {
                set tokens [lmap token $tokens {expr {$token eq $net ? "${net}_LOAD" : $token}}]
                dict incr moved $name
            } else {
                dict incr driven $name
            }
        }
        lappend output [join $tokens]
    }
    if {$found != 1} {
        corners::fail BAD_NETLIST "the netlist holds $found subcircuits ota with the op-amp's ports, not one"
    }
    dict for {name line_data} $lines {
        set net [dict get $line_data net]
        if {![dict exists $moved $name]} {
            corners::fail BAD_NETLIST "no [join [dict get $line_data loads] { or }] instance on $net to cut"
        }
        if {![dict exists $driven $name]} {
            corners::fail BAD_NETLIST "nothing but the loads on $net, so no driver side to cut from"
        }
    }
    join $output "\n"
}

# FIGURES

proc cmfb::figure_names {} {
    variable lines
    variable configurations
    set names {}
    foreach line [dict keys $lines] {
        foreach configuration $configurations {
            lappend names margin_${line}_${configuration}_deg crossing_${line}_${configuration}_hz
        }
    }
    return $names
}

# Figures of one run, and the check's own error lines. A run that stops
# early, prints an ngspice error or a figure that is not a number fails.
proc cmfb::run_figures {corner status output} {
    set errors [regexp -all -inline -line {^cmfb check error: .*$} $output]
    if {$status != 0} {
        set error [lindex $errors 0]
        if {$error eq ""} {
            set error [corners::first_error $output]
        }
        corners::fail RUN_FAILED "$corner: ngspice exited with $status: $error"
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {\merror\M} $line] && ![string match "cmfb check error: *" $line]} {
            corners::fail RUN_FAILED "$corner: error in the output: $line"
        }
    }
    set figures [dict create]
    foreach name [figure_names] {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
        if {[llength $values] > 2} {
            corners::fail RUN_FAILED "$corner: $name is printed twice"
        }
        if {[llength $values] == 0} {
            continue
        }
        set value [lindex $values 1]
        if {![corners::number $value]} {
            corners::fail RUN_FAILED "$corner: $name is not a number: $value"
        }
        if {[string match crossing_* $name] && $value <= 0} {
            corners::fail RUN_FAILED "$corner: $name is $value, no downward 0 dB crossing"
        }
        dict set figures $name $value
    }

    # Margin and crossing come as a pair, the table reads both
    foreach {margin crossing} [figure_names] {
        if {[dict exists $figures $margin] != [dict exists $figures $crossing]} {
            set printed [expr {[dict exists $figures $margin] ? $margin : $crossing}]
            corners::fail RUN_FAILED "$corner: $printed is printed without [expr {$printed eq $margin ? $crossing : $margin}]"
        }
    }
    list $figures [lmap error $errors {string range $error [string length "cmfb check error: "] end}]
}

# TABLE

# Margin and crossing of every line and configuration at every corner, the
# worst readable margin of each line, then every margin that could not be
# read. Returns the text, the count of unread margins and the margins under
# the least margin.
proc cmfb::table {results} {
    variable lines
    variable configurations
    variable least_margin
    set text [format %-14s corner]
    foreach line [dict keys $lines] {
        foreach configuration $configurations {
            append text [format "  %-20s" "[dict get $lines $line net] $configuration"]
        }
    }
    append text "\n"
    set worst [dict create]
    set unread {}
    set missing 0
    set short {}
    dict for {corner result} $results {
        lassign $result figures errors
        append text [format %-14s $corner]
        foreach line [dict keys $lines] {
            foreach configuration $configurations {
                set name margin_${line}_${configuration}_deg
                if {![dict exists $figures $name]} {
                    append text [format "  %-20s" unread]
                    incr missing
                    continue
                }
                set margin [dict get $figures $name]
                set crossing [expr {[dict get $figures crossing_${line}_${configuration}_hz]/1e6}]
                append text [format "  %6.1f deg %6.1f MHz" $margin $crossing]
                if {$margin < $least_margin} {
                    lappend short "$corner [dict get $lines $line net] $configuration [format %.2f $margin] deg"
                }
                if {![dict exists $worst $line] || $margin < [lindex [dict get $worst $line] 0]} {
                    dict set worst $line [list $margin $corner $configuration]
                }
            }
        }
        append text "\n"
        foreach error $errors {
            lappend unread "$corner: $error"
        }
    }
    dict for {line item} $worst {
        lassign $item margin corner configuration
        append text "worst readable [dict get $lines $line net]: [format %.1f $margin] deg at $corner, $configuration\n"
    }
    foreach item $unread {
        append text "unread $item\n"
    }
    list $text $missing $short
}

# Run folder with the kit's .spiceinit and the probe deck, and its ngspice command
proc cmfb::prepare_run {folder corner netlist} {
    variable root
    lassign [corners::kit] pdk_root ngspice
    set program [auto_execok ngspice]
    if {$program eq ""} {
        corners::fail NO_NGSPICE "ngspice is not installed"
    }
    if {![file isfile $corners::network]} {
        corners::fail NO_NETLIST "no integrator network $corners::network"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $ngspice .spiceinit] $folder
    corners::write_text [file join $folder deck.sp] [corners::deck [file join $root checks cmfb.sp] $corner $netlist]
    list env PDK=ihp-sg13g2 PDK_ROOT=$pdk_root {*}$program -b deck.sp
}

# VERDICT

# Table and verdict of the runs, corner -> {status output}, and the exit status
proc cmfb::judge {runs} {
    variable least_margin
    set results [dict create]
    dict for {name run} $runs {
        lassign $run status output
        dict set results $name [run_figures $name $status $output]
    }
    lassign [table $results] text unread short
    puts -nonewline $text
    puts "reset configuration: not probed, one cut does not open the common-mode loop there; the cmstep bench judges it"

    # Every margin read and at least the least margin
    set status 0
    if {$unread > 0} {
        puts "cmfb: [expr {$unread == 1 ? "1 margin" : "$unread margins"}] could not be read"
        set status 1
    }
    foreach item $short {
        puts "cmfb: $item, under $least_margin deg"
        set status 1
    }
    if {$status == 0} {
        puts "cmfb PASS, every margin at least $least_margin deg"
    }
    return $status
}

# One log that the check wrote, judged as its own runs are
proc cmfb::judge_log {arguments} {
    set options [corners::options $arguments [dict create -log "" -corner ""]]
    foreach option {-log -corner} {
        if {[dict get $options $option] eq ""} {
            corners::fail BAD_ARGUMENT "judge needs $option"
        }
    }
    judge [dict create [dict get $options -corner] [corners::read_log [dict get $options -log]]]
}

# MAIN

proc cmfb::main {arguments} {
    variable root
    if {[lindex $arguments 0] eq "judge"} {
        return [judge_log [lrange $arguments 1 end]]
    }
    set defaults [dict create -jobs 1 \
        -limits [file join $root signoff ota.limits.toml] \
        -netlist [file join $root build xschem ota.spice] \
        -network $corners::network \
        -build [file join $root build cmfb]]
    set options [corners::options $arguments $defaults]
    set corners::network [dict get $options -network]
    set build [file normalize [dict get $options -build]]

    set limits_path [dict get $options -limits]
    set corners [corners::limit_corners [corners::read_toml $limits_path] $limits_path]

    set probed [file join $build ota_probed.spice]
    corners::write_text $probed [probed_netlist [corners::read_text [dict get $options -netlist]]]

    # One run a corner, each in its own folder
    set jobs {}
    dict for {name corner} $corners {
        set folder [file join $build $name]
        set command [prepare_run $folder $corner $probed]
        lappend jobs [list $name $folder $command [file join $folder run.log]]
    }
    judge [corners::run_jobs $jobs [dict get $options -jobs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmfb::main $argv} status options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {CORNERS BAD_ARGUMENT}} {
            puts stderr "cmfb: $status\n$cmfb::usage"
            exit 2
        }
        puts "cmfb: $status"
        exit 1
    }
    exit $status
}

package require Tcl 8.6

# Also sources checks/corners.tcl
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] checks cmfb.tcl]

namespace eval sweep {
    variable root $::corners::root
    variable limits [file join $root tests cases cmfb tt.toml]

    # cap_cmim units of 50 fF and 100 fF
    variable small_unit {w=5.74u l=5.74u}
    variable unit {w=8.5u l=7.74u}

    # Variant name and its edits, each a cell and the body that replaces its
    # own, or ota and lines added to the op-amp
    variable variants {}

    # Figures of the cmstep bench and of the CMFB probe, with their digits
    variable step_figures {overshoot_integrate_pct 2 ringing_integrate_pct 2 settle_integrate_ns 1 overshoot_reset_pct 2}
    variable probe_figures {margin_vgc_integrate_deg 1 margin_p3_integrate_deg 1}
}

# VARIANT BODIES

proc sweep::cs_body {femtofarads} {
    variable small_unit
    variable unit

    # Keep a path from each top plate when there is no capacitor
    if {$femtofarads == 0} {
        return [list "RA TA VSS 1e15" "RB TB VSS 1e15"]
    }
    if {$femtofarads == 50} {
        return [list "XA1 TA BA cap_cmim $small_unit m=1" "XB1 TB BB cap_cmim $small_unit m=1"]
    }
    set lines {}
    for {set index 1} {$index <= $femtofarads / 100} {incr index} {
        lappend lines "XA$index TA BA cap_cmim $unit m=1" "XB$index TB BB cap_cmim $unit m=1"
    }
    return $lines
}

proc sweep::strip_body {count size} {
    set lines {}
    foreach side {A B} {
        set previous ${side}1
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count ? "${side}2" : "${side}1_$index"}]
            lappend lines "X$side$index $previous $next SUB rppd $size b=0 m=1"
            set previous $next
        }
    }
    return $lines
}

foreach femtofarads {0 50 100 200 400 800} {
    lappend sweep::variants cs_${femtofarads}f [list ota_cs [sweep::cs_body $femtofarads]]
}
set ideal_rs {"RA A1 A2 49.19k" "RB B1 B2 49.19k"}
lappend sweep::variants rs_ideal_49k19 [list ota_rs $ideal_rs]
lappend sweep::variants rs_1um_strips [list ota_rs [sweep::strip_body 10 {w=1u l=18.87u}]]

# 1 nF on each input holds the input common mode, which C_INT would move
# with the outputs and CF would pass to the M5 gates
lappend sweep::variants rs_ideal_inputs_held [list ota_rs $ideal_rs ota {"CHOLDP INP VSS 1n" "CHOLDN INN VSS 1n"}]

# Copy of the netlist with the body of one subcircuit replaced, or for ota
# with lines added before its end
proc sweep::replace_body {text cell body} {
    set lines [split $text "\n"]
    set starts [lsearch -all -regexp $lines "^\\.subckt $cell "]
    if {[llength $starts] != 1} {
        corners::fail BAD_NETLIST "the netlist holds [llength $starts] lines .subckt $cell, not one"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        corners::fail BAD_NETLIST "no .ends after .subckt $cell"
    }
    if {$cell eq "ota"} {
        return [join [concat [lrange $lines 0 $end-1] $body [lrange $lines $end end]] "\n"]
    }
    join [concat [lrange $lines 0 $start] $body [lrange $lines $end end]] "\n"
}

# RUNS

proc sweep::main {arguments} {
    variable root
    variable limits
    variable variants
    variable step_figures
    variable probe_figures
    set options [corners::options $arguments [dict create -jobs 2 \
        -netlist [file join $root build xschem ota.spice] \
        -build [file join $root build study cm_sense]]]
    set build [file normalize [dict get $options -build]]
    set text [corners::read_text [dict get $options -netlist]]
    set corner [dict get [corners::limit_corners [corners::read_toml $limits] $limits] tt]

    # Two runs a variant, the cmstep bench and the CMFB probe
    set jobs {}
    foreach {name edits} $variants {
        set folder [file join $build $name]
        set netlist [file join $folder ota.spice]
        set changed $text
        foreach {cell body} $edits {
            set changed [replace_body $changed $cell $body]
        }
        corners::write_text $netlist $changed
        set probed [file join $folder ota_probed.spice]
        corners::write_text $probed [cmfb::probed_netlist [corners::read_text $netlist]]
        set command [corners::prepare_run [file join $folder cmstep] cmstep $corner $netlist]
        lappend jobs [list [list $name cmstep] [file join $folder cmstep] $command [file join $folder cmstep run.log]]
        set command [cmfb::prepare_run [file join $folder cmfb] $corner $probed]
        lappend jobs [list [list $name cmfb] [file join $folder cmfb] $command [file join $folder cmfb run.log]]
    }
    set started [clock seconds]
    set results [corners::run_jobs $jobs [dict get $options -jobs]]

    # FIGURES
    set figures [dict create]
    set failures {}
    dict for {key result} $results {
        lassign $key name run
        lassign $result status output
        if {$run eq "cmstep"} {
            lassign [corners::outcome cmstep $status $output] kind value
            if {$kind eq "failed" || [catch {corners::read_figures $output [dict keys $step_figures]} value]} {
                lappend failures "$name cmstep: $value"
                continue
            }
            set wanted $step_figures
        } else {
            if {[catch {cmfb::run_figures tt $status $output} value]} {
                lappend failures "$name cmfb: $value"
                continue
            }
            lassign $value value errors
            foreach error $errors {
                lappend failures "$name cmfb: $error"
            }
            set wanted $probe_figures
        }
        foreach figure [dict keys $wanted] {
            if {[dict exists $value $figure]} {
                dict set figures $name $figure [dict get $value $figure]
            } else {
                lappend failures "$name $run: no $figure in the output"
            }
        }
    }

    # TABLE
    puts "CM SENSE SWEEP at tt without mismatch, variants of [corners::relative_path [dict get $options -netlist]]"
    puts [format "%-20s %10s %10s %10s %10s %10s %10s" variant "over int" "ring int" "settle int" "over reset" "VGC marg" "P3 marg"]
    puts [format "%-20s %10s %10s %10s %10s %10s %10s" "" % % ns % deg deg]
    foreach {name edits} $variants {
        set row [format %-20s $name]
        foreach {figure digits} [concat $step_figures $probe_figures] {
            set shown failed
            if {[dict exists $figures $name $figure]} {
                set shown [corners::figure_text [dict get $figures $name $figure] $digits]
            }
            append row [format " %10s" $shown]
        }
        puts $row
    }
    puts "[llength $jobs] ngspice runs, [dict get $options -jobs] at a time, [expr {[clock seconds] - $started}] s"
    if {$failures ne {}} {
        puts "cm_sense_sweep FAIL"
        foreach failure $failures {
            puts "  $failure"
        }
        return 1
    }
    return 0
}

if {[catch {sweep::main $argv} status options]} {
    puts "cm_sense_sweep: $status"
    exit [expr {[lrange [dict get $options -errorcode] 0 1] eq {CORNERS BAD_ARGUMENT} ? 2 : 1}]
}
exit $status

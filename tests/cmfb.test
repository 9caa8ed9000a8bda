package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cmfb]
source [file join $root checks cmfb.tcl]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# Runs in scratch folders, never in the repository
configure -tmpdir [exec mktemp -d -t cmfb.XXXXXX]
set runs 0

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CHECK RUNS

# Output and exit status of the check at tt on a case netlist, with the ideal
# op-amp core of the cmstep cases put ahead of it
proc check {case} {
    set run [makeDirectory cmfb[incr ::runs]]
    set netlist [file join $run ota.spice]
    set channel [open $netlist w]
    puts $channel [read_text [file join $::root tests cases cmstep ideal_cm_loop.sp]]
    puts $channel [read_text [file join $::cases $case.spice]]
    close $channel

    set command [list tclsh [file join $::root checks cmfb.tcl] -limits [file join $::cases tt.toml] \
        -netlist $netlist -build [file join $run build]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "check did not run: $output"
        }
        set status [lindex $code 2]
    }
    list $status $output
}

# Margin and crossing of one line and configuration in the table
proc reading {output net configuration} {
    set header [lindex [split $output "\n"] 0]
    set row [lindex [regexp -inline -line {^tt .*$} $output] 0]
    set columns [regexp -all -inline {\S+ (integrate|reset)} $header]
    set index [expr {[lsearch -exact [lmap {column -} $columns {set column}] "$net $configuration"]}]
    set cells [regexp -all -inline {\S+ deg +\S+ MHz|unread} $row]
    lindex $cells $index
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# IDEAL LOOPS
# T(f) = T0/((1 + jf/f1)(1 + jf/f2)) with f1 = 1 MHz. P3: f2 = 100 MHz and
# T0 = sqrt(2) sqrt(1 + 100^2) = 141.43 put the crossing at 100 MHz, and the
# margin is 180 - atan(100) - 45 = 45.573 deg. VGC: f2 = 100 MHz/tan(30 deg)
# = 173.2 MHz and T0 = sqrt(1 + 100^2) sqrt(1 + 1/3) = 115.48 give
# 180 - 89.427 - 30 = 60.573 deg at 100 MHz.
test cmfb-ideal-margins {the ideal loops read 45.57 and 60.57 deg within 0.5 deg} -body {
    lassign [check loops] status output
    set result [list $status]
    foreach {net want} {P3 45.573 VGC 60.573} {
        foreach configuration {integrate reset} {
            regexp {(\S+) deg +(\S+) MHz} [reading $output $net $configuration] -> margin crossing
            lappend result [near $margin $want 0.5] [near $crossing 100.0 1.0]
        }
    }
    set result
} -result {0 ok ok ok ok ok ok ok ok}

# FAILURES
test cmfb-positive-feedback {a line of positive feedback is unread and fails the check} -body {
    lassign [check positive_p3] status output
    list $status [reading $output P3 integrate] [regexp -line {^cmfb: 2 margins could not be read$} $output]
} -result {1 unread 1}

test cmfb-no-load {a netlist without the M3 mirror has nothing to cut and fails} -body {
    lassign [check no_m3] status output
    list $status [string match "*no ota_m3 instance on P3 to cut*" $output]
} -result {1 1}

test cmfb-no-driver {a netlist without the P3 drivers fails} -body {
    lassign [check no_p3_driver] status output
    list $status [string match "*nothing but the loads on P3*" $output]
} -result {1 1}

test cmfb-garbled {a netlist cut off in the middle fails} -body {
    lindex [check garbled] 0
} -result 1

test cmfb-no-ota {a netlist without the subcircuit ota fails} -body {
    list [catch {cmfb::probed_netlist ".subckt other A B\n.ends\n"} message] $message
} -result {1 {the netlist holds 0 subcircuits ota with the op-amp's ports, not one}}

# WORST MARGIN
# Unequal margins in both orders of corner and configuration
proc figures {p3_integrate p3_reset vgc_integrate vgc_reset} {
    set figures [dict create]
    foreach {name value} [list p3_integrate $p3_integrate p3_reset $p3_reset \
            vgc_integrate $vgc_integrate vgc_reset $vgc_reset] {
        dict set figures margin_${name}_deg $value
        dict set figures crossing_${name}_hz 1e8
    }
    list $figures {}
}

test cmfb-worst-first {the lower margin wins when it comes first} -body {
    lassign [cmfb::table [dict create tt [figures 40 50 70 60] ss [figures 45 55 65 75]]] text missing
    list $missing [regexp -all -inline -line {^worst .*$} $text]
} -result {0 {{worst readable P3: 40.0 deg at tt, integrate} {worst readable VGC: 60.0 deg at tt, reset}}}

test cmfb-worst-last {the lower margin wins when it comes last} -body {
    lassign [cmfb::table [dict create tt [figures 55 45 75 65] ss [figures 50 40 60 70]]] text missing
    list $missing [regexp -all -inline -line {^worst .*$} $text]
} -result {0 {{worst readable P3: 40.0 deg at ss, reset} {worst readable VGC: 60.0 deg at ss, integrate}}}

test cmfb-missing-figure {a missing margin counts as unread} -body {
    lassign [figures 40 50 70 60] figures
    dict unset figures margin_vgc_reset_deg
    lassign [cmfb::table [dict create tt [list $figures {}]]] text missing
    set missing
} -result 1

test cmfb-garbled-figure {a margin that is not a number fails the run} -body {
    list [catch {cmfb::run_figures tt 0 "margin_p3_integrate_deg = 4x5\n"} message] $message
} -result {1 {tt: margin_p3_integrate_deg is not a number: 4x5}}

cleanupTests
file delete -force [configure -tmpdir]

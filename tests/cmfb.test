package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cmfb]

# Kit-device stand-in of the integrator cell's network
set network [file join $root tests cases integrator network.sp]
source [file join $root checks cmfb.tcl]
set corners::network $network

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

# Exit status and output of the check at tt on a case netlist, with our
# ideal core put ahead of it. Each case runs once, later tests reuse it.
proc check {case} {
    if {[info exists ::checked($case)]} {
        return $::checked($case)
    }
    set run [makeDirectory cmfb[incr ::runs]]
    set netlist [file join $run ota.spice]
    set channel [open $netlist w]
    puts $channel [read_text [file join $::cases ideal_core.sp]]
    puts $channel [read_text [file join $::cases $case.spice]]
    close $channel

    set command [list tclsh [file join $::root checks cmfb.tcl] -limits [file join $::cases tt.toml] \
        -netlist $netlist -network $::network -build [file join $run build] -jobs 1]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "check did not run: $output"
        }
        set status [lindex $code 2]

        # exec adds its own line after the output
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set ::checked($case) [list $status $output]
}

# Margin and crossing in MHz of one line at tt, or unread
proc reading {output net} {
    set header [lindex [split $output "\n"] 0]
    set row [lindex [regexp -inline -line {^tt .*$} $output] 0]
    set index [lsearch -exact [regexp -all -inline {\S+ integrate} $header] "$net integrate"]
    if {$index < 0} {
        return "no $net column"
    }
    set cell [lindex [regexp -all -inline {\S+ deg +\S+ MHz|unread} $row] $index]
    if {![regexp {^(\S+) deg +(\S+) MHz$} $cell -> margin crossing]} {
        return $cell
    }
    list $margin $crossing
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# Margin against the hand value, crossing against 100 MHz
proc loop_reading {output net margin tolerance} {
    set cell [reading $output $net]
    if {[llength $cell] != 2} {
        return "$net reads $cell"
    }
    lassign $cell read crossing
    list [near $read $margin $tolerance] [near $crossing 100.0 1.0]
}

# Verdict lines after the table
proc verdicts {output} {
    regexp -all -inline -line {^cmfb[: ].*$} $output
}

set reset_line "reset configuration: not probed, one cut does not open the common-mode loop there; the cmstep bench judges it"

# IDEAL LOOPS
# T(f) = T0/((1 + jf/f1)(1 + jf/f2)) with f1 = 1 MHz. P3: f2 = 100 MHz and
# T0 = sqrt(2) sqrt(1 + 100^2) = 141.43 put the crossing at 100 MHz, and the
# margin is 180 - atan(100) - 45 = 45.573 deg. VGC: f2 = 100 MHz/tan(30 deg)
# = 173.2 MHz and T0 = sqrt(1 + 100^2) sqrt(1 + 1/3) = 115.48 give
# 180 - 89.427 - 30 = 60.573 deg at 100 MHz.
test cmfb-ideal-margins {the ideal loops read 45.57 and 60.57 deg, and P3 under 50 deg fails} -body {
    lassign [check loops] status output
    list $status [loop_reading $output P3 45.573 0.5] [loop_reading $output VGC 60.573 0.5] [verdicts $output]
} -result {1 {ok ok} {ok ok} {{cmfb: tt P3 integrate 45.57 deg, under 50 deg}}}

# LEAST MARGIN
# Same loops with the margin M = 180 - atan(100) - atan(100 MHz/f2)
# = 90.573 - atan(100 MHz/f2) at a 100 MHz crossing.
# 49.5 deg: atan(100 MHz/f2) = 41.073 deg, f2 = 114.74 MHz,
# T0 = 100.005 sqrt(1 + (100/114.74)^2) = 100.005 x 1.3265 = 132.65.
# 50.5 deg: 40.073 deg, f2 = 118.87 MHz, T0 = 100.005 x 1.3068 = 130.69.
# P3 has two drivers into 1 kOhm behind a unit forward gain, so each gives
# T0/2000 (66.327 and 65.343 mS). VGC has one driver into the two 2 kOhm of
# RF in parallel, so T0/1000 (132.65 and 130.69 mS).
test cmfb-p3-short {P3 at 49.5 deg fails while VGC at 50.5 deg passes} -body {
    lassign [check p3_short] status output
    list $status [loop_reading $output P3 49.5 0.1] [loop_reading $output VGC 50.5 0.1] [verdicts $output]
} -result {1 {ok ok} {ok ok} {{cmfb: tt P3 integrate 49.50 deg, under 50 deg}}}

test cmfb-vgc-short {VGC at 49.5 deg fails while P3 at 50.5 deg passes} -body {
    lassign [check vgc_short] status output
    list $status [loop_reading $output P3 50.5 0.1] [loop_reading $output VGC 49.5 0.1] [verdicts $output]
} -result {1 {ok ok} {ok ok} {{cmfb: tt VGC integrate 49.50 deg, under 50 deg}}}

test cmfb-limit-pass {both lines at 50.5 deg pass} -body {
    lassign [check limit_pass] status output
    list $status [loop_reading $output P3 50.5 0.1] [loop_reading $output VGC 50.5 0.1] [verdicts $output]
} -result {0 {ok ok} {ok ok} {{cmfb PASS, every margin at least 50 deg}}}

# RESET CONFIGURATION
test cmfb-reset-line {every run that reaches the table says once why reset is not probed} -body {
    lmap case {loops p3_short vgc_short limit_pass positive_p3 positive_vgc} {
        lassign [check $case] status output
        list $case [llength [lsearch -all -exact [split $output "\n"] $reset_line]]
    }
} -result {{loops 1} {p3_short 1} {vgc_short 1} {limit_pass 1} {positive_p3 1} {positive_vgc 1}}

# FAILURES
test cmfb-positive-p3 {a P3 line of positive feedback is unread and fails the check} -body {
    lassign [check positive_p3] status output
    list $status [reading $output P3] [loop_reading $output VGC 60.573 0.5] \
        [regexp -line {^unread tt: integrate p3 loop gain at 10 kHz .* no negative-feedback loop to read$} $output] \
        [verdicts $output]
} -result {1 unread {ok ok} 1 {{cmfb: 1 margin could not be read}}}

test cmfb-positive-vgc {a VGC line of positive feedback is unread and fails the check} -body {
    lassign [check positive_vgc] status output
    list $status [loop_reading $output P3 50.5 0.1] [reading $output VGC] \
        [regexp -line {^unread tt: integrate vgc loop gain at 10 kHz .* no negative-feedback loop to read$} $output] \
        [verdicts $output]
} -result {1 {ok ok} unread 1 {{cmfb: 1 margin could not be read}}}

test cmfb-no-load {a netlist without the M3 mirror has nothing to cut and fails} -body {
    lassign [check no_m3] status output
    list $status $output
} -result {1 {cmfb: no ota_m3 instance on P3 to cut}}

test cmfb-no-driver {a netlist without the P3 drivers fails} -body {
    lassign [check no_p3_driver] status output
    list $status $output
} -result {1 {cmfb: nothing but the loads on P3, so no driver side to cut from}}

test cmfb-garbled {a netlist cut off in the middle fails in ngspice} -body {
    lassign [check garbled] status output
    list $status [string match "cmfb: tt: ngspice exited with 1: *" $output]
} -result {1 1}

test cmfb-no-ota-netlist {a netlist of the cells alone fails} -body {
    lassign [check no_ota] status output
    list $status $output
} -result {1 {cmfb: the netlist holds 0 subcircuits ota with the op-amp's ports, not one}}

test cmfb-no-ota {a netlist without the subcircuit ota fails} -body {
    list [catch {cmfb::probed_netlist ".subckt other A B\n.ends\n"} message] $message
} -result {1 {the netlist holds 0 subcircuits ota with the op-amp's ports, not one}}

# TABLE
# Made-up margins of the integrate configuration at two corners
proc figures {p3 vgc {errors {}}} {
    set figures [dict create]
    foreach {line margin} [list p3 $p3 vgc $vgc] {
        dict set figures margin_${line}_integrate_deg $margin
        dict set figures crossing_${line}_integrate_hz 1e8
    }
    list $figures $errors
}

proc worst_lines {text} {
    regexp -all -inline -line {^worst .*$} $text
}

test cmfb-columns {the table has one integrate column a line} -body {
    lassign [cmfb::table [dict create tt [figures 60 70]]] text
    regexp -all -inline {\S+ \S+} [lindex [split $text "\n"] 0]
} -result {{P3 integrate} {VGC integrate}}

# Lower P3 first and lower VGC last, then the other way round
test cmfb-worst-first {the lower margin wins when it comes first} -body {
    lassign [cmfb::table [dict create tt [figures 40 60] ss [figures 45 55]]] text missing short
    list $missing [worst_lines $text] $short
} -result {0 {{worst readable P3: 40.0 deg at tt, integrate} {worst readable VGC: 55.0 deg at ss, integrate}} {{tt P3 integrate 40.00 deg} {ss P3 integrate 45.00 deg}}}

test cmfb-worst-last {the lower margin wins when it comes last} -body {
    lassign [cmfb::table [dict create tt [figures 45 55] ss [figures 40 60]]] text missing short
    list $missing [worst_lines $text] $short
} -result {0 {{worst readable P3: 40.0 deg at ss, integrate} {worst readable VGC: 55.0 deg at tt, integrate}} {{tt P3 integrate 45.00 deg} {ss P3 integrate 40.00 deg}}}

# 50.0 deg meets the least margin, 49.9 does not
test cmfb-short-p3-first {short margins on both lines, P3 at the first corner} -body {
    lassign [cmfb::table [dict create tt [figures 49.9 50.0] ss [figures 50.1 48.0]]] text missing short
    list $missing [worst_lines $text] $short
} -result {0 {{worst readable P3: 49.9 deg at tt, integrate} {worst readable VGC: 48.0 deg at ss, integrate}} {{tt P3 integrate 49.90 deg} {ss VGC integrate 48.00 deg}}}

test cmfb-short-vgc-first {short margins on both lines, VGC at the first corner} -body {
    lassign [cmfb::table [dict create tt [figures 50.0 48.0] ss [figures 49.9 50.1]]] text missing short
    list $missing [worst_lines $text] $short
} -result {0 {{worst readable P3: 49.9 deg at ss, integrate} {worst readable VGC: 48.0 deg at tt, integrate}} {{tt VGC integrate 48.00 deg} {ss P3 integrate 49.90 deg}}}

# A margin a hair under the limit prints with enough digits to show it
test cmfb-short-digits {49.96 deg prints as 49.96, not as 50.0} -body {
    lassign [cmfb::table [dict create tt [figures 49.96 60.0]]] text missing short
    set short
} -result {{tt P3 integrate 49.96 deg}}

test cmfb-all-met {margins at or above 50 deg leave the short list empty} -body {
    lassign [cmfb::table [dict create tt [figures 50.0 70.0] ss [figures 65.0 50.0]]] text missing short
    list $missing $short
} -result {0 {}}

test cmfb-missing-figure {a missing margin counts as unread and is neither worst nor short} -body {
    lassign [figures 40 60 {{integrate vgc loop gain at 10 kHz is 41.2 dB at 179.4 deg}}] figures errors
    dict unset figures margin_vgc_integrate_deg
    lassign [cmfb::table [dict create tt [list $figures $errors]]] text missing short
    list $missing [worst_lines $text] $short [regexp -all -inline -line {^unread .*$} $text] \
        [regexp -inline -line {^tt .*$} $text]
} -result {1 {{worst readable P3: 40.0 deg at tt, integrate}} {{tt P3 integrate 40.00 deg}} {{unread tt: integrate vgc loop gain at 10 kHz is 41.2 dB at 179.4 deg}} {{tt                40.0 deg  100.0 MHz  unread              }}}

test cmfb-garbled-figure {a margin that is not a number fails the run} -body {
    list [catch {cmfb::run_figures tt 0 "margin_p3_integrate_deg = 4x5\n"} message] $message
} -result {1 {tt: margin_p3_integrate_deg is not a number: 4x5}}

test cmfb-crossing-alone {a margin printed without its crossing fails the run} -body {
    list [catch {cmfb::run_figures tt 0 "margin_p3_integrate_deg = 45\n"} message] $message
} -result {1 {tt: margin_p3_integrate_deg is printed without crossing_p3_integrate_hz}}

# LOGS
# ota_tt.txt is the probe run at tt on the op-amp netlist, as the check wrote it

set fixture [file join $cases ota_tt.txt]
set logs [makeDirectory logs]

# Copy of the fixture with some text replaced, or its first bytes
proc log_copy {map {length ""}} {
    set text [read_text $::fixture]
    if {$map ne ""} {
        set changed [string map $map $text]
        if {$changed eq $text} {
            error "the edit changes nothing"
        }
        set text $changed
    }
    if {$length ne ""} {
        set text [string range $text 0 $length-1]
    }
    set copy [file join $::logs log[incr ::runs].log]
    corners::write_text $copy $text
    return $copy
}

# Exit status and output of the judge mode on one log at tt
proc judge {log} {
    set status 0
    if {[catch {exec tclsh [file join $::root checks cmfb.tcl] judge -log $log -corner tt 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

test cmfb-judge-fixture {the untruncated log at tt reads 72.0 and 73.3 deg and passes} -body {
    lassign [judge $fixture] status output
    list $status [reading $output P3] [reading $output VGC] [verdicts $output]
} -result {0 {72.0 23.7} {73.3 60.7} {{cmfb PASS, every margin at least 50 deg}}}

test cmfb-judge-truncated {the log cut to two thirds by the fault's script fails as truncated} -body {
    set copy [log_copy ""]
    exec tclsh [file join $root tests faults truncate.tcl] $copy
    judge $copy
} -match glob -result {1 {cmfb: */log*.log is truncated, it does not end in its exit status line}}

# Cut inside margin_p3_integrate_deg = 71.9632, where the old reader took 71.9
test cmfb-judge-cut-in-figure {a log cut in the middle of a margin fails, not read as a shorter number} -body {
    set text [read_text $fixture]
    regexp -indices {margin_p3_integrate_deg = 71\.9} $text where
    judge [log_copy "" [expr {[lindex $where 1] + 1}]]
} -match glob -result {1 {cmfb: * is truncated, *}}

test cmfb-judge-garbled {a garbled margin fails the run} -body {
    judge [log_copy {"margin_p3_integrate_deg = 71.9632" "margin_p3_integrate_deg = 7x.9632"}]
} -result {1 {cmfb: tt: margin_p3_integrate_deg is not a number: 7x.9632}}

test cmfb-judge-missing-margin {a log without the VGC margin fails} -body {
    judge [log_copy {"margin_vgc_integrate_deg = 73.2847\n" ""}]
} -result {1 {cmfb: tt: crossing_vgc_integrate_hz is printed without margin_vgc_integrate_deg}}

test cmfb-judge-missing-line {a log without the VGC margin and crossing leaves it unread and fails} -body {
    lassign [judge [log_copy {"margin_vgc_integrate_deg = 73.2847\ncrossing_vgc_integrate_hz = 6.0739E+07\n" ""}]] status output
    list $status [reading $output P3] [reading $output VGC] [verdicts $output]
} -result {1 {72.0 23.7} unread {{cmfb: 1 margin could not be read}}}

test cmfb-judge-usage {judge without a corner is a usage error} -body {
    catch {exec tclsh [file join $root checks cmfb.tcl] judge -log $fixture 2>@1} output options
    lrange [dict get $options -errorcode] 0 2
} -result {CHILDSTATUS * 2} -match glob

cleanupTests
file delete -force [configure -tmpdir]

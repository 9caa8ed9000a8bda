package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set slice [file join $root tests cases gmid sg13_lv_nmos_tt.tbl]
source [file join $root gmid lookup.tcl]
source [file join $root sizing ota.tcl]
source [file join $root sizing sizes.tcl]

set scratch [exec mktemp -d -t sizing.XXXXXX]
set runs 0

# HELPERS

proc near {value want {relative 1e-3}} {
    if {abs($value - $want) <= $relative * abs($want)} {
        return ok
    }
    return "$value against $want"
}

# Error code of a failing call, or what the call returned
proc code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "returned $message"
    }
    lrange [dict get $options -errorcode] 0 1
}

# Table folder holding copies of the given files under the given names
proc folder {args} {
    set dir [file join $::scratch tables[incr ::runs]]
    file mkdir $dir
    foreach {source name} $args {
        file copy $source [file join $dir $name]
    }
    return $dir
}

# One corner's figures as evaluate returns them, with one device's headroom
proc fake_result {corner margin} {
    dict create corner $corner headroom [list [list M2 high [expr {0.2 + $margin}] 0.2 $margin \
        [lindex [ota::headroom [expr {0.2 + $margin}] 0.2] 1]]] \
        gain_db 68 gain_ends {67 67} ugf_mhz 260 ugf_miller_mhz 320 ff_term 0.5 gmf_ratio 1.5 \
        zero_mhz -600 pole_mhz 1500 pole_ratio 5 sense_ratio 15 cm_first_mv 0 cm_out_mv 0 \
        pm_integrate 90 pm_reset 75 noise_nv 6.5 offset_mv 3.7 supply_ma 2.0
}

proc fake_report {margin {tail 60} {pair 9}} {
    set results [dict create]
    set faults [dict create]
    foreach corner [dict keys $ota::corners] {
        dict set results $corner [fake_result $corner $margin]
        dict set faults $corner [dict create tail $tail pair $pair]
    }
    ota::report $::sizes $results $faults
}

# Small-signal half circuit near the design
set model {
    gm1 2.5e-3 gm4 8e-3 g1 2e-5 g2 4e-4 c1 1.2e-12 c2 0.9e-12 cc 1.3e-12 cin 0.3e-12
    wc 9e9 gm5 4.5e-3 cf 1.2e-12 rf 4e4 cg5 0.25e-12
}

# Fully differential ngspice deck of the same circuit, the op-amp's
# transconductances driven by test sources tp and tn
proc deck {p config r_switch} {
    dict with p {}
    set lines [list "small-signal op-amp in the integrator"]
    foreach {s o} {p n n p} {
        lappend lines "Ga$s a$s 0 t$s 0 1" "Ra$s a$s 0 1" "Ca$s a$s 0 [expr {1.0 / $wc}]"
        lappend lines "G1$s x$s 0 0 a$s $gm1" "R1$s x$s 0 [expr {1.0 / $g1}]" "C1$s x$s 0 $c1"
        lappend lines "Cc$s x$s out$s $cc" "G4$s out$s 0 x$s 0 $gm4"
        lappend lines "R2$s out$s 0 [expr {1.0 / $g2}]" "C2$s out$s 0 $c2"
        lappend lines "Cf$s t$o g$s $cf" "Rf$s g$s 0 $rf" "Cg$s g$s 0 $cg5" "G5$s out$s 0 g$s 0 $gm5"

        # The coupling network also loads the input node it hangs from
        lappend lines "Ch$s in$o h$s $cf" "Rh$s h$s 0 $rf" "Cgh$s h$s 0 $cg5"
        lappend lines "Rin$s in$s 0 2000" "Cin$s in$s 0 $cin"
    }
    lappend lines "Vtp tp 0 dc 0 ac 0.5" "Vtn tn 0 dc 0 ac -0.5"
    switch -- $config {
        open {}
        integrate {lappend lines "Ci1 outp inn 1.25e-12" "Ci2 outn inp 1.25e-12"}
        reset {
            lappend lines "Ci1 outp inn 1.25e-12" "Ci2 outn inp 1.25e-12"
            lappend lines "Rs1 outp inn $r_switch" "Rs2 outn inp $r_switch"
        }
    }
    lappend lines ".control" "set num_threads=1" "ac dec 200 1e6 1e10"
    if {$config eq "open"} {
        lappend lines "let a = v(outp,outn)"
    } else {
        lappend lines "let a = -v(inp,inn)"
    }
    lappend lines "meas ac fc when vdb(a)=0 fall=last" "let ph = 180/pi*cph(a)" \
        "meas ac phase find ph at=fc" ".endc" ".end"
    join $lines "\n"
}

proc spice {p config r_switch} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {SIZING NO_NGSPICE} "ngspice is not installed"
    }
    set run [file join $::scratch run[incr ::runs]]
    file mkdir $run
    set f [open [file join $run deck.sp] w]
    puts $f [deck $p $config $r_switch]
    close $f
    set output [exec env -C $run {*}$ngspice -b deck.sp 2>@1]
    foreach name {fc phase} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> $name]} {
            return -code error -errorcode {SIZING NO_FIGURE} "no $name in ngspice output:\n$output"
        }
    }
    list $fc $phase
}

# GAIN

test sizing-gain-one-stage {telescopic stage against a hand calculation} -body {
    # 1/40u + 1/50u + (1m + 0.2m)/(40u x 50u) = 25k + 20k + 600k
    set cascode [ota::cascode_rout 1e-3 0.2e-3 40e-6 50e-6]

    # 645k in parallel with 100k is 86.58k, times 1 mS is 86.58 or 38.75 dB
    set r1 [ota::parallel $cascode 100e3]
    set gain [ota::dc_gain 1e-3 $r1 1.0 1.0]
    list [near $cascode 645e3] [near $gain 86.58] [near [ota::db $gain] 38.749 1e-4]
} -result {ok ok ok}

test sizing-gain-two-stage {open loop at 1 kHz is gm1 r1 gm4 r2 of the DC formula} -body {
    set p [dict remove $model wc gm5 cf rf cg5]
    dict set p gmf 0.0
    set want [ota::dc_gain 2.5e-3 5e4 8e-3 2500]
    near [ota::cabs [ota::open_loop $p 1e3]] $want 1e-2
} -result ok

test sizing-gain-not-positive {gain that is not positive has no dB value} -body {
    code {ota::db 0}
} -result {OTA BAD_VALUE}

# HEADROOM

test sizing-headroom-past {Vds 1 mV below V* fails} -body {
    lindex [ota::headroom 0.199 0.2] 1
} -result fail

test sizing-headroom-inside {Vds 1 mV above V* passes below the aim} -body {
    lindex [ota::headroom 0.201 0.2] 1
} -result low

test sizing-headroom-aim {49 and 51 mV either side of the 50 mV aim} -body {
    list [lindex [ota::headroom 0.249 0.2] 1] [lindex [ota::headroom 0.251 0.2] 1]
} -result {low ok}

test sizing-headroom-report-fail {a device 1 mV past its bound fails the run at every corner} -body {
    lassign [fake_report -0.001] text failures
    list [llength $failures] [regexp {M2\s+-1!} $text]
} -result {7 1}

test sizing-headroom-report-pass {a device 1 mV inside its bound passes, marked below the aim} -body {
    lassign [fake_report 0.001] text failures
    list [llength $failures] [regexp {M2\s+1~} $text]
} -result {0 1}

test sizing-headroom-report-aim {49 mV is printed under the aim and does not fail} -body {
    lassign [fake_report 0.049] text failures
    list [llength $failures] [regexp {M2\s+49~} $text] [regexp {M2\s+51~} [lindex [fake_report 0.051] 0]]
} -result {0 1 0}

# WORST CORNER

test sizing-worst-min-order {lowest gain found in both orders} -body {
    list [ota::worst {tt 61.2 fs_lowr_highc 60.4} min] [ota::worst {fs_lowr_highc 60.4 tt 61.2} min]
} -result {{fs_lowr_highc 60.4} {fs_lowr_highc 60.4}}

test sizing-worst-max-order {highest noise found in both orders} -body {
    list [ota::worst {tt 6.5 ss_slowrc 6.7} max] [ota::worst {ss_slowrc 6.7 tt 6.5} max]
} -result {{ss_slowrc 6.7} {ss_slowrc 6.7}}

test sizing-worst-garbled {a value that is not a number fails} -body {
    code {ota::worst {tt 61.2 ss nan} min}
} -result {OTA BAD_VALUE}

test sizing-row-worst-corner {the row line names the worst corner and its margin} -body {
    set results [dict create]
    set faults [dict create]
    set gain 70.0
    foreach corner [dict keys $ota::corners] {
        set result [fake_result $corner 0.1]
        dict set result gain_db $gain
        dict set results $corner $result
        dict set faults $corner {tail 60 pair 9}
        set gain [expr {$gain - 0.5}]
    }

    # Corners in sign-off order, fs_lowr_highc last and lowest at 67.0
    lassign [ota::report $sizes $results $faults] text failures
    regexp -line {^dc gain dB.*$} $text line
    list [lindex $line end-5] [lindex $line end-4] [lindex $line end-3]
} -result {fs_lowr_highc 60 +7.00,}

test sizing-row-miss {a gain below 60 dB at one corner fails the run} -body {
    set results [dict create]
    set faults [dict create]
    foreach corner [dict keys $ota::corners] {
        set result [fake_result $corner 0.1]
        if {$corner eq "ff_fastrc"} {
            dict set result gain_db 59.9
        }
        dict set results $corner $result
        dict set faults $corner {tail 60 pair 9}
    }
    lassign [ota::report $sizes $results $faults] text failures
    list $failures [regexp -line {^dc gain dB.*MISS$} $text]
} -result {{{dc_gain: 59.90 at ff_fastrc against 60}} 1}

# FAULTS

test sizing-fault-verdicts {a faulted figure that still meets the row is a miss} -body {
    list [ota::fault_verdict 210 min 200] [ota::fault_verdict 190 min 200] \
        [ota::fault_verdict 7.9 max 8] [ota::fault_verdict 8.1 max 8]
} -result {miss caught miss caught}

test sizing-fault-printed {a tail fault that keeps 210 MHz is printed as a miss} -body {
    lassign [fake_report 0.1 210 9] text failures
    regexp -line {^  against unity_gain.*$} $text line
    list [llength [regexp -all -inline {miss} $line]] [llength $failures]
} -result {7 0}

test sizing-fault-no-figure {a fault without a figure is printed as unknown with its reason} -body {
    set results [dict create]
    set faults [dict create]
    foreach corner [dict keys $ota::corners] {
        dict set results $corner [fake_result $corner 0.1]
        dict set faults $corner [dict create tail {none {vds 0.02 is outside the table}} pair 9]
    }
    lassign [ota::report $sizes $results $faults] text failures
    regexp -line {^  against unity_gain.*$} $text line
    list [llength [regexp -all -inline {unknown} $line]] [regexp {no figure at tt, quarter tail} $text]
} -result {7 1}

# VOCM

# Margins by VOCM in place of a sizing run, no operating point where an entry is missing
proc stand_in_margins {margins} {
    set ::stand_in $margins
    proc ::ota::size {} {
        list VOCM [dict get $::ota::design vocm]
    }
    proc ::ota::lowest_margin {sizes} {
        set key [format %.2f [dict get $sizes VOCM]]
        if {![dict exists $::stand_in $key]} {
            return -code error -errorcode {OTA NO_CURRENT} "no operating point at $key"
        }
        list [dict get $::stand_in $key] "M2 high tt"
    }
}

test sizing-vocm-peak {the VOCM with the largest lowest margin is chosen, peak either side} -body {
    set choices {}
    foreach peak {0.62 0.68} {
        set margins {}
        for {set k 60} {$k <= 70} {incr k} {
            set vocm [expr {$k / 100.0}]
            dict set margins [format %.2f $vocm] [expr {0.06 - abs($vocm - $peak)}]
        }
        interp create child
        child eval [list source [file join $root sizing ota.tcl]]
        child eval [list proc stand_in_margins {margins} [info body stand_in_margins]]
        child eval [list stand_in_margins $margins]
        lappend choices [lindex [child eval ota::choose_vocm] 0]
        interp delete child
    }
    return $choices
} -result {0.62 0.68}

test sizing-vocm-none {no operating point at any VOCM fails} -body {
    interp create child
    child eval [list source [file join $root sizing ota.tcl]]
    child eval [list proc stand_in_margins {margins} [info body stand_in_margins]]
    child eval [list stand_in_margins {}]
    set result [child eval {
        catch {ota::choose_vocm} message options
        dict get $options -errorcode
    }]
    interp delete child
    return $result
} -result {OTA NO_VOCM}

# SMALL-SIGNAL MODEL AGAINST NGSPICE

test sizing-spice-open-loop {unity-gain frequency and phase of the model match ngspice} -body {
    lassign [spice $model open 0] fc phase
    set f [ota::unity_gain $model]
    list [near $f $fc 2e-3] [near [ota::cphase [ota::open_loop $model $f]] $phase 2e-3]
} -result {ok ok}

test sizing-spice-loops {integrate and reset phase margins match ngspice} -body {
    set results {}
    foreach {config r_switch} {integrate 0 reset 130 reset 250} {
        lassign [spice $model $config $r_switch] fc phase
        lassign [ota::phase_margin $model $config $r_switch] margin f
        lappend results [near $f $fc 2e-3] [near $margin [expr {180 + $phase}] 2e-3]
    }
    return $results
} -result {ok ok ok ok ok ok}

# NOISE AND OFFSET

test sizing-noise-input-pair {noise at v1 alone refers to sqrt(2 S) / gm1} -body {
    set p [dict remove $model wc gm5 cf rf cg5]
    dict set p gmf 0.0
    near [ota::input_noise $p 1e6 1e-23 0] [expr {sqrt(2 * 1e-23) / 2.5e-3}] 1e-6
} -result ok

test sizing-noise-output {noise at vo refers through both stages} -body {
    set p [dict remove $model wc gm5 cf rf cg5]
    dict set p gmf 0.0

    # sqrt(2 S) |g1 + jw(c1 + cc)| / (gm1 |gm4 - jw cc|) at 1 MHz
    set w [expr {2 * acos(-1) * 1e6}]
    set want [expr {sqrt(2 * 1e-21) * hypot(2e-5, $w * 2.5e-12) / (2.5e-3 * hypot(8e-3, $w * 1.3e-12))}]
    near [ota::input_noise $p 1e6 0 1e-21] $want 1e-6
} -result ok

test sizing-offset-pair {40/0.5 um NMOS pair alone gives 3.7 mV at 3 sigma} -body {
    # 3 x sqrt(2) x 3.9 / sqrt(20)
    near [ota::offset {{3.9 40 0.5 1.0}}] 3.6999 1e-3
} -result ok

# TABLES

test sizing-table-missing-corner {a corner without its table fails, no other corner stands in} -body {
    gmid::use [folder $slice sg13_lv_nmos_tt.tbl]
    code {ota::evaluate $sizes ss_slowrc}
} -result {GMID NO_TABLE}

test sizing-table-missing-device {a PMOS device without the PMOS table fails} -body {
    gmid::use [folder $slice sg13_lv_nmos_tt.tbl]
    code {ota::point sg13_lv_pmos tt 3 150 210e-6 0.5 0}
} -result {GMID NO_TABLE}

test sizing-table-outside {a device outside the table's grid fails} -body {
    gmid::use [folder $slice sg13_lv_nmos_tt.tbl]

    # The slice holds vds up to 0.4 V
    code {ota::point sg13_lv_nmos tt 0.5 40 200e-6 0.6 0.1}
} -result {GMID OUT_OF_GRID}

test sizing-table-truncated {a table without its end line fails} -body {
    set f [open $slice r]
    set lines [split [read -nonewline $f] "\n"]
    close $f
    set dir [folder]
    set f [open [file join $dir sg13_lv_nmos_tt.tbl] w]
    puts $f [join [lrange $lines 0 end-1] "\n"]
    close $f
    gmid::use $dir
    lindex [code {ota::point sg13_lv_nmos tt 0.5 40 200e-6 0.2 0.1}] 0
} -result GMID

test sizing-table-garbled {a table with a word in a number column fails} -body {
    set f [open $slice r]
    set text [read $f]
    close $f
    set dir [folder]
    set f [open [file join $dir sg13_lv_nmos_tt.tbl] w]
    puts -nonewline $f [regsub {(\n0\.5 0 0\.1 0\.3) \S+} $text {\1 garbled}]
    close $f
    gmid::use $dir
    lindex [code {ota::point sg13_lv_nmos tt 0.5 40 200e-6 0.2 0.1}] 0
} -result GMID

test sizing-body-effect-sign {gmb from the slice is positive and a fraction of gm} -body {
    gmid::use [folder $slice sg13_lv_nmos_tt.tbl]
    set p [ota::point sg13_lv_nmos tt 0.5 40 200e-6 0.2 0.1]
    set ratio [expr {[dict get $p gmb] / [dict get $p gm]}]
    expr {$ratio > 0.1 && $ratio < 0.5}
} -result 1

test sizing-no-tables {the sizing run fails on an empty table folder} -body {
    set dir [folder]
    set status [catch {exec tclsh [file join $root sizing ota.tcl] -tables $dir \
        -sizes [file join $dir sizes.tcl] -build $dir} output]
    list $status [file exists [file join $dir sizes.tcl]]
} -result {1 0}

# SIZES FILE

test sizing-sizes-header {sizes.tcl names its generator first} -body {
    set f [open [file join $root sizing sizes.tcl] r]
    gets $f line
    close $f
    return $line
} -result {# written by sizing/ota.tcl, do not edit}

test sizing-sizes-counts {tail count divisible by 4 and the pair filling ABBA/BAAB rows} -body {
    list [expr {[dict get $sizes M1T units] % 4}] [expr {[dict get $sizes M1 units] % 4}] \
        [dict get $sizes mirrors tail_mirror]
} -result [list 0 0 [list MB0 [dict get $sizes MB0 units] M1T [dict get $sizes M1T units]]]

file delete -force $scratch
cleanupTests

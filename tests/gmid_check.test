package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid_reader]
set tool [file join $root gmid check.tcl]
source $tool

set scratch [exec mktemp -d -t gmid_check.XXXXXX]
set runs 0

# HELPERS

proc write {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

proc contents {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Output lines and exit status of one check run
proc run {devices tables args} {
    set command [list [info nameofexecutable] $::tool -devices $devices -tables $tables {*}$args]
    set status [catch {exec {*}$command 2>@1} output]

    # exec adds its own line for a non-zero exit
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split $output "\n"]
}

proc verdicts {lines} {
    set result {}
    foreach line [lrange $lines 1 end-1] {
        lassign $line name corner
        if {[string match "*cannot check*" $line]} {
            lappend result $name $corner cannot
        } else {
            lappend result $name $corner [lindex [split [lindex [regexp -inline {(pass|miss)(,.*)?$} $line] 0] ,] 0]
        }
    }
    return $result
}

proc code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "returned $message"
    }
    dict get $options -errorcode
}

# Copy of a slice folder with its finger width rewritten
proc relabel {from name width} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach path [glob -directory $from *.tbl] {
        set f [open $path r]
        set text [read $f]
        close $f
        regsub -line {^w \S+$} $text "w $width" text
        set f [open [file join $folder [file tail $path]] w]
        puts -nonewline $f $text
        close $f
    }
    return $folder
}

set devices [file join $cases devices.tcl]
set w5 [file join $cases w5]
set w20 [file join $cases w20]

# LIMITS ON THE SYNTHETIC TABLE

# At l 0.5, vsb 0 and vds 0.1 the synthetic table holds
# ln(id_w / 1 uA) = 10.2 vgs - 5.4 and gm_id = 19.5 - 20 |vgs - 0.4|
set synthetic {name MS model nokit_nmos w 5 l 0.5 units 1 id 5e-6 vds 0.1 vsb 0}

proc notes {vgs id gm} {
    gmid::use $::cases
    set figures [check::compare $::synthetic tt [dict create vgs $vgs id $id gm $gm]]
    list [dict get $figures verdict] [dict get $figures notes]
}

# 1 uA/um is vgs 5.4 / 10.2 in the table
set table_vgs [expr {5.4 / 10.2}]
foreach {label offset result} {
    inside-above 0.00499 0 inside-below -0.00499 0 past-above 0.00501 1 past-below -0.00501 1
} {
    test gmid_check-vgs-$label "vgs $offset from the table" -body {
        set figures [notes [expr {$table_vgs + $offset}] 5e-6 [expr {5e-6 * 10}]]
        expr {"vgs outside its limit" in [lindex $figures 1]}
    } -result $result
}

# At vgs 0.5 the table holds id_w exp(-0.3) uA/um and gm_id 17.5
set table_id [expr {5 * 1e-6 * exp(-0.3)}]
foreach {label factor result} {
    inside-above 1.0199 {pass {}} inside-below 0.9801 {pass {}}
    past-above 1.0201 {miss {{id_w outside its limit}}} past-below 0.9799 {miss {{id_w outside its limit}}}
} {
    test gmid_check-id-w-$label "direct id_w $factor of the table" -body {
        set id [expr {$table_id / $factor}]
        set table_vgs [expr {0.5 + log(1 / $factor) / 10.2}]
        set gm [expr {$id * (19.5 - 20 * ($table_vgs - 0.4))}]
        notes 0.5 $id $gm
    } -result $result
}

foreach {label factor result} {
    inside-above 1.0199 {pass {}} inside-below 0.9801 {pass {}}
    past-above 1.0201 {miss {{gm_id outside its limit}}} past-below 0.9799 {miss {{gm_id outside its limit}}}
} {
    test gmid_check-gm-id-$label "table gm_id $factor of the direct one" -body {
        notes 0.5 $table_id [expr {$table_id * 17.5 / $factor}]
    } -result $result
}

test gmid_check-width-header {a device of another finger width than the table misses} -body {
    gmid::use $cases
    set device [dict replace $synthetic w 20 id 2e-5]
    set figures [check::compare $device tt [dict create vgs 0.5 id [expr {4 * $table_id}] gm [expr {4 * $table_id * 17.5}]]]
    list [dict get $figures verdict] [dict get $figures notes]
} -result {miss {{table finger width 5 um against 20 um drawn}}}

test gmid_check-out-of-grid {a device outside the grid fails its look-up} -body {
    gmid::use $cases
    code {check::compare [dict replace $synthetic l 2] tt {vgs 0.5 id 1e-6 gm 1e-5}}
} -result {GMID OUT_OF_GRID}

# DEVICE LIST

test gmid_check-devices-read {the test list reads} -body {
    lmap device [check::read_devices $devices] {dict get $device name}
} -result {M1 M2 M3 M4}

test gmid_check-devices-comment {comment lines are dropped} -body {
    set path [write comment.tcl "# devices from a sizing run\n{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2}"]
    llength [check::read_devices $path]
} -result 1

test gmid_check-devices-set {a list written as "set devices" with the sizing vgs reads} -body {
    set path [write set.tcl "# written by a sizing run\nset devices \{\n    {name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2.000000e-04 vds 0.200000 vsb 0.200000 vgs 0.416800}\n\}"]
    lmap device [check::read_devices $path] {dict get $device vgs}
} -result 0.416800

foreach {label text} {
    garbled-vgs {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2 vgs 0.4x}}
    set-other {set sizes {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2}}}
    missing-key {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2}}
    unknown-key {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2 nf 2}}
    repeated-key {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2 l 1}}
    garbled {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds O.2 vsb 0.2}}
    fractional-units {{name M1 model sg13_lv_nmos w 5 l 0.5 units 2.5 id 2e-4 vds 0.2 vsb 0.2}}
    zero-current {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 0 vds 0.2 vsb 0.2}}
    negative-vsb {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb -0.1}}
    other-model {{name M1 model nokit_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2}}
    twice {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 2e-4 vds 0.2 vsb 0.2} {name M1 model sg13_lv_nmos w 5 l 1 units 8 id 2e-4 vds 0.2 vsb 0.2}}
    not-a-dict {{name M1 model}}
    empty {}
} {
    test gmid_check-devices-$label "a device list that is $label fails" -body {
        code {check::read_devices [write $label.tcl $text]}
    } -result {GMID_CHECK DEVICES}
}

test gmid_check-devices-truncated {a device list cut inside a device fails} -body {
    set text [string range [contents $devices] 0 end-20]
    code {check::read_devices [write truncated.tcl $text]}
} -result {GMID_CHECK DEVICES}

test gmid_check-devices-missing {a missing device list fails} -body {
    code {check::read_devices [file join $scratch none.tcl]}
} -result {GMID_CHECK DEVICES}

# DIRECT OPERATING POINT

test gmid_check-direct-gm {op gm against the slope of two direct runs at 1 % apart} -body {
    set device [lindex [check::read_devices $devices] 0]
    set middle [check::direct $device tt [file join $scratch direct[incr runs]]]
    set low [check::direct [dict replace $device id 199e-6] tt [file join $scratch direct[incr runs]]]
    set high [check::direct [dict replace $device id 201e-6] tt [file join $scratch direct[incr runs]]]
    set slope [expr {([dict get $high id] - [dict get $low id]) / ([dict get $high vgs] - [dict get $low vgs])}]
    set ratio [expr {$slope / [dict get $middle gm]}]
    expr {abs($ratio - 1) < 0.01 ? "ok" : "slope over gm $ratio"}
} -result ok

test gmid_check-direct-pmos {PMOS direct run holds vds, vsb and the current as magnitudes} -body {
    set device [lindex [check::read_devices $devices] 2]
    set point [check::direct $device tt [file join $scratch direct[incr runs]]]
    list [format %.4f [dict get $point vds]] [format %.4f [dict get $point vsb]] \
        [expr {abs([dict get $point id] / 200e-6 - 1) < 1e-3}] [expr {[dict get $point vgs] > 0.3}]
} -result {0.3000 0.0000 1 1}

test gmid_check-unreachable {a current the gate loop cannot reach fails} -body {
    set device [dict replace [lindex [check::read_devices $devices] 0] units 1 id 0.05]
    code {check::direct $device tt [file join $scratch direct[incr runs]]}
} -result {GMID_CHECK OPERATING_POINT}

test gmid_check-no-kit {a run without the kit fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    try {
        code {check::direct [lindex [check::read_devices $devices] 0] tt [file join $scratch direct[incr runs]]}
    } finally {
        set env(PDK_ROOT) $saved
    }
} -setup {
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
} -result {GMID_CHECK NO_KIT}

test gmid_check-no-figure {ngspice output without a figure fails} -body {
    code {check::figure "vgs = 0.4\nvds = 0.2" gm}
} -result {GMID_CHECK NO_FIGURE}

test gmid_check-not-a-number {a figure that is not a number fails} -body {
    code {check::figure "gm = nan" gm}
} -result {GMID_CHECK NOT_A_NUMBER}

# WHOLE RUNS ON THE SLICES

test gmid_check-consistent {the 5 um slice passes at tt} -body {
    lassign [run $devices $w5 -corners tt] status lines
    list $status [verdicts $lines] [lindex $lines end]
} -result {0 {M1 tt pass M2 tt pass M3 tt pass M4 tt pass} {gmid check: 4 passed, 0 missed}}

test gmid_check-wide-slice {the 20 um slice fails on its header and its numbers} -body {
    lassign [run $devices $w20 -corners tt] status lines
    set header 0
    set numbers 0
    foreach line [lrange $lines 1 end-1] {
        incr header [string match "*table finger width 20 um against 5 um drawn*" $line]
        incr numbers [regexp {vgs outside its limit, id_w outside its limit} $line]
    }
    list $status $header $numbers
} -result {1 4 4}

test gmid_check-wide-slice-relabelled {the 20 um slice labelled 5 um still fails on its numbers} -body {
    lassign [run $devices [relabel $w20 relabelled 5] -corners tt] status lines
    list $status [verdicts $lines]
} -result {1 {M1 tt miss M2 tt miss M3 tt miss M4 tt miss}}

# Slices from the sweep code itself, NMOS only
set sweep_w5 [file join $root tests cases gmid]
set sweep_w20 [file join $root tests cases gmid w20]
set nmos [write nmos.tcl [join [lrange [split [string trim [contents $devices]] "\n"] 0 1] "\n"]]

test gmid_check-sweep-slice {the sweep's 5 um slice passes at tt} -body {
    lassign [run $nmos $sweep_w5 -corners tt] status lines
    list $status [verdicts $lines]
} -result {0 {M1 tt pass M2 tt pass}}

test gmid_check-sweep-wide-slice {the sweep's 20 um slice fails on its header and its numbers} -body {
    lassign [run $nmos $sweep_w20 -corners tt] status lines
    set header 0
    set numbers 0
    foreach line [lrange $lines 1 end-1] {
        incr header [string match "*table finger width 20 um against 5 um drawn*" $line]
        incr numbers [regexp {vgs outside its limit, id_w outside its limit} $line]
    }
    list $status $header $numbers
} -result {1 2 2}

test gmid_check-missing-corner {a corner without a table cannot be checked} -body {
    set one [write one.tcl {{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 200e-6 vds 0.2 vsb 0.2}}]
    lassign [run $one $w5 -corners {tt ss}] status lines
    list $status [verdicts $lines]
} -result {1 {M1 tt pass M1 ss cannot}}

foreach {label order} {first {M1 MX} last {MX M1}} {
    test gmid_check-outside-$label "a device outside the grid fails the run, listed $label" -body {
        set text {}
        foreach name $order {
            set l [expr {$name eq "MX" ? 2 : 0.5}]
            append text "{name $name model sg13_lv_nmos w 5 l $l units 8 id 200e-6 vds 0.2 vsb 0.2}\n"
        }
        lassign [run [write outside_$label.tcl $text] $w5 -corners tt] status lines
        list $status [verdicts $lines]
    } -result [list 1 [string map {M1 {M1 tt pass} MX {MX tt cannot}} $order]]
}

test gmid_check-bad-list {a garbled device list stops the run} -body {
    lassign [run [write bad.tcl "\{name M1 model"] $w5 -corners tt] status lines
    list $status [string match "gmid check: *" [lindex $lines 0]]
} -result {1 1}

test gmid_check-bad-corner {an unknown corner stops the run} -body {
    lassign [run $devices $w5 -corners nokit] status lines
    set status
} -result 1

file delete -force $scratch
cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases corners]

# Kit-device stand-in of the integrator cell's network
set network [file join $root tests cases integrator network.sp]
set real_limits [file join $root signoff ota.limits.toml]
set two [file join $cases limits_two.toml]
source [file join $root checks corners.tcl]
set corners::network $network

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# ngspice runs in a scratch folder, never in the repository
set scratch [exec mktemp -d -t corners.XXXXXX]
set runs 0

# HELPERS

# Error code of a failing call, or what the call returned
proc code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "returned $message"
    }
    lrange [dict get $options -errorcode] 0 1
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# Error code and message of a failing call
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "returned $message"
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

# Copy of a case file with some text replaced, in the scratch folder
proc edited {path map} {
    set text [corners::read_text $path]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the edit changes nothing in $path"
    }
    set copy [file join $::scratch edit[incr ::runs][file extension $path]]
    corners::write_text $copy $changed
    return $copy
}

# Exit status and output of the check run as make runs it
proc check {args} {
    set build [file join $::scratch check[incr ::runs]]
    set command [list [info nameofexecutable] [file join $::root checks corners.tcl] {*}$args -build $build]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# Corner check of a stand-in cell on the two-corner limits
proc stand_in {cell {report ""} {limits ""}} {
    if {$report eq ""} {
        set report [file join $::cases report.txt]
    }
    if {$limits eq ""} {
        set limits $::two
    }
    check corners -jobs 2 -limits $limits -netlist [file join $::cases $cell] -network $::network -report $report
}

# Values of one row of a printed table, after its name and unit
proc table_row {output name} {
    if {![regexp -line "^$name +\\S+ +(.*)\$" $output -> rest]} {
        return "no row $name"
    }
    regexp -all -inline {\S+} $rest
}

# FIGURE READER

set good_output {ac operating point: outputs 0.847377 and 0.847377 mV from VOCM
gain_10hz_db        =  7.015568e+01
ugf_hz              =  2.615675e+08
dc_gain_db = 7.015568e+01
ugf_mhz = 2.615675e+02
psrr_1mhz_db = 2.301736e+02
cmrr_1mhz_db = -2.502884e+02
Note: Simulation executed from .control section}
set ac_names {dc_gain_db ugf_mhz psrr_1mhz_db cmrr_1mhz_db}

test figures-good {every figure read once, measure lines of other names left out} -body {
    corners::read_figures $good_output $ac_names
} -result {dc_gain_db 7.015568e+01 ugf_mhz 2.615675e+02 psrr_1mhz_db 2.301736e+02 cmrr_1mhz_db -2.502884e+02}

# A figure left out is no value at that corner, and its row fails in the table
test figures-missing {a figure that is not printed is left out} -body {
    dict keys [corners::read_figures [string map {"ugf_mhz = 2.615675e+02\n" ""} $good_output] $ac_names]
} -result {dc_gain_db psrr_1mhz_db cmrr_1mhz_db}

test figures-repeated {a figure printed twice fails} -body {
    code {corners::read_figures "$good_output\nugf_mhz = 2.6e+02" $ac_names}
} -result {CORNERS REPEATED_FIGURE}

foreach {name value} {nan nan inf inf empty "" unit "261.6 MHz" digits 2.6e+0x two 1.2.3} {
    test figures-garbled-$name "a figure of '$value' fails" -body {
        code {corners::read_figures [string map [list 2.615675e+02 $value] $good_output] $ac_names}
    } -result {CORNERS NOT_A_NUMBER}
}

test figures-other-bench {a run of another bench has none of the figures} -body {
    code {corners::read_figures "vn_1mhz_nv = 6.5" $ac_names}
} -result {CORNERS NO_FIGURE}

# OUTCOME OF A RUN

set point_output {noise operating point: outputs 0 mV apart, common mode 1 mV from VOCM, first stage 15 mV from VREP
vn_1mhz_nv = 6.5}

# The benches print their operating point and go on, so a point far off is
# no failure of the run
test outcome-operating-point {a run with its operating point far off is ok with its figure} -body {
    corners::outcome noise 0 $point_output
} -result {ok {vn_1mhz_nv 6.5}}

test outcome-other-bench-error {another bench error is a failed run} -body {
    corners::outcome ac 1 "ac operating point: fine\nac bench error: no gain at 10 Hz"
} -result {failed {ngspice exited with 1: ac bench error: no gain at 10 Hz}}

test outcome-exit-status {a non-zero exit fails even with every figure printed} -body {
    lindex [corners::outcome ac 1 $good_output] 0
} -result failed

test outcome-error-line {an error line fails a run that exits 0} -body {
    lindex [corners::outcome ac 0 "Error: unknown subckt: xdut\n$good_output"] 0
} -result failed

test outcome-no-figure {exit 0 without figures fails} -body {
    corners::outcome supply 0 "Note: Simulation executed from .control section"
} -result {failed {none of idd_ma in the output}}

# ROW READER

test limits-real-corners {the real file gives seven corners and their library sections} -body {
    set corners [dict get [corners::read_limits $real_limits] corners]
    list [dict keys $corners] [dict get $corners tt] [dict get $corners sf_highr_lowc]
} -result {{tt ss_slowrc ff_fastrc ss_fastrc ff_slowrc sf_highr_lowc fs_lowr_highc} {process tt res typ cap typ vdd 1.2 temp 27} {process sf res wcs cap bcs vdd 1.2 temp 27}}

test limits-real-rows {the real file gives each row its bench, figure and bounds} -body {
    set rows [dict get [corners::read_limits $real_limits] rows]
    lmap name {dc_gain unity_gain input_noise offset supply_current psrr cmrr} {
        set row [dict get $rows $name]
        list $name [dict get $row bench] [dict get $row figure] [dict get $row min] [dict get $row max] [dict get $row stretch]
    }
} -result {{dc_gain ac dc_gain_db 60 {} 0} {unity_gain ac ugf_mhz 200 {} 0} {input_noise noise vn_1mhz_nv {} 8 0} {offset offset vos_mv -6 6 0} {supply_current supply idd_ma {} 3 0} {psrr ac psrr_1mhz_db 50 {} 1} {cmrr ac cmrr_1mhz_db 50 {} 1}}

test limits-row-missing {a row missing fails} -body {
    refusal {corners::read_limits [edited $two {{name = "input_noise"} {name = "input_noise_density"}}]}
} -match glob -result {NO_ROW {*has no row input_noise}}

test limits-min-string {a min written as a string fails} -body {
    refusal {corners::read_limits [edited $two {{min = 200} {min = "200"}}]}
} -match glob -result {BAD_LIMITS {row unity_gain of *: min is a string, not a number}}

test limits-min-word {a min that is not a value fails} -body {
    refusal {corners::read_limits [edited $two {{min = 60} {min = sixty}}]}
} -match glob -result {BAD_LIMITS {*: sixty is not a value}}

test limits-row-twice {a row given twice fails} -body {
    refusal {corners::read_limits [edited $two {{name = "cmrr"} {name = "psrr"}}]}
} -match glob -result {BAD_LIMITS {*has row psrr 2 times}}

test limits-key-twice {a key given twice in a row fails} -body {
    refusal {corners::read_limits [edited $two {{max = 8} "max = 8\nmax = 9"}]}
} -match glob -result {BAD_LIMITS {*: max is given twice in one block}}

test limits-no-bound {a row with neither bound fails} -body {
    refusal {corners::read_limits [edited $two {{max = 8} {}}]}
} -match glob -result {BAD_LIMITS {row input_noise of * has neither min nor max}}

test limits-unapplied-key {a key that narrows a row, which the check does not apply, fails} -body {
    refusal {corners::read_limits [edited $two {{name = "dc_gain"} "name = \"dc_gain\"\ncorners = \[\"tt\"\]"}]}
} -match glob -result {BAD_LIMITS {row dc_gain of * sets corners, which this check does not apply}}

test limits-other-figure {a row of a bench that is not run here fails} -body {
    refusal {corners::read_limits [edited $two {ac.ugf_mhz loop.ugf_mhz}]}
} -match glob -result {BAD_LIMITS {row unity_gain of *: figure loop.ugf_mhz is not one *}}

test limits-bad-process {an unknown process fails} -body {
    refusal {corners::read_limits [edited $two {{process = "ff"} {process = "fast"}}]}
} -match glob -result {BAD_LIMITS {corner ff_fastrc of *: process fast is none of *}}

test limits-bad-res {a res other than wcs or bcs fails} -body {
    refusal {corners::read_limits [edited $two {{res = "bcs"} {res = "low"}}]}
} -match glob -result {BAD_LIMITS {corner ff_fastrc of *: res low is neither wcs nor bcs}}

test limits-no-corner {a file without corners fails} -body {
    refusal {corners::read_limits [edited $two {{[[corner]]} {[[place]]}}]}
} -match glob -result {BAD_LIMITS {* holds no corner}}

test limits-garbled-line {a line that is neither header nor value fails} -body {
    refusal {corners::read_limits [edited $two {{unit = "dB"} {unit "dB}}]}
} -match glob -result {BAD_LIMITS {* is neither a header nor a key and a value: unit "dB}}

test limits-missing-file {a missing limits file fails} -body {
    code {corners::read_limits [file join $cases none.toml]}
} -result {CORNERS NO_FILE}

test limits-hash-in-string {a # inside a string is not a comment} -body {
    set path [edited $two {{unit = "dB"} {unit = "dB # at 10 Hz" # comment}}]
    dict get [corners::read_limits $path] rows dc_gain unit
} -result {dB # at 10 Hz}

# JUDGING

set rows [dict get [corners::read_limits $real_limits] rows]
foreach {name inside past} {
    dc_gain 60.01 59.99
    unity_gain 200.01 199.99
    input_noise 7.99 8.01
    supply_current 2.99 3.01
    offset 5.99 6.01
    offset -5.99 -6.01
    psrr 50.01 49.99
    cmrr 50.01 49.99
} {
    test judge-$name-$inside "$name: $inside is inside, $past is past" -body {
        set row [dict get $rows $name]
        list [expr {[corners::margin $inside $row] >= 0}] [expr {[corners::margin $past $row] >= 0}]
    } -result {1 0}
}

test judge-margin-hand {a 69.06 dB gain has 9.06 dB over the 60 dB row, 6.5 nV/rtHz has 1.5 under 8} -body {
    list [near [corners::margin 69.06 [dict get $rows dc_gain]] 9.06 1e-9] \
        [near [corners::margin 6.5 [dict get $rows input_noise]] 1.5 1e-9]
} -result {ok ok}

foreach {name first second want_first want_second} {
    dc_gain 70 65 b a
    input_noise 6.5 6.7 b a
    offset -5 4 a b
} {
    test worst-$name {the worst corner is picked in either order} -body {
        set row [dict get $rows $name]
        list [lindex [corners::worst [dict create a $first b $second] $row] 0] \
            [lindex [corners::worst [dict create a $second b $first] $row] 0]
    } -result [list $want_first $want_second]
}

test worst-margin {the worst comes with its value and margin} -body {
    lassign [corners::worst {tt 70.16 ff_fastrc 69.06 ss_slowrc 70.97} [dict get $rows dc_gain]] corner value margin
    list $corner $value [near $margin 9.06 1e-9]
} -result {ff_fastrc 69.06 ok}

test worst-equal {of equal values the first corner is the worst} -body {
    lindex [corners::worst {tt 3 ss 3} [dict get $rows input_noise]] 0
} -result tt

test worst-not-a-number {a value that is not a number fails} -body {
    code {corners::worst {tt 70 ss none} [dict get $rows dc_gain]}
} -result {CORNERS NOT_A_NUMBER}

# PREDICTIONS

foreach {kind predicted bench band want} {
    difference 70.99 70 1 1
    difference 71.01 70 1 0
    difference 69.01 70 1 1
    difference 68.99 70 1 0
    relative 109.9 100 10 1
    relative 110.1 100 10 0
    relative 90.1 100 10 1
    relative 89.9 100 10 0
} {
    test band-$kind-$predicted "$predicted against $bench, $kind within $band" -body {
        corners::within [corners::deviation $kind $predicted $bench] $band
    } -result $want
}

# 288.79 / 261.57 - 1 = +10.406 %, above the bench, so positive
test band-hand {288.79 MHz predicted against 261.57 MHz on the bench is +10.41 %} -body {
    near [corners::deviation relative 288.79 261.57] 10.406 0.001
} -result ok

test band-zero-bench {a bench figure of zero cannot give a relative deviation} -body {
    code {corners::deviation relative 288.79 0}
} -result {CORNERS NOT_A_NUMBER}

# SIZING REPORT

test report-read {corners, rows, fault figures and the reason for none} -body {
    set report [corners::read_report [file join $cases report.txt]]
    list [dict get $report corners] [dict get $report rows {unity gain MHz}] \
        [dict get $report faults {quarter tail, ugf MHz}] [dict get $report faults {half M1, noise nV/rtHz} tt] \
        [dict get $report reasons {quarter tail, ugf MHz}]
} -result {{tt ff_fastrc} {tt 320.00 ff_fastrc 290.00} {tt none ff_fastrc 150.00} 8.60 {tt {vds -0.148 is outside the table's vds range 0.01 to 1.2}}}

test report-no-rows {a report without ROWS fails} -body {
    code {corners::read_report [edited [file join $cases report.txt] {ROWS RESULTS}]}
} -result {CORNERS BAD_REPORT}

test report-missing-line {a report without the noise line fails} -body {
    code {corners::read_report [edited [file join $cases report.txt] {{noise 1 MHz} {noise at 1 MHz}}]}
} -result {CORNERS NO_PREDICTION}

test report-garbled-value {a row value that is not a number fails} -body {
    code {corners::read_report [edited [file join $cases report.txt] {320.00 320.0x}]}
} -result {CORNERS BAD_REPORT}

test report-row-none {none is a fault value, never a row value} -body {
    code {corners::read_report [edited [file join $cases report.txt] {80.50 none}]}
} -result {CORNERS BAD_REPORT}

test report-short-line {a line with fewer values than corners fails} -body {
    code {corners::read_report [edited [file join $cases report.txt] {"8.60       8.50" "8.60"}]}
} -result {CORNERS BAD_REPORT}

test report-no-faults {a report without FAULT PREDICTIONS fails} -body {
    code {corners::read_report [edited [file join $cases report.txt] {{FAULT PREDICTIONS} {FAULTS}}]}
} -result {CORNERS BAD_REPORT}

test report-missing-file {a missing report fails} -body {
    code {corners::read_report [file join $cases none.txt]}
} -result {CORNERS NO_FILE}

# DECK AND JOBS

test deck-corner {libraries, supply, temperature and netlist follow the title line} -body {
    set corner [dict get [corners::read_limits $real_limits] corners fs_lowr_highc]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [split [corners::deck [file join $root benches supply.sp] $corner /cells/ota.spice] "\n"]
    list [lindex $lines 0] [string map [list $models MODELS] [lrange $lines 1 6]]
} -result {{ota supply current with the bias reference fed from VDD} {{.lib MODELS/cornerMOSlv.lib mos_fs} {.lib MODELS/cornerRES.lib res_bcs} {.lib MODELS/cornerCAP.lib cap_wcs} {.param vdd=1.2} {.temp 27} {.include /cells/ota.spice}}}

test jobs-status {each job's exit status and output come back, and its log is written} -body {
    set folder [file join $scratch jobs]
    file mkdir $folder
    set results [corners::run_jobs [list \
        [list one $folder {sh -c {echo first; exit 3}} [file join $folder one.log]] \
        [list two $folder {sh -c {echo second >&2}} [file join $folder two.log]] \
        [list three $folder {pwd} [file join $folder three.log]]] 2]
    set returned [lmap key {one two three} {
        list [lindex [dict get $results $key] 0] [string trim [lindex [dict get $results $key] 1]]
    }]
    list $returned [corners::read_text [file join $folder one.log]]
} -result [list [list {3 first} {0 second} [list 0 [file join $scratch jobs]]] "first\nexit status 3\n"]

test jobs-count {a run never holds more jobs than the limit} -body {
    set folder [file join $scratch count]
    file mkdir $folder
    set jobs {}
    foreach n {1 2 3 4 5} {
        lappend jobs [list $n $folder [list sh -c "ls running.* 2>/dev/null | wc -l > seen.$n; touch running.$n; sleep 0.3; rm running.$n"] [file join $folder $n.log]]
    }
    corners::run_jobs $jobs 2
    set seen [lmap n {1 2 3 4 5} {string trim [corners::read_text [file join $folder seen.$n]]}]
    expr {[tcl::mathfunc::max {*}$seen] <= 1}
} -result 1

# LOGS
# ota_tt_ac.txt is the ac bench at tt on the op-amp netlist, as the check
# wrote it

set fixture [file join $cases ota_tt_ac.txt]

# Copy of the fixture with some text replaced, or its first bytes
proc log_copy {map {length ""}} {
    set text [corners::read_text $::fixture]
    if {$map ne ""} {
        set text [edited_text $text $map]
    }
    if {$length ne ""} {
        set text [string range $text 0 $length-1]
    }
    set copy [file join $::scratch log[incr ::runs].log]
    corners::write_text $copy $text
    return $copy
}

proc edited_text {text map} {
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the edit changes nothing"
    }
    return $changed
}

# Exit status and output of the judge mode on one ac log at tt
proc judge {log args} {
    set command [list [info nameofexecutable] [file join $::root checks corners.tcl] judge -log $log {*}$args]
    if {$args eq ""} {
        lappend command -bench ac -corner tt
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# Bytes of the fixture up to the end of the first match
proc cut_after {pattern} {
    set text [corners::read_text $::fixture]
    if {![regexp -indices $pattern $text where]} {
        error "no $pattern in the fixture"
    }
    expr {[lindex $where 1] + 1}
}

test log-round-trip {a log gives back its exit status and output, with or without a last newline} -body {
    set path [file join $scratch round.log]
    set found {}
    foreach output [list "first\nsecond\n" "first\nsecond" ""] {
        corners::write_log $path $output 3
        lappend found [corners::read_log $path]
    }
    return $found
} -result [list {3 {first
second
}} {3 {first
second
}} {3 {}}]

test log-empty {an empty log is truncated} -body {
    set path [file join $scratch empty.log]
    corners::write_text $path ""
    refusal {corners::read_log $path}
} -match glob -result {TRUNCATED {*/empty.log is truncated, it does not end in its exit status line}}

test log-no-newline {a log cut after its status, before the last newline, is truncated} -body {
    code {corners::read_log [log_copy "" [expr {[file size $fixture] - 1}]]}
} -result {CORNERS TRUNCATED}

test judge-fixture {the untruncated ac log at tt meets every ac row} -body {
    lassign [judge $fixture] status output
    list $status [lrange [table_row $output dc_gain] 0 1] [lrange [table_row $output unity_gain] 0 1] \
        [regexp -all -line {^\S+ +\S+ +\S+ .* (pass|stretch, met)$} $output] [lindex [split [string trim $output] "\n"] end]
} -result {0 {70.16 min} {230.85 min} 7 {corners PASS}}

test judge-truncated {the ac log cut to two thirds by the fault's script fails as truncated} -body {
    set copy [log_copy ""]
    exec [info nameofexecutable] [file join $root tests faults truncate.tcl] $copy
    judge $copy
} -match glob -result {1 {corners: */log*.log is truncated, it does not end in its exit status line}}

# Cut inside dc_gain_db = 7.015581e+01, where the old reader took 7.0
test judge-cut-in-figure {a log cut in the middle of a figure fails, not read as a shorter number} -body {
    judge [log_copy "" [cut_after {dc_gain_db = 7\.0}]]
} -match glob -result {1 {corners: * is truncated, *}}

test judge-cut-after-line {a log cut at the end of a figure line fails} -body {
    judge [log_copy "" [cut_after {ugf_mhz = [^\n]*\n}]]
} -match glob -result {1 {corners: * is truncated, *}}

test judge-garbled {a garbled figure fails the run} -body {
    lassign [judge [log_copy {"dc_gain_db = 7.015581e+01" "dc_gain_db = 7.0x5581e+01"}]] status output
    list $status [regexp -inline -line {^  tt ac: .*$} $output] [regexp -line {^corners FAIL$} $output]
} -result {1 {{  tt ac: dc_gain_db is not a number: 7.0x5581e+01}} 1}

test judge-missing-figure {a log without dc_gain_db fails that row} -body {
    lassign [judge [log_copy {"dc_gain_db = 7.015581e+01\n" ""}]] status output
    list $status [table_row $output dc_gain] [regexp -inline -line {^  dc_gain: .*$} $output] \
        [lindex [table_row $output unity_gain] end]
} -result {1 {none min 60 - - FAIL} {{  dc_gain: 1 corners without a figure}} pass}

test judge-no-figures {a log of another bench has none of the ac figures} -body {
    lassign [judge $fixture -bench noise -corner tt] status output
    list $status [regexp -inline -line {^  tt noise: .*$} $output]
} -result {1 {{  tt noise: none of vn_1mhz_nv in the output}}}

test judge-exit-status {a log whose run ended 1 fails with every figure printed} -body {
    lassign [judge [log_copy {"exit status 0" "exit status 1"}]] status output
    list $status [regexp -inline -line {^  tt ac: .*$} $output]
} -result {1 {{  tt ac: ngspice exited with 1: Note: Simulation executed from .control section}}}

test judge-usage {a missing log, bench or corner is refused} -body {
    list [judge [file join $scratch none.log]] \
        [lindex [judge $fixture -bench ac] 0] [lindex [judge $fixture -bench dc -corner tt] 0] \
        [judge $fixture -bench ac -corner nn]
} -match glob -result {{1 {corners: no file */none.log}} 2 2 {1 {corners: the limits file has no corner nn}}}

# CORNER CHECK ON STAND-INS
# 80 dB and a 30 kHz pole: 80.000 dB, 30 kHz x sqrt(1e8 - 1) = 300.0 MHz,
# 1 Ohm of noise at 300.15 K is 0.1287 nV/rtHz, 1 mA and the 20 uA reference

test check-passing {a stand-in inside every row and band passes with its hand figures} -body {
    lassign [stand_in passing.sp] status output
    set found [list $status [regexp -line {^corners PASS$} $output]]
    foreach {row want tolerance} {
        dc_gain 80.0 0.01 unity_gain 300.0 0.1 input_noise 0.1287 0.0013
        offset 0 0.001 supply_current 1.020 0.001 psrr 120 0.1 cmrr 120 0.1
    } {
        foreach value [lrange [table_row $output $row] 0 1] {
            lappend found [near $value $want $tolerance]
        }
    }
    return $found
} -result {0 1 ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test check-passing-predictions {both corners are compared with the report} -body {
    lassign [stand_in passing.sp] status output
    regexp -all -line {^(dc gain dB|unity gain MHz|noise 1 MHz nV/rtHz) +(tt|ff_fastrc) .* pass$} $output
} -result 6

test check-row-fails {a 100 MHz stand-in fails unity_gain at both corners and its ugf comparison} -body {
    lassign [stand_in slow.sp] status output
    list $status [lrange [table_row $output unity_gain] 0 end] \
        [regexp -all -line {^  unity gain MHz at (tt|ff_fastrc): .*$} $output]
} -result {1 {100.00 100.00 min 200 tt -100.00 FAIL} 2}

test check-prediction-past {a gain prediction 1.2 dB off fails, the row still passes} -body {
    lassign [stand_in passing.sp [edited [file join $cases report.txt] {80.50 81.20}]] status output
    list $status [lindex [table_row $output dc_gain] end] \
        [regexp -inline -line {^  dc gain dB at tt: .*$} $output]
} -result {1 pass {{  dc gain dB at tt: sizing 81.20 against bench 80.00, +1.20 dB}}}

test check-operating-point-inside {a first stage 15 mV above VREP prints its figure and meets the own row} -body {
    lassign [stand_in first_cm_15mv.sp] status output
    list $status [table_row $output op_first_stage_cm] [lindex [table_row $output supply_current] end]
} -result {0 {15.00 15.00 -60 to 110 tt +75.00 pass} pass}

test check-operating-point-past {a first stage 111 mV above VREP fails the own row, every other row still runs} -body {
    lassign [stand_in first_cm_111mv.sp] status output
    list $status [table_row $output op_first_stage_cm] [lindex [table_row $output supply_current] end] \
        [regexp -all -line {^  \S+ (ac|noise|offset|supply|loop|cmstep): .*$} $output] \
        [regexp -inline -line {^  op_first_stage_cm: .*$} $output]
} -result {1 {111.00 111.00 -60 to 110 tt -1.00 FAIL} pass 0 {{  op_first_stage_cm: 111.00 at tt against -60 to 110}}}

test check-never-unity {a gain that never reaches 0 dB reads 0 MHz and fails unity_gain, the output row too} -body {
    lassign [stand_in gain_half.sp] status output
    list $status [table_row $output unity_gain] [lindex [table_row $output op_output_cm] end] \
        [regexp -all -line {^  unity gain MHz at (tt|ff_fastrc): bench figure 0.00, no relative deviation$} $output]
} -result {1 {0.00 0.00 min 200 tt -200.00 FAIL} FAIL 2}

test check-garbled {a garbled cell fails every run} -body {
    lassign [stand_in garbled.sp] status output
    list $status [regexp -all -line {^  \S+ (ac|noise|offset|supply|loop|cmstep): ngspice exited with .*$} $output]
} -result {1 12}

test check-no-netlist {a missing netlist fails before any run} -body {
    stand_in none.sp
} -match glob -result {1 {corners: no netlist */none.sp}}

test check-no-network {a missing integrator network fails before any run} -body {
    check corners -jobs 2 -limits $two -netlist [file join $cases passing.sp] -network [file join $cases none.sp] \
        -report [file join $cases report.txt]
} -match glob -result {1 {corners: no integrator network */none.sp}}

test check-broken-limits {a broken limits file fails before any run} -body {
    stand_in passing.sp "" [edited $two {{min = 60} {min = "60"}}]
} -match glob -result {1 {corners: row dc_gain of * is a string, not a number}}

test check-broken-report {a report without rows fails before any run} -body {
    stand_in passing.sp [edited [file join $cases report.txt] {ROWS RESULTS}]
} -match glob -result {1 {corners: * has no ROWS block}}

test check-usage {no jobs, an unknown option or mode is a usage error} -body {
    list [lindex [check corners -jobs 0] 0] [lindex [check corners -corner tt] 0] [lindex [check everything] 0]
} -result {2 2 2}

# The kit's NMOS and rppd draw more at ff and low R than at tt, so the
# supply figure shows that the corner's sections were read
test check-kit-sections {supply current through kit devices rises from tt to ff_fastrc} -body {
    lassign [stand_in kit_devices.sp] status output
    lassign [table_row $output supply_current] tt ff
    list [expr {$ff > $tt + 0.01}] [expr {$tt > 1.1 && $tt < 3}]
} -result {1 1}

# FAULT COMPARISON
# Runs at tt: noise of 4.89 kOhm, sqrt(4 k T R) = 9.003 nV/rtHz, the ac of a
# gain that never reaches 0 dB, the 300 MHz ac, and a garbled cell

set limits [corners::read_limits $two]
set fault_runs {
    noise_9nv noise noise_9nv.sp
    never_ac ac gain_half.sp
    passing_ac ac passing.sp
    garbled_ac ac garbled.sp
}
set jobs {}
foreach {key bench cell} $fault_runs {
    set folder [file join $scratch fault $key]
    set command [corners::prepare_run $folder $bench [dict get $limits corners tt] [file join $cases $cell]]
    lappend jobs [list $key $folder $command [file join $folder run.log]]
}
set fault_results [corners::run_jobs $jobs 2]
set report [corners::read_report [file join $cases report.txt]]
set pair [dict get $corners::faults input_pair_width]
set tail [dict get $corners::faults tail_width]

test fault-inside {8.60 predicted against 9.00 on the bench is -4.5 % and caught by the row} -body {
    lassign [corners::fault_compare input_pair_width $pair [dict get $fault_results noise_9nv] $report $limits] verdict lines
    list $verdict [regexp -inline {[-+][0-9.]+ %} $lines] [regexp -inline {bench [0-9.]+ nV/rtHz fails input_noise \(max 8\)} $lines]
} -result {pass {{-4.48 %}} {{bench 9.00 nV/rtHz fails input_noise (max 8)}}}

foreach {predicted want} {9.89 pass 9.92 MISS 8.12 pass 8.09 MISS} {
    test fault-band-$predicted "$predicted predicted against 9.003 on the bench" -body {
        set changed [corners::read_report [edited [file join $cases report.txt] [list "8.60       8.50" "$predicted       8.50"]]]
        lindex [corners::fault_compare input_pair_width $pair [dict get $fault_results noise_9nv] $changed $limits] 0
    } -result $want
}

test fault-never-unity {a faulted ac that never reaches 0 dB is a miss that carries the bench's own lines} -body {
    lassign [corners::fault_compare tail_width $tail [dict get $fault_results never_ac] $report $limits] verdict lines
    list $verdict [regexp {bench 0\.00 MHz fails unity_gain \(min 200\)} $lines] \
        [regexp -all -line {^ +ac unity gain: the differential gain never reaches 0 dB .*$} $lines] \
        [regexp -all -line {^ +ac operating point: .*$} $lines]
} -result {MISS 1 1 0}

test fault-notes-whole-lines {a faulted noise run carries its operating-point line once and nothing else of it} -body {
    lassign [corners::fault_compare input_pair_width $pair [dict get $fault_results noise_9nv] $report $limits] verdict lines
    list [regexp -all -line {^ +noise operating point: outputs .* from VREP$} $lines] \
        [regexp -all -line {^ +operating point$} $lines] [llength [split $lines "\n"]]
} -result {1 0 3}

test fault-never-unity-predicted {a prediction against a 0 MHz bench figure is a miss, not a crash} -body {
    set changed [corners::read_report [edited [file join $cases report.txt] {"none     150.00" "12.50     150.00"}]]
    lassign [corners::fault_compare tail_width $tail [dict get $fault_results never_ac] $changed $limits] verdict lines
    list $verdict [regexp -all -line {^ +no relative deviation from a bench figure of 0.00$} $lines]
} -result {MISS 1}

test fault-no-figure {a prediction without a figure is a miss with the sizing code's reason} -body {
    lassign [corners::fault_compare tail_width $tail [dict get $fault_results passing_ac] $report $limits] verdict lines
    list $verdict [regexp -inline -line {^ +sizing code prints no figure at tt: .*$} $lines] \
        [regexp {bench 300\.0[0-9] MHz meets unity_gain \(min 200\)} $lines]
} -result {MISS {{    sizing code prints no figure at tt: vds -0.148 is outside the table's vds range 0.01 to 1.2}} 1}

test fault-bench-crash {a bench that fails for another reason stops the check} -body {
    code {corners::fault_compare tail_width $tail [dict get $fault_results garbled_ac] $report $limits}
} -result {CORNERS BENCH_FAILED}

cleanupTests
file delete -force $scratch

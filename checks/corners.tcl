package require Tcl 8.6

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable network [file join $root build xschem integrator_network.spice]

    variable usage {usage: tclsh checks/corners.tcl corners ?-jobs N? ?-limits FILE? ?-rows FILE? ?-netlist FILE? ?-network FILE? ?-report FILE? ?-build DIR?
       tclsh checks/corners.tcl faults ?-jobs N? ?-limits FILE? ?-rows FILE? ?-build DIR? ?-only NAME?
       tclsh checks/corners.tcl judge -log FILE -bench NAME -corner NAME ?-limits FILE? ?-rows FILE?
  corners   runs the ac, noise, offset, supply, loop and cmstep benches on the ota netlist at every
            corner of the limits file without mismatch, judges the rows of those benches from the
            limits file and our own rows from the rows file, and compares the figures at tt and
            ff_fastrc with the ROWS block of the sizing report
            (defaults signoff/ota.limits.toml, signoff/ota.toml, build/xschem/ota.spice,
            build/xschem/integrator_network.spice, build/sizing/report.txt, build/corners)
  faults    builds each width fault in a copy of the tracked files under DIR/NAME (default build/faults),
            patched, with build/gmid linked in, runs make sizes ota-netlist there, then the fault's bench
            at tt, and compares it with the copy's FAULT PREDICTIONS
  judge     reads one run.log that corners wrote, of the named bench at the named corner, and judges
            the rows of that bench at that corner as corners does, without a comparison
  -jobs N   ngspice or make runs at a time (default 1)
Each run.log ends in the line "exit status N" that the check adds, and is read back from the file.
A log without that line is truncated and fails the check. A figure that a run does not print fails
its row at that corner. Gain is compared in dB, the others in % of the bench figure.
Exit status 0 when every row holds and every comparison is in its band, 1 on a failed row, run or
comparison or an unreadable log in corners and judge and on any run or build that cannot finish in
faults, 2 on a usage error, 3 in faults when every comparison ran and one or more is a miss.}

    # Figures of each bench, in the order they print
    variable benches {
        ac     {op_diff_mv op_cm_mv op_first_cm_mv dc_gain_db ugf_mhz psrr_1mhz_db cmrr_1mhz_db}
        noise  {vn_1mhz_nv}
        offset {vos_mv}
        supply {idd_ma}
        loop   {op_diff_mv pm_integrate_deg pm_reset_deg pm_deg}
        cmstep {step_mv overshoot_pct settle_ns}
    }

    # Rows judged here, and the digits shown: the specification's from the
    # limits file, then our own from the rows file
    variable rows {
        dc_gain 2 unity_gain 2 phase_margin 2 input_noise 3 offset 3 supply_current 3 cm_stability 2
        psrr 1 cmrr 1
    }
    variable own_rows {
        op_output_difference 2 op_output_cm 2 op_first_stage_cm 2 cm_step 2 cm_settling 1
    }
    variable row_keys {name figure min max unit cell samples statistic stretch about}
    variable corner_keys {name process vdd temp res cap}
    variable processes {tt ss ff sf fs}

    # Sizing code against the benches: report label, kind of deviation, band
    variable predictions {
        dc_gain     {label {dc gain dB} kind difference band 1 unit dB}
        unity_gain  {label {unity gain MHz} kind relative band 10 unit %}
        input_noise {label {noise 1 MHz nV/rtHz} kind relative band 10 unit %}
    }
    variable compared {tt ff_fastrc}

    # Width faults, their bench at tt and the sizing code's prediction
    variable faults {
        input_pair_width {
            patch tests/faults/input_pair_width.patch row input_noise
            bench noise figure vn_1mhz_nv label {half M1, noise nV/rtHz}
        }
        tail_width {
            patch tests/faults/tail_width.patch row unity_gain
            bench ac figure ugf_mhz label {quarter tail, ugf MHz}
        }
    }
    variable fault_corner tt
    variable fault_band 10
}

# SMALL HELPERS

proc corners::fail {code message} {
    return -code error -level 2 -errorcode [list CORNERS $code] $message
}

proc corners::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc corners::read_text {path} {
    if {![file isfile $path]} {
        fail NO_FILE "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corners::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Path as shown, inside the repository from its root
proc corners::relative_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first "$root/" $path] == 0} {
        return [string range $path [string length "$root/"] end]
    }
    return $path
}

proc corners::kit {} {
    global env
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    }
    set ngspice [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    if {![file isfile [file join $ngspice .spiceinit]]} {
        fail NO_KIT "no ihp-sg13g2 ngspice set-up under $pdk_root"
    }
    list $pdk_root $ngspice
}

# LIMITS FILE

# Positions of a character outside strings, and whether a string is left open
proc corners::unquoted {text wanted} {
    set positions {}
    set quoted 0
    set escaped 0
    set index 0
    foreach character [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq $wanted} {
            lappend positions $index
        }
        incr index
    }
    list $positions $quoted
}

# Line without its comment, a # inside a string kept
proc corners::strip_comment {line} {
    set first [lindex [unquoted $line #] 0 0]
    if {$first eq ""} {
        return $line
    }
    string range $line 0 $first-1
}

# Array elements split at commas outside strings
proc corners::split_elements {text where} {
    lassign [unquoted $text ,] commas quoted
    if {$quoted} {
        fail BAD_LIMITS "$where: unclosed string"
    }
    set elements {}
    set start 0
    foreach comma [concat $commas [string length $text]] {
        set element [string trim [string range $text $start $comma-1]]
        if {$element ne "" || $comma != [string length $text]} {
            lappend elements $element
        }
        set start [expr {$comma + 1}]
    }
    return $elements
}

# One value as {kind value}. Inline tables are kept as text, because no row
# read here may use one.
proc corners::toml_value {text where} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        if {[regexp {\\[^"\\]} $body]} {
            fail BAD_LIMITS "$where: escape other than \\\" or \\\\ in $text"
        }
        return [list string [string map {\\\" \" \\\\ \\} $body]]
    }
    if {$text in {true false}} {
        return [list boolean [expr {$text eq "true"}]]
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
        return [list number $text]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set elements {}
        foreach element [split_elements $body $where] {
            if {[string index $element 0] in {[ \{}} {
                fail BAD_LIMITS "$where: nested value in $text"
            }
            lappend elements [toml_value $element $where]
        }
        return [list array $elements]
    }
    if {[regexp {^\{.*\}$} $text]} {
        return [list table $text]
    }
    fail BAD_LIMITS "$where: $text is not a value"
}

# Blocks of a TOML file in order, each {kind header keys}, kind top, table or array
proc corners::read_toml {path} {
    set blocks [list [list top "" [dict create]]]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set where "$path line $number"
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> header]} {
            lappend blocks [list array $header [dict create]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> header]} {
            lappend blocks [list table $header [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            fail BAD_LIMITS "$where is neither a header nor a key and a value: $line"
        }
        lassign [lindex $blocks end] kind header keys
        if {[dict exists $keys $key]} {
            fail BAD_LIMITS "$where: $key is given twice in one block"
        }
        dict set keys $key [toml_value $text $where]
        lset blocks end [list $kind $header $keys]
    }
    return $blocks
}

# Value of a key as one kind, or the default when the key is absent
proc corners::typed {keys key kind where args} {
    if {![dict exists $keys $key]} {
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        fail BAD_LIMITS "$where has no $key"
    }
    lassign [dict get $keys $key] found value
    if {$found ne $kind} {
        fail BAD_LIMITS "$where: $key is a $found, not a $kind"
    }
    return $value
}

# Corners in file order, each with its model library sections
proc corners::limit_corners {blocks path} {
    variable corner_keys
    variable processes
    set result [dict create]
    foreach block $blocks {
        lassign $block kind header keys
        if {$kind ne "array" || $header ne "corner"} {
            continue
        }
        set name [typed $keys name string "a corner of $path"]
        set where "corner $name of $path"
        foreach key [dict keys $keys] {
            if {$key ni $corner_keys} {
                fail BAD_LIMITS "$where sets $key, which this check does not apply"
            }
        }
        if {[dict exists $result $name]} {
            fail BAD_LIMITS "$where is given twice"
        }
        set process [typed $keys process string $where]
        if {$process ni $processes} {
            fail BAD_LIMITS "$where: process $process is none of $processes"
        }
        set corner [dict create process $process]
        foreach key {res cap} {
            set value [typed $keys $key string $where typ]
            if {$value ni {typ wcs bcs}} {
                fail BAD_LIMITS "$where: $key $value is neither wcs nor bcs"
            }
            dict set corner $key $value
        }
        dict set corner vdd [typed $keys vdd number $where]
        dict set corner temp [typed $keys temp number $where]
        dict set result $name $corner
    }
    if {[dict size $result] == 0} {
        fail BAD_LIMITS "$path holds no corner"
    }
    return $result
}

# One [[spec]] row, with its bench, figure and bounds
proc corners::limit_row {blocks name path} {
    variable row_keys
    variable benches
    set found {}
    foreach block $blocks {
        lassign $block kind header keys
        if {$kind ne "array" || $header ne "spec"} {
            continue
        }
        if {[typed $keys name string "a spec row of $path"] eq $name} {
            lappend found $keys
        }
    }
    if {[llength $found] == 0} {
        fail NO_ROW "$path has no row $name"
    }
    if {[llength $found] > 1} {
        fail BAD_LIMITS "$path has row $name [llength $found] times"
    }
    set keys [lindex $found 0]
    set where "row $name of $path"
    foreach key [dict keys $keys] {
        if {$key ni $row_keys} {
            fail BAD_LIMITS "$where sets $key, which this check does not apply"
        }
    }

    set figure [typed $keys figure string $where]
    if {![regexp {^([a-z]+)\.([a-z0-9_]+)$} $figure -> bench short]
        || ![dict exists $benches $bench] || $short ni [dict get $benches $bench]} {
        fail BAD_LIMITS "$where: figure $figure is not one that the [join [dict keys $benches] {, }] benches print"
    }
    set row [dict create name $name bench $bench figure $short \
        unit [typed $keys unit string $where ""] stretch [typed $keys stretch boolean $where 0]]
    foreach bound {min max} {
        dict set row $bound [typed $keys $bound number $where ""]
    }
    if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
        fail BAD_LIMITS "$where has neither min nor max"
    }
    if {[dict get $row min] ne "" && [dict get $row max] ne "" && [dict get $row min] > [dict get $row max]} {
        fail BAD_LIMITS "$where: min is above max"
    }
    return $row
}

# Corners and the rows judged here, our own rows from a second file when
# one is given
proc corners::read_limits {path {own_path ""}} {
    variable rows
    variable own_rows
    set blocks [read_toml $path]
    set result [dict create corners [limit_corners $blocks $path] rows [dict create] digits $rows]
    foreach name [dict keys $rows] {
        dict set result rows $name [limit_row $blocks $name $path]
    }
    if {$own_path ne ""} {
        set own_blocks [read_toml $own_path]
        foreach {name digits} $own_rows {
            dict set result rows $name [limit_row $own_blocks $name $own_path]
            dict set result digits $name $digits
        }
    }
    return $result
}

# JUDGING

# Distance inside the nearer bound, negative outside
proc corners::margin {value row} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# Corner of the smallest margin, the first of equals, as {corner value margin}
proc corners::worst {values row} {
    if {[dict size $values] == 0} {
        fail NO_VALUES "no values of row [dict get $row name] to pick a worst from"
    }
    set result {}
    dict for {corner value} $values {
        if {![number $value]} {
            fail NOT_A_NUMBER "$corner: $value is not a number"
        }
        set margin [margin $value $row]
        if {$result eq {} || $margin < [lindex $result 2]} {
            set result [list $corner $value $margin]
        }
    }
    return $result
}

proc corners::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "min $low"
    }
    return "max $high"
}

# BENCH RUNS

# Bench deck with the corner's libraries, supply and temperature after its
# title line, and the integrator cell's network, as signoff/ota.toml includes it
proc corners::deck {bench_path corner netlist} {
    variable network
    lassign [kit] pdk_root ngspice
    set models [file join $ngspice models]
    set lines [split [read_text $bench_path] "\n"]
    set added [list \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".param vdd=[dict get $corner vdd]" \
        ".temp [dict get $corner temp]" \
        ".include [file normalize $netlist]" \
        ".include [file normalize $network]"]
    join [linsert $lines 1 {*}$added] "\n"
}

# Run folder with the kit's .spiceinit and the deck, and its ngspice command
proc corners::prepare_run {folder bench corner netlist} {
    variable root
    variable network
    lassign [kit] pdk_root ngspice
    if {![file isfile $netlist]} {
        fail NO_NETLIST "no netlist $netlist"
    }
    if {![file isfile $network]} {
        fail NO_NETLIST "no integrator network $network"
    }
    set program [auto_execok ngspice]
    if {$program eq ""} {
        fail NO_NGSPICE "ngspice is not installed"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $ngspice .spiceinit] $folder
    write_text [file join $folder deck.sp] [deck [file join $root benches $bench.sp] $corner $netlist]
    list env PDK=ihp-sg13g2 PDK_ROOT=$pdk_root {*}$program -b deck.sp
}

# Output of a finished job, closed to read its exit status
proc corners::job_output {channel key} {
    variable output
    variable finished
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            append output($key) "\n$message"
        }
    }
    lappend finished $key $status
}

# Output of a run and its exit status as the last line
proc corners::write_log {path output status} {
    if {$output ne "" && [string index $output end] ne "\n"} {
        append output "\n"
    }
    write_text $path "${output}exit status $status\n"
}

# Exit status and output of a run's log. Refuse a log without its closing
# status line, because a log cut short can still hold a cut figure that
# reads as a number.
proc corners::read_log {path} {
    set text [read_text $path]
    if {![regexp {(?:^|\n)(exit status (-?[0-9]+)\n)$} $text -> closing status]} {
        fail TRUNCATED "$path is truncated, it does not end in its exit status line"
    }
    list $status [string range $text 0 end-[string length $closing]]
}

# Jobs {key folder command log} at most limit at a time, each in its folder.
# Returns key -> {status output} in job order, read back from each log.
proc corners::run_jobs {jobs limit} {
    variable output
    variable finished
    array unset output
    set finished {}
    set results [dict create]
    set logs [dict create]
    foreach job $jobs {
        dict set results [lindex $job 0] {}
    }
    set queue $jobs
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job key folder command log
            set output($key) ""
            dict set logs $key $log
            set channel [open |[list env -C $folder {*}$command 2>@1] r]
            fconfigure $channel -blocking 0 -translation auto
            fileevent $channel readable [list [namespace current]::job_output $channel $key]
            incr running
        }
        vwait [namespace current]::finished
        foreach {key status} $finished {
            write_log [dict get $logs $key] $output($key) $status
            dict set results $key [read_log [dict get $logs $key]]
            incr running -1
        }
        set finished {}
    }
    return $results
}

# Figures of one run's output, each printed once as "name = number". A
# figure that is not printed is left out, and its row fails at that corner.
proc corners::read_figures {output names} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail REPEATED_FIGURE "$name is printed twice"
        }
        if {![number $value]} {
            fail NOT_A_NUMBER "$name is not a number: $value"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        fail NO_FIGURE "none of [join $names {, }] in the output"
    }
    set result [dict create]
    foreach name $names {
        if {[dict exists $found $name]} {
            dict set result $name [dict get $found $name]
        }
    }
    return $result
}

# First error line of an output, else its last line
proc corners::first_error {output} {
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return [string trim $line]
    }
    lindex [split [string trim $output] "\n"] end
}

# Outcome of one bench run: {ok FIGURES} or {failed REASON}. The benches
# print their operating point and go on, so only a run that cannot finish,
# prints an error or no figure at all fails here.
proc corners::outcome {bench status output} {
    variable benches
    set error [lindex [regexp -inline -line "^$bench bench error: .*\$" $output] 0]
    if {$status != 0} {
        if {$error eq ""} {
            set error [first_error $output]
        }
        return [list failed "ngspice exited with $status: $error"]
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        return [list failed "error in the output: $line"]
    }
    if {[catch {read_figures $output [dict get $benches $bench]} figures]} {
        return [list failed $figures]
    }
    list ok $figures
}

# Figures of runs keyed {corner bench}, and the failures of the runs that
# give none
proc corners::bench_figures {results} {
    set figures [dict create]
    set failures {}
    dict for {key result} $results {
        lassign $result status output
        lassign [outcome [lindex $key 1] $status $output] kind value
        switch -- $kind {
            ok {dict set figures $key $value}
            failed {lappend failures "[join $key " "]: $value"}
        }
    }
    list $figures $failures
}

# SIZING REPORT

# Tokens of a report line after its label, or none when the line is another's
proc corners::after_label {line label} {
    if {[string first "$label " $line] != 0} {
        return none
    }
    list [regexp -all -inline {\S+} [string range $line [string length $label] end]]
}

# Rows and fault predictions of the sizing report: corner names, label ->
# corner -> value ("none" for a fault without a figure), and why there is none
proc corners::read_report {path} {
    variable predictions
    variable faults
    set lines [split [read_text $path] "\n"]

    # ROWS
    set start [lsearch -exact $lines ROWS]
    if {$start < 0} {
        fail BAD_REPORT "$path has no ROWS block"
    }
    if {![regexp {^figure\s+(.*\S)\s+worst\s+limit\s+margin$} [lindex $lines $start+1] -> header]} {
        fail BAD_REPORT "$path: the ROWS block has no header of corner names"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail BAD_REPORT "$path: a corner is named twice in the ROWS header"
    }
    set block {}
    foreach line [lrange $lines $start+2 end] {
        if {[string trim $line] eq ""} {
            break
        }
        lappend block $line
    }
    set labels {}
    dict for {row prediction} $predictions {
        lappend labels [dict get $prediction label] number
    }
    set rows [report_values $path ROWS $block $names $labels]

    # FAULT PREDICTIONS
    set start [lsearch -glob $lines "FAULT PREDICTIONS*"]
    if {$start < 0} {
        fail BAD_REPORT "$path has no FAULT PREDICTIONS block"
    }
    set block {}
    foreach line [lrange $lines $start+1 end] {
        if {[string trim $line] eq "" || [string match RESULT* $line]} {
            break
        }
        lappend block $line
    }
    set labels {}
    dict for {fault entry} $faults {
        lappend labels [dict get $entry label] fault
    }
    set fault_values [report_values $path "FAULT PREDICTIONS" $block $names $labels]
    set reasons [dict create]
    foreach line $block {
        if {[regexp {^\s*no figure at ([^,]+), (.*)$} $line -> corner rest]} {
            foreach {label kind} $labels {
                if {[string first "$label: " $rest] == 0} {
                    dict set reasons $label $corner [string range $rest [string length "$label: "] end]
                }
            }
        }
    }
    dict create corners $names rows $rows faults $fault_values reasons $reasons
}

# label -> corner -> value of the labelled lines of one block
proc corners::report_values {path title block names labels} {
    set result [dict create]
    foreach {label kind} $labels {
        set found {}
        foreach line $block {
            set tokens [after_label $line $label]
            if {$tokens ne "none"} {
                lappend found [lindex $tokens 0]
            }
        }
        if {[llength $found] == 0} {
            fail NO_PREDICTION "$path: no line $label in $title"
        }
        if {[llength $found] > 1} {
            fail BAD_REPORT "$path: line $label is in $title [llength $found] times"
        }
        set tokens [lindex $found 0]
        if {[llength $tokens] < [llength $names]} {
            fail BAD_REPORT "$path: line $label has [llength $tokens] values for [llength $names] corners"
        }
        foreach corner $names value [lrange $tokens 0 [llength $names]-1] {
            if {!([number $value] || ($kind eq "fault" && $value eq "none"))} {
                fail BAD_REPORT "$path: $label at $corner is not a number: $value"
            }
            dict set result $label $corner $value
        }
    }
    return $result
}

# Prediction less bench, in the figure's unit or in % of the bench
proc corners::deviation {kind predicted bench} {
    if {![number $predicted] || ![number $bench]} {
        fail NOT_A_NUMBER "cannot compare $predicted with $bench"
    }
    switch -- $kind {
        difference {expr {$predicted - $bench}}
        relative {
            if {$bench <= 0} {
                fail NOT_A_NUMBER "bench figure $bench is not positive"
            }
            expr {100.0 * ($predicted / $bench - 1.0)}
        }
        default {fail BAD_KIND "unknown deviation $kind"}
    }
}

proc corners::within {deviation band} {
    expr {abs($deviation) <= $band}
}

# CORNER CHECK

proc corners::figure_text {value digits} {
    if {![number $value]} {
        return $value
    }

    # No sign on a value that rounds to zero
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Table of every row at every corner, the failures it found and its text
proc corners::corner_table {limits figures} {
    set names [dict keys [dict get $limits corners]]
    set width [expr {max(10, [tcl::mathfunc::max {*}[lmap name $names {string length $name}]]) + 1}]
    set out {}
    set failures {}
    set header [format "%-20s %-8s" row unit]
    foreach name $names {
        append header [format " %${width}s" $name]
    }
    append header [format "  %-10s %-14s %8s  %s" limit worst margin verdict]
    lappend out $header

    dict for {name digits} [dict get $limits digits] {
        set row [dict get $limits rows $name]
        set values [dict create]
        set text [format "%-20s %-8s" $name [dict get $row unit]]
        set missing 0
        foreach corner $names {
            set key [list $corner [dict get $row bench]]
            if {[dict exists $figures $key [dict get $row figure]]} {
                set value [dict get $figures $key [dict get $row figure]]
                dict set values $corner $value
                append text [format " %${width}s" [figure_text $value $digits]]
            } else {
                incr missing
                append text [format " %${width}s" none]
            }
        }
        set verdict pass
        set worst_text [format "%-14s %8s" - -]
        if {[dict size $values] > 0} {
            lassign [worst $values $row] corner value margin
            set worst_text [format "%-14s %+8.${digits}f" $corner $margin]
            if {$margin < 0} {
                set verdict FAIL
            }
        }
        if {$missing > 0} {
            set verdict FAIL
        }
        if {[dict get $row stretch]} {
            set verdict "stretch, [expr {$verdict eq "pass" ? "met" : "not met"}]"
        } elseif {$verdict ne "pass"} {
            lappend failures "$name: [expr {$missing > 0 ? "$missing corners without a figure" : "[figure_text $value $digits] at $corner against [limit_text $row]"}]"
        }
        append text [format "  %-10s %s  %s" [limit_text $row] $worst_text $verdict]
        lappend out $text
    }
    list [join $out "\n"] $failures
}

# Comparisons of the bench figures with the sizing report, and their failures
proc corners::prediction_table {limits figures report} {
    variable predictions
    variable compared
    set out [list [format "%-20s %-10s %9s %9s %11s %6s  %s" figure corner bench sizing deviation band verdict]]
    set failures {}
    foreach corner $compared {
        if {![dict exists $limits corners $corner]} {
            fail NO_CORNER "the limits file has no corner $corner to compare"
        }
        if {$corner ni [dict get $report corners]} {
            fail NO_CORNER "the sizing report has no corner $corner"
        }
    }
    dict for {name prediction} $predictions {
        set row [dict get $limits rows $name]
        set label [dict get $prediction label]
        set unit [dict get $prediction unit]
        foreach corner $compared {
            set predicted [dict get $report rows $label $corner]
            set key [list $corner [dict get $row bench]]
            if {![dict exists $figures $key [dict get $row figure]]} {
                lappend out [format "%-20s %-10s %9s %9.2f %11s %6s  %s" $label $corner none $predicted - \
                    "[dict get $prediction band] $unit" "MISS, no bench figure"]
                lappend failures "$label at $corner: no bench figure"
                continue
            }
            set bench [dict get $figures $key [dict get $row figure]]

            # A relative deviation needs a positive bench figure, and a 0 MHz
            # unity-gain figure is a failing reading rather than a broken run
            if {[dict get $prediction kind] eq "relative" && [number $bench] && $bench <= 0} {
                lappend out [format "%-20s %-10s %9.2f %9.2f %11s %6s  %s" $label $corner $bench $predicted - \
                    "[dict get $prediction band] $unit" "MISS, no relative deviation from a bench figure of [figure_text $bench 2]"]
                lappend failures "$label at $corner: bench figure [figure_text $bench 2], no relative deviation"
                continue
            }
            set deviation [deviation [dict get $prediction kind] $predicted $bench]
            set verdict pass
            if {![within $deviation [dict get $prediction band]]} {
                set verdict MISS
                lappend failures "$label at $corner: sizing [format %.2f $predicted] against bench [format %.2f $bench], [format %+.2f $deviation] $unit"
            }
            lappend out [format "%-20s %-10s %9.2f %9.2f %8s %-2s %6s  %s" $label $corner $bench $predicted \
                [format %+.2f $deviation] $unit "[dict get $prediction band] $unit" $verdict]
        }
    }
    list [join $out "\n"] $failures
}

proc corners::check_corners {options} {
    variable benches
    set limits_path [dict get $options -limits]
    set netlist [dict get $options -netlist]
    set build [dict get $options -build]

    # INPUTS
    set limits [read_limits $limits_path [dict get $options -rows]]
    set report [read_report [dict get $options -report]]
    if {![file isfile $netlist]} {
        fail NO_NETLIST "no netlist $netlist"
    }

    # RUNS
    set jobs {}
    dict for {corner settings} [dict get $limits corners] {
        foreach bench [dict keys $benches] {
            set folder [file join $build $corner $bench]
            set command [prepare_run $folder $bench $settings $netlist]
            lappend jobs [list [list $corner $bench] $folder $command [file join $folder run.log]]
        }
    }
    lassign [bench_figures [run_jobs $jobs [dict get $options -jobs]]] figures run_failures

    # TABLES
    lassign [corner_table $limits $figures] table row_failures
    lassign [prediction_table $limits $figures $report] comparisons prediction_failures
    set text "CORNERS, benches on [relative_path $netlist] without mismatch, limits from [relative_path $limits_path], own rows from [relative_path [dict get $options -rows]]\n$table\n\n"
    append text "PREDICTIONS, sizing code ([relative_path [dict get $options -report]]) against the benches\n$comparisons\n"
    set failures [concat $run_failures $row_failures $prediction_failures]
    append text [verdict $failures]
    puts -nonewline $text
    write_text [file join $build report.txt] $text
    expr {$failures eq {} ? 0 : 1}
}

# PASS, or FAIL and every failure
proc corners::verdict {failures} {
    if {$failures eq {}} {
        return "\ncorners PASS\n"
    }
    set text "\ncorners FAIL\n"
    foreach failure $failures {
        append text "  $failure\n"
    }
    return $text
}

# LOG CHECK

# Rows of one bench at one corner from a log that corners wrote, read and
# judged as corners reads and judges its own runs
proc corners::check_judge {options} {
    variable benches
    foreach option {-log -bench -corner} {
        if {[dict get $options $option] eq ""} {
            fail BAD_ARGUMENT "judge needs $option"
        }
    }
    set log [dict get $options -log]
    set bench [dict get $options -bench]
    set corner [dict get $options -corner]
    if {![dict exists $benches $bench]} {
        fail BAD_ARGUMENT "no bench $bench, only [dict keys $benches]"
    }
    set limits_path [dict get $options -limits]
    set limits [read_limits $limits_path [dict get $options -rows]]
    if {![dict exists $limits corners $corner]} {
        fail NO_CORNER "the limits file has no corner $corner"
    }

    # Limits narrowed to the corner and the bench's rows
    dict set limits corners [dict create $corner [dict get $limits corners $corner]]
    set digits [dict create]
    dict for {name row_digits} [dict get $limits digits] {
        if {[dict get $limits rows $name bench] eq $bench} {
            dict set digits $name $row_digits
        }
    }
    dict set limits digits $digits

    set results [dict create [list $corner $bench] [read_log $log]]
    lassign [bench_figures $results] figures run_failures
    lassign [corner_table $limits $figures] table row_failures
    set text "CORNERS, the $bench bench at $corner from [relative_path $log], limits from [relative_path $limits_path], own rows from [relative_path [dict get $options -rows]]\n$table\n"
    set failures [concat $run_failures $row_failures]
    append text [verdict $failures]
    puts -nonewline $text
    expr {$failures eq {} ? 0 : 1}
}

# FAULT CHECK

# Copy of the tracked files with the fault's patch and the main tables linked in
proc corners::fault_copy {name fault folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    exec -ignorestderr git -C $root ls-files -z | tar -C $root --null -T - -cf - | tar -C $folder -xf -
    exec -ignorestderr patch -p1 --batch --forward -d $folder -i [file join $root [dict get $fault patch]]
    file mkdir [file join $folder build]
    set tables [file join $root build gmid]
    if {![file isdirectory $tables]} {
        fail NO_TABLES "no gm/ID tables in $tables, run make gmid first"
    }
    file link -symbolic [file join $folder build gmid] $tables

    # Refuse a copy whose make would sweep into the linked tables
    if {[catch {exec make -C $folder -q gmid} message]} {
        fail STALE_TABLES "$name: make in the copy finds the linked tables out of date: $message"
    }
}

# Comparison of one fault's bench run with its sizing prediction at the fault corner
proc corners::fault_compare {name fault result report limits} {
    variable fault_corner
    variable fault_band
    lassign $result status output
    lassign [outcome [dict get $fault bench] $status $output] kind value
    if {$kind eq "failed"} {
        fail BENCH_FAILED "$name: [dict get $fault bench] bench at $fault_corner: $value"
    }
    set label [dict get $fault label]
    set predicted [dict get $report faults $label $fault_corner]
    set row [dict get $limits rows [dict get $fault row]]
    set notes {}
    set bench none
    if {[dict exists $value [dict get $fault figure]]} {
        set bench [dict get $value [dict get $fault figure]]
        set caught [expr {[margin $bench $row] < 0 ? "fails" : "meets"}]
        lappend notes "bench [format %.2f $bench] [dict get $row unit] $caught [dict get $row name] ([limit_text $row])"
    } else {
        lappend notes "bench printed no [dict get $fault figure]"
    }

    # The bench's own lines on its operating point and on a figure it could
    # not form, such as a gain that never reaches 0 dB
    set bench_name [dict get $fault bench]
    foreach {line subject} [regexp -all -inline -line "^$bench_name (operating point|unity gain|rejection): .*\$" $output] {
        lappend notes $line
    }
    if {$predicted eq "none"} {
        set reason "no reason given"
        if {[dict exists $report reasons $label $fault_corner]} {
            set reason [dict get $report reasons $label $fault_corner]
        }
        lappend notes "sizing code prints no figure at $fault_corner: $reason"
    }

    set deviation -
    set verdict MISS
    if {$bench ne "none" && $bench <= 0} {
        lappend notes "no relative deviation from a bench figure of [figure_text $bench 2]"
    } elseif {$bench ne "none" && $predicted ne "none"} {
        set deviation [deviation relative $predicted $bench]
        if {[within $deviation $fault_band]} {
            set verdict pass
        }
        set deviation [format "%+.2f %%" $deviation]
    }
    set line [format "%-17s %-6s %-11s %9s %9s %10s  %s" $name [dict get $fault bench] [dict get $fault figure] \
        [figure_text $bench 2] [figure_text $predicted 2] $deviation $verdict]
    list $verdict [join [concat [list $line] [lmap note $notes {string cat "    " $note}]] "\n"]
}

proc corners::check_faults {options} {
    variable faults
    variable fault_corner
    variable fault_band
    set build [dict get $options -build]
    set limits [read_limits [dict get $options -limits] [dict get $options -rows]]
    if {![dict exists $limits corners $fault_corner]} {
        fail NO_CORNER "the limits file has no corner $fault_corner"
    }
    set chosen [dict keys $faults]
    if {[dict get $options -only] ne ""} {
        set chosen [dict get $options -only]
        if {$chosen ni [dict keys $faults]} {
            fail BAD_ARGUMENT "no fault $chosen, only [dict keys $faults]"
        }
    }

    # BUILDS
    set jobs {}
    foreach name $chosen {
        set folder [file normalize [file join $build $name]]
        fault_copy $name [dict get $faults $name] $folder
        lappend jobs [list $name $folder {make sizes ota-netlist} [file join $folder build make.log]]
    }
    dict for {name result} [run_jobs $jobs [dict get $options -jobs]] {
        lassign $result status output
        if {$status != 0} {
            set tail [join [lrange [split [string trim $output] "\n"] end-9 end] "\n"]
            fail BUILD_FAILED "$name: make sizes ota-netlist in the copy exited with $status:\n$tail"
        }
    }

    # BENCHES AT THE FAULT CORNER
    set jobs {}
    foreach name $chosen {
        set fault [dict get $faults $name]
        set copy [file normalize [file join $build $name]]
        set folder [file join $copy build corners $fault_corner [dict get $fault bench]]
        set command [prepare_run $folder [dict get $fault bench] [dict get $limits corners $fault_corner] \
            [file join $copy build xschem ota.spice]]
        lappend jobs [list $name $folder $command [file join $folder run.log]]
    }
    set results [run_jobs $jobs [dict get $options -jobs]]

    # COMPARISONS
    set text "FAULT PREDICTIONS at $fault_corner, the sizing code of each patched copy against its bench\n"
    append text [format "%-17s %-6s %-11s %9s %9s %10s  %s\n" fault bench figure bench sizing deviation verdict]
    set misses 0
    foreach name $chosen {
        set copy [file join $build $name]
        set report [read_report [file join $copy build sizing report.txt]]
        lassign [fault_compare $name [dict get $faults $name] [dict get $results $name] $report $limits] verdict lines
        append text "$lines\n"
        if {$verdict ne "pass"} {
            incr misses
        }
    }
    append text "\nfault predictions: $misses misses of [llength $chosen] comparisons within $fault_band %\n"
    puts -nonewline $text
    write_text [file join $build report.txt] $text
    expr {$misses == 0 ? 0 : 3}
}

# MAIN

proc corners::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        fail BAD_ARGUMENT "options come in pairs"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            fail BAD_ARGUMENT "unknown option $option"
        }
        dict set options $option $value
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail BAD_ARGUMENT "-jobs takes a count of 1 or more, not $jobs"
        }
    }
    return $options
}

proc corners::main {arguments} {
    variable root
    set arguments [lassign $arguments mode]
    set common [dict create -limits [file join $root signoff ota.limits.toml] \
        -rows [file join $root signoff ota.toml]]
    switch -- $mode {
        corners {
            variable network
            set chosen [options $arguments [dict merge $common [dict create -jobs 1 \
                -netlist [file join $root build xschem ota.spice] -network $network \
                -report [file join $root build sizing report.txt] \
                -build [file join $root build corners]]]]
            set network [dict get $chosen -network]
            check_corners [dict remove $chosen -network]
        }
        faults {
            check_faults [options $arguments [dict merge $common [dict create -jobs 1 \
                -build [file join $root build faults] -only ""]]]
        }
        judge {
            check_judge [options $arguments [dict merge $common [dict create -log "" -bench "" -corner ""]]]
        }
        default {
            fail BAD_ARGUMENT "unknown mode $mode"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main $argv} status options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {CORNERS BAD_ARGUMENT}} {
            puts stderr "corners: $status\n$corners::usage"
            exit 2
        }
        puts "corners: $status"
        exit 1
    }
    exit $status
}

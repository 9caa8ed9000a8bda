package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# KNOWN MISSES

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set f [open $path r]
    set number 0
    foreach line [split [read $f] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $f
            error "$path line $number needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

# ONE TEST FILE

# Wrap tcltest's test to read its counters around every call, because
# cleanupTests resets them and never names the test that failed. The wrapper
# calls through uplevel so that test bodies still run in the file's frame.
proc run_file {path options} {
    set child [interp create]
    interp alias $child exit {} error "test file called exit"
    $child eval [list set ::argv $options]
    $child eval {
        package require tcltest
        tcltest::configure {*}$::argv
        set ::outcomes {}
        set ::depth 0
        rename ::tcltest::test ::tcltest::counted_test
        proc ::tcltest::test {name args} {
            incr ::depth
            set before [array get ::tcltest::numTests]
            try {
                uplevel 1 [list ::tcltest::counted_test $name {*}$args]
            } finally {
                incr ::depth -1
            }
            if {$::depth == 0} {
                array set was $before
                foreach outcome {Passed Failed Skipped} {
                    if {$::tcltest::numTests($outcome) > $was($outcome)} {
                        lappend ::outcomes $name $outcome
                    }
                }
            }
        }
    }
    set failure ""
    if {[catch {$child eval [list source $path]} message]} {
        set failure $message
    }
    set outcomes [$child eval {set ::outcomes}]
    interp delete $child
    list $outcomes $failure
}

# RUN

set passed 0
set failed 0
if {[catch {read_misses [file join $here misses]} misses]} {
    puts $misses
    set misses [dict create]
    incr failed
}
set skipped 0
set missed 0
set seen {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    lassign [run_file $path $argv] outcomes failure
    foreach {name outcome} $outcomes {
        lappend seen $name
        switch -- $outcome {
            Passed {
                incr passed
                if {[dict exists $misses $name]} {
                    puts "listed miss now passes: $name"
                }
            }
            Skipped {incr skipped}
            Failed {
                if {[dict exists $misses $name]} {
                    puts "miss: $name [dict get $misses $name]"
                    incr missed
                } else {
                    incr failed
                }
            }
        }
    }
    if {$failure ne ""} {
        puts "error in [file tail $path]: $failure"
        incr failed
    }
}

if {$seen eq {}} {
    puts "no test ran"
    incr failed
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "listed miss did not run: $name"
        incr failed
    }
}

puts "$missed misses"
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]

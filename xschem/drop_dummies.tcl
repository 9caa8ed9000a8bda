package require Tcl 8.6

namespace eval dummies {
    # Kit devices and the count of their terminals, ahead of the model name
    variable terminals {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3 cap_cmim 2}
}

# Text of a cell file without the kit devices whose terminals all sit on one
# net. Such a device carries no current and loads no node, and signoff's LVS
# drops shorted dummies too, so only the simulator's work changes. Returns the
# text and the count dropped.
proc dummies::filter {text} {
    variable terminals
    set kept {}
    set dropped 0
    foreach line [split $text "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $tokens 0]]} {
            # A cell holds kit devices alone, so any other model is a cut or
            # garbled line
            set words [lsearch -all -inline -not $tokens *=*]
            set model [lindex $words end]
            if {![dict exists $terminals $model]} {
                return -code error -errorcode {DUMMIES UNKNOWN_MODEL} \
                    "no kit device of model $model: $line"
            }
            set count [dict get $terminals $model]
            if {[llength $words] != $count + 2} {
                return -code error -errorcode {DUMMIES BAD_LINE} \
                    "$model needs $count terminals: $line"
            }
            if {[llength [lsort -unique [lrange $tokens 1 $count]]] == 1} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    list [join $kept "\n"] $dropped
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dummies::filter [read stdin]} result]} {
        puts stderr "drop_dummies: $result"
        exit 1
    }
    lassign $result text dropped
    puts -nonewline $text
    puts "* $dropped dummies with every terminal on one net left out for simulation"
}

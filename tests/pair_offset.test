package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches pair_offset.sp]
set cases [file join $root tests cases pair_offset]

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

# Keep every run outside the repository, one folder a run
set scratch [exec mktemp -d -t pair_offset.XXXXXX]
set runs 0

# HELPERS

# Value of "name = number" in ngspice output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
        return -code error -errorcode {PAIR_OFFSET NO_FIGURE} "no $name in ngspice output:\n$output"
    }

    # Match the digits, because string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {PAIR_OFFSET NOT_A_NUMBER} "$name is not a number: $value"
    }
    return $value
}

# Bench deck with the kit's models and a stand-in cell, or no cell for an empty name
proc deck {cell} {
    set f [open $::bench r]
    set lines [split [read $f] "\n"]
    close $f

    # ngspice takes the first line as the title, so insert after it
    set added [list ".lib [file join $::kit models cornerMOSlv.lib] mos_tt"]
    if {$cell ne ""} {
        lappend added ".include cell.sp"
    }
    join [linsert $lines 1 {*}$added] "\n"
}

# vos_uv and vos_mv of one ngspice run of the bench
proc bench {cell} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        return -code error -errorcode {PAIR_OFFSET NO_NGSPICE} "ngspice is not installed"
    }

    set run [file join $::scratch run[incr ::runs]]
    file mkdir $run
    file copy [file join $::kit .spiceinit] $run
    if {$cell ne ""} {
        file copy [file join $::cases $cell.sp] [file join $run cell.sp]
    }
    set f [open [file join $run deck.sp] w]
    puts $f [deck $cell]
    close $f

    # Run inside the folder, ngspice reads .spiceinit from its working directory.
    # Pass PDK_ROOT on even when unset, the kit's .spiceinit reads it.
    set command [list env -C $run PDK=ihp-sg13g2 PDK_ROOT=$::pdk_root {*}$ngspice -b deck.sp]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error -errorcode {PAIR_OFFSET NGSPICE_FAILED} "ngspice exited with [lindex $code 2]:\n$output"
        }
        return -code error -errorcode {PAIR_OFFSET NO_RUN} "ngspice did not run: $output"
    }

    dict create vos_uv [figure $output vos_uv] vos_mv [figure $output vos_mv]
}

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value against $want +/- $tolerance"
}

# PLANTED OFFSETS

test pair_offset-plant-a {1 mV at each A gate reads +1.000 mV} -body {
    near [dict get [bench plant_a_1mv] vos_mv] 1.000 0.02
} -result ok

test pair_offset-plant-b {1 mV at each B gate reads -1.000 mV} -body {
    near [dict get [bench plant_b_1mv] vos_mv] -1.000 0.02
} -result ok

test pair_offset-clean {stand-in without a planted offset reads under 1 uV} -body {
    near [dict get [bench clean] vos_uv] 0 1
} -result ok

test pair_offset-units {3 mV at each A gate reads 3.000 mV and 3000 uV} -body {
    set vos [bench plant_a_3mv]
    set uv [dict get $vos vos_uv]
    set mv [dict get $vos vos_mv]

    # Ratio within the rounding of 7 printed digits
    list [near $mv 3.000 0.02] [near $uv 3000 20] [near [expr {$uv / $mv}] 1000 0.01]
} -result {ok ok ok}

# READER FAILURES

test pair_offset-no-cell {run without a pair subcircuit is an error} -body {
    if {![catch {bench ""} message options]} {
        return "read $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "PAIR_OFFSET"} {
        return $message
    }
    lindex $code 1
} -match regexp -result {^(NGSPICE_FAILED|NO_FIGURE)$}

test pair_offset-not-a-number {figure that is not a number is an error} -body {
    catch {figure "vos_uv = nan\nvos_mv = nan" vos_mv} message options
    dict get $options -errorcode
} -result {PAIR_OFFSET NOT_A_NUMBER}

file delete -force $scratch
cleanupTests

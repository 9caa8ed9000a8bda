package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set primitives [file join $root layout primitives]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Magic runs in a scratch folder, never in the repository
set scratch [exec mktemp -d -t generators.XXXXXX]
configure -tmpdir $scratch

foreach part {common pair} {
    source [file join $primitives $part.tcl]
}

# MAGIC RUNS

# Runs a Magic script in a fresh folder and returns {status output folder}
proc run_magic {body} {
    set folder [makeDirectory magic[incr ::run_count]]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "foreach part {common guard_ring pair} {source [list $::primitives]/\$part.tcl}"
    puts $channel "file mkdir build/layout"
    puts $channel "path search \[concat \[file normalize build/layout\] \[path search\]\]"
    puts $channel "units internal"
    puts $channel "if {\[catch {$body} message\]} {puts stderr \"generator failed: \$message\"; exit 1}"
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {
        exec -ignorestderr env -C $folder magic -dnull -noconsole -rcfile $::rcfile $script 2>@1
    } output]
    list $status $output $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set run_count 0
lassign [run_magic {pair::build pair sg13_lv_nmos 5 0.5 8 ABBA/BAAB}] status output folder
set built [file join $folder build layout]
if {$status != 0} {
    puts "generator run failed: $output"
}

# PATTERNS

test rows-one-row {ABBA repeated to four units a device} -body {
    pair::rows ABBA 4
} -result {ABBAABBA}

test rows-two-rows {ABBA/BAAB for eight units a device} -body {
    pair::rows ABBA/BAAB 8
} -result {ABBAABBA BAABBAAB}

test rows-unequal {more A than B fails} -body {
    pair::rows ABBAA 4
} -returnCodes error -match glob -result {*as many A as B*}

test rows-unfilled {six units do not fill ABBA/BAAB} -body {
    pair::rows ABBA/BAAB 6
} -returnCodes error -match glob -result {*do not fill*}

test rows-letters {a letter other than A and B fails} -body {
    pair::rows ABCA 2
} -returnCodes error -match glob -result {*only A, B*}

test rows-lengths {rows of unequal length fail} -body {
    pair::rows ABBA/AB 4
} -returnCodes error -match glob -result {*differ in length*}

# DRAWN CELL

test pair-build {the input pair builds} -body {
    list $status [file exists [file join $built pair.mag]]
} -result {0 1}

test pair-subcircuit {subcircuit holds 8 A units, 8 B units and 4 dummies} -body {
    set text [read_text [file join $built pair.spice]]
    list [regexp -all -line {^XA\d+ DA GA S B sg13_lv_nmos w=5u l=0.5u } $text] \
        [regexp -all -line {^XB\d+ DB GB S B sg13_lv_nmos w=5u l=0.5u } $text] \
        [regexp -all -line {^XD\d+ B B B B sg13_lv_nmos w=5u l=0.5u } $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {8 8 4 {{.subckt pair DA DB GA GB S B}}}

test pair-ports {the .mag port indices follow the subcircuit order} -body {
    set text [read_text [file join $built pair.mag]]
    set ports {}
    foreach {- name index} [regexp -all -inline {rlabel metal3 [-\d ]+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name
    }
    lmap {index name} [lsort -stride 2 -integer $ports] {set name}
} -result {DA DB GA GB S B}

test pair-symbol {the symbol's pins follow the subcircuit order} -body {
    set text [read_text [file join $built pair.sym]]
    set pins [lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}]
    list $pins [string match "*type=primitive*" $text]
} -result {{DA DB GA GB S B} 1}

test pair-symbol-xschem {xschem netlists the symbol with the subcircuit's pins} -body {
    set folder [makeDirectory xschem]
    file copy -force [file join $built pair.sym] $folder
    set channel [open [file join $folder top.sch] w]
    puts $channel "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $channel "C {pair.sym} 0 0 0 0 {name=x1}"
    close $channel
    file mkdir [file join $::env(HOME) .xschem]
    exec -ignorestderr env -C $folder xschem -n -s -q -x -o $folder -N top.spice top.sch 2>@1
    regexp -line -inline {^x1 .*$} [read_text [file join $folder top.spice]]
} -result {{x1 net1 net2 net3 net4 net5 net6 pair}}

# REAL EXTRACTION TURNED

test pair-turned-check {the pair turned by 90 degrees in a parent cell passes the layout checks} -body {
    lassign [run_magic {
        pair::build pair sg13_lv_nmos 5 0.5 8 ABBA/BAAB
        cellname create turned
        load turned
        box 0 0 0 0
        getcell pair 90
        flatten turned_flat
        load turned_flat
        save turned_flat
        extract style ngspice()
        extract path [pwd]
        extract all
    }] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $folder turned_flat.mag] -ext [file join $folder turned_flat.ext] \
            -centroid {pair_0.DA pair_0.DB} -dummies -ring p 2>@1
    } result
    list [regexp {dummies: 2 rows, 20 devices} $result] [lindex [split $result "\n"] end]
} -result {1 {layout check PASS}}

test pair-shorted-check {the pair with its DA and DB straps joined in metal3 fails the centroid check} -body {
    lassign [run_magic {
        pair::build pair sg13_lv_nmos 5 0.5 8 ABBA/BAAB
        flatten shorted_flat
        load shorted_flat
        select top cell
        findlabel DA
        lassign [box values] ax1 ay1 ax2 ay2
        findlabel DB
        lassign [box values] bx1 by1 bx2 by2
        box [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2
        paint metal3
        save shorted_flat
        extract style ngspice()
        extract path [pwd]
        extract all
    }] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $folder shorted_flat.mag] -ext [file join $folder shorted_flat.ext] \
            -centroid {DA DB} -dummies -ring p 2>@1
    } result
    lsearch -inline [split $result "\n"] "layout check *"
} -result {layout check FAIL: centroid DA DB, DA and DB are one net}

# GENERATOR FAILURES

test pair-wide-finger {a finger over 5 um stops the build with status 1} -body {
    lassign [run_magic {pair::build wide sg13_lv_nmos 6 0.5 4 ABBA}] code output
    list $code [string match "*over 5 um*" $output]
} -result {1 1}

test pair-wrong-device {a kit device outside the two types stops the build} -body {
    lassign [run_magic {pair::build odd nokit_nmos 5 0.5 4 ABBA}] code output
    list $code [string match "*must be sg13_lv_nmos or sg13_lv_pmos*" $output]
} -result {1 1}

test ring-kind {a ring kind other than p or n stops the build} -body {
    lassign [run_magic {guard_ring::draw odd x 0 0 100 100}] code output
    list $code [string match "*kind must be p or n*" $output]
} -result {1 1}

# GATE AND NEITHER CONNECTIONS

# Builds one pair, flattens and extracts it, and runs the layout checker
proc connection_run {connection} {
    lassign [run_magic [string map [list @ $connection] {
        pair::build joined sg13_lv_nmos 2 0.5 2 ABBA @
        flatten joined_flat
        load joined_flat
        save joined_flat
        extract style ngspice()
        extract path [pwd]
        extract all
    }]] code output folder
    if {$code != 0} {
        error "magic run failed: $output"
    }
    catch {
        exec [info nameofexecutable] [file join $::root checks layout.tcl] \
            -mag [file join $folder joined_flat.mag] -ext [file join $folder joined_flat.ext] \
            -centroid {DA DB} -dummies -ring p 2>@1
    } result
    set built [file join $folder build layout]
    set mag [read_text [file join $built joined.mag]]
    set ports {}
    foreach {- name index} [regexp -all -inline {rlabel metal3 [-\d ]+ (\S+)\nport (\d+)} $mag] {
        lappend ports $index $name
    }
    dict create check [lindex [split $result "\n"] end] \
        spice [read_text [file join $built joined.spice]] \
        ports [lmap {index name} [lsort -stride 2 -integer $ports] {set name}] \
        pins [lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} \
            [read_text [file join $built joined.sym]]] {set name}]
}

set gate_run [connection_run gate]
set neither_run [connection_run neither]

test pair-gate-subcircuit {common gate: one gate net, a source net each} -body {
    set text [dict get $gate_run spice]
    list [regexp -all -line {^XA\d+ DA G SA B sg13_lv_nmos w=2u l=0.5u } $text] \
        [regexp -all -line {^XB\d+ DB G SB B sg13_lv_nmos w=2u l=0.5u } $text] \
        [regexp -all -line {^XD\d+ B B B B } $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {2 2 2 {{.subckt joined DA DB G SA SB B}}}

test pair-gate-ports {common gate: ports and symbol pins in the subcircuit order} -body {
    list [dict get $gate_run ports] [dict get $gate_run pins]
} -result {{DA DB G SA SB B} {DA DB G SA SB B}}

test pair-gate-check {common gate: the drawn cell passes centroid, dummies and ring} -body {
    dict get $gate_run check
} -result {layout check PASS}

test pair-neither-subcircuit {neither: a gate net and a source net each} -body {
    set text [dict get $neither_run spice]
    list [regexp -all -line {^XA\d+ DA GA SA B sg13_lv_nmos w=2u l=0.5u } $text] \
        [regexp -all -line {^XB\d+ DB GB SB B sg13_lv_nmos w=2u l=0.5u } $text] \
        [regexp -all -line {^XD\d+ B B B B } $text] \
        [regexp -line -inline {^\.subckt .*$} $text]
} -result {2 2 2 {{.subckt joined DA DB GA GB SA SB B}}}

test pair-neither-ports {neither: ports and symbol pins in the subcircuit order} -body {
    list [dict get $neither_run ports] [dict get $neither_run pins]
} -result {{DA DB GA GB SA SB B} {DA DB GA GB SA SB B}}

test pair-neither-check {neither: the drawn cell passes centroid, dummies and ring} -body {
    dict get $neither_run check
} -result {layout check PASS}

test pair-source-default {source is the default connection and draws the same cell} -body {
    lassign [run_magic {
        pair::build plain sg13_lv_nmos 2 0.5 2 ABBA
        pair::build named sg13_lv_nmos 2 0.5 2 ABBA source
    }] code output folder
    set built [file join $folder build layout]
    set plain [string map {plain CELL} [read_text [file join $built plain.spice]]]
    set named [string map {named CELL} [read_text [file join $built named.spice]]]
    set plain_mag [lsearch -all -inline -not [split [string map {plain CELL} [read_text [file join $built plain.mag]]] \n] timestamp*]
    set named_mag [lsearch -all -inline -not [split [string map {named CELL} [read_text [file join $built named.mag]]] \n] timestamp*]
    list $code [expr {$plain eq $named}] [expr {$plain_mag eq $named_mag}]
} -result {0 1 1}

test pair-bad-connection {a connection other than source, gate or neither stops the build} -body {
    lassign [run_magic {pair::build odd sg13_lv_nmos 2 0.5 2 ABBA drain}] code output
    list $code [string match "*connection must be source, gate or neither, not 'drain'*" $output]
} -result {1 1}

test pair-empty-connection {an empty connection stops the build} -body {
    lassign [run_magic {pair::build odd sg13_lv_nmos 2 0.5 2 ABBA {}}] code output
    list $code [string match "*connection must be source, gate or neither*" $output]
} -result {1 1}

cleanupTests
file delete -force $scratch

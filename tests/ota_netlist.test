package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota_netlist]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set scratch [exec mktemp -d -t ota_netlist.XXXXXX]
configure -tmpdir $scratch

source [file join $root sizing sizes.tcl]
source [file join $cases sizing_tt.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# IDEAL ELEMENTS

# Lines of a netlist that are not instances of our subcircuits in the cells
# named as tops (ota alone by default) or of kit devices in the primitives,
# each with the reason
proc ideal_elements {path {tops ota}} {
    set kit {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}
    set found {}
    set defined {}
    set instances {}
    set cell ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [string index $line 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            lappend defined $cell
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {$first eq "x" && $cell ne ""} {
            set words [lsearch -all -inline -not [lrange $line 1 end] *=*]
            set target [lindex $words end]
            if {$cell in $tops} {
                lappend instances $target $line
            } elseif {$target ni $kit} {
                lappend found "not a kit device: $line"
            }
            continue
        }
        if {[string first $first rcliefghbv] >= 0} {
            lappend found "ideal element: $line"
            continue
        }
        lappend found "unexpected line: $line"
    }
    foreach top $tops {
        if {$top ni $defined} {
            lappend found "no subcircuit $top"
        }
    }
    foreach {target line} $instances {
        if {$target ni $defined || $target eq [lindex $tops 0]} {
            lappend found "no primitive subcircuit: $line"
        }
    }
    return $found
}

# OPERATING POINT

# tt operating point of a netlist with the outputs fed back to the inputs
# through 1 GH. The unity-feedback circuit also holds a state with the
# outputs near ground and M4 off, so the outputs, inputs, first-stage
# outputs, tail and M5 gate are set near their design values to start.
proc operating_point {netlist folder} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set vocm [dict get $::sizes VOCM]
    set ibias [dict get $::sizes IBIAS]
    set deck [join [list \
        "ota operating point at tt with 1 GH feedback" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".include $netlist" \
        ".temp 27" \
        "vdd vdd 0 1.2" \
        "vocm vocm 0 $vocm" \
        "ibias vdd ibias $ibias" \
        "xota vdd 0 inp inn outp outn vocm ibias ota" \
        "lp outp inn 1G" \
        "ln outn inp 1G" \
        ".nodeset v(outp)=$vocm v(outn)=$vocm v(inp)=$vocm v(inn)=$vocm" \
        "+ v(xota.n1p)=[dict get $::sizing_tt N1] v(xota.n1n)=[dict get $::sizing_tt N1]" \
        "+ v(xota.tail)=[dict get $::sizing_tt TAIL] v(xota.vgc)=[dict get $::sizing_tt VGC]" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print v(xota.tail) v(xota.d1p) v(xota.d1n) v(xota.vb2) v(xota.n1p) v(xota.n1n) v(xota.vrep)" \
        "print v(outp) v(outn) v(xota.vgc) v(inp) v(inn) i(vdd)" \
        ".endc" \
        ".end" ""] \n]
    set channel [open [file join $folder op.sp] w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec -ignorestderr env -C $folder ngspice -b op.sp 2>@1} output]} {
        error "ngspice failed: $output"
    }
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "ngspice reported: $line"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        regsub {^v\((?:xota\.)?(.*)\)$} $name {\1} name
        dict set figures [string toupper $name] $value
    }
    return $figures
}

# Failures of an operating point against VOCM, VREP and the sizing code,
# as a dict of check and message
proc op_verdict {figures sizing vocm} {
    set failures [dict create]
    set needed {TAIL D1P D1N VB2 N1P N1N VREP OUTP OUTN VGC}
    foreach name $needed {
        if {![dict exists $figures $name]} {
            dict set failures $name "no figure"
        } elseif {![string is double -strict [dict get $figures $name]]} {
            dict set failures $name "figure '[dict get $figures $name]' is no number"
        }
    }
    if {[dict size $failures]} {
        return $failures
    }
    dict with figures {}

    # Outputs at VOCM, first stage at the replica
    foreach name {OUTP OUTN} {
        set error [expr {[set $name] - $vocm}]
        if {abs($error) > 0.010} {
            dict set failures ${name}_vocm [format "%s is %.1f mV from VOCM" $name [expr {$error * 1e3}]]
        }
    }
    set error [expr {($N1P + $N1N) / 2 - $VREP}]
    if {abs($error) > 0.010} {
        dict set failures first_cm [format "first-stage common mode is %.1f mV from VREP" [expr {$error * 1e3}]]
    }

    # Nodes against the sizing code, 5 mV
    foreach {name key} {TAIL TAIL D1P D1 D1N D1 VB2 VB2 N1P N1 N1N N1 VREP VREP OUTP OUT OUTN OUT VGC VGC} {
        set error [expr {[set $name] - [dict get $sizing $key]}]
        if {abs($error) > 0.005} {
            dict set failures $name [format "%s is %.1f mV from the sizing code" $name [expr {$error * 1e3}]]
        }
    }
    return $failures
}

# Figures of a run that sits exactly on the sizing code's points
proc sizing_figures {} {
    set s $::sizing_tt
    dict create TAIL [dict get $s TAIL] D1P [dict get $s D1] D1N [dict get $s D1] VB2 [dict get $s VB2] \
        N1P [dict get $s N1] N1N [dict get $s N1] VREP [dict get $s VREP] OUTP [dict get $s OUT] \
        OUTN [dict get $s OUT] VGC [dict get $s VGC]
}

# NETLIST BUILD
# The netlist is a build product, so make writes it under build/

set make_status [catch {exec -ignorestderr make -C $root ota-netlist 2>@1} make_output]
set netlist [file join $root build xschem ota.spice]

test netlist-build {make ota-netlist writes the netlist} -body {
    list $make_status [file exists $netlist]
} -result {0 1}

test netlist-ports {ota has its ports in order and names N1P, N1N and VREP} -body {
    set text [read_text $netlist]
    regexp {\.subckt ota [^\n]*\n(.*?)\.ends} $text -> body
    list [regexp -line -inline {^\.subckt ota .*$} $text] \
        [regexp -line {^xm4 OUTP OUTN N1P N1N VDD VDD ota_m4$} $body] \
        [regexp -line {^xmr4 VREP VREP VREP VREP VDD VDD ota_mr4$} $body] \
        [string match "\\* written by *" [lindex [split $text \n] 0]]
} -result {{{.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS}} 1 1 1}

test netlist-no-ideal {the netlist holds our primitives and kit devices only} -body {
    ideal_elements $netlist
} -result {}

test netlist-schematic-current {the committed schematic is what its generator writes} -body {
    set folder [makeDirectory schematic]
    exec [info nameofexecutable] [file join $root xschem ota_sch.tcl] [file join $folder ota.sch] \
        [file join $root build layout]
    expr {[read_text [file join $folder ota.sch]] eq [read_text [file join $root xschem ota.sch]]}
} -result 1

# INTEGRATOR NETLIST

set make_status [catch {exec -ignorestderr make -C $root integrator-netlist 2>@1} make_output]
set integrator [file join $root build xschem integrator.spice]

test integrator-build {make integrator-netlist writes the netlist} -body {
    list $make_status [file exists $integrator] [file exists [file join $root build xschem integrator_network.spice]]
} -result {0 1 1}

test integrator-ports {integrator and its network have their ports in order} -body {
    set text [read_text $integrator]
    list [regexp -line -inline {^\.subckt integrator .*$} $text] \
        [regexp -line -inline {^\.subckt integrator_network .*$} $text] \
        [regexp -line {^xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network$} $text]
} -result {{{.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB}} {{.subckt integrator_network SOURCEP SOURCEN INP INN FEEDBACKP FEEDBACKN RESET RESETB VDD VSS}} 1}

test integrator-no-ideal {the integrator holds our cells and kit devices only} -body {
    ideal_elements $integrator {integrator integrator_network ota}
} -result {}

# Kit devices of one model in one subcircuit of a netlist
proc model_count {path cell model} {
    set inside 0
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [lsearch -exact [split $line] $model] >= 0} {
            incr count
        }
    }
    return $count
}

test integrator-network-devices {the network holds 8 rppd, 16 cap_cmim and gates of 10 NMOS and 13 PMOS} -body {
    list [model_count $integrator rin rppd] [model_count $integrator cint cap_cmim] \
        [model_count $integrator reset_switch sg13_lv_nmos] [model_count $integrator reset_switch sg13_lv_pmos]
} -result {8 16 10 13}

test integrator-schematics-current {the committed schematics and symbols are what their generator writes} -body {
    set folder [makeDirectory integrator]
    exec [info nameofexecutable] [file join $root xschem integrator_sch.tcl] $folder [file join $root build layout]
    lmap name {integrator.sch integrator_network.sch ota.sym integrator_network.sym integrator.sym} {
        expr {[read_text [file join $folder $name]] eq [read_text [file join $root xschem $name]]}
    }
} -result {1 1 1 1 1}

# IDEAL-ELEMENT CHECK ON CASES

test ideal-clean {a netlist of a pair of kit devices passes} -body {
    ideal_elements [file join $cases clean.spice]
} -result {}

test ideal-resistor {an R line in ota fails} -body {
    ideal_elements [file join $cases resistor.spice]
} -result {{ideal element: R1 OUTP OUTN 10k}}

test ideal-source {a current source inside a primitive fails} -body {
    ideal_elements [file join $cases source_in_cell.spice]
} -result {{ideal element: itail S B 400u}}

test ideal-unknown-cell {an instance of a subcircuit the file lacks fails} -body {
    ideal_elements [file join $cases unknown_cell.spice]
} -result {{no primitive subcircuit: xamp OUTP OUTN INP INN ideal_amplifier}}

test ideal-nokit {a device that is not the kit's fails} -body {
    ideal_elements [file join $cases nokit_device.spice]
} -result {{not a kit device: XA1 DA GA S B nokit_nmos w=5u l=0.5u ng=1 m=1}}

test ideal-no-ota {a netlist without ota fails} -body {
    ideal_elements [file join $cases no_ota.spice]
} -result {{no subcircuit ota}}

test ideal-missing {a missing netlist fails} -body {
    ideal_elements [file join $cases absent.spice]
} -returnCodes error -match glob -result {*no such file*}

# OPERATING-POINT VERDICT ON CASES

test verdict-on-sizing {figures on the sizing code's points pass} -body {
    op_verdict [sizing_figures] $sizing_tt 0.650848
} -result {}

test verdict-outp-past {OUTP 10.5 mV above VOCM fails, OUTN at VOCM} -body {
    set figures [sizing_figures]
    dict set figures OUTP [expr {[dict get $sizing_tt OUT] + 0.0105}]
    dict keys [op_verdict $figures $sizing_tt [dict get $sizing_tt OUT]]
} -result {OUTP_vocm OUTP}

test verdict-outn-past {OUTN 10.5 mV below VOCM fails, OUTP at VOCM} -body {
    set figures [sizing_figures]
    dict set figures OUTN [expr {[dict get $sizing_tt OUT] - 0.0105}]
    dict keys [op_verdict $figures $sizing_tt [dict get $sizing_tt OUT]]
} -result {OUTN_vocm OUTN}

test verdict-outputs-inside {outputs 9.5 mV either side of VOCM pass the VOCM check} -body {
    set figures [sizing_figures]
    dict set figures OUTP [expr {[dict get $sizing_tt OUT] + 0.0095}]
    dict set figures OUTN [expr {[dict get $sizing_tt OUT] - 0.0095}]
    dict keys [op_verdict $figures $sizing_tt [dict get $sizing_tt OUT]]
} -result {OUTP OUTN}

test verdict-first-cm-past {first-stage common mode 10.5 mV above VREP fails} -body {
    set figures [sizing_figures]
    dict set figures VREP [expr {[dict get $sizing_tt N1] - 0.0105}]
    set sizing [dict merge $sizing_tt [dict create VREP [dict get $figures VREP]]]
    dict keys [op_verdict $figures $sizing [dict get $sizing_tt OUT]]
} -result {first_cm}

test verdict-first-cm-inside {first-stage common mode 9.5 mV below VREP passes} -body {
    set figures [sizing_figures]
    dict set figures VREP [expr {[dict get $sizing_tt N1] + 0.0095}]
    set sizing [dict merge $sizing_tt [dict create VREP [dict get $figures VREP]]]
    dict keys [op_verdict $figures $sizing [dict get $sizing_tt OUT]]
} -result {}

test verdict-node-past {tail 5.5 mV above the sizing code fails, 4.5 mV below passes} -body {
    set high [sizing_figures]
    dict set high TAIL [expr {[dict get $sizing_tt TAIL] + 0.0055}]
    set low [sizing_figures]
    dict set low TAIL [expr {[dict get $sizing_tt TAIL] - 0.0045}]
    list [dict keys [op_verdict $high $sizing_tt [dict get $sizing_tt OUT]]] \
        [dict keys [op_verdict $low $sizing_tt [dict get $sizing_tt OUT]]]
} -result {TAIL {}}

test verdict-missing {a missing figure fails} -body {
    op_verdict [dict remove [sizing_figures] VGC] $sizing_tt 0.65
} -result {VGC {no figure}}

test verdict-garbled {a figure that is no number fails} -body {
    set figures [sizing_figures]
    dict set figures VB2 8.87e-0x
    op_verdict $figures $sizing_tt 0.65
} -result {VB2 {figure '8.87e-0x' is no number}}

# OPERATING POINT OF THE NETLIST

test sizing-figures-current {the sizing figures were written from today's sizes} -body {
    expr {$sizing_sizes eq $sizes}
} -result 1

set op_status [catch {operating_point $netlist [makeDirectory op]} op_figures]

test op-runs {ngspice finds the operating point} -body {
    list $op_status [dict exists $op_figures OUTP]
} -result {0 1}

test op-verdict {outputs at VOCM, first stage at VREP, nodes within 5 mV of the sizing code} -body {
    op_verdict $op_figures $sizing_tt [dict get $sizes VOCM]
} -result {}

test op-supply {supply current within 2 % of the sizing code's 1.95 mA} -body {
    set idd [expr {-[dict get $op_figures I(VDD)]}]
    list [expr {abs($idd / 1.95e-3 - 1) < 0.02}] [format %.2f [expr {$idd * 1e3}]]
} -result {1 1.95}

# DUMMIES LEFT OUT FOR SIMULATION

source [file join $root xschem drop_dummies.tcl]

proc filtered {text} {
    lindex [dummies::filter $text] 0
}

test dummies-mos {an NMOS with all four terminals on B is left out} -body {
    dummies::filter ".subckt c DA B\nXD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1\n.ends"
} -result [list ".subckt c DA B\n.ends" 1]

test dummies-drain-on-net {a device with its gate on its source and its drain on DA is kept} -body {
    filtered ".subckt c DA S B\nXD1 DA S S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1\n.ends"
} -result ".subckt c DA S B\nXD1 DA S S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1\n.ends"

test dummies-diode {a diode-connected unit with drain, gate and source on G is kept} -body {
    filtered "XR1 G G G B sg13_lv_pmos w=5u l=1u ng=1 m=1"
} -result "XR1 G G G B sg13_lv_pmos w=5u l=1u ng=1 m=1"

test dummies-resistor {an rppd on SUB at all three terminals goes, one with an end on A1 stays} -body {
    dummies::filter "XD1 SUB SUB SUB rppd w=0.5u l=15.87u b=0 m=1\nXA1 A1 A1_1 SUB rppd w=0.5u l=15.87u b=0 m=1"
} -result [list "XA1 A1 A1_1 SUB rppd w=0.5u l=15.87u b=0 m=1" 1]

test dummies-capacitor {a cap_cmim with both plates on VSS goes, one from TA to BA stays} -body {
    dummies::filter "XD1 VSS VSS cap_cmim w=8.5u l=7.74u m=1\nXA1 TA BA cap_cmim w=8.5u l=7.74u m=1"
} -result [list "XA1 TA BA cap_cmim w=8.5u l=7.74u m=1" 1]

test dummies-other-model {a device of a model that is not the kit's fails} -body {
    catch {dummies::filter "XD1 B B B B nokit_nmos w=5u l=0.5u"} message options
    list [dict get $options -errorcode] $message
} -result {{DUMMIES UNKNOWN_MODEL} {no kit device of model nokit_nmos: XD1 B B B B nokit_nmos w=5u l=0.5u}}

test dummies-short-line {an NMOS line with three terminals fails} -body {
    catch {dummies::filter "XD1 B B B sg13_lv_nmos w=5u l=0.5u"} message options
    list [dict get $options -errorcode] $message
} -result {{DUMMIES BAD_LINE} {sg13_lv_nmos needs 4 terminals: XD1 B B B sg13_lv_nmos w=5u l=0.5u}}

test dummies-cut-line {a line cut before its model fails rather than pass as another model} -body {
    catch {dummies::filter "XA1 TA BA cap_cmim w=8.5u l=7.74u m=1\nXD2 VSS VSS"} message
    set message
} -result "no kit device of model VSS: XD2 VSS VSS"

test netlist-no-dummies {the built netlist holds no kit device with every terminal on one net} -body {
    set found {}
    foreach line [split [read_text $netlist] "\n"] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set model [lindex $words end]
        set count [dict get {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3 cap_cmim 2 other 0} \
            [expr {$model in {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim} ? $model : "other"}]]
        if {$count > 0 && [llength [lsort -unique [lrange $words 1 $count]]] == 1} {
            lappend found $line
        }
    }
    set found
} -result {}

# The same operating point with the dummies put back, from the cell files
# as the layout build wrote them
test dummies-operating-point {the netlist with its dummies gives the same operating point within 1 uV} -body {
    set text [read_text $netlist]
    set start [string first "\n.ends" $text]
    set whole [string range $text 0 [string first "\n" $text [expr {$start + 1}]]]
    foreach cell [lsort -unique [regexp -all -inline -line {\S+$} [join [regexp -all -inline -line {^x.*$} $whole] "\n"]]] {
        append whole [read_text [file join $root build layout $cell.spice]] "\n"
    }
    set folder [makeDirectory dummies_op]
    set path [file join $folder whole.spice]
    set channel [open $path w]
    puts -nonewline $channel $whole
    close $channel
    set whole_figures [operating_point $path $folder]
    set differences {}
    dict for {name value} $op_figures {
        if {abs([dict get $whole_figures $name] - $value) > 1e-6} {
            lappend differences $name
        }
    }
    list [expr {[regexp -all {sg13_lv_nmos|sg13_lv_pmos} $whole] > [regexp -all {sg13_lv_nmos|sg13_lv_pmos} $text]}] $differences
} -result {1 {}}

cleanupTests
file delete -force $scratch

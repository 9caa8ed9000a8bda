# Usage: tclsh tests/cases/ota_netlist/make_sizing.tcl TABLE_FOLDER > tests/cases/ota_netlist/sizing_tt.tcl

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root gmid lookup.tcl]
source [file join $root sizing ota.tcl]
source [file join $root sizing sizes.tcl]
gmid::use [lindex $argv 0]

set tt [ota::evaluate $sizes tt]
set mid [dict get $tt mid]
set bias [dict get $tt bias]

puts "# written by tests/cases/ota_netlist/make_sizing.tcl from the sizing code at tt"
puts "set sizing_sizes [list $sizes]"
puts "set sizing_tt {"
foreach {name value} [list IBIAS [dict get $bias vbn] VREP [dict get $bias vref] \
        TAIL [dict get $mid vt] D1 [dict get $mid vd1] VB2 [dict get $mid vb2] VR [dict get $mid vr] \
        N1 [dict get $mid x] TCP [dict get $mid vtc] TO [dict get $mid vto] \
        OUT [dict get $mid vout] VGC [dict get $mid vgc] I1 [dict get $mid i1] ITAIL [dict get $mid i_t]] {
    puts [format "    %-6s %.6g" $name $value]
}
puts "}"

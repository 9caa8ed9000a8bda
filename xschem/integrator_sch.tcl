# Usage: tclsh xschem/integrator_sch.tcl OUTPUT_FOLDER SYMBOL_FOLDER

lassign $argv output symbols
if {$output eq "" || $symbols eq ""} {
    puts stderr "usage: tclsh xschem/integrator_sch.tcl OUTPUT_FOLDER SYMBOL_FOLDER"
    exit 1
}
source [file join [file dirname [file normalize [info script]]] schematic.tcl]
set generator xschem/integrator_sch.tcl

# PORTS
set ports(ota) {VDD VSS INP INN OUTP OUTN VOCM IBIAS}
set ports(integrator_network) {SOURCEP SOURCEN INP INN FEEDBACKP FEEDBACKN RESET RESETB VDD VSS}
set ports(integrator) {VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB}

# NETWORK
# R_IN, C_INT from each input to the output of opposite sense, a reset
# switch across each C_INT and the input short. FEEDBACKP is the node that
# OUTP drives, so a bench can put a probe between the two.
set network {
    xrin     rin          {A1 SOURCEP A2 INP B1 SOURCEN B2 INN SUB VSS}
    xcint    cint         {TA INP BA FEEDBACKN TB INN BB FEEDBACKP VSS VSS}
    xresetp  reset_switch {A INP Z FEEDBACKN CK RESET CKB RESETB VDD VDD VSS VSS}
    xresetn  reset_switch {A INN Z FEEDBACKP CK RESET CKB RESETB VDD VDD VSS VSS}
    xshort   reset_switch {A INP Z INN CK RESET CKB RESETB VDD VDD VSS VSS}
}

# INTEGRATOR
set integrator {
    xota     ota                {VDD VDD VSS VSS INP INP INN INN OUTP OUTP OUTN OUTN VOCM VOCM IBIAS IBIAS}
    xnetwork integrator_network {SOURCEP SOURCEP SOURCEN SOURCEN INP INP INN INN FEEDBACKP OUTP
                                 FEEDBACKN OUTN RESET RESET RESETB RESETB VDD VDD VSS VSS}
}

if {[catch {
    foreach cell {ota integrator_network integrator} {
        schematic::write_symbol [file join $output $cell.sym] $generator $ports($cell)
    }
    schematic::write [file join $output integrator_network.sch] $generator \
        $ports(integrator_network) $network [list $symbols]
    schematic::write [file join $output integrator.sch] $generator \
        $ports(integrator) $integrator [list $output $symbols]
} message]} {
    puts stderr "integrator_sch: $message"
    exit 1
}

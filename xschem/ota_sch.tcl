# Usage: tclsh xschem/ota_sch.tcl OUTPUT.sch SYMBOL_FOLDER

lassign $argv output symbols
if {$output eq "" || $symbols eq ""} {
    puts stderr "usage: tclsh xschem/ota_sch.tcl OUTPUT.sch SYMBOL_FOLDER"
    exit 1
}

set ports {VDD VSS INP INN OUTP OUTN VOCM IBIAS}

# Instance, primitive cell and the net on each of its pins
set instances {
    xm1    pair      {DA D1P DB D1N GA INP GB INN S TAIL B VSS}
    xm2    ota_m2    {DA N1P DB N1N G VB2 SA D1P SB D1N B VSS}
    xm3    ota_m3    {G P3 DA N1P DB N1N S VDD B VDD}
    xm4    ota_m4    {DA OUTP DB OUTN GA N1P GB N1N S VDD B VDD}
    xm5    ota_m5    {DA OUTP DB OUTN GA G5P GB G5N S VSS B VSS}
    xm5c   ota_m5c   {DA OUTP DB OUTN G VGC SA VSS SB VSS B VSS}
    xcc    ota_cc    {TA N1P BA OUTP TB N1N BB OUTN VSS VSS}
    xcf    ota_cf    {TA G5P BA INN TB G5N BB INP VSS VSS}
    xrf    ota_rf    {A1 VGC A2 G5P B1 VGC B2 G5N SUB VSS}
    xbias  ota_bias  {G IBIAS DA TAIL DB PBP DC VREP DE TCP DF TCN DH TO S VSS B VSS}
    xbiasp ota_biasp {G PBP DA VB2 S VDD B VDD}
    xmb2   ota_mb2   {D VB2 G VB2 S VR B VSS}
    xrb    ota_rb    {A1 VR A2 TAIL SUB VSS}
    xmr4   ota_mr4   {DA VREP DB VREP GA VREP GB VREP S VDD B VDD}
    xmca   ota_mc    {DA NCL DB P3 GA N1P GB VREP S TCP B VSS}
    xmcb   ota_mc    {DA NCL DB P3 GA N1N GB VREP S TCN B VSS}
    xmcl   ota_mcl   {DA NCL DB NCL GA NCL GB NCL S VDD B VDD}
    xcp    ota_cp    {TA N1P BA P3 TB N1N BB P3 VSS VSS}
    xmo    ota_mo    {DA SP DB VGC GA VCM GB VOCM S TO B VSS}
    xmop   ota_mop   {G SP DA VGC S VDD B VDD}
    xrs    ota_rs    {A1 OUTP A2 VCM B1 OUTN B2 VCM SUB VSS}
    xcs    ota_cs    {TA VCM BA OUTP TB VCM BB OUTN VSS VSS}
}

# Pin names of a generated symbol, in its order
proc symbol_pins {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lmap {- name} [regexp -all -inline {name=(\S+) dir=inout} $text] {set name}
}

set text "v {xschem version=3.4.6 file_version=1.2 generator=xschem/ota_sch.tcl}\n"
append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
append text "T {written by xschem/ota_sch.tcl from the primitive symbols} 0 -200 0 0 0.4 0.4 {}\n"

# PORTS
set y 0
set number 1
foreach port $ports {
    append text "C {iopin.sym} -400 $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}\n"
    incr y 40
    incr number
}

# INSTANCES
# Each pin gets a net label on its end, so the nets join by name
set column 0
set label 1
foreach {name cell nets} $instances {
    set path [file join $symbols $cell.sym]
    if {![file exists $path]} {
        puts stderr "ota_sch: no symbol $path"
        exit 1
    }
    set pins [symbol_pins $path]
    if {[lsort $pins] ne [lsort [dict keys $nets]]} {
        puts stderr "ota_sch: $name names pins [dict keys $nets], the symbol of $cell has $pins"
        exit 1
    }
    set x [expr {($column % 6) * 400}]
    set y [expr {($column / 6) * 400}]
    append text "C {$cell.sym} $x $y 0 0 {name=$name}\n"
    set pin_y $y
    foreach pin $pins {
        append text "C {lab_pin.sym} [expr {$x - 60}] $pin_y 0 0 {name=l$label sig_type=std_logic lab=[dict get $nets $pin]}\n"
        incr pin_y 20
        incr label
    }
    incr column
}

set channel [open $output w]
puts -nonewline $channel $text
close $channel

# Usage: tclsh xschem/ota_sch.tcl OUTPUT.sch SYMBOL_FOLDER

lassign $argv output symbols
if {$output eq "" || $symbols eq ""} {
    puts stderr "usage: tclsh xschem/ota_sch.tcl OUTPUT.sch SYMBOL_FOLDER"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] schematic.tcl]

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

if {[catch {schematic::write $output xschem/ota_sch.tcl $ports $instances [list $symbols]} message]} {
    puts stderr "ota_sch: $message"
    exit 1
}

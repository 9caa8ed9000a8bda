* The common-mode drives charge memory to 35 mV, which reaches the residue
* alone, through an input offset of 0.1 memory
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload kick_plus=0 kick_minus=0 cm_share=0 offset_share=0.1
.ends

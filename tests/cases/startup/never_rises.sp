* outputs stay at VSS
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_start rise=0
.ends

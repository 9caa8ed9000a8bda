* settled model, cut off in the middle of a line
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OU
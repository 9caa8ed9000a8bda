* Every drive charges memory to 35 mV, low state up to 0.250 V
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload 
.ends

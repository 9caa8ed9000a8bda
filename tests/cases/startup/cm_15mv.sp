* output common mode settles 15 mV above VOCM
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_start integrate_cm=15m reset_cm=15m tau=0.2n
.ends

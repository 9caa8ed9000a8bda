* 3 mV above VOCM in integrate, 7 mV below in reset
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_start integrate_cm=3m reset_cm=-7m tau=0.2n
.ends

* 7 mV below VOCM in integrate, 3 mV above in reset
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_start integrate_cm=-7m reset_cm=3m tau=0.2n
.ends

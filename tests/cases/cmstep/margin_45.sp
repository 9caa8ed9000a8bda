* 45 deg at 20 MHz
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop margin=45
.ends

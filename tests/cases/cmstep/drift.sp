* Crossing at 2 MHz, the second pole far above, still rising at 260 ns
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop fc=2meg margin=89
.ends

* Crossing at 4.5 MHz, the second pole far above, settles in 148 ns
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop fc=4.5meg margin=89
.ends

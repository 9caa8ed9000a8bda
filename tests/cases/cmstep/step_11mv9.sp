* Common mode follows VOCM by 1.19
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop follow=1.19
.ends

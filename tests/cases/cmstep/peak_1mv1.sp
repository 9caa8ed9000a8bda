* 50 deg, first peak near 1.1 mV in the integrate configuration
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop margin=50 cloop=186p
.ends

* OUTP left open inside the cell, the model drives a net of its own
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN inner_p OUTN VOCM IBIAS n1p n1n vrep ideal_cm_loop
.ends

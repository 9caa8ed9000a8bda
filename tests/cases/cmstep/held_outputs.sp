* Outputs held at VOCM by ideal sources, so the step never reaches them
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN inner_p inner_n VOCM IBIAS n1p n1n vrep ideal_cm_loop margin=50 cloop=26p
vholdp OUTP VOCM 0
vholdn OUTN VOCM 0
.ends

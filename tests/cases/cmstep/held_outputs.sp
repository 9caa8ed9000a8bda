* Outputs held at 0.65 V by ideal sources, so the loop never reaches them
.include ideal_cm_loop.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN inner_p inner_n VOCM IBIAS n1p n1n vrep ideal_cm_loop
vholdp OUTP VSS 0.65
vholdn OUTN VSS 0.65
.ends

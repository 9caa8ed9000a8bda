* 1.5 mA from VSS to VDD, the current source turned round
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota idd=-1.5m
.ends

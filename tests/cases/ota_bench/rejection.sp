* PSRR 60 dB, CMRR 70 dB
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota supply_gain=1e-3 common_gain=3.16227766e-4
.ends

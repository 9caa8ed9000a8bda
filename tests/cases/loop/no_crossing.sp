* 80 dB, poles at 100 Hz and 1 GHz, 0 dB near 1 MHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp1=100
.ends

* 80 dB, poles at 100 kHz and 1 GHz, cut off in the middle of a line
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OU

* 64 dB, poles at 628 kHz and 1 GHz, rising through 0 dB near 40 kHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota a0=1592 fp1=628k
.ends

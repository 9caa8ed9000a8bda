* 26 dB, poles at 50 MHz and 1 GHz, integrate loop rising through 0 dB near 3 MHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota a0=20 fp1=50meg
.ends

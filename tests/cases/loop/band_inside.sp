* 80 dB, poles at 400 Hz and 2 MHz, reset loop through 0 dB just above 1 MHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp1=400 fp2=2meg
.ends

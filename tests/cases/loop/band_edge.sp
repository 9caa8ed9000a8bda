* 80 dB, poles at 357 Hz and 2 MHz, reset loop through 0 dB at 1.04 MHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp1=357 fp2=2meg
.ends

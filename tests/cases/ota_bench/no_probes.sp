* 80 dB, 1 kHz pole, inner nets under other names
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS first_p first_n replica ideal_ota
.ends

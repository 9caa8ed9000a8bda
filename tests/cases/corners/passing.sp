* 80 dB, 30 kHz pole, 300 MHz
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp=30k
.ends

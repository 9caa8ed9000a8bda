* 80 dB, 10 kHz pole, 100 MHz
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp=10k
.ends

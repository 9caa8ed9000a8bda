* 300 MHz model with 4.89 kOhm at INP, 9.0 nV/rtHz
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp=30k rnoise=4890
.ends

* cut off in the middle of a line
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IB
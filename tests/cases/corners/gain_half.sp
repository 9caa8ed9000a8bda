* gain 0.5, never above 0 dB, outputs 96 mV below VOCM
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota a0=0.5 output_cm=-96m
.ends

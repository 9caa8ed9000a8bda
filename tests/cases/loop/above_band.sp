* 26 dB, poles at 700 MHz and 100 GHz, integrate loop rising through 0 dB
* near 3 MHz and falling again only above 10 GHz
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota a0=20 fp1=700meg fp2=100g
.ends

* 300 MHz model that also draws supply current through a kit NMOS and an
* rppd resistor, so the supply figure follows the MOS and the res corner
.include ../ota_bench/ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp=30k
vgate gate VSS 0.6
xnmos VDD gate VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xrppd VDD VSS VSS rppd w=2u l=36u b=0 m=1
.ends

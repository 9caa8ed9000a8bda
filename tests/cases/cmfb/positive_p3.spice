* The loops of loops.spice with the P3 return turned over, so the first-stage
* line is positive feedback at low frequency
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xcore VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP ideal_core
xm3 P3 L3P L3N VSS VSS ota_m3
xmca NCL P3 L3P VSS VSS VSS ota_mc gain=-70.714m
xmcb NCL P3 L3N VSS VSS VSS ota_mc gain=-70.714m
xm5c L5P L5N VGC VSS VSS VSS ota_m5c
xrf VGC G5P VGC G5N VSS ota_rf
xmo SP VGC L5P VSS VSS VSS ota_mo
xmop SP VGC VSS VSS ota_mop
.ends

* LOAD CELLS
* 1 kOhm on the cut net, 1 mS into 1 kOhm with the first pole at 1 MHz
.subckt ota_m3 G DA DB S B
rload G S 1k
gforwarda S DA G S 1m
gforwardb S DB G S 1m
ra DA S 1k
rb DB S 1k
ca DA S {1/(2*3.14159265358979*1k*1meg)}
cb DB S {1/(2*3.14159265358979*1k*1meg)}
.ends
.subckt ota_m5c DA DB G SA SB B
gforwarda SA DA G SA 1m
ra DA SA 1k
ca DA SA {1/(2*3.14159265358979*1k*1meg)}
rdb DB SB 1k
.ends
.subckt ota_rf A1 A2 B1 B2 SUB
ra A1 SUB 2k
rb B1 SUB 2k
ra2 A2 SUB 1k
rb2 B2 SUB 1k
.ends

* DRIVER CELLS
* Second pole, then a current out of the cut net of gain mS
.subckt ota_mc DA DB GA GB S B pole=100meg gain=70.714m
ebuffer buffered S GA S 1
rin buffered inner 1k
cin inner S {1/(2*3.14159265358979*1k*pole)}
gback DB S inner S {gain}
rda DA S 1k
.ends
.subckt ota_mo DA DB GA GB S B pole=173.205meg gain=115.476m
ebuffer buffered S GA S 1
rin buffered inner 1k
cin inner S {1/(2*3.14159265358979*1k*pole)}
gback DB S inner S {gain}
rda DA S 1k
.ends
.subckt ota_mop G DA S B
rg G S 1k
.ends

* Op-amp netlist whose CMFB lines are two ideal loops of known margin, on
* the ideal core of ideal_core.sp that the test puts ahead of this file.
* Each loop runs from its load cell, through a pole there, into its driver
* cell, through a second pole, and back as a current into a resistor on the
* cut net.
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xcore VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP ideal_core
xm3 P3 L3P L3N VSS VSS ota_m3
xmca NCL P3 L3P VSS VSS VSS ota_mc
xmcb NCL P3 L3N VSS VSS VSS ota_mc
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

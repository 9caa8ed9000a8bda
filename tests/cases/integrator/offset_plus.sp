* 80 dB and 1 GHz with INP 0.1 mV above INN, inside ideal switches of 20 Ohm
.include ideal_opamp.sp
.include ideal_network.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_opamp a0=1e4 fu=1g vos=0.1m
.ends
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xota VDD VSS INP INN OUTP OUTN VOCM IBIAS ota
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS ideal_network ron=20
.ends

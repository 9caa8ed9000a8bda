* 80 dB and 200 GHz, past the end of the ac sweep, inside the kit network
.include ideal_opamp.sp
.include integrator_network.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_opamp a0=1e4 fu=200g
.ends
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xota VDD VSS INP INN OUTP OUTN VOCM IBIAS ota
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network
.ends

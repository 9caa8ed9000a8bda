* Stand-in integrator for the ideal cases: the case's ota inside the kit
* network of network.sp, with the cell's ports
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xota VDD VSS INP INN OUTP OUTN VOCM IBIAS ota
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network
.ends

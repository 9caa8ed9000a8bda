* Schematic op-amp from build/xschem/ota.spice inside the kit's integrator
* network
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xopamp VDD VSS INP INN OUTP OUTN VOCM IBIAS ota
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network
.ends

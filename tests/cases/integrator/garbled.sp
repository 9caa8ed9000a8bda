* one_pole cut off in the middle of a line
.include ideal_opamp.sp
.include integrator_network.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_opamp a0=1e4 fu=300meg
.ends
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xnetwork SOURCEP SOURCEN INP INN OUTP OU

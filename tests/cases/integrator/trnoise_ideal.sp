* Ideal op-amp of the loop bench tests inside the kit's integrator network.
* 80 dB with poles at 10 MHz and 1 THz puts the product at 100 GHz, so that
* the op-amp holds its inputs to within 1 uV over the whole window.
.include ideal_ota.sp
.subckt integrator VDD VSS SOURCEP SOURCEN INP INN OUTP OUTN VOCM IBIAS RESET RESETB
xopamp VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota fp1=10meg fp2=1t
xnetwork SOURCEP SOURCEN INP INN OUTP OUTN RESET RESETB VDD VSS integrator_network
.ends

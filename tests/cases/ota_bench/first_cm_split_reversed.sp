* N1P 30 mV below VREP and N1N 130 mV above, 50 mV in common
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS n1p n1n vrep ideal_ota first_cm=50m first_split=-160m
.ends

* two_pole behind 1 kOhm at each output
.include ideal_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN outp_source outn_source VOCM IBIAS n1p n1n vrep ideal_ota
routp outp_source OUTP 1k
routn outn_source OUTN 1k
.ends

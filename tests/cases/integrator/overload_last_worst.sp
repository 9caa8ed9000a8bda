* The last drive, -0.3 V of common mode, charges memory to 80 mV, the others to 35 mV
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload kick_down=0.08
.ends

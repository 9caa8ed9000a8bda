* Every drive charges memory to 80 mV, low state up to 0.36 V
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload kick_plus=0.08 kick_minus=0.08 kick_up=0.08 kick_down=0.08 pair_on=0.361
.ends

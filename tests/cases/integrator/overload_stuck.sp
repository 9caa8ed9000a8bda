* Every drive charges memory toward 0.4 V, which decays in 10 us
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload kick_plus=0.4 kick_minus=0.4 kick_up=0.4 kick_down=0.4 tau=10u
.ends

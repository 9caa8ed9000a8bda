* Outputs that conduct from 0.05 V of input common mode, so no low state at 0.1 V
.include overload_ota.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_overload pair_on=0.05
.ends

* settled model with a node that runs away in finite time once VDD passes 0.6 V
.include ideal_start.sp
.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xmodel VDD VSS INP INN OUTP OUTN VOCM IBIAS ideal_start
brunaway VSS runaway i = 1e-3*(v(runaway)*v(runaway) + max(0, v(VDD) - 0.6))
crunaway runaway VSS 1p
rrunaway runaway VSS 1g
.ends

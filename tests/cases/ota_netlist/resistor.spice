.subckt ota VDD VSS INP INN OUTP OUTN VOCM IBIAS
xm1 D1P D1N INP INN TAIL VSS pair
R1 OUTP OUTN 10k
.ends
.subckt pair DA DB GA GB S B
XA1 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB1 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends

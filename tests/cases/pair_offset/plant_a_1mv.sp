.subckt pair DA DB GA GB S B
* 1 mV source at each A gate
XD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a1 ga1 GA 1m
XA1 DA ga1 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB1 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB2 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a2 ga2 GA 1m
XA2 DA ga2 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a3 ga3 GA 1m
XA3 DA ga3 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB3 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB4 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a4 ga4 GA 1m
XA4 DA ga4 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD2 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD3 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB5 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a5 ga5 GA 1m
XA5 DA ga5 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a6 ga6 GA 1m
XA6 DA ga6 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB6 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB7 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a7 ga7 GA 1m
XA7 DA ga7 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_a8 ga8 GA 1m
XA8 DA ga8 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB8 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD4 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends

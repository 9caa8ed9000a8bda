.subckt pair DA DB GA GB S B
* 1 mV source at each B gate
XD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA1 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b1 gb1 GB 1m
XB1 DB gb1 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b2 gb2 GB 1m
XB2 DB gb2 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA2 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA3 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b3 gb3 GB 1m
XB3 DB gb3 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b4 gb4 GB 1m
XB4 DB gb4 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA4 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD2 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD3 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b5 gb5 GB 1m
XB5 DB gb5 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA5 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA6 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b6 gb6 GB 1m
XB6 DB gb6 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b7 gb7 GB 1m
XB7 DB gb7 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA7 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA8 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
vplant_b8 gb8 GB 1m
XB8 DB gb8 S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD4 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends

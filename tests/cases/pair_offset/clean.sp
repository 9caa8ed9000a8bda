.subckt pair DA DB GA GB S B
XD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA1 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB1 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB2 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA2 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA3 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB3 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB4 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA4 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD2 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD3 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB5 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA5 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA6 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB6 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB7 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA7 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XA8 DA GA S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XB8 DB GB S B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XD4 B B B B sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends

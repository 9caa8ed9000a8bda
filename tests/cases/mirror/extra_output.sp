.subckt tail_mirror G DA S B
XR1 G G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XR2 G G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA1 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA2 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA3 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA4 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA5 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA6 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA7 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA8 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA9 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA10 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA11 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA12 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA13 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA14 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA15 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA16 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA17 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA18 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA19 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA20 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA21 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA22 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA23 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA24 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA25 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA26 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA27 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA28 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA29 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA30 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA31 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA32 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA33 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA34 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA35 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA36 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA37 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA38 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA39 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA40 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA41 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA42 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA43 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA44 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA45 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA46 DA G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD1 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD2 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD3 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD4 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends

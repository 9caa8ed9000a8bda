.subckt tail_mirror G DA S B
VDROP DA DI 0.3
XR1 G G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XR2 G G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA1 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA2 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA3 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA4 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA5 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA6 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA7 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA8 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA9 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA10 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA11 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA12 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA13 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA14 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA15 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA16 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA17 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA18 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA19 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA20 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA21 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA22 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA23 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA24 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA25 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA26 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA27 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA28 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA29 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA30 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA31 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA32 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA33 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA34 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA35 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA36 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA37 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA38 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA39 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA40 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA41 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA42 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA43 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XA44 DI G S B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD1 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD2 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD3 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
XD4 B B B B sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends

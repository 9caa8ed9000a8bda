.subckt reset_switch A Z CK CKB VDD VSS
XN1 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN2 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN3 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN4 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN5 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN6 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN7 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN8 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN9 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XN10 A CK Z VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
.ends

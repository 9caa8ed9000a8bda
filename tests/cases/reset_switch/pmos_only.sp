.subckt reset_switch A Z CK CKB VDD VSS
XP1 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP2 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP3 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP4 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP5 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP6 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP7 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP8 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP9 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP10 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP11 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP12 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
XP13 A CKB Z VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
.ends

.subckt reset_switch A Z CK CKB VDD VSS
sswitch A Z CK VSS early_switch
sleak Z VSS CKB VSS late_leak
.model early_switch sw vt=1.15 vh=0 ron=500 roff=1e12
.model late_leak sw vt=0.6 vh=0 ron=8.667meg roff=1e12
.ends

.subckt reset_switch A Z CK CKB VDD VSS
sswitch A Z CK VSS early_switch
ckick CKB Z 10f
.model early_switch sw vt=1.15 vh=0 ron=500 roff=1e12
.ends

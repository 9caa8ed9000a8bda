.subckt reset_switch A Z CK CKB VDD VSS
rswitch A Z 500
rleak Z VSS 21.667meg
.ends

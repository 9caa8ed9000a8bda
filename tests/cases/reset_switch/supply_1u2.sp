.subckt reset_switch A Z CK CKB VDD VSS
rswitch A Z 500
rsupply VDD VSS 1meg
.ends

.subckt reset_switch A Z CK CKB VDD VSS
rswitch A Z 5
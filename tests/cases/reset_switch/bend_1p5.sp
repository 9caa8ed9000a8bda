.subckt reset_switch A Z CK CKB VDD VSS
bswitch Z A i = v(Z,A)/500 + 0.03*v(Z,A)*v(Z,A)
.ends

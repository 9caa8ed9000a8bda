.subckt rin A1 A2 B1 B2 SUB
XD1 SUB SUB SUB rppd w=2u l=3.6u b=0 m=1
XA1 A1 A1_1 SUB rppd w=2u l=3.6u b=0 m=1
XB1 B1 B1_1 SUB rppd w=2u l=3.6u b=0 m=1
XB2 B1_2 B1_1 SUB rppd w=2u l=3.6u b=0 m=1
XA2 A1_2 A1_1 SUB rppd w=2u l=3.6u b=0 m=1
XA3 A1_2 A1_3 SUB rppd w=2u l=3.6u b=0 m=1
XB3 B1_2 B1_3 SUB rppd w=2u l=3.6u b=0 m=1
XB4 B2 B1_3 SUB rppd w=2u l=3.6u b=0 m=1
XA4 A2 A1_3 SUB rppd w=2u l=3.6u b=0 m=1
XD2 SUB SUB SUB rppd w=2u l=3.6u b=0 m=1
.ends

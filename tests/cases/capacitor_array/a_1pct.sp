.subckt cint TA BA TB BB VSS
XD1 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD2 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD3 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD4 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD5 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD6 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD7 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XA1 TA BA cap_cmim w=10.15u l=10.252031u m=1
XB1 TB BB cap_cmim w=10.15u l=10.15u m=1
XB2 TB BB cap_cmim w=10.15u l=10.15u m=1
XA2 TA BA cap_cmim w=10.15u l=10.252031u m=1
XD8 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD9 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XB3 TB BB cap_cmim w=10.15u l=10.15u m=1
XA3 TA BA cap_cmim w=10.15u l=10.252031u m=1
XA4 TA BA cap_cmim w=10.15u l=10.252031u m=1
XB4 TB BB cap_cmim w=10.15u l=10.15u m=1
XD10 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD11 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XA5 TA BA cap_cmim w=10.15u l=10.252031u m=1
XB5 TB BB cap_cmim w=10.15u l=10.15u m=1
XB6 TB BB cap_cmim w=10.15u l=10.15u m=1
XA6 TA BA cap_cmim w=10.15u l=10.252031u m=1
XD12 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD13 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XB7 TB BB cap_cmim w=10.15u l=10.15u m=1
XA7 TA BA cap_cmim w=10.15u l=10.252031u m=1
XA8 TA BA cap_cmim w=10.15u l=10.252031u m=1
XB8 TB BB cap_cmim w=10.15u l=10.15u m=1
XD14 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD15 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD16 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD17 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD18 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD19 VSS VSS cap_cmim w=10.15u l=10.15u m=1
XD20 VSS VSS cap_cmim w=10.15u l=10.15u m=1
.ends

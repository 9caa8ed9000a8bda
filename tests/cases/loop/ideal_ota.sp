* Ideal op-amp of two poles for the loop bench tests, controlled sources,
* resistors and capacitors only
.subckt ideal_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ a0=1e4 fp1=100k fp2=1g vos=0 output_cm=0 first_cm=0

* INPUT
* vos puts the inner INP below the pin, so INP must sit vos above INN
vplant INP inp_inner {vos}

* FIRST POLE
* 1 mS into a node of 1 mS/a0 and its capacitance
gfirst VSS middle inp_inner INN 1m
rfirst middle VSS {a0/1m}
cfirst middle VSS {1m/(a0*2*3.14159265358979*fp1)}

* SECOND POLE
* Unity gain through 1 kOhm and its capacitance
gsecond VSS second middle VSS 1m
rsecond second VSS 1k
csecond second VSS {1/(1k*2*3.14159265358979*fp2)}

* OUTPUTS
ecommon common_out VSS VOCM VSS 1
vcommon output_cm common_out {output_cm}
eoutp OUTP output_cm second VSS 0.5
eoutn OUTN output_cm second VSS -0.5

* FIRST STAGE
vreplica VDD VREP 0.55
vfirst first_cm VREP {first_cm}
en1p N1P first_cm middle VSS 1m
en1n N1N first_cm middle VSS -1m

* SUPPLY
isupply VDD VSS 1m
vbias IBIAS VSS 0.5
.ends

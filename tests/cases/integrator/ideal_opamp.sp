* Ideal op-amp of one pole for the step and reset bench tests, controlled
* sources, resistors and capacitors only
.subckt ideal_opamp VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ a0=1e4 fu=300meg cin=0 vos=0

* INPUT
* vos puts the inner INP below the pin, so INP must sit vos above INN
vplant INP inp_inner {vos}
cinp INP VSS {cin}
cinn INN VSS {cin}

* ONE POLE
* 1 mS into a node of a0/1 mS, with the capacitance that puts the product at fu
gfirst VSS middle inp_inner INN 1m
rfirst middle VSS {a0/1m}
cfirst middle VSS {1m/(2*3.14159265358979*fu)}

* OUTPUTS
* Half the difference each way about VOCM, with no output impedance
eoutp OUTP VOCM middle VSS 0.5
eoutn OUTN VOCM middle VSS -0.5

* FIRST STAGE
vreplica VDD VREP 0.55
en1p N1P VREP middle VSS 1m
en1n N1N VREP middle VSS -1m

* SUPPLY
isupply VDD VSS 1m
vbias IBIAS VSS 0.5
.ends

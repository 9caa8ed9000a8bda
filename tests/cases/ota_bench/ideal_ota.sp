* Ideal op-amp for the bench tests, built from controlled sources and
* capacitors only so that nothing in it is noisy but rnoise
.subckt ideal_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ a0=1e4 fp=1k vos=0 rnoise=1 supply_gain=1e-6 common_gain=1e-6 idd=1m output_cm=0 first_cm=0 first_split=0

* INPUT
* vos puts the inner INP below the pin, so INP must sit vos above INN
vplant INP inp_offset {vos}
rnoise inp_offset inp_inner {rnoise}

* SINGLE POLE
* 1 mS into a node of 1 mS/a0 and its capacitance
gdifferential VSS middle inp_inner INN 1m
gload middle VSS middle VSS {1m/a0}
cpole middle VSS {1m/(a0*2*3.14159265358979*fp)}

* SUPPLY AND COMMON-MODE PATHS
* Both enter where the differential signal does, so each gain is the
* differential gain times supply_gain or common_gain. VDD comes through a
* high-pass near 0.16 Hz and the input common mode is taken against VOCM, so
* neither moves the DC point.
gtrack vdd_dc VDD VDD vdd_dc 1
ctrack vdd_dc VSS 1
gsupply VSS middle VDD vdd_dc {1m*supply_gain}
gcommonp VSS middle INP VOCM {0.5m*common_gain}
gcommonn VSS middle INN VOCM {0.5m*common_gain}

* OUTPUTS
ecommon common_out VSS VOCM VSS 1
vcommon output_cm common_out {output_cm}
eoutp OUTP output_cm middle VSS 0.5
eoutn OUTN output_cm middle VSS -0.5

* FIRST STAGE
* first_split puts N1P that far above N1N, half each way about the common mode
vreplica VDD VREP 0.55
vfirst first_cm VREP {first_cm}
vsplitp split_p first_cm {first_split/2}
vsplitn first_cm split_n {first_split/2}
en1p N1P split_p middle VSS 1m
en1n N1N split_n middle VSS -1m

* SUPPLY CURRENT
isupply VDD VSS {idd}
vbias IBIAS VSS 0.5
.ends

* Ideal op-amp with a two-pole output common-mode loop, as in the overshoot
* study: an error gain and a second pole drive a transconductance into each
* output. fc is the loop crossing, margin sets the second pole.
* cloop is the whole capacitance on each output. The model adds only what the
* integrator of the cmstep bench does not hang there (0.5 pF load, C_INT and
* the switches, about 1.8 pF at 8 MHz).
.subckt ideal_cm_loop VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ margin=60 fc=8meg cloop=100p cexternal=1.8p gain=1000 first_cm=0
.param fp2={fc*tan(margin*3.14159265358979/180)}
.param gm={2*3.14159265358979*fc*cloop*sqrt(1 + (fc/fp2)**2)/gain}

* DIFFERENTIAL PATH
* 1 mS into 20 MOhm between the outputs, A0 = 2e4 differential
gdifferentialp VSS OUTP INP INN 1m
gdifferentialn VSS OUTN INN INP 1m
rdifferential OUTP OUTN 20meg
coutp OUTP VSS {cloop - cexternal}
coutn OUTN VSS {cloop - cexternal}

* COMMON-MODE LOOP
bsense sense VSS v=(v(OUTP) + v(OUTN))/2
eamplifier amplified VSS VOCM sense {gain}
rpole amplified pole 1k
cpole pole VSS {1/(2*3.14159265358979*1k*fp2)}
gcommonp VSS OUTP pole VSS {gm}
gcommonn VSS OUTN pole VSS {gm}

* FIRST STAGE
vreplica VDD VREP 0.55
vfirstp N1P VREP {first_cm}
vfirstn N1N VREP {first_cm}

* BIAS
vbias IBIAS VSS 0.5
.ends

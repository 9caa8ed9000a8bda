* IDEAL CORE
* Holds the operating point that the cmfb deck checks: outputs at VOCM, and
* N1P, N1N and VREP at VDD - 0.55 V. The CMFB cells of each case hang on
* their own nets and never touch it. Copied from the cmstep cases so that
* their changes do not move these cases.
.subckt ideal_core VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ margin=60 fc=8meg cloop=12.5p gain=1000
.param fp2={fc*tan(margin*3.14159265358979/180)}
.param gm={2*3.14159265358979*fc*cloop*sqrt(1 + (fc/fp2)**2)/gain}

* DIFFERENTIAL PATH
* 1 mS into 20 MOhm between the outputs
gdifferentialp VSS OUTP INP INN 1m
gdifferentialn VSS OUTN INN INP 1m
rdifferential OUTP OUTN 20meg
coutp OUTP VSS {cloop}
coutn OUTN VSS {cloop}

* OUTPUT COMMON MODE
bsense sense VSS v=(v(OUTP) + v(OUTN))/2
eamplifier amplified VSS VOCM sense {gain}
rpole amplified pole 1k
cpole pole VSS {1/(2*3.14159265358979*1k*fp2)}
gcommonp VSS OUTP pole VSS {gm}
gcommonn VSS OUTN pole VSS {gm}

* FIRST STAGE
vreplica VDD VREP 0.55
vfirstp N1P VREP 0
vfirstn N1N VREP 0

* BIAS
vbias IBIAS VSS 0.5
.ends

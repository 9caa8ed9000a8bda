* Ideal op-amp whose output common mode is held to a target by a two-pole
* loop: an error gain, a second pole and a transconductance into each output.
* fc is the loop crossing, margin sets the second pole, cloop is the whole
* capacitance on each output and makes the first pole an integrator.
* The target is VOCM unless follow, centre or input_cm say otherwise.
.subckt ideal_cm_loop VDD VSS INP INN OUTP OUTN VOCM IBIAS N1P N1N VREP
+ margin=60 fc=20meg cloop=10n cexternal=1.8p gain=1000 first_cm=0
+ follow=1 centre=0.65 input_cm=0
.param fp2={fc*tan(margin*3.14159265358979/180)}
.param gm={2*3.14159265358979*fc*cloop*sqrt(1 + (fc/fp2)**2)/gain}

* DIFFERENTIAL PATH
* 1 mS into 20 MOhm between the outputs, A0 = 2e4 differential
gdifferentialp VSS OUTP INP INN 1m
gdifferentialn VSS OUTN INN INP 1m
rdifferential OUTP OUTN 20meg

* OUTPUT CAPACITANCE
* cexternal is what the bench hangs on each output. 10 nF keeps the
* integrator network's load below 0.1 % of the loop, and R_IN in the reset
* configuration only gives the loop a DC gain near 3000.
coutp OUTP VSS {cloop - cexternal}
coutn OUTN VSS {cloop - cexternal}

* TARGET
* centre + follow (VOCM - centre) + input_cm (input common mode - centre).
* follow scales the step, and a negative follow turns it over. input_cm
* moves the target with the input common mode, which follows the outputs in
* the reset configuration only, so the two configurations differ.
btarget target VSS v={follow}*v(VOCM) + {input_cm}*(v(INP) + v(INN))/2 + {(1 - follow - input_cm)*centre}

* COMMON-MODE LOOP
bsense sense VSS v=(v(OUTP) + v(OUTN))/2
eamplifier amplified VSS target sense {gain}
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

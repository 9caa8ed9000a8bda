* Ideal op-amp for the startup bench tests, from controlled sources only
.subckt ideal_start VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ a0=1e4 fp=1k integrate_cm=0 reset_cm=0 rise=1 von=0.9 tau=20n

* SINGLE POLE
gdifferential VSS middle INP INN 1m
gload middle VSS middle VSS {1m/a0}
cpole middle VSS {1m/(a0*2*3.14159265358979*fp)}

* COMMON-MODE OFFSET
* integrate_cm from 39.6 to 20.5 ns of each 40 ns period and reset_cm in
* between, so each phase of the bench's clock ends on its own value
voffset offset VSS pulse({integrate_cm} {reset_cm} 20.5n 10p 10p 19.08n 40n)

* SUPPLY-DEPENDENT COMMON MODE
* VOCM plus the offset, scaled down while VDD is below von and by rise, then
* one pole of time constant tau
btarget target VSS v = {rise}*(v(VOCM) + v(offset))*min(1, max(0, v(VDD)/{von}))
rlag target lagged 1k
clag lagged VSS {tau/1k}
ebuffer common VSS lagged VSS 1

* OUTPUTS
eoutp OUTP common middle VSS 0.5
eoutn OUTN common middle VSS -0.5

* BIAS
rbias IBIAS VSS 25k
.ends

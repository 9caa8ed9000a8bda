* Ideal op-amp for the overload bench tests, controlled sources, resistors
* and capacitors only
.subckt ideal_overload VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ a0=1e4 fp=100k swing=0.3 pair_on=0.251
+ kick_plus=0.035 kick_minus=0.035 kick_up=0.035 kick_down=0.035
+ tau=40n cm_share=1 offset_share=0 window_differential=0.5 window_cm=0.1

* INPUT OFFSET
* offset_share of memory puts the inner INP below the pin, so the loop holds
* INP that far above INN
eoffset INP inp_inner memory VSS {offset_share}

* SINGLE POLE
* 1 mS into a node of a0/1 mS and its capacitance, 1 GHz of product
gfirst VSS middle inp_inner INN 1m
rfirst middle VSS {a0/1m}
cfirst middle VSS {1m/(a0*2*3.14159265358979*fp)}

* OUTPUT CLAMP
* 1 S holds the output difference within 2 swing, so nothing winds up
bclamp middle VSS i = max(v(middle) - {2*swing}, 0) + min(v(middle) + {2*swing}, 0)

* OVERLOAD MEMORY
* An output difference beyond window_differential, or an input common mode
* more than window_cm from VOCM, sets the target to that drive's kick.
* memory follows the target through tau, up and down.
btarget target VSS v = {kick_plus}*0.5*(1 + tanh((v(OUTP) - v(OUTN) - {window_differential})/1m))
+ + {kick_minus}*0.5*(1 + tanh((v(OUTN) - v(OUTP) - {window_differential})/1m))
+ + {kick_up}*0.5*(1 + tanh(((v(INP) + v(INN))/2 - v(VOCM) - {window_cm})/1m))
+ + {kick_down}*0.5*(1 + tanh((v(VOCM) - (v(INP) + v(INN))/2 - {window_cm})/1m))
gmemory VSS memory target VSS 1m
rmemory memory VSS 1k
cmemory memory VSS {tau/1k}

* INPUT PAIR
* The outputs conduct only while the input common mode is above pair_on,
* and are open 1 mV below it
bpair pair VSS v = 0.5*(1 + tanh(((v(INP) + v(INN))/2 - {pair_on})/0.1m))

* OUTPUTS
* 1 Ohm each to VOCM plus cm_share of memory, and half the clamped
* difference each way
boutp VSS OUTP i = v(pair)*(v(VOCM) + {cm_share}*v(memory) + 0.5*v(middle) - v(OUTP))
boutn VSS OUTN i = v(pair)*(v(VOCM) + {cm_share}*v(memory) - 0.5*v(middle) - v(OUTN))
rleakp OUTP VSS 1g
rleakn OUTN VSS 1g

* BIAS
vbias IBIAS VSS 0.5
.ends

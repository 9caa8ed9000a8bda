* Resetting-integrator network of ideal parts, with the ports of
* tests/cases/integrator/network.sp. Each switch is a conductance of 1/ron
* scaled by its gate over VDD, so it is exactly ron with the gate at VDD
* and open with the gate at 0 V.
.subckt ideal_network sourcep sourcen inp inn feedbackp feedbackn reset resetb vdd vss
+ ron=20 rin=2k cint=1.25p

* R_IN
rinp sourcep inp {rin}
rinn sourcen inn {rin}

* C_INT
cintp inp feedbackn {cint}
cintn inn feedbackp {cint}

* C_INT SWITCHES
bresetp inp feedbackn i = v(inp, feedbackn)*v(reset, vss)/(v(vdd, vss)*{ron})
bresetn inn feedbackp i = v(inn, feedbackp)*v(reset, vss)/(v(vdd, vss)*{ron})

* INPUT SHORT
bshort inp inn i = v(inp, inn)*v(reset, vss)/(v(vdd, vss)*{ron})
.ends

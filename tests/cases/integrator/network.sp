* Stand-in of the integrator cell's network for the bench tests, from the
* kit devices that the rin, cint and reset_switch cells draw. The cell's own
* netlist is build/xschem/integrator_network.spice (make integrator-netlist).
* FEEDBACKP is the node that OUTP drives, directly or through a probe, and
* C_INT returns it to INN.
.subckt integrator_network sourcep sourcen inp inn feedbackp feedbackn reset resetb vdd vss

* R_IN
* Four rppd units of 2/3.6 um a side in series
xrinp1 sourcep rinp1 vss rppd w=2u l=3.6u b=0 m=1
xrinp2 rinp1 rinp2 vss rppd w=2u l=3.6u b=0 m=1
xrinp3 rinp2 rinp3 vss rppd w=2u l=3.6u b=0 m=1
xrinp4 rinp3 inp vss rppd w=2u l=3.6u b=0 m=1
xrinn1 sourcen rinn1 vss rppd w=2u l=3.6u b=0 m=1
xrinn2 rinn1 rinn2 vss rppd w=2u l=3.6u b=0 m=1
xrinn3 rinn2 rinn3 vss rppd w=2u l=3.6u b=0 m=1
xrinn4 rinn3 inn vss rppd w=2u l=3.6u b=0 m=1

* C_INT
* Eight cap_cmim units of 10.15 um a side, from each input to the output of
* opposite sense
xcintp inp feedbackn cap_cmim w=10.15u l=10.15u m=8
xcintn inn feedbackp cap_cmim w=10.15u l=10.15u m=8

* C_INT SWITCHES
* Transmission gates of the reset_switch cell, 10 NMOS and 13 PMOS units
xresetnp inp reset feedbackn vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xresetpp inp resetb feedbackn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13
xresetnn inn reset feedbackp vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xresetpn inn resetb feedbackp vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13

* INPUT SHORT
* The same gate between the two op-amp inputs
xshortn inp reset inn vss sg13_lv_nmos w=5u l=0.13u ng=1 m=10
xshortp inp resetb inn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=13
.ends

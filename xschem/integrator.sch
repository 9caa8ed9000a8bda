v {xschem version=3.4.6 file_version=1.2 generator=xschem/integrator_sch.tcl}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/integrator_sch.tcl from the primitive symbols} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SOURCEP sim_pinnumber=3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=SOURCEN sim_pinnumber=4}
C {iopin.sym} -400 160 0 0 {name=p5 lab=INP sim_pinnumber=5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=INN sim_pinnumber=6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=OUTP sim_pinnumber=7}
C {iopin.sym} -400 280 0 0 {name=p8 lab=OUTN sim_pinnumber=8}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VOCM sim_pinnumber=9}
C {iopin.sym} -400 360 0 0 {name=p10 lab=IBIAS sim_pinnumber=10}
C {iopin.sym} -400 400 0 0 {name=p11 lab=RESET sim_pinnumber=11}
C {iopin.sym} -400 440 0 0 {name=p12 lab=RESETB sim_pinnumber=12}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -60 80 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -60 100 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -60 120 0 0 {name=l7 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} -60 140 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {integrator_network.sym} 400 0 0 0 {name=xnetwork}
C {lab_pin.sym} 340 0 0 0 {name=l9 sig_type=std_logic lab=SOURCEP}
C {lab_pin.sym} 340 20 0 0 {name=l10 sig_type=std_logic lab=SOURCEN}
C {lab_pin.sym} 340 40 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 60 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 80 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 100 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 120 0 0 {name=l15 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 340 140 0 0 {name=l16 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 340 160 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 180 0 0 {name=l18 sig_type=std_logic lab=VSS}

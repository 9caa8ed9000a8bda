v {xschem version=3.4.6 file_version=1.2 generator=xschem/integrator_sch.tcl}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/integrator_sch.tcl from the primitive symbols} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=SOURCEP sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=SOURCEN sim_pinnumber=2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -400 160 0 0 {name=p5 lab=FEEDBACKP sim_pinnumber=5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=FEEDBACKN sim_pinnumber=6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=RESET sim_pinnumber=7}
C {iopin.sym} -400 280 0 0 {name=p8 lab=RESETB sim_pinnumber=8}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD sim_pinnumber=9}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS sim_pinnumber=10}
C {rin.sym} 0 0 0 0 {name=xrin}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=SOURCEP}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 40 0 0 {name=l3 sig_type=std_logic lab=SOURCEN}
C {lab_pin.sym} -60 60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -60 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {cint.sym} 400 0 0 0 {name=xcint}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 20 0 0 {name=l7 sig_type=std_logic lab=FEEDBACKN}
C {lab_pin.sym} 340 40 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 60 0 0 {name=l9 sig_type=std_logic lab=FEEDBACKP}
C {lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {reset_switch.sym} 800 0 0 0 {name=xresetp}
C {lab_pin.sym} 740 0 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 20 0 0 {name=l12 sig_type=std_logic lab=FEEDBACKN}
C {lab_pin.sym} 740 40 0 0 {name=l13 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 740 60 0 0 {name=l14 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 740 80 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {reset_switch.sym} 1200 0 0 0 {name=xresetn}
C {lab_pin.sym} 1140 0 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1140 20 0 0 {name=l18 sig_type=std_logic lab=FEEDBACKP}
C {lab_pin.sym} 1140 40 0 0 {name=l19 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1140 60 0 0 {name=l20 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1140 80 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {reset_switch.sym} 1600 0 0 0 {name=xshort}
C {lab_pin.sym} 1540 0 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1540 20 0 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1540 40 0 0 {name=l25 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1540 60 0 0 {name=l26 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1540 80 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 100 0 0 {name=l28 sig_type=std_logic lab=VSS}

v {xschem version=3.4.6 file_version=1.2 generator=xschem/ota_sch.tcl}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/ota_sch.tcl from the primitive symbols} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUTN sim_pinnumber=6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VOCM sim_pinnumber=7}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBIAS sim_pinnumber=8}
C {pair.sym} 0 0 0 0 {name=xm1}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=D1P}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=D1N}
C {lab_pin.sym} -60 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -60 80 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -60 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {ota_m2.sym} 400 0 0 0 {name=xm2}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 340 20 0 0 {name=l8 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 340 40 0 0 {name=l9 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 340 60 0 0 {name=l10 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 340 80 0 0 {name=l11 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 340 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {ota_m3.sym} 800 0 0 0 {name=xm3}
C {lab_pin.sym} 740 0 0 0 {name=l13 sig_type=std_logic lab=P3}
C {lab_pin.sym} 740 20 0 0 {name=l14 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 740 40 0 0 {name=l15 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 740 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 80 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {ota_m4.sym} 1200 0 0 0 {name=xm4}
C {lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 20 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1140 40 0 0 {name=l20 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1140 60 0 0 {name=l21 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1140 80 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {ota_m5.sym} 1600 0 0 0 {name=xm5}
C {lab_pin.sym} 1540 0 0 0 {name=l24 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1540 20 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1540 40 0 0 {name=l26 sig_type=std_logic lab=G5P}
C {lab_pin.sym} 1540 60 0 0 {name=l27 sig_type=std_logic lab=G5N}
C {lab_pin.sym} 1540 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 100 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {ota_m5c.sym} 2000 0 0 0 {name=xm5c}
C {lab_pin.sym} 1940 0 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1940 20 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 40 0 0 {name=l32 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1940 60 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 80 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {ota_cc.sym} 0 400 0 0 {name=xcc}
C {lab_pin.sym} -60 400 0 0 {name=l36 sig_type=std_logic lab=N1P}
C {lab_pin.sym} -60 420 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -60 440 0 0 {name=l38 sig_type=std_logic lab=N1N}
C {lab_pin.sym} -60 460 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -60 480 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {ota_cf.sym} 400 400 0 0 {name=xcf}
C {lab_pin.sym} 340 400 0 0 {name=l41 sig_type=std_logic lab=G5P}
C {lab_pin.sym} 340 420 0 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 440 0 0 {name=l43 sig_type=std_logic lab=G5N}
C {lab_pin.sym} 340 460 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 480 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {ota_rf.sym} 800 400 0 0 {name=xrf}
C {lab_pin.sym} 740 400 0 0 {name=l46 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 740 420 0 0 {name=l47 sig_type=std_logic lab=G5P}
C {lab_pin.sym} 740 440 0 0 {name=l48 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 740 460 0 0 {name=l49 sig_type=std_logic lab=G5N}
C {lab_pin.sym} 740 480 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {ota_bias.sym} 1200 400 0 0 {name=xbias}
C {lab_pin.sym} 1140 400 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 420 0 0 {name=l52 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1140 440 0 0 {name=l53 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 1140 460 0 0 {name=l54 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1140 480 0 0 {name=l55 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 1140 500 0 0 {name=l56 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1140 520 0 0 {name=l57 sig_type=std_logic lab=TO}
C {lab_pin.sym} 1140 540 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 560 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {ota_biasp.sym} 1600 400 0 0 {name=xbiasp}
C {lab_pin.sym} 1540 400 0 0 {name=l60 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 1540 420 0 0 {name=l61 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1540 440 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 460 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {ota_mb2.sym} 2000 400 0 0 {name=xmb2}
C {lab_pin.sym} 1940 400 0 0 {name=l64 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1940 420 0 0 {name=l65 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1940 440 0 0 {name=l66 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1940 460 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {ota_rb.sym} 0 800 0 0 {name=xrb}
C {lab_pin.sym} -60 800 0 0 {name=l68 sig_type=std_logic lab=VR}
C {lab_pin.sym} -60 820 0 0 {name=l69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -60 840 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {ota_mr4.sym} 400 800 0 0 {name=xmr4}
C {lab_pin.sym} 340 800 0 0 {name=l71 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 340 820 0 0 {name=l72 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 340 840 0 0 {name=l73 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 340 860 0 0 {name=l74 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 340 880 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {ota_mc.sym} 800 800 0 0 {name=xmca}
C {lab_pin.sym} 740 800 0 0 {name=l77 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 740 820 0 0 {name=l78 sig_type=std_logic lab=P3}
C {lab_pin.sym} 740 840 0 0 {name=l79 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 740 860 0 0 {name=l80 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 740 880 0 0 {name=l81 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 740 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {ota_mc.sym} 1200 800 0 0 {name=xmcb}
C {lab_pin.sym} 1140 800 0 0 {name=l83 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1140 820 0 0 {name=l84 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1140 840 0 0 {name=l85 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1140 860 0 0 {name=l86 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1140 880 0 0 {name=l87 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1140 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {ota_mcl.sym} 1600 800 0 0 {name=xmcl}
C {lab_pin.sym} 1540 800 0 0 {name=l89 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1540 820 0 0 {name=l90 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1540 840 0 0 {name=l91 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1540 860 0 0 {name=l92 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1540 880 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 900 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {ota_cp.sym} 2000 800 0 0 {name=xcp}
C {lab_pin.sym} 1940 800 0 0 {name=l95 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1940 820 0 0 {name=l96 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1940 840 0 0 {name=l97 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1940 860 0 0 {name=l98 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1940 880 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {ota_mo.sym} 0 1200 0 0 {name=xmo}
C {lab_pin.sym} -60 1200 0 0 {name=l100 sig_type=std_logic lab=SP}
C {lab_pin.sym} -60 1220 0 0 {name=l101 sig_type=std_logic lab=VGC}
C {lab_pin.sym} -60 1240 0 0 {name=l102 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -60 1260 0 0 {name=l103 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} -60 1280 0 0 {name=l104 sig_type=std_logic lab=TO}
C {lab_pin.sym} -60 1300 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {ota_mop.sym} 400 1200 0 0 {name=xmop}
C {lab_pin.sym} 340 1200 0 0 {name=l106 sig_type=std_logic lab=SP}
C {lab_pin.sym} 340 1220 0 0 {name=l107 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 340 1240 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1260 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {ota_rs.sym} 800 1200 0 0 {name=xrs}
C {lab_pin.sym} 740 1200 0 0 {name=l110 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 740 1220 0 0 {name=l111 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 740 1240 0 0 {name=l112 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 740 1260 0 0 {name=l113 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 740 1280 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {ota_cs.sym} 1200 1200 0 0 {name=xcs}
C {lab_pin.sym} 1140 1200 0 0 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1140 1220 0 0 {name=l116 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 1240 0 0 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1140 1260 0 0 {name=l118 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1140 1280 0 0 {name=l119 sig_type=std_logic lab=VSS}

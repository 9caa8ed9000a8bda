v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by xschem/integrator_sch.tcl} -60 -250 0 0 0.2 0.2 {}
P 4 5 -40 -20 40 -20 40 220 -40 220 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=SOURCEP dir=inout}
T {SOURCEP} -35 -6 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=SOURCEN dir=inout}
T {SOURCEN} -35 14 0 0 0.2 0.2 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=INP dir=inout}
T {INP} -35 34 0 0 0.2 0.2 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=INN dir=inout}
T {INN} -35 54 0 0 0.2 0.2 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=FEEDBACKP dir=inout}
T {FEEDBACKP} -35 74 0 0 0.2 0.2 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=FEEDBACKN dir=inout}
T {FEEDBACKN} -35 94 0 0 0.2 0.2 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=RESET dir=inout}
T {RESET} -35 114 0 0 0.2 0.2 {}
L 4 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=RESETB dir=inout}
T {RESETB} -35 134 0 0 0.2 0.2 {}
L 4 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=VDD dir=inout}
T {VDD} -35 154 0 0 0.2 0.2 {}
L 4 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=VSS dir=inout}
T {VSS} -35 174 0 0 0.2 0.2 {}
T {@symname} -30 225 0 0 0.25 0.25 {}
T {@name} -30 -35 0 0 0.25 0.25 {}

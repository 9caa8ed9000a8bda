# written by tests/cases/ota_netlist/make_sizing.tcl from the sizing code at tt
set sizing_sizes {
    M1 {model sg13_lv_nmos w 5 l 0.5 units 8 id 0.000194977 count 2}
    M1T {model sg13_lv_nmos w 5 l 1 units 44 id 0.000413678 count 1}
    M2 {model sg13_lv_nmos w 5 l 0.5 units 12 id 0.000194977 count 2}
    M3 {model sg13_lv_pmos w 5 l 3 units 30 id 0.000194977 count 2}
    M4 {model sg13_lv_pmos w 5 l 0.3 units 56 id 0.000675757 count 2}
    M5 {model sg13_lv_nmos w 5 l 0.3 units 3 id 0.000506817 count 2}
    M5C {model sg13_lv_nmos w 5 l 0.3 units 1 id 0.000168939 count 2}
    MB0 {model sg13_lv_nmos w 5 l 1 units 2 id 2e-05 count 1}
    MBN {model sg13_lv_nmos w 5 l 1 units 2 id 2.41651e-05 count 1}
    MBPD {model sg13_lv_pmos w 5 l 1 units 8 id 2.41651e-05 count 1}
    MBP {model sg13_lv_pmos w 5 l 1 units 8 id 2.37238e-05 count 1}
    MB2 {model sg13_lv_nmos w 5 l 0.5 units 1 id 2.37238e-05 count 1}
    MR4N {model sg13_lv_nmos w 5 l 1 units 2 id 2.37921e-05 count 1}
    MR4 {model sg13_lv_pmos w 5 l 0.3 units 2 id 2.37921e-05 count 1}
    MC {model sg13_lv_nmos w 5 l 0.5 units 1 id 1.96033e-05 count 4}
    MCT {model sg13_lv_nmos w 5 l 1 units 4 id 3.91516e-05 count 2}
    MCD {model sg13_lv_pmos w 5 l 3 units 6 id 3.92066e-05 count 1}
    MCL {model sg13_lv_pmos w 5 l 3 units 6 id 3.90966e-05 count 1}
    MO {model sg13_lv_nmos w 5 l 1 units 1 id 1.88869e-05 count 2}
    MOT {model sg13_lv_nmos w 5 l 1 units 4 id 3.77536e-05 count 1}
    MOP {model sg13_lv_pmos w 5 l 1 units 1 id 1.88869e-05 count 1}
    MOM {model sg13_lv_pmos w 5 l 1 units 1 id 1.88668e-05 count 1}
    C_C {value 1.0931e-12 model cap_cmim units 7 unit_w 10.15 unit_l 10.15 count 2}
    CF {value 6.24631e-13 model cap_cmim units 4 unit_w 10.15 unit_l 10.15 count 2}
    CP {value 7.18326e-12 model cap_cmim units 46 unit_w 10.15 unit_l 10.15 count 2}
    RB {value 9500 model rppd squares 36.5385 count 1}
    RF {value 115556 model rppd squares 444.445 count 2}
    RS {value 49185.6 model rppd squares 189.175 count 2}
    CS {value 2e-13 count 2}
    VOCM 0.65
    IBIAS 20e-6
    currents {unit 1e-05 tail 0.00044 branch 2e-05 first_stage 0.00021 second_stage 0.00056 replica 2e-05 first_cmfb 4e-05 output_cmfb 4e-05}
    mirrors {tail_mirror {MB0 2 M1T 44} bias_n {MB0 2 MBN 2 MR4N 2 MCT 4 MOT 4} bias_p {MBPD 8 MBP 8} first_cmfb {MCD 6 M3 30} output_cmfb {MOP 1 MOM 1} replica_m4 {MR4 2 M4 56}}
}
set sizing_tt {
    IBIAS  0.331997
    VREP   0.702364
    TAIL   0.233691
    D1     0.47326
    VB2    0.887492
    VR     0.459067
    N1     0.70214
    TCP    0.295921
    TO     0.239352
    OUT    0.650848
    VGC    0.564262
    I1     0.000194977
    ITAIL  0.000413678
}

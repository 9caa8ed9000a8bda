Op-amp core at tt with the units of sizing/sizes.tcl, against the sizing operating point

* Run with the kit's .spiceinit in the run folder
.lib cornerMOSlv.lib mos_tt
.temp 27

vsupply vdd 0 1.2
vocm vocm 0 0.65
ibias vdd nbn 20u

* REFERENCE AND TAIL
xmb0 nbn nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=2
xm1t tail nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=44

* INPUT PAIR AND CASCODES, first-stage outputs held at the sizing's x
xm1a d1a vocm tail 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xm1b d1b vocm tail 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xm2a xa vb2 d1a 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=12
xm2b xb vb2 d1b 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=12
vxa xa 0 0.70214
vxb xb 0 0.70214

* CASCODE REPLICA into the tail node
xmbn pbp nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=2
xmbpd pbp pbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=8
xmbp vb2 pbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=8
xmb2 vb2 vb2 vr 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
rb vr tail 9500

* M4 REPLICA
xmr4n r4 nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=2
xmr4 r4 r4 vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=2

* OUTPUT STAGE, gates and output held at the sizing's values
xm4 out xg vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=56
xm5 out g5 0 0 sg13_lv_nmos w=5u l=0.3u ng=1 m=3
xm5c out g5 0 0 sg13_lv_nmos w=5u l=0.3u ng=1 m=1
vxg xg 0 0.70214
vg5 g5 0 0.56426
vout out 0 0.65085

* OUTPUT CMFB, its output node held by vg5, the divider midpoint at the output
xmot to nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=4
xmo sp out to 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xmox g5 vocm to 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xmop sp sp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
xmom g5 sp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1

.control
set num_threads=1
op
let vsg_bp = 1.2 - v(pbp)
let i1_ua = -1e6 * i(vxa)
let out_ua = 1e6 * i(vout)
let cmfb_ua = 1e6 * i(vg5)
print v(nbn) v(tail) v(d1a) v(vb2) v(vr) v(r4) vsg_bp i1_ua out_ua v(to) cmfb_ua
.endc
.end

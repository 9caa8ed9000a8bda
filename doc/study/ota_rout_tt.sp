Output resistances of both stages at tt with the units of sizing/sizes.tcl, against the sizing code

* Run with the kit's .spiceinit in the run folder
.lib cornerMOSlv.lib mos_tt
.temp 27
vsupply vdd 0 1.2
vocm vocm 0 0.65
ibias vdd nbn 20u
xmb0 nbn nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=2
xm1t tail nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=44
xm1a d1a vocm tail 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xm1b d1b vocm tail 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xm2a xa vb2 d1a 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=12
xm2b xb vb2 d1b 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=12
xm3a xa g3 vdd vdd sg13_lv_pmos w=5u l=3u ng=1 m=30
xm3b xb g3 vdd vdd sg13_lv_pmos w=5u l=3u ng=1 m=30
vg3 g3 0 0.54938

* FIRST STAGE, outputs held at DC through 1 GH and open at 1 Hz
* 1 A into one side only, so the half-circuit resistance is v(xa) - v(xb)
lxa xa hxa 1e9
vhxa hxa 0 0.70214
lxb xb hxb 1e9
vhxb hxb 0 0.70214
iac 0 xa dc 0 ac 1

* CASCODE REPLICA
xmbn pbp nbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=2
xmbpd pbp pbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=8
xmbp vb2 pbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=8
xmb2 vb2 vb2 vr 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
rb vr tail 9500

* OUTPUT STAGE, without the sense dividers
xm4 out xg vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=56
xm5 out g5 0 0 sg13_lv_nmos w=5u l=0.3u ng=1 m=3
xm5c out g5 0 0 sg13_lv_nmos w=5u l=0.3u ng=1 m=1
vxg xg 0 0.70214
vg5 g5 0 0.56426
lo out ho 1e9
vho ho 0 0.65085
iaco 0 out dc 0 ac 1
.control
set num_threads=1
op
ac lin 3 1 3
let r1 = mag(v(xa)) - mag(v(xb))
let r2 = mag(v(out))
print r1 r2
.endc
.end

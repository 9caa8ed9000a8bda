one reset switch unit of each type at mid-supply, for the hand estimates

* Extracted-layout model (pre_layout=0) at tt, run with the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt

* THRESHOLD: source at 0.65 V, gate on, drain at the rail
xnsat nd_sat vdd mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
xpsat 0 0 mid vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
vnd nd_sat 0 1.2

* CONDUCTANCE: 1 mV from source to drain
xnon nd_on vdd mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 pre_layout=0
xpon pd_on 0 mid vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 pre_layout=0
vnon nd_on 0 0.651
vpon pd_on 0 0.649

vsupply vdd 0 1.2
vmid mid 0 0.65

.control
set num_threads=1
op
let nmos_vth = @n.xnsat.nsg13_lv_nmos[vth]
let pmos_vth = @n.xpsat.nsg13_lv_pmos[vth]
let nmos_us = -1e6 * i(vnon) / 1m
let pmos_us = 1e6 * i(vpon) / 1m
print nmos_vth pmos_vth nmos_us pmos_us
.endc
.end

pair offset at equal drain currents

* DEVICE UNDER TEST
xdut da db ga gb tail 0 pair

* BIAS
vdrain_a da 0 0.7
vdrain_b db 0 0.7
vgate_a ga 0 0.7
itail tail 0 400u

* CURRENT BALANCE LOOP
* Drive gb from ga with 1e9 V per A of drain current difference, crossed so that more current
* in side A raises gb. Clamp the drive to 0.1 V because an open-ended loop settles near -12 V,
* where gate-induced drain leakage of side B balances the currents.
hsense_a sense_a 0 vdrain_a 1k
hsense_b sense_b 0 vdrain_b 1k
ebalance gb ga table {1e6*v(sense_b,sense_a)} = (-0.1, -0.1) (0.1, 0.1)

.control
set num_threads=1
op

let vos_uv = 1e6*(v(gb)-v(ga))
let vos_mv = 1e3*(v(gb)-v(ga))
print vos_uv vos_mv
.endc

.end

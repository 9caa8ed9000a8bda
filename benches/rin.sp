rin resistance of each side against kit units

* DEVICE UNDER TEST
xdut a1 a2 b1 b2 0 rin

* REFERENCE
* Kit units of the schematic, four in series as in each side
xref1 r1 rref_1 0 rppd w=2u l=3.6u b=0 m=1
xref2 rref_1 rref_2 0 rppd w=2u l=3.6u b=0 m=1
xref3 rref_2 rref_3 0 rppd w=2u l=3.6u b=0 m=1
xref4 rref_3 r2 0 rppd w=2u l=3.6u b=0 m=1

* BIAS
* 50 mV across every chain about the output common mode
va1 a1 0 0.725
va2 a2 0 0.675
vb1 b1 0 0.725
vb2 b2 0 0.675
vr1 r1 0 0.725
vr2 r2 0 0.675

.control
set num_threads=1
op

let i_a = -i(va1)
let i_b = -i(vb1)
let i_ref = -i(vr1)

* An open side leaves only leakage, so under 1 nA counts as no current
let low = 1e-9
if i_a < low
    echo "rin: side A current $&i_a A is zero or reversed"
    quit 1
end
if i_b < low
    echo "rin: side B current $&i_b A is zero or reversed"
    quit 1
end
if i_ref < low
    echo "rin: reference current $&i_ref A is zero or reversed"
    quit 1
end

let r_a = (v(a1) - v(a2)) / i_a
let r_b = (v(b1) - v(b2)) / i_b
let r_ref = (v(r1) - v(r2)) / i_ref
echo "side A $&r_a Ohm, side B $&r_b Ohm, reference $&r_ref Ohm"

let r_err_pct = 100 * (r_a - r_ref) / r_ref
print r_err_pct
let r_err_pct = 100 * (r_b - r_ref) / r_ref
print r_err_pct
let r_match_pct = 100 * (r_a - r_b) / ((r_a + r_b) / 2)
print r_match_pct
.endc

.end

reset switch on-resistance and charge injection

* ON-RESISTANCE
* Switch on, A held at mid-supply, Z swept 1 mV either side of it
xon a_on z_on ck_on ckb_on vdd_on 0 reset_switch
vsupply_on vdd_on 0 {vdd}
vck_on ck_on 0 {vdd}
vckb_on ckb_on 0 0
va_on a_on 0 0.65
vz_on z_on 0 0.65

* CHARGE INJECTION
* A held by an ideal source, Z on C_INT alone. Complementary 50 ps edges at
* 1 ns, far inside the 1 ns non-overlap of the clock. The figure moves by
* under 0.05 fC between 20 ps and 1 ns edges at tt.
xinj a z ck ckb vdd 0 reset_switch
vsupply vdd 0 {vdd}
va a 0 0.65
cint z 0 1.25p
vck ck 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
vckb ckb 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)

.control
set num_threads=1

* ON-RESISTANCE
dc vz_on 0.649 0.651 0.001
let low = i(vz_on)[0]
let middle = i(vz_on)[1]
let high = i(vz_on)[2]
let span = v(z_on)[2] - v(z_on)[0]
let step = low - high
let bend = (low - middle) - (middle - high)
let supply = i(vsupply_on)[1]

* Operating point: switch on, no current at zero offset, linear over the step
if step <= 0
  echo "reset_switch operating point: no current through the switch ($&step A for $&span V)"
  quit 1
end
if abs(middle) > 0.01 * step
  echo "reset_switch operating point: $&middle A into Z with A and Z both at 0.65 V"
  quit 1
end
if abs(bend) > 0.01 * step
  echo "reset_switch operating point: current not linear over +/-1 mV, $&bend A of $&step A"
  quit 1
end
if abs(supply) > 1u
  echo "reset_switch operating point: $&supply A from VDD with the switch on"
  quit 1
end
let ron_ohm = span / step
print ron_ohm

* CHARGE INJECTION
tran 1p 4n
meas tran before find v(z) at=0.9n
meas tran settling find v(z) at=3n
meas tran after find v(z) at=4n

* Operating point: Z at A before the edges, and settled after them
if abs(before - 0.65) > 100u
  echo "reset_switch operating point: Z at $&before V before the edges, not 0.65 V"
  quit 1
end
if abs(after - settling) > 80u
  echo "reset_switch operating point: Z still moving, $&settling V at 3 ns and $&after V at 4 ns"
  quit 1
end
let q_inj_fc = 1e15 * @cint[capacitance] * (after - before)

print q_inj_fc
.endc

.end

resetting integrator, reset residue with the input held on R_IN

* Ideal fully differential op-amp, R_IN = 2 kOhm and C_INT = 1.25 pF a side,
* so G = 20 ns / (R_IN C_INT) = 8. Reset switches across each C_INT and
* between the two op-amp inputs, ideal switches of resistance ron.
.param ocm=0.7 rin=2k cint=1.25p ron=500 vin=50m held=1
.param gain=1e5

* INPUT: 50 mV differential for full scale, held or stopped at T_INT
vinp inp 0 pwl(0 {ocm+vin/2} 20n {ocm+vin/2} 20.01n {ocm+held*vin/2})
vinn inn 0 pwl(0 {ocm-vin/2} 20n {ocm-vin/2} 20.01n {ocm-held*vin/2})
rinp inp np {rin}
rinn inn nn {rin}

* OP-AMP
eoutp outp 0 value={ocm - gain/2*(v(np)-v(nn))}
eoutn outn 0 value={ocm + gain/2*(v(np)-v(nn))}
cintp np outp {cint}
cintn nn outn {cint}

* RESET: high from 21 ns to 40 ns, after 1 ns of non-overlap
vreset reset 0 pulse(0 1 21n 10p 10p 19n 40n)
.model sreset sw vt=0.5 vh=0 ron={ron} roff=1e12
scapp np outp reset 0 sreset
scapn nn outn reset 0 sreset
sshort np nn reset 0 sreset

* Integration starts from an empty C_INT with every node at VOCM
.ic v(np)={ocm} v(nn)={ocm} v(outp)={ocm} v(outn)={ocm}

.control
set num_threads=1
foreach hold 1 0
  foreach r 500 100 40 20
    alterparam held=$hold
    alterparam ron=$r
    reset
    tran 10p 40n uic
    let difference = v(outp) - v(outn)
    meas tran integrated find difference at=20n
    meas tran residue find difference at=39.9n
    let residue_mv = 1000*residue
    echo "held $hold ron $r"
    print integrated residue_mv
  end
end
.endc
.end

direct operating point of one unit finger
.lib @MODELS@ @SECTION@
.temp 27

* DEVICE UNDER TEST
XA1 d g s b @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1 m=1

* BIAS
* Lift the source off ground, so that a sign slip in the sweep bias shows
vsource s 0 @SOURCE@
vdrain d 0 dc @DRAIN@ ac 0
vgate g 0 dc @GATE@ ac 1
vbulk b 0 @BULK@

.control
set num_threads=1
op
let id = abs(i(vdrain))
let vdss = abs(@n.xa1.n@DEVICE@[vdss])
print id vdss

* Gate drive, drain current gives gm and the gate current Cgg
ac lin 1 1e6 1e6
let gm = -real(i(vdrain))
let cgg = -imag(i(vgate)) / (2 * pi * 1e6)
print gm cgg

* Drain drive
alter vgate ac=0
alter vdrain ac=1
ac lin 1 1e6 1e6
let gds = -real(i(vdrain))
let cdd = -imag(i(vdrain)) / (2 * pi * 1e6)
let cgd = imag(i(vgate)) / (2 * pi * 1e6)
print gds cdd cgd
.endc

.end

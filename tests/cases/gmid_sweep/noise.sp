drain current noise of one unit finger
.lib @MODELS@ @SECTION@
.temp 27

* DEVICE UNDER TEST
XA1 dut g s b @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1 m=1

* BIAS
vsource s 0 @SOURCE@
vdrain d 0 @DRAIN@
vgate g 0 dc @GATE@ ac 1
vbulk b 0 @BULK@

* CURRENT SENSE
* Read the drain current noise as a voltage across 1 Ohm, because .noise wants a voltage output
vsense d dut 0
hsense out 0 vsense 1

.control
set num_threads=1
noise v(out) vgate lin 2 1e6 1e8
setplot noise1
let s_1m = onoise_spectrum[0]^2
let s_100m = onoise_spectrum[1]^2
print s_1m s_100m
.endc

.end

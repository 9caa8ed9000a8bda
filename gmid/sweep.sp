gm/ID sweep of one unit finger
.lib @MODELS@ @SECTION@
.temp 27

* DEVICE UNDER TEST
XA1 d g 0 b @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1 m=1

* BIAS
* Turn the PMOS sources round, so that both devices sweep over magnitudes
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=7
save @SAVE@

@STEPS@
.endc

.end

cint capacitance of each side and their match at 1 MHz

* DEVICES UNDER TEST
* One copy for each capacitor, so that the undriven one sits at AC ground and
* coupling to it is not read as capacitance.
xside_a top_a bottom_a 0 0 0 cint
xside_b 0 0 top_b bottom_b 0 cint

* DRAWN VALUE, 8 kit units of 10.15 x 10.15 um
xdrawn top_drawn bottom_drawn cap_cmim w=10.15u l=10.15u m=8

* DRIVE AND SENSE
vdrive_a top_a 0 dc 0 ac 1
vsense_a bottom_a 0 0
vdrive_b top_b 0 dc 0 ac 1
vsense_b bottom_b 0 0
vdrive_drawn top_drawn 0 dc 0 ac 1
vsense_drawn bottom_drawn 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

let c_a = imag(i(vsense_a))/(2*pi*1e6)
let c_b = imag(i(vsense_b))/(2*pi*1e6)
let c_drawn = imag(i(vsense_drawn))/(2*pi*1e6)

* A capacitance of zero or below means a broken cell or deck, not a figure
if (c_a le 0) or (c_b le 0) or (c_drawn le 0)
    echo "cint bench error: capacitance not above zero"
    print c_a c_b c_drawn
    quit 1
end

let c_err_pct = 100*(c_a - c_drawn)/c_drawn
print c_err_pct
let c_err_pct = 100*(c_b - c_drawn)/c_drawn
print c_err_pct
let c_match_pct = 100*(c_a - c_b)/((c_a + c_b)/2)
print c_match_pct
let c_a_pf = 1e12*c_a
let c_b_pf = 1e12*c_b
let c_drawn_pf = 1e12*c_drawn
echo "capacitance in pF: side A $&c_a_pf, side B $&c_b_pf, drawn $&c_drawn_pf"
.endc

.end

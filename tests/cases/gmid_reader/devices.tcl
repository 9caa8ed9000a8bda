{name M1 model sg13_lv_nmos w 5 l 0.5 units 8 id 200e-6 vds 0.2 vsb 0.2}
{name M2 model sg13_lv_nmos w 5 l 1 units 8 id 200e-6 vds 0.25 vsb 0.1}
{name M3 model sg13_lv_pmos w 5 l 1 units 12 id 200e-6 vds 0.3 vsb 0}
{name M4 model sg13_lv_pmos w 5 l 0.5 units 26 id 580e-6 vds 0.2 vsb 0.2}

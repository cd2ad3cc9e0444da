Capacitance of each capacitor of the cap_cmim arrays, from the current into its bottom plate at 1 MHz
* one capacitor, 16 units of 100 fF
VS top_s 0 dc 0 ac 1
VSI bottom_s 0 0
XS top_s bottom_s 0 cap_cmim_16_100f
* 1:3, 4 and 12 units of 100 fF: each capacitor driven in its own copy, every other port at AC ground
VA1 top_a1 0 dc 0 ac 1
VA1I bottom_a1 0 0
XA1 top_a1 bottom_a1 0 0 0 cap_cmim_16_1_3_100f
VA2 top_a2 0 dc 0 ac 1
VA2I bottom_a2 0 0
XA2 0 0 top_a2 bottom_a2 0 cap_cmim_16_1_3_100f
* 3:2, 60 and 40 units of 90 fF
VB1 top_b1 0 dc 0 ac 1
VB1I bottom_b1 0 0
XB1 top_b1 bottom_b1 0 0 0 cap_cmim_100_3_2_90f
VB2 top_b2 0 dc 0 ac 1
VB2I bottom_b2 0 0
XB2 0 0 top_b2 bottom_b2 0 cap_cmim_100_3_2_90f
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_cmim_16_100f_pf = 1e12 * abs(i(vsi)) / omega
let cap_cmim_16_1_3_100f_c1_pf = 1e12 * abs(i(va1i)) / omega
let cap_cmim_16_1_3_100f_c2_pf = 1e12 * abs(i(va2i)) / omega
let cap_cmim_16_1_3_100f_ratio_error_pct = 100 * abs(cap_cmim_16_1_3_100f_c2_pf / cap_cmim_16_1_3_100f_c1_pf / 3 - 1)
let cap_cmim_100_3_2_90f_c1_pf = 1e12 * abs(i(vb1i)) / omega
let cap_cmim_100_3_2_90f_c2_pf = 1e12 * abs(i(vb2i)) / omega
let cap_cmim_100_3_2_90f_ratio_error_pct = 100 * abs(cap_cmim_100_3_2_90f_c2_pf / cap_cmim_100_3_2_90f_c1_pf / (2 / 3) - 1)
print cap_cmim_16_100f_pf
print cap_cmim_16_1_3_100f_c1_pf cap_cmim_16_1_3_100f_c2_pf cap_cmim_16_1_3_100f_ratio_error_pct
print cap_cmim_100_3_2_90f_c1_pf cap_cmim_100_3_2_90f_c2_pf cap_cmim_100_3_2_90f_ratio_error_pct
.endc
.end

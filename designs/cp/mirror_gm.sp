gm over I of the 4/1 um NMOS of the mirror study, nominal devices
* The hand estimate of the mirror's spread, sigma(dI/I) = sqrt((gm/I * sigma(dVth))^2 + sigma(dbeta)^2),
* takes gm/I from this run.
.lib cornerMOSlv.lib mos_tt
Iref vdd d1 10u
Vdd vdd 0 1.2
XM1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u ng=1
.control
set num_threads=1
dc Iref 1u 21u 0.5u
* the sweep's own vector is named i-sweep, which an expression cannot name
let current = -vdd#branch
let gm_over_i = 1 / (deriv(v(d1)) * current)
print current[2] gm_over_i[2] current[18] gm_over_i[18] current[38] gm_over_i[38]
.endc
.end

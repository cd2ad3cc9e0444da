dVBE of the 1:8 npn13G2 array with collector-base ties, at the bandgap's core current
.param icore=2u
Xarray c1 0 c2 0 0 npn_1x8_cb
I1 0 c1 {icore}
I2 0 c2 {icore}
* VT ln 8 at the run's temperature
Bideal ideal 0 V = 8.617333e-5 * (temper + 273.15) * ln(8)
.control
op
let dvbe_mv = 1000 * (v(c1) - v(c2))
let dvbe_ratio = (v(c1) - v(c2)) / v(ideal)
print dvbe_mv dvbe_ratio
.endc
.end

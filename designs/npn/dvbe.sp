dVBE of the npn13G2 arrays, each device diode-connected at the bandgap's core current
.param icore=2u
X16 c16_1 c16_1 0 c16_2 c16_2 0 0 npn_16x128
I16_1 0 c16_1 {icore}
I16_2 0 c16_2 {icore}
X25 c25_1 c25_1 0 c25_2 c25_2 0 0 npn_25x200
I25_1 0 c25_1 {icore}
I25_2 0 c25_2 {icore}
X1 c1_1 0 c1_2 0 0 npn_1x8_cb
I1_1 0 c1_1 {icore}
I1_2 0 c1_2 {icore}
* VT ln 8 at the run's temperature
Bideal ideal 0 V = 8.617333e-5 * (temper + 273.15) * ln(8)
.control
op
let dvbe_mv = 1000 * (v(c16_1) - v(c16_2))
let dvbe_ratio = (v(c16_1) - v(c16_2)) / v(ideal)
let dvbe_1x8_mv = 1000 * (v(c1_1) - v(c1_2))
let dvbe_ratio_1x8 = (v(c1_1) - v(c1_2)) / v(ideal)
let dvbe_25x200_mv = 1000 * (v(c25_1) - v(c25_2))
let dvbe_ratio_25x200 = (v(c25_1) - v(c25_2)) / v(ideal)
print dvbe_mv dvbe_ratio dvbe_1x8_mv dvbe_ratio_1x8 dvbe_25x200_mv dvbe_ratio_25x200
.endc
.end

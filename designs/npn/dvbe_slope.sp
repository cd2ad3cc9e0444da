dVBE slope of the bandgap's Q1 and Q2 from -40 to 125 C, 16 and 128 npn13G2 units at the core current
.param icore=2u
* eight units, each its own diode-connected instance as in the bandgap
.subckt npn_eight c e sub
X1 c c e sub npn13G2 Nx=1
X2 c c e sub npn13G2 Nx=1
X3 c c e sub npn13G2 Nx=1
X4 c c e sub npn13G2 Nx=1
X5 c c e sub npn13G2 Nx=1
X6 c c e sub npn13G2 Nx=1
X7 c c e sub npn13G2 Nx=1
X8 c c e sub npn13G2 Nx=1
.ends npn_eight
* Q1, 16 units
XQ1_1 vx1 0 0 npn_eight
XQ1_2 vx1 0 0 npn_eight
* Q2, 128 units
XQ2_1 vx2 0 0 npn_eight
XQ2_2 vx2 0 0 npn_eight
XQ2_3 vx2 0 0 npn_eight
XQ2_4 vx2 0 0 npn_eight
XQ2_5 vx2 0 0 npn_eight
XQ2_6 vx2 0 0 npn_eight
XQ2_7 vx2 0 0 npn_eight
XQ2_8 vx2 0 0 npn_eight
XQ2_9 vx2 0 0 npn_eight
XQ2_10 vx2 0 0 npn_eight
XQ2_11 vx2 0 0 npn_eight
XQ2_12 vx2 0 0 npn_eight
XQ2_13 vx2 0 0 npn_eight
XQ2_14 vx2 0 0 npn_eight
XQ2_15 vx2 0 0 npn_eight
XQ2_16 vx2 0 0 npn_eight
I1 0 vx1 {icore}
I2 0 vx2 {icore}
.control
dc temp -40 125 165
let dvbe = v(vx1) - v(vx2)
let dvbe_cold_mv = 1000*dvbe[0]
let dvbe_hot_mv = 1000*dvbe[1]
let dvbe_slope_uv_per_k = 1e6*(dvbe[1] - dvbe[0])/165
print dvbe_cold_mv dvbe_hot_mv dvbe_slope_uv_per_k
.endc
.end

bandgap vref_temp: VREF from -40 to 125 C in 5 C steps at the trim code given by --at b0, b1, b2
.param b0=0 b1=0 b2=0
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 {vdd*b0}
Vt1 trim1 0 {vdd*b1}
Vt2 trim2 0 {vdd*b2}
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
* signoff refuses a deck that never runs at the corner's temperature
op
let corner = 1000*v(vref)
echo "vref_corner_mv = $&corner"
* The sweep's first point is solved from a cold start. At the default reltol it lands up to
* 70 uV off the curve (fast_hot_high, -40 C), so the tolerance is that of the tc bench.
option reltol=1e-6
* 27 C is not on the 5 C grid, so the box TC takes VREF there from a point of its own. It is
* solved as the tc bench solves it, so that vref_trim_mv matches tc's at the same code.
option temp=27
op
let v27 = v(vref)
set v27_now = $&v27
dc temp -40 125 5
* the code rides along as a column, so the file says which code it holds
let trim_code = (v(trim0) + 2*v(trim1) + 4*v(trim2))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata vref_temp.dat v(vref) trim_code
let code = trim_code[0]
let trimmed = 1000*$v27_now
let box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/($v27_now*165)
echo "trim_code = $&code"
echo "vref_trim_mv = $&trimmed"
echo "tc_ppm = $&box"
.endc
.end

bandgap mc: untrimmed VREF at the middle code, one mismatch sample a run
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
* The core's nodes start near their working values at 27 C. With a nodeset on VBP and VBP4 alone,
* one sample at slow_cold_low settled through the transient fallback 10 mV below its operating point.
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6 v(xdut.vx1)=0.6 v(xdut.vx2)=0.6 v(xdut.vr4)=0.6 v(vref)=0.6
+ v(xdut.ve2)=0.055
.control
op
let vref = v(vref)
let offset_a1_uv = 1e6*(v(xdut.vx2) - v(xdut.vx1))
let offset_a2_uv = 1e6*(v(xdut.vr4) - v(xdut.vx1))
print vref offset_a1_uv offset_a2_uv
.endc
.end

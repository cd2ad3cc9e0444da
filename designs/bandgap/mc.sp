bandgap mc: untrimmed VREF at the middle code, one mismatch sample a run
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
* The nodeset holds the working point at 27 C, and a temperature sweep carries it to the corner's
* temperature. With an earlier form of the amplifier cells' schematic, which wrote M6 and CC as
* separate units, a plain op at the corner from this nodeset failed in 7 of 40 samples at
* fast_hot_high, where VX1 and VX2 lie near 0.45 V. Before the cells, with a nodeset on VBP and VBP4
* alone, one sample at slow_cold_low settled through the transient fallback 10 mV below its
* operating point. DET and the sources of MP4 and MP5 start near VDD, as at the working point; left
* at 0 V they put the start-up in its dead-state branch.
.nodeset v(xdut.vbp)={vdd-0.6} v(xdut.vbp4)={vdd-0.62} v(xdut.vx1)=0.6 v(xdut.vx2)=0.6 v(xdut.vr4)=0.6
+ v(vref)=0.6 v(xdut.ve2)=0.055 v(xdut.det)={vdd-0.02} v(xdut.vs4)={vdd-0.13} v(xdut.vs5)={vdd-0.13}
.control
set corner = $temp
let span = $corner - 27
let steps = 1 + floor(abs(span)/15)
let step = span/steps
let start = 27
* at 27 C the sweep starts one degree below, since a sweep of one point gives scalars
if abs(span) lt 0.5
 let start = $corner - 1
 let step = 1
end
dc temp $&start $corner $&step
let last = length(v(vref)) - 1
let vref = v(vref)[last]
let offset_a1_uv = 1e6*(v(xdut.vx2)[last] - v(xdut.vx1)[last])
let offset_a2_uv = 1e6*(v(xdut.vr4)[last] - v(xdut.vx1)[last])
print vref offset_a1_uv offset_a2_uv
.endc
.end

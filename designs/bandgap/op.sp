bandgap op: supply current, amplifier offsets, and A1 and A2 input-pair VDS at the bench supply and at 1.08 V
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
Viptat iptat load 0
XMload load load 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
op
let idd_ua = -1e6*i(vdd)
let vref_mv = 1000*v(vref)
let iptat_ua = 1e6*i(viptat)
let a1_x = v(xdut.xa1.x) - v(xdut.xa1.tail)
let a1_d = v(xdut.xa1.d1) - v(xdut.xa1.tail)
let vds_a1_mv = 1000*((a1_x + a1_d)/2 - abs(a1_x - a1_d)/2)
let a2_x = v(xdut.xa2.x) - v(xdut.xa2.tail)
let a2_d = v(xdut.xa2.d1) - v(xdut.xa2.tail)
let vds_a2_mv = 1000*((a2_x + a2_d)/2 - abs(a2_x - a2_d)/2)
* a dead block draws almost nothing, so its current must not pass the row
if v(vref) lt 0.3
 echo "the operating point is the dead state, VREF below 300 mV, so the supply current is printed as 1000 uA"
 let idd_ua = 1000
end
let offset_a1_uv = 1e6*(v(xdut.vx2) - v(xdut.vx1))
let offset_a2_uv = 1e6*(v(xdut.vr4) - v(xdut.vx1))
print idd_ua vref_mv iptat_ua vds_a1_mv vds_a2_mv offset_a1_uv offset_a2_uv
alter vdd dc = 1.08
alter vt2 dc = 1.08
op
let a1_x = v(xdut.xa1.x) - v(xdut.xa1.tail)
let a1_d = v(xdut.xa1.d1) - v(xdut.xa1.tail)
let vds_a1_low_mv = 1000*((a1_x + a1_d)/2 - abs(a1_x - a1_d)/2)
print vds_a1_low_mv
.endc
.end

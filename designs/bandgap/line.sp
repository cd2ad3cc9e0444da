bandgap line: VREF over VDD from 1.08 to 1.32 V
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
dc vdd 1.08 1.32 0.01
let dvref_mv = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
* a dead block has a flat VREF, so it must not pass the row
if vecmin(v(vref)) lt 0.3
 echo "the sweep reaches the dead state, VREF below 300 mV, so the change is printed as 1000 mV"
 let dvref_mv = 1000
end
let a1_x = v(xdut.xa1.x) - v(xdut.xa1.tail)
let a1_d = v(xdut.xa1.d1) - v(xdut.xa1.tail)
let vds_a1_least_mv = 1000*vecmin((a1_x + a1_d)/2 - abs(a1_x - a1_d)/2)
print dvref_mv vds_a1_least_mv
.endc
.end

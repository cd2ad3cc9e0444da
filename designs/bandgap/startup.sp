bandgap startup: VDD ramps in 1 us from all nodes at 0 V, with 20 pF and with 10 fF on VREF
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
* Under uic, ngspice starts the transient from the nodeset values unless a node has an .ic. Every
* nodeset node and every named node of the block therefore starts at 0 V here, and the same list
* is printed at the first time point. The numbered nodes inside the resistor strings have no .ic
* and start at 0 V under uic.
.ic v(vref)=0 v(iptat)=0 v(xdut.vbp)=0 v(xdut.vbp4)=0 v(xdut.vx1)=0 v(xdut.vx2)=0 v(xdut.ve2)=0
+ v(xdut.vr4)=0 v(xdut.xres.r2f)=0 v(xdut.vs4)=0 v(xdut.vs5)=0 v(xdut.nb)=0 v(xdut.det)=0
+ v(xdut.vs1)=0 v(xdut.vs2)=0 v(xdut.xres.tap)=0 v(xdut.xres.sw0)=0 v(xdut.xres.sw1)=0 v(xdut.xres.sw2)=0
+ v(xdut.xa1.d1)=0 v(xdut.xa1.x)=0 v(xdut.xa1.tail)=0 v(xdut.xa1.z)=0
+ v(xdut.xa2.d1)=0 v(xdut.xa2.x)=0 v(xdut.xa2.tail)=0 v(xdut.xa2.z)=0
.control
set nodes = ( vref iptat xdut.vbp xdut.vbp4 xdut.vx1 xdut.vx2 xdut.ve2 xdut.vr4 xdut.xres.r2f xdut.vs4 xdut.vs5 xdut.nb xdut.det xdut.vs1 xdut.vs2 xdut.xres.tap xdut.xres.sw0 xdut.xres.sw1 xdut.xres.sw2 xdut.xa1.d1 xdut.xa1.x xdut.xa1.tail xdut.xa1.z xdut.xa2.d1 xdut.xa2.x xdut.xa2.tail xdut.xa2.z )
* working operating point, at the end of the ramp
op
let working = v(vref)
set vref_working = $&working
let vref_working_mv = 1000*working
print vref_working_mv
* signoff judges every value printed under a name, so the row takes the later of the two loads
foreach load 20p 10f
 alter cref $load
 tran 10n 40u 0 20n uic
 echo "load on VREF: $load"
 foreach node $nodes
  let first_point_mv = 1000*abs(v($node)[0])
  echo "first time point at $node"
  print first_point_mv
 end
 * the last time outside the band; the transient's length if VREF ends outside it
 let outside = abs(v(vref) - $vref_working) gt 0.01*$vref_working
 let settle_us = 1e6*vecmax(time*outside)
 let peak_mv = 1000*vecmax(v(vref))
 let vref_end_mv = 1000*v(vref)[length(v(vref)) - 1]
 print settle_us peak_mv vref_end_mv
end
.endc
.end

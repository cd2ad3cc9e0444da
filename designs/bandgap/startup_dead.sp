bandgap startup from the dead state: VBP and VBP4 at VDD, the supply already up, 20 pF and 10 fF on VREF
Vdd vdd 0 dc {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
* The .ic holds VBP and VBP4 at VDD while ngspice finds the transient's initial point, so every
* PMOS source is off, and releases them at the first step. Without uic the .ic also reaches every
* piece of an extracted net. The start-up circuit already acts in that initial point.
.ic v(xdut.vbp)={vdd} v(xdut.vbp4)={vdd}
.control
op
let working = v(vref)
set vref_working = $&working
let supply = v(vdd)
set supply = $&supply
let vref_working_mv = 1000*working
print vref_working_mv
foreach load 20p 10f
 alter cref $load
 tran 10n 40u 0 20n
 echo "load on VREF: $load"
 * distance from the dead state at the first time point
 let first_point_mv = 1000*abs(v(vdd)[0] - $supply)
 echo "first time point, VDD against its DC value"
 print first_point_mv
 foreach gate xdut.vbp xdut.vbp4
  let first_point_mv = 1000*abs(v(vdd)[0] - v($gate)[0])
  echo "first time point, VDD against $gate"
  print first_point_mv
 end
 foreach source xdut.vs4 xdut.vs5
  let first_point_mv = 1000*abs(v($source)[0] - v(xdut.vbp4)[0])
  echo "first time point, $source against xdut.vbp4"
  print first_point_mv
 end
 let outside = abs(v(vref) - $vref_working) gt 0.01*$vref_working
 let settle_us = 1e6*vecmax(time*outside)
 let peak_mv = 1000*vecmax(v(vref))
 let vref_end_mv = 1000*v(vref)[length(v(vref)) - 1]
 print settle_us peak_mv vref_end_mv
end
.endc
.end

bandgap startup: VDD ramps in 1 us from all nodes at 0 V, 20 pF on VREF
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
* working operating point, at the end of the ramp
op
let working = v(vref)
set vref_working = $&working
tran 10n 40u 0 20n uic
* the last time outside the band; the transient's length if VREF ends outside it
let outside = abs(v(vref) - $vref_working) gt 0.01*$vref_working
let settle_us = 1e6*vecmax(time*outside)
let vref_working_mv = 1000*$vref_working
let vref_end_mv = 1000*v(vref)[length(v(vref)) - 1]
print settle_us vref_working_mv vref_end_mv
.endc
.end

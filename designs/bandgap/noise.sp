bandgap noise: VREF noise integrated from 10 Hz to 100 kHz, middle trim code, with 20 pF and with 10 fF on VREF
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
op
if v(vref) lt 0.3
 set dead
end
* VREF's source resistance and 20 pF form a pole near 74 kHz, inside the band, so the gate load gives the larger figure.
* signoff judges every value printed under a name, so the row takes the larger of the two.
foreach load 20p 10f
 alter cref $load
 echo "load on VREF: $load"
 * ngspice integrates the output density itself; onoise_total is already rms, in V
 noise v(vref) vdd dec 20 10 100k
 * the sweep's totals are the current plot, and its density the plot before it
 let vn_uvrms = 1e6*onoise_total
 * a dead block is quiet, so its noise must not pass the row
 if $?dead
  echo "the operating point is the dead state, VREF below 300 mV, so the noise is printed as 1000 uV"
  let vn_uvrms = 1000
 end
 print vn_uvrms
 setplot previous
 * meas does not work on a noise plot, so the 1 kHz point is picked from the sweep
 let vn_1khz_nv = 1e9*vecmax(onoise_spectrum*(abs(frequency - 1e3) lt 1))
 print vn_1khz_nv
end
.endc
.end

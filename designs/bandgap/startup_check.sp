bandgap start-up check at tt: a plain transient from 0 V with no uic and no nodeset, 20 pF on VREF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ota/ota_a1.spice
.include ../ota/ota_a2.spice
.include bandgap_src.spice
.include bandgap_copy.spice
.include bandgap_npn.spice
.include bandgap_res.spice
.include bandgap.spice
.temp 27
.param vdd=1.2
Vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Et2 trim2 0 vdd 0 1
* held at 0 V while the initial point is found, which with VDD at 0 V is the zero state anyway
.ic v(xdut.vbp)=0 v(xdut.vbp4)=0
.control
* 60 us, so that the final value is read well after the startup bench's 40 us
tran 10n 60u 0 20n
meas tran vdd_start_v find v(vdd) at=0
meas tran vbp_start_v find v(xdut.vbp) at=0
meas tran vref_final_v avg v(vref) from=55u to=60u
* the last crossing of either edge of the 1 % band; an edge that VREF never crosses gives 0
let high = 1.01*vref_final_v
let low = 0.99*vref_final_v
let last_high_s = 0
let last_low_s = 0
meas tran last_high_s when v(vref)=$&high cross=last
meas tran last_low_s when v(vref)=$&low cross=last
let settle_us = 1e6*last_low_s
if last_high_s gt last_low_s
 let settle_us = 1e6*last_high_s
end
* VREF that crosses neither edge never entered the band from below or above, and is given the
* transient's length
if last_high_s eq 0 and last_low_s eq 0
 echo "VREF crosses neither edge of the band, so settle_us is the transient's length"
 let settle_us = 60
end
let vref_final_mv = 1000*vref_final_v
print vref_final_mv settle_us
.endc
.end

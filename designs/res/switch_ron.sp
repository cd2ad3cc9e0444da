On-resistance times width of the trim switch, sg13_lv_nmos at L = 0.3 um, 10 mV across it
* corner.inc sets the MOS corner, the temperature and the gate voltage vg
.include corner.inc
XM d g 0 0 sg13_lv_nmos w=1u l=0.3u ng=1
Vg g 0 {vg}
Vd d 0 0.01
.control
op
let ron_width_ohm_um = 0.01/(-i(vd))
print ron_width_ohm_um
.endc
.end

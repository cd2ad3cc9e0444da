bandgap psrr: rejection of a small signal on VDD at VREF, middle trim code
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
* a high trim bit comes from logic on the same supply, so it carries the ripple too
Et2 trim2 0 vdd 0 1
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
op
if v(vref) lt 0.3
 set dead
end
* the largest load filters the ripple, so the lightest one sets the figure at 1 MHz
ac dec 10 1 10meg
meas ac vref_dc_db find vdb(vref) at=1
meas ac full_load_1mhz_db find vdb(vref) at=1e6
alter cref 1p
ac dec 10 1 10meg
meas ac light_load_1mhz_db find vdb(vref) at=1e6
* the first sweep's measures stay in its own plot
let psrr_dc_db = -ac1.vref_dc_db
let psrr_full_load_db = -ac1.full_load_1mhz_db
let psrr_light_load_db = -light_load_1mhz_db
let psrr_1mhz_db = psrr_full_load_db
if psrr_light_load_db lt psrr_full_load_db
 let psrr_1mhz_db = psrr_light_load_db
end
* a dead block passes nothing from the supply, so its rejection must not pass the row
if $?dead
 echo "the operating point is the dead state, VREF below 300 mV, so the rejection is printed as 0 dB"
 let psrr_dc_db = 0
 let psrr_1mhz_db = 0
end
print psrr_dc_db psrr_full_load_db psrr_light_load_db psrr_1mhz_db
.endc
.end

bandgap offset gain: a DC source in series with A1's non-inverting input, swept over +-1 mV
* bandgap_offset is the bandgap with XA1's VX2 input moved to A1_INP and both nets made ports;
* lucprim.model.hand writes it from the schematic
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 vx2 a1_inp bandgap_offset
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
* code 4, the code chosen at tt in doc/bandgap_trim.md
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
* the positive end on VX2, so a positive vos adds to the voltage across R1
Vos vx2 a1_inp dc 0
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
dc vos -1m 1m 1m
let vref_mv = 1000*v(vref)[1]
let offset_gain = (v(vref)[2] - v(vref)[0])/2m
let offset_gain_low = (v(vref)[1] - v(vref)[0])/1m
let offset_gain_high = (v(vref)[2] - v(vref)[1])/1m
let r1_drop_mv = 1000*v(xdut.ve2)[1]
print vref_mv offset_gain offset_gain_low offset_gain_high r1_drop_mv
.endc
.end

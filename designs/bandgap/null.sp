bandgap null: the nulling resistors of A1 and A2 against 1/gm6, schematic only
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
op
let null_a1_kohm = 1e-3/@n.xdut.xa1.xmz.nsg13_lv_pmos[gds]
let inverse_gm6_a1_kohm = 1e-3/@n.xdut.xa1.xm6.nsg13_lv_pmos[gm]
let null_a2_kohm = 1e-3/@n.xdut.xa2.xmz.nsg13_lv_pmos[gds]
let inverse_gm6_a2_kohm = 1e-3/@n.xdut.xa2.xm6.nsg13_lv_pmos[gm]
print null_a1_kohm inverse_gm6_a1_kohm null_a2_kohm inverse_gm6_a2_kohm
.endc
.end

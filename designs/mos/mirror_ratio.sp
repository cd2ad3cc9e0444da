Output current of every mirror output against its share of the reference current, outputs at the reference's drain voltage
* PMOS 1:1:2, 4/1 um units, reference 5 uA
Vdd vdd 0 {vdd}
XP pd0 pd1 pd2 pd0 vdd vdd mirror_pmos_1_1_2_w4_l1
IP pd0 0 5u
EP1 px1 0 pd0 0 1
VP1 px1 pd1 0
EP2 px2 0 pd0 0 1
VP2 px2 pd2 0
* NMOS 1:4, 2/2 um units, reference 2 uA
XN nd0 nd1 nd0 0 0 mirror_nmos_1_4_w2_l2
IN vdd nd0 2u
EN1 nx1 0 nd0 0 1
VN1 nx1 nd1 0
* NMOS 2:1:1, 0.5/0.13 um units, reference 10 uA
XS sd0 sd1 sd2 sd0 0 0 mirror_nmos_2_1_1_w0p5_l0p13
IS vdd sd0 10u
ES1 sx1 0 sd0 0 1
VS1 sx1 sd1 0
ES2 sx2 0 sd0 0 1
VS2 sx2 sd2 0
.control
op
let pmos_d1 = -i(vp1) / 5u
let pmos_d2 = -i(vp2) / (2 * 5u)
let nmos_d1 = i(vn1) / (4 * 2u)
let short_d1 = i(vs1) / (0.5 * 10u)
let short_d2 = i(vs2) / (0.5 * 10u)
let mirror_pmos_1_1_2_error_pct = 100 * max(abs(pmos_d1 - 1), abs(pmos_d2 - 1))
let mirror_nmos_1_4_error_pct = 100 * abs(nmos_d1 - 1)
let mirror_nmos_2_1_1_error_pct = 100 * max(abs(short_d1 - 1), abs(short_d2 - 1))
print pmos_d1 pmos_d2 nmos_d1 short_d1 short_d2
print mirror_pmos_1_1_2_error_pct mirror_nmos_1_4_error_pct mirror_nmos_2_1_1_error_pct
* gm/I of the reference, as the change of ln(I) over the change of its gate voltage for 1 % more current
let pmos_gate = v(pd0)
let nmos_gate = v(nd0)
let short_gate = v(sd0)
alter ip dc = 5.05u
alter in dc = 2.02u
alter is dc = 10.1u
op
let pmos_gm_over_i = ln(1.01) / (op1.pmos_gate - v(pd0))
let nmos_gm_over_i = ln(1.01) / (v(nd0) - op1.nmos_gate)
let short_gm_over_i = ln(1.01) / (v(sd0) - op1.short_gate)
print pmos_gm_over_i nmos_gm_over_i short_gm_over_i
.endc
.end

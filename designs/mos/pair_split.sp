Current split of every pair, at equal gates and with 10 mV between the gates in the sense that turns half A on harder
.param tail=10u dv=10m
Vdd vdd 0 {vdd}
* NMOS pairs: tail to ground, gates at 0.7 V, drains at the supply
Vgn gn 0 0.7
Egna gna gn dvn 0 0.5
Egnb gnb gn dvn 0 -0.5
Vdvn dvn 0 0
XNA nada nadb gna gnb nas 0 pair_nmos_abba_4_w2_l1
INA nas 0 {tail}
VNAA vdd nada 0
VNAB vdd nadb 0
XNQ nqda nqdb gna gnb nqs 0 pair_nmos_quad_2_w1_l0p13
INQ nqs 0 {tail}
VNQA vdd nqda 0
VNQB vdd nqdb 0
* PMOS pairs: tail from the supply, gates 0.7 V below it, drains at ground
Vgp vdd gp 0.7
Egpa gpa gp dvn 0 -0.5
Egpb gpb gp dvn 0 0.5
XPB pbda pbdb gpa gpb pbs vdd pair_pmos_abab_3_w4_l0p5
IPB vdd pbs {tail}
VPBA pbda 0 0
VPBB pbdb 0 0
XPQ pqda pqdb gpa gpb pqs vdd pair_pmos_quad_4_w2_l2
IPQ vdd pqs {tail}
VPQA pqda 0 0
VPQB pqdb 0 0
.control
op
let nmos_abba_balance_pct = 100 * abs(i(vnaa) - i(vnab)) / (i(vnaa) + i(vnab))
let nmos_quad_balance_pct = 100 * abs(i(vnqa) - i(vnqb)) / (i(vnqa) + i(vnqb))
let pmos_abab_balance_pct = 100 * abs(i(vpba) - i(vpbb)) / (i(vpba) + i(vpbb))
let pmos_quad_balance_pct = 100 * abs(i(vpqa) - i(vpqb)) / (i(vpqa) + i(vpqb))
print nmos_abba_balance_pct nmos_quad_balance_pct pmos_abab_balance_pct pmos_quad_balance_pct
alter vdvn dc = 10m
op
let nmos_abba_split = (i(vnaa) - i(vnab)) / (i(vnaa) + i(vnab))
let nmos_quad_split = (i(vnqa) - i(vnqb)) / (i(vnqa) + i(vnqb))
let pmos_abab_split = (i(vpba) - i(vpbb)) / (i(vpba) + i(vpbb))
let pmos_quad_split = (i(vpqa) - i(vpqb)) / (i(vpqa) + i(vpqb))
print nmos_abba_split nmos_quad_split pmos_abab_split pmos_quad_split
.endc
.end

bandgap npn pair alone: VREF spread from the npn13G2 units, 1 against 8 and 16 against 128
* Each core has an ideal amplifier, ideal current copies and ideal resistors at the bandgap's
* values (R1 at the middle code, R2 22 units, R4 38.33 units), so only the npn units carry mismatch.
* The copies follow max(control, 0) uA with a smooth knee of 1 nA, so the ideal loop has no
* zero-current solution.
.lib cornerHBT.lib hbt_typ_mismatch
.param r1=24.263k r2=108.93k r4=189.79k
* 1 against 8 units
Ea1 control1 0 x1_1 x2_1 1e6
B1_1 0 x1_1 I = 0.5u*(v(control1) + sqrt(v(control1)^2 + 1e-6))
B2_1 0 x2_1 I = 0.5u*(v(control1) + sqrt(v(control1)^2 + 1e-6))
R1_1 e2_1 0 {r1}
XQ1_1_1 x1_1 x1_1 0 0 npn13G2 Nx=1
XQ2_1_1 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_2 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_3 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_4 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_5 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_6 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_7 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
XQ2_1_8 x2_1 x2_1 e2_1 0 npn13G2 Nx=1
* 16 against 128 units
Ea16 control16 0 x1_16 x2_16 1e6
B1_16 0 x1_16 I = 0.5u*(v(control16) + sqrt(v(control16)^2 + 1e-6))
B2_16 0 x2_16 I = 0.5u*(v(control16) + sqrt(v(control16)^2 + 1e-6))
R1_16 e2_16 0 {r1}
XQ1_16_1 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_2 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_3 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_4 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_5 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_6 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_7 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_8 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_9 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_10 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_11 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_12 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_13 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_14 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_15 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ1_16_16 x1_16 x1_16 0 0 npn13G2 Nx=1
XQ2_16_1 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_2 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_3 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_4 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_5 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_6 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_7 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_8 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_9 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_10 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_11 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_12 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_13 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_14 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_15 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_16 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_17 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_18 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_19 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_20 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_21 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_22 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_23 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_24 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_25 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_26 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_27 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_28 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_29 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_30 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_31 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_32 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_33 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_34 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_35 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_36 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_37 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_38 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_39 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_40 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_41 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_42 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_43 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_44 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_45 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_46 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_47 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_48 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_49 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_50 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_51 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_52 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_53 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_54 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_55 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_56 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_57 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_58 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_59 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_60 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_61 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_62 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_63 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_64 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_65 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_66 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_67 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_68 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_69 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_70 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_71 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_72 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_73 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_74 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_75 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_76 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_77 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_78 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_79 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_80 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_81 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_82 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_83 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_84 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_85 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_86 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_87 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_88 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_89 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_90 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_91 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_92 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_93 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_94 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_95 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_96 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_97 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_98 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_99 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_100 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_101 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_102 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_103 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_104 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_105 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_106 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_107 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_108 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_109 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_110 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_111 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_112 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_113 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_114 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_115 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_116 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_117 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_118 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_119 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_120 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_121 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_122 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_123 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_124 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_125 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_126 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_127 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
XQ2_16_128 x2_16 x2_16 e2_16 0 npn13G2 Nx=1
Bvref1 vref1 0 V = r2*(1e-6*v(control1) + v(x1_1)/r4)
Bvref16 vref16 0 V = r2*(1e-6*v(control16) + v(x1_16)/r4)
.nodeset v(control1)=2 v(control16)=2
.control
set num_threads=1
setseed 1
let runs = 200
let vref_n1 = vector(runs)
let vref_n16 = vector(runs)
let vbe1_n1 = vector(runs)
let vbe1_n16 = vector(runs)
let index = 0
while index lt runs
  mc_source
  op
  let vref_n1[index] = v(vref1)
  let vref_n16[index] = v(vref16)
  let vbe1_n1[index] = v(x1_1)
  let vbe1_n16[index] = v(x1_16)
  let index = index + 1
end
let sigma_vref_n1_mv = 1000*sqrt(mean((vref_n1 - mean(vref_n1))^2))
let sigma_vref_n16_mv = 1000*sqrt(mean((vref_n16 - mean(vref_n16))^2))
let sigma_vbe1_n1_mv = 1000*sqrt(mean((vbe1_n1 - mean(vbe1_n1))^2))
let sigma_vbe1_n16_mv = 1000*sqrt(mean((vbe1_n16 - mean(vbe1_n16))^2))
let mean_vref_n16_mv = 1000*mean(vref_n16)
print sigma_vref_n1_mv sigma_vref_n16_mv sigma_vbe1_n1_mv sigma_vbe1_n16_mv mean_vref_n16_mv
.endc
.end

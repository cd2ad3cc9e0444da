bandgap npn pair alone: VREF spread from the npn13G2 units, 1 against 8, 16 against 128 and 25 against 200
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
* 25 against 200 units
Ea25 control25 0 x1_25 x2_25 1e6
B1_25 0 x1_25 I = 0.5u*(v(control25) + sqrt(v(control25)^2 + 1e-6))
B2_25 0 x2_25 I = 0.5u*(v(control25) + sqrt(v(control25)^2 + 1e-6))
R1_25 e2_25 0 {r1}
XQ1_25_1 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_2 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_3 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_4 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_5 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_6 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_7 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_8 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_9 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_10 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_11 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_12 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_13 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_14 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_15 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_16 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_17 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_18 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_19 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_20 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_21 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_22 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_23 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_24 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ1_25_25 x1_25 x1_25 0 0 npn13G2 Nx=1
XQ2_25_1 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_2 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_3 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_4 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_5 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_6 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_7 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_8 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_9 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_10 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_11 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_12 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_13 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_14 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_15 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_16 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_17 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_18 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_19 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_20 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_21 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_22 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_23 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_24 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_25 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_26 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_27 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_28 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_29 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_30 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_31 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_32 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_33 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_34 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_35 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_36 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_37 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_38 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_39 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_40 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_41 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_42 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_43 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_44 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_45 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_46 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_47 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_48 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_49 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_50 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_51 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_52 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_53 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_54 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_55 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_56 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_57 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_58 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_59 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_60 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_61 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_62 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_63 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_64 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_65 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_66 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_67 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_68 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_69 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_70 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_71 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_72 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_73 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_74 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_75 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_76 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_77 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_78 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_79 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_80 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_81 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_82 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_83 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_84 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_85 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_86 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_87 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_88 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_89 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_90 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_91 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_92 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_93 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_94 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_95 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_96 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_97 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_98 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_99 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_100 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_101 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_102 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_103 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_104 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_105 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_106 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_107 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_108 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_109 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_110 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_111 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_112 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_113 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_114 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_115 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_116 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_117 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_118 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_119 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_120 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_121 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_122 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_123 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_124 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_125 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_126 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_127 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_128 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_129 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_130 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_131 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_132 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_133 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_134 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_135 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_136 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_137 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_138 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_139 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_140 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_141 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_142 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_143 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_144 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_145 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_146 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_147 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_148 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_149 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_150 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_151 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_152 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_153 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_154 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_155 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_156 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_157 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_158 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_159 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_160 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_161 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_162 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_163 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_164 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_165 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_166 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_167 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_168 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_169 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_170 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_171 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_172 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_173 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_174 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_175 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_176 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_177 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_178 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_179 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_180 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_181 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_182 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_183 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_184 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_185 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_186 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_187 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_188 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_189 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_190 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_191 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_192 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_193 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_194 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_195 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_196 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_197 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_198 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_199 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
XQ2_25_200 x2_25 x2_25 e2_25 0 npn13G2 Nx=1
Bvref1 vref1 0 V = r2*(1e-6*v(control1) + v(x1_1)/r4)
Bvref16 vref16 0 V = r2*(1e-6*v(control16) + v(x1_16)/r4)
Bvref25 vref25 0 V = r2*(1e-6*v(control25) + v(x1_25)/r4)
.nodeset v(control1)=2 v(control16)=2 v(control25)=2
.control
set num_threads=1
setseed 1
let runs = 200
let vref_n1 = vector(runs)
let vref_n16 = vector(runs)
let vref_n25 = vector(runs)
let vref_n1_hot = vector(runs)
let vref_n16_hot = vector(runs)
let vref_n25_hot = vector(runs)
let vbe1_n1 = vector(runs)
let vbe1_n16 = vector(runs)
let vbe1_n25 = vector(runs)
let vbe1_n1_hot = vector(runs)
let vbe1_n16_hot = vector(runs)
let vbe1_n25_hot = vector(runs)
let index = 0
while index lt runs
  mc_source
  op
  let vref_n1[index] = v(vref1)
  let vref_n16[index] = v(vref16)
  let vref_n25[index] = v(vref25)
  let vbe1_n1[index] = v(x1_1)
  let vbe1_n16[index] = v(x1_16)
  let vbe1_n25[index] = v(x1_25)
  * an op at 125 C from the netlist's own starting guess does not converge in this loop,
  * so each sample is carried up from its 27 C solution
  dc temp 27 125 9.8
  let last = length(v(vref1)) - 1
  let vref_n1_hot[index] = v(vref1)[last]
  let vref_n16_hot[index] = v(vref16)[last]
  let vref_n25_hot[index] = v(vref25)[last]
  let vbe1_n1_hot[index] = v(x1_1)[last]
  let vbe1_n16_hot[index] = v(x1_16)[last]
  let vbe1_n25_hot[index] = v(x1_25)[last]
  let index = index + 1
end
let sigma_vref_n1_mv = 1000*sqrt(mean((vref_n1 - mean(vref_n1))^2))
let sigma_vref_n16_mv = 1000*sqrt(mean((vref_n16 - mean(vref_n16))^2))
let sigma_vref_n25_mv = 1000*sqrt(mean((vref_n25 - mean(vref_n25))^2))
let sigma_vbe1_n1_mv = 1000*sqrt(mean((vbe1_n1 - mean(vbe1_n1))^2))
let sigma_vbe1_n16_mv = 1000*sqrt(mean((vbe1_n16 - mean(vbe1_n16))^2))
let sigma_vbe1_n25_mv = 1000*sqrt(mean((vbe1_n25 - mean(vbe1_n25))^2))
let mean_vref_n1_mv = 1000*mean(vref_n1)
let mean_vref_n16_mv = 1000*mean(vref_n16)
let mean_vref_n25_mv = 1000*mean(vref_n25)
let sigma_vref_n1_hot_mv = 1000*sqrt(mean((vref_n1_hot - mean(vref_n1_hot))^2))
let sigma_vref_n16_hot_mv = 1000*sqrt(mean((vref_n16_hot - mean(vref_n16_hot))^2))
let sigma_vref_n25_hot_mv = 1000*sqrt(mean((vref_n25_hot - mean(vref_n25_hot))^2))
let sigma_vbe1_n1_hot_mv = 1000*sqrt(mean((vbe1_n1_hot - mean(vbe1_n1_hot))^2))
let sigma_vbe1_n16_hot_mv = 1000*sqrt(mean((vbe1_n16_hot - mean(vbe1_n16_hot))^2))
let sigma_vbe1_n25_hot_mv = 1000*sqrt(mean((vbe1_n25_hot - mean(vbe1_n25_hot))^2))
let mean_vref_n1_hot_mv = 1000*mean(vref_n1_hot)
let mean_vref_n16_hot_mv = 1000*mean(vref_n16_hot)
let mean_vref_n25_hot_mv = 1000*mean(vref_n25_hot)
print sigma_vref_n1_mv sigma_vref_n16_mv sigma_vref_n25_mv
print sigma_vbe1_n1_mv sigma_vbe1_n16_mv sigma_vbe1_n25_mv
print mean_vref_n1_mv mean_vref_n16_mv mean_vref_n25_mv
print sigma_vref_n1_hot_mv sigma_vref_n16_hot_mv sigma_vref_n25_hot_mv
print sigma_vbe1_n1_hot_mv sigma_vbe1_n16_hot_mv sigma_vbe1_n25_hot_mv
print mean_vref_n1_hot_mv mean_vref_n16_hot_mv mean_vref_n25_hot_mv
.endc
.end

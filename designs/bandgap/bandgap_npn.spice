.subckt bandgap_npn VX1 VSS_Q1 VX2 VE2 VSS
* Q1, 25 units, emitters on their own return
XQ1_1 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_2 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_3 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_4 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_5 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_6 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_7 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_8 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_9 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_10 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_11 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_12 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_13 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_14 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_15 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_16 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_17 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_18 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_19 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_20 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_21 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_22 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_23 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_24 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
XQ1_25 VX1 VX1 VSS_Q1 VSS npn13G2 Nx=1
* Q2, 200 units
XQ2_1 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_2 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_3 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_4 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_5 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_6 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_7 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_8 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_9 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_10 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_11 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_12 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_13 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_14 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_15 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_16 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_17 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_18 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_19 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_20 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_21 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_22 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_23 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_24 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_25 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_26 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_27 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_28 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_29 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_30 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_31 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_32 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_33 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_34 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_35 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_36 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_37 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_38 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_39 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_40 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_41 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_42 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_43 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_44 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_45 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_46 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_47 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_48 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_49 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_50 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_51 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_52 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_53 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_54 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_55 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_56 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_57 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_58 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_59 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_60 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_61 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_62 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_63 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_64 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_65 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_66 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_67 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_68 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_69 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_70 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_71 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_72 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_73 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_74 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_75 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_76 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_77 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_78 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_79 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_80 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_81 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_82 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_83 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_84 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_85 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_86 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_87 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_88 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_89 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_90 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_91 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_92 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_93 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_94 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_95 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_96 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_97 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_98 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_99 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_100 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_101 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_102 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_103 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_104 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_105 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_106 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_107 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_108 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_109 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_110 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_111 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_112 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_113 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_114 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_115 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_116 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_117 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_118 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_119 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_120 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_121 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_122 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_123 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_124 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_125 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_126 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_127 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_128 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_129 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_130 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_131 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_132 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_133 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_134 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_135 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_136 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_137 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_138 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_139 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_140 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_141 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_142 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_143 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_144 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_145 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_146 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_147 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_148 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_149 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_150 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_151 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_152 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_153 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_154 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_155 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_156 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_157 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_158 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_159 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_160 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_161 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_162 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_163 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_164 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_165 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_166 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_167 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_168 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_169 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_170 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_171 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_172 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_173 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_174 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_175 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_176 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_177 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_178 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_179 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_180 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_181 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_182 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_183 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_184 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_185 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_186 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_187 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_188 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_189 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_190 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_191 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_192 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_193 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_194 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_195 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_196 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_197 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_198 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_199 VX2 VX2 VE2 VSS npn13G2 Nx=1
XQ2_200 VX2 VX2 VE2 VSS npn13G2 Nx=1
.ends bandgap_npn

.subckt mirror_nmos_1_4_w2_l2 D0 D1 G S VSS
XD1_1 D1 G S VSS sg13_lv_nmos w=2u l=2u ng=1
XD1_2 D1 G S VSS sg13_lv_nmos w=2u l=2u ng=1
XD0_1 D0 G S VSS sg13_lv_nmos w=2u l=2u ng=1
XD1_3 D1 G S VSS sg13_lv_nmos w=2u l=2u ng=1
XD1_4 D1 G S VSS sg13_lv_nmos w=2u l=2u ng=1
.ends mirror_nmos_1_4_w2_l2

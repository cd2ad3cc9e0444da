.subckt mirror_nmos_2_1_1_w0p5_l0p13 D0 D1 D2 G S VSS
XD0_1 D0 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1_1 D1 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2_1 D2 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD0_2 D0 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD0_3 D0 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2_2 D2 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1_2 D1 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD0_4 D0 G S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends mirror_nmos_2_1_1_w0p5_l0p13

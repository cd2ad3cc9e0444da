.subckt mirror_pmos_1_1_2_w4_l1 D0 D1 D2 G S VDD
XDUMMY_1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XD2_1 D2 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD0_1 D0 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD1_1 D1 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD2_2 D2 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD2_3 D2 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD1_2 D1 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD0_2 D0 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XD2_4 D2 G S VDD sg13_lv_pmos w=4u l=1u ng=1
XDUMMY_2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1
.ends mirror_pmos_1_1_2_w4_l1

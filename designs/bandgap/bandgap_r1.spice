.subckt bandgap_r1 TOP BOTTOM TRIM0 TRIM1 TRIM2 VSS
* fixed part R1A and trimmed part R1B
XR1A_1 TOP R1A_1 VSS rppd w=1u l=19u
XR1A_2 R1A_1 R1A_2 VSS rppd w=1u l=19u
XR1A_3 R1A_2 TAP VSS rppd w=1u l=19u
XR1B_1 TAP R1B_1 VSS rppd w=1u l=19u
XR1B_2 R1B_1 BOTTOM VSS rppd w=1u l=19u
* trim bit 0
XRT0_1 TAP RT0_1 VSS rppd w=1u l=19u
XRT0_2 RT0_1 RT0_2 VSS rppd w=1u l=19u
XRT0_3 RT0_2 RT0_3 VSS rppd w=1u l=19u
XRT0_4 RT0_3 RT0_4 VSS rppd w=1u l=19u
XRT0_5 RT0_4 RT0_5 VSS rppd w=1u l=19u
XRT0_6 RT0_5 RT0_6 VSS rppd w=1u l=19u
XRT0_7 RT0_6 RT0_7 VSS rppd w=1u l=19u
XRT0_8 RT0_7 RT0_8 VSS rppd w=1u l=19u
XRT0_9 RT0_8 RT0_9 VSS rppd w=1u l=19u
XRT0_10 RT0_9 RT0_10 VSS rppd w=1u l=19u
XRT0_11 RT0_10 RT0_11 VSS rppd w=1u l=19u
XRT0_12 RT0_11 RT0_12 VSS rppd w=1u l=19u
XRT0_13 RT0_12 RT0_13 VSS rppd w=1u l=19u
XRT0_14 RT0_13 RT0_14 VSS rppd w=1u l=19u
XRT0_15 RT0_14 RT0_15 VSS rppd w=1u l=19u
XRT0_16 RT0_15 RT0_16 VSS rppd w=1u l=19u
XRT0_17 RT0_16 RT0_17 VSS rppd w=1u l=19u
XRT0_18 RT0_17 RT0_18 VSS rppd w=1u l=19u
XRT0_19 RT0_18 RT0_19 VSS rppd w=1u l=19u
XRT0_20 RT0_19 RT0_20 VSS rppd w=1u l=19u
XRT0_21 RT0_20 RT0_21 VSS rppd w=1u l=19u
XRT0_22 RT0_21 RT0_22 VSS rppd w=1u l=19u
XRT0_23 RT0_22 RT0_23 VSS rppd w=1u l=19u
XRT0_24 RT0_23 RT0_24 VSS rppd w=1u l=19u
XRT0_25 RT0_24 RT0_25 VSS rppd w=1u l=19u
XRT0_26 RT0_25 RT0_26 VSS rppd w=1u l=19u
XRT0_27 RT0_26 RT0_27 VSS rppd w=1u l=19u
XRT0_28 RT0_27 RT0_28 VSS rppd w=1u l=19u
XRT0_29 RT0_28 RT0_29 VSS rppd w=1u l=19u
XRT0_30 RT0_29 RT0_30 VSS rppd w=1u l=19u
XRT0_31 RT0_30 RT0_31 VSS rppd w=1u l=19u
XRT0_32 RT0_31 RT0_32 VSS rppd w=1u l=19u
XRT0_33 RT0_32 RT0_33 VSS rppd w=1u l=19u
XRT0_34 RT0_33 RT0_34 VSS rppd w=1u l=19u
XRT0_35 RT0_34 RT0_35 VSS rppd w=1u l=19u
XRT0_36 RT0_35 RT0_36 VSS rppd w=1u l=19u
XRT0_37 RT0_36 RT0_37 VSS rppd w=1u l=19u
XRT0_38 RT0_37 RT0_38 VSS rppd w=1u l=19u
XRT0_39 RT0_38 RT0_39 VSS rppd w=1u l=19u
XRT0_40 RT0_39 RT0_40 VSS rppd w=1u l=19u
XRT0_41 RT0_40 RT0_41 VSS rppd w=1u l=19u
XRT0_42 RT0_41 RT0_42 VSS rppd w=1u l=19u
XRT0_43 RT0_42 RT0_43 VSS rppd w=1u l=19u
XRT0_44 RT0_43 RT0_44 VSS rppd w=1u l=19u
XRT0_45 RT0_44 RT0_45 VSS rppd w=1u l=19u
XRT0_46 RT0_45 RT0_46 VSS rppd w=1u l=19u
XRT0_47 RT0_46 RT0_47 VSS rppd w=1u l=19u
XRT0_48 RT0_47 SW0 VSS rppd w=1u l=19u
XMT0 SW0 TRIM0 BOTTOM VSS sg13_lv_nmos w=0.25u l=0.3u ng=1
* trim bit 1
XRT1_1 TAP RT1_1 VSS rppd w=1u l=19u
XRT1_2 RT1_1 RT1_2 VSS rppd w=1u l=19u
XRT1_3 RT1_2 RT1_3 VSS rppd w=1u l=19u
XRT1_4 RT1_3 RT1_4 VSS rppd w=1u l=19u
XRT1_5 RT1_4 RT1_5 VSS rppd w=1u l=19u
XRT1_6 RT1_5 RT1_6 VSS rppd w=1u l=19u
XRT1_7 RT1_6 RT1_7 VSS rppd w=1u l=19u
XRT1_8 RT1_7 RT1_8 VSS rppd w=1u l=19u
XRT1_9 RT1_8 RT1_9 VSS rppd w=1u l=19u
XRT1_10 RT1_9 RT1_10 VSS rppd w=1u l=19u
XRT1_11 RT1_10 RT1_11 VSS rppd w=1u l=19u
XRT1_12 RT1_11 RT1_12 VSS rppd w=1u l=19u
XRT1_13 RT1_12 RT1_13 VSS rppd w=1u l=19u
XRT1_14 RT1_13 RT1_14 VSS rppd w=1u l=19u
XRT1_15 RT1_14 RT1_15 VSS rppd w=1u l=19u
XRT1_16 RT1_15 RT1_16 VSS rppd w=1u l=19u
XRT1_17 RT1_16 RT1_17 VSS rppd w=1u l=19u
XRT1_18 RT1_17 RT1_18 VSS rppd w=1u l=19u
XRT1_19 RT1_18 RT1_19 VSS rppd w=1u l=19u
XRT1_20 RT1_19 RT1_20 VSS rppd w=1u l=19u
XRT1_21 RT1_20 RT1_21 VSS rppd w=1u l=19u
XRT1_22 RT1_21 RT1_22 VSS rppd w=1u l=19u
XRT1_23 RT1_22 RT1_23 VSS rppd w=1u l=19u
XRT1_24 RT1_23 SW1 VSS rppd w=1u l=19u
XMT1 SW1 TRIM1 BOTTOM VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
* trim bit 2
XRT2_1 TAP RT2_1 VSS rppd w=1u l=19u
XRT2_2 RT2_1 RT2_2 VSS rppd w=1u l=19u
XRT2_3 RT2_2 RT2_3 VSS rppd w=1u l=19u
XRT2_4 RT2_3 RT2_4 VSS rppd w=1u l=19u
XRT2_5 RT2_4 RT2_5 VSS rppd w=1u l=19u
XRT2_6 RT2_5 RT2_6 VSS rppd w=1u l=19u
XRT2_7 RT2_6 RT2_7 VSS rppd w=1u l=19u
XRT2_8 RT2_7 RT2_8 VSS rppd w=1u l=19u
XRT2_9 RT2_8 RT2_9 VSS rppd w=1u l=19u
XRT2_10 RT2_9 RT2_10 VSS rppd w=1u l=19u
XRT2_11 RT2_10 RT2_11 VSS rppd w=1u l=19u
XRT2_12 RT2_11 SW2 VSS rppd w=1u l=19u
XMT2 SW2 TRIM2 BOTTOM VSS sg13_lv_nmos w=1u l=0.3u ng=1
.ends bandgap_r1

.subckt bandgap_res VE2 VSS_R1 VREF VSS_R2 VR4 VDD VS4 VS5 TRIM0 TRIM1 TRIM2 VSS
* R1, fixed part R1A and trimmed part R1B
XR1A_1 VE2 R1A_1 VSS rppd w=1u l=19u
XR1A_2 R1A_1 R1A_2 VSS rppd w=1u l=19u
XR1A_3 R1A_2 TAP VSS rppd w=1u l=19u
XR1B_1 TAP R1B_1 VSS rppd w=1u l=19u
XR1B_2 R1B_1 VSS_R1 VSS rppd w=1u l=19u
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
XMT0 SW0 TRIM0 VSS_R1 VSS sg13_lv_nmos w=0.25u l=0.3u ng=1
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
XMT1 SW1 TRIM1 VSS_R1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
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
XMT2 SW2 TRIM2 VSS_R1 VSS sg13_lv_nmos w=1u l=0.3u ng=1
* R2, with a fine part of one unit in parallel with four
XR2_1 VREF R2_1 VSS rppd w=1u l=19u
XR2_2 R2_1 R2_2 VSS rppd w=1u l=19u
XR2_3 R2_2 R2_3 VSS rppd w=1u l=19u
XR2_4 R2_3 R2_4 VSS rppd w=1u l=19u
XR2_5 R2_4 R2_5 VSS rppd w=1u l=19u
XR2_6 R2_5 R2_6 VSS rppd w=1u l=19u
XR2_7 R2_6 R2_7 VSS rppd w=1u l=19u
XR2_8 R2_7 R2_8 VSS rppd w=1u l=19u
XR2_9 R2_8 R2_9 VSS rppd w=1u l=19u
XR2_10 R2_9 R2_10 VSS rppd w=1u l=19u
XR2_11 R2_10 R2_11 VSS rppd w=1u l=19u
XR2_12 R2_11 R2_12 VSS rppd w=1u l=19u
XR2_13 R2_12 R2_13 VSS rppd w=1u l=19u
XR2_14 R2_13 R2_14 VSS rppd w=1u l=19u
XR2_15 R2_14 R2_15 VSS rppd w=1u l=19u
XR2_16 R2_15 R2_16 VSS rppd w=1u l=19u
XR2_17 R2_16 R2_17 VSS rppd w=1u l=19u
XR2_18 R2_17 R2_18 VSS rppd w=1u l=19u
XR2_19 R2_18 R2_19 VSS rppd w=1u l=19u
XR2_20 R2_19 R2_20 VSS rppd w=1u l=19u
XR2_21 R2_20 R2F VSS rppd w=1u l=19u
XR2_F1 R2F VSS_R2 VSS rppd w=1u l=19u
XR2_F2 R2F R2F_2 VSS rppd w=1u l=19u
XR2_F3 R2F_2 R2F_3 VSS rppd w=1u l=19u
XR2_F4 R2F_3 R2F_4 VSS rppd w=1u l=19u
XR2_F5 R2F_4 VSS_R2 VSS rppd w=1u l=19u
* R4
XR4_1 VR4 R4_1 VSS rppd w=1u l=19u
XR4_2 R4_1 R4_2 VSS rppd w=1u l=19u
XR4_3 R4_2 R4_3 VSS rppd w=1u l=19u
XR4_4 R4_3 R4_4 VSS rppd w=1u l=19u
XR4_5 R4_4 R4_5 VSS rppd w=1u l=19u
XR4_6 R4_5 R4_6 VSS rppd w=1u l=19u
XR4_7 R4_6 R4_7 VSS rppd w=1u l=19u
XR4_8 R4_7 R4_8 VSS rppd w=1u l=19u
XR4_9 R4_8 R4_9 VSS rppd w=1u l=19u
XR4_10 R4_9 R4_10 VSS rppd w=1u l=19u
XR4_11 R4_10 R4_11 VSS rppd w=1u l=19u
XR4_12 R4_11 R4_12 VSS rppd w=1u l=19u
XR4_13 R4_12 R4_13 VSS rppd w=1u l=19u
XR4_14 R4_13 R4_14 VSS rppd w=1u l=19u
XR4_15 R4_14 R4_15 VSS rppd w=1u l=19u
XR4_16 R4_15 R4_16 VSS rppd w=1u l=19u
XR4_17 R4_16 R4_17 VSS rppd w=1u l=19u
XR4_18 R4_17 R4_18 VSS rppd w=1u l=19u
XR4_19 R4_18 R4_19 VSS rppd w=1u l=19u
XR4_20 R4_19 R4_20 VSS rppd w=1u l=19u
XR4_21 R4_20 R4_21 VSS rppd w=1u l=19u
XR4_22 R4_21 R4_22 VSS rppd w=1u l=19u
XR4_23 R4_22 R4_23 VSS rppd w=1u l=19u
XR4_24 R4_23 R4_24 VSS rppd w=1u l=19u
XR4_25 R4_24 R4_25 VSS rppd w=1u l=19u
XR4_26 R4_25 R4_26 VSS rppd w=1u l=19u
XR4_27 R4_26 R4_27 VSS rppd w=1u l=19u
XR4_28 R4_27 R4_28 VSS rppd w=1u l=19u
XR4_29 R4_28 R4_29 VSS rppd w=1u l=19u
XR4_30 R4_29 R4_30 VSS rppd w=1u l=19u
XR4_31 R4_30 R4_31 VSS rppd w=1u l=19u
XR4_32 R4_31 R4_32 VSS rppd w=1u l=19u
XR4_33 R4_32 R4_33 VSS rppd w=1u l=19u
XR4_34 R4_33 R4_34 VSS rppd w=1u l=19u
XR4_35 R4_34 R4_35 VSS rppd w=1u l=19u
XR4_36 R4_35 R4_36 VSS rppd w=1u l=19u
XR4_37 R4_36 R4_37 VSS rppd w=1u l=19u
XR4_38 R4_37 VSS VSS rppd w=1u l=19u
* degeneration of MP4 and MP5, two parallel strings of sixteen units each
XRS4_1 VDD RS4A_1 VSS rppd w=1u l=19u
XRS4_2 RS4A_1 RS4A_2 VSS rppd w=1u l=19u
XRS4_3 RS4A_2 RS4A_3 VSS rppd w=1u l=19u
XRS4_4 RS4A_3 RS4A_4 VSS rppd w=1u l=19u
XRS4_5 RS4A_4 RS4A_5 VSS rppd w=1u l=19u
XRS4_6 RS4A_5 RS4A_6 VSS rppd w=1u l=19u
XRS4_7 RS4A_6 RS4A_7 VSS rppd w=1u l=19u
XRS4_8 RS4A_7 RS4A_8 VSS rppd w=1u l=19u
XRS4_9 RS4A_8 RS4A_9 VSS rppd w=1u l=19u
XRS4_10 RS4A_9 RS4A_10 VSS rppd w=1u l=19u
XRS4_11 RS4A_10 RS4A_11 VSS rppd w=1u l=19u
XRS4_12 RS4A_11 RS4A_12 VSS rppd w=1u l=19u
XRS4_13 RS4A_12 RS4A_13 VSS rppd w=1u l=19u
XRS4_14 RS4A_13 RS4A_14 VSS rppd w=1u l=19u
XRS4_15 RS4A_14 RS4A_15 VSS rppd w=1u l=19u
XRS4_16 RS4A_15 VS4 VSS rppd w=1u l=19u
XRS4_17 VDD RS4B_1 VSS rppd w=1u l=19u
XRS4_18 RS4B_1 RS4B_2 VSS rppd w=1u l=19u
XRS4_19 RS4B_2 RS4B_3 VSS rppd w=1u l=19u
XRS4_20 RS4B_3 RS4B_4 VSS rppd w=1u l=19u
XRS4_21 RS4B_4 RS4B_5 VSS rppd w=1u l=19u
XRS4_22 RS4B_5 RS4B_6 VSS rppd w=1u l=19u
XRS4_23 RS4B_6 RS4B_7 VSS rppd w=1u l=19u
XRS4_24 RS4B_7 RS4B_8 VSS rppd w=1u l=19u
XRS4_25 RS4B_8 RS4B_9 VSS rppd w=1u l=19u
XRS4_26 RS4B_9 RS4B_10 VSS rppd w=1u l=19u
XRS4_27 RS4B_10 RS4B_11 VSS rppd w=1u l=19u
XRS4_28 RS4B_11 RS4B_12 VSS rppd w=1u l=19u
XRS4_29 RS4B_12 RS4B_13 VSS rppd w=1u l=19u
XRS4_30 RS4B_13 RS4B_14 VSS rppd w=1u l=19u
XRS4_31 RS4B_14 RS4B_15 VSS rppd w=1u l=19u
XRS4_32 RS4B_15 VS4 VSS rppd w=1u l=19u
XRS5_1 VDD RS5A_1 VSS rppd w=1u l=19u
XRS5_2 RS5A_1 RS5A_2 VSS rppd w=1u l=19u
XRS5_3 RS5A_2 RS5A_3 VSS rppd w=1u l=19u
XRS5_4 RS5A_3 RS5A_4 VSS rppd w=1u l=19u
XRS5_5 RS5A_4 RS5A_5 VSS rppd w=1u l=19u
XRS5_6 RS5A_5 RS5A_6 VSS rppd w=1u l=19u
XRS5_7 RS5A_6 RS5A_7 VSS rppd w=1u l=19u
XRS5_8 RS5A_7 RS5A_8 VSS rppd w=1u l=19u
XRS5_9 RS5A_8 RS5A_9 VSS rppd w=1u l=19u
XRS5_10 RS5A_9 RS5A_10 VSS rppd w=1u l=19u
XRS5_11 RS5A_10 RS5A_11 VSS rppd w=1u l=19u
XRS5_12 RS5A_11 RS5A_12 VSS rppd w=1u l=19u
XRS5_13 RS5A_12 RS5A_13 VSS rppd w=1u l=19u
XRS5_14 RS5A_13 RS5A_14 VSS rppd w=1u l=19u
XRS5_15 RS5A_14 RS5A_15 VSS rppd w=1u l=19u
XRS5_16 RS5A_15 VS5 VSS rppd w=1u l=19u
XRS5_17 VDD RS5B_1 VSS rppd w=1u l=19u
XRS5_18 RS5B_1 RS5B_2 VSS rppd w=1u l=19u
XRS5_19 RS5B_2 RS5B_3 VSS rppd w=1u l=19u
XRS5_20 RS5B_3 RS5B_4 VSS rppd w=1u l=19u
XRS5_21 RS5B_4 RS5B_5 VSS rppd w=1u l=19u
XRS5_22 RS5B_5 RS5B_6 VSS rppd w=1u l=19u
XRS5_23 RS5B_6 RS5B_7 VSS rppd w=1u l=19u
XRS5_24 RS5B_7 RS5B_8 VSS rppd w=1u l=19u
XRS5_25 RS5B_8 RS5B_9 VSS rppd w=1u l=19u
XRS5_26 RS5B_9 RS5B_10 VSS rppd w=1u l=19u
XRS5_27 RS5B_10 RS5B_11 VSS rppd w=1u l=19u
XRS5_28 RS5B_11 RS5B_12 VSS rppd w=1u l=19u
XRS5_29 RS5B_12 RS5B_13 VSS rppd w=1u l=19u
XRS5_30 RS5B_13 RS5B_14 VSS rppd w=1u l=19u
XRS5_31 RS5B_14 RS5B_15 VSS rppd w=1u l=19u
XRS5_32 RS5B_15 VS5 VSS rppd w=1u l=19u
.ends bandgap_res

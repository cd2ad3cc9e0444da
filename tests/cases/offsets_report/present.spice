.subckt bandgap VDD VSS VREF IPTAT TRIM0 TRIM1 TRIM2
XMP4_1 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_2 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_3 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_4 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_1 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_2 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_3 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_4 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XRS4_1 VDD RS4_1 VSS rppd w=1u l=19u
XRS4_2 RS4_1 RS4_2 VSS rppd w=1u l=19u
XRS4_3 RS4_2 RS4_3 VSS rppd w=1u l=19u
XRS4_4 RS4_3 RS4_4 VSS rppd w=1u l=19u
XRS4_5 RS4_4 RS4_5 VSS rppd w=1u l=19u
XRS4_6 RS4_5 RS4_6 VSS rppd w=1u l=19u
XRS4_7 RS4_6 RS4_7 VSS rppd w=1u l=19u
XRS4_8 RS4_7 VS4 VSS rppd w=1u l=19u
XRS5_1 VDD RS5_1 VSS rppd w=1u l=19u
XRS5_2 RS5_1 RS5_2 VSS rppd w=1u l=19u
XRS5_3 RS5_2 RS5_3 VSS rppd w=1u l=19u
XRS5_4 RS5_3 RS5_4 VSS rppd w=1u l=19u
XRS5_5 RS5_4 RS5_5 VSS rppd w=1u l=19u
XRS5_6 RS5_5 RS5_6 VSS rppd w=1u l=19u
XRS5_7 RS5_6 RS5_7 VSS rppd w=1u l=19u
XRS5_8 RS5_7 VS5 VSS rppd w=1u l=19u
.ends bandgap

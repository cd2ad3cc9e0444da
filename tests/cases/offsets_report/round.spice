.subckt bandgap VDD VSS VREF IPTAT TRIM0 TRIM1 TRIM2
XMP4_1 VR4 VBP4 VS4 VDD sg13_lv_pmos w=10u l=10u ng=1
XMP4_2 VR4 VBP4 VS4 VDD sg13_lv_pmos w=10u l=10u ng=1
XMP5_1 VREF VBP4 VS5 VDD sg13_lv_pmos w=10u l=10u ng=1
XMP5_2 VREF VBP4 VS5 VDD sg13_lv_pmos w=10u l=10u ng=1
XRS4_1 VDD RS4_1 VSS rppd w=1u l=16u
XRS4_2 RS4_1 RS4_2 VSS rppd w=1u l=16u
XRS4_3 RS4_2 RS4_3 VSS rppd w=1u l=16u
XRS4_4 RS4_3 VS4 VSS rppd w=1u l=16u
XRS5_1 VDD RS5_1 VSS rppd w=1u l=16u
XRS5_2 RS5_1 RS5_2 VSS rppd w=1u l=16u
XRS5_3 RS5_2 RS5_3 VSS rppd w=1u l=16u
XRS5_4 RS5_3 VS5 VSS rppd
+ w=1u l=16u
XR2_1 VREF VSS VSS rppd w=1u l=19u
.ends bandgap

* a unit of the same name outside the bandgap, which the count must leave out
.subckt spare A B
XRS4_5 A B B rppd w=2u l=5u
.ends spare

.subckt bandgap_src VX1 VX2 VREF IPTAT NB DET VBP VDD
* six equal sources, each two units
XMP1_1 VX1 VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP1_2 VX1 VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP2_1 VX2 VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP2_2 VX2 VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP3_1 VREF VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP3_2 VREF VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP6_1 IPTAT VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP6_2 IPTAT VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP7_1 NB VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP7_2 NB VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP8_1 DET VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
XMP8_2 DET VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1
.ends bandgap_src

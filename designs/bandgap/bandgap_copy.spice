.subckt bandgap_copy VR4 VREF VBP4 VS4 VS5 VDD
* MP4 and MP5, four units each, with separate sources
XMP4_1 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_2 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_3 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP4_4 VR4 VBP4 VS4 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_1 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_2 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_3 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
XMP5_4 VREF VBP4 VS5 VDD sg13_lv_pmos w=6.6u l=6.6u ng=1
.ends bandgap_copy

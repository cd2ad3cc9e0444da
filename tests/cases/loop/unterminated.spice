* loop_normal without its .ends

.subckt loop_normal VDD VSS
GA1 VSS VA NA VSS 100u
RA1 VA VSS 1meg
XMA DA VA SA SA sg13_lv_pmos w=2u l=1u ng=1
IA VDD SA 10u

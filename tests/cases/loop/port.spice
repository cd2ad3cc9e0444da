* Loop A of loop_normal in cells.spice, with the probed net VA as a port of the cell.

.subckt loop_port VDD VSS VA
GA1 VSS VA NA VSS 100u
RA1 VA VSS 1meg
CA1 VA VSS 100p
XMA DA VA SA SA sg13_lv_pmos w=2u l=1u ng=1
IA VDD SA 10u
EA DA DRA SA VSS 1
VDA DRA VSS -0.5
GA2 NA VSS SA REFA 100u
RA2 NA VSS 100k
CA2 NA VSS 0.5p
VREFA REFA VSS 0.8
.ends loop_port

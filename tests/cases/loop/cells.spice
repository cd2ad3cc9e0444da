* Test cells of the loop bench. Each loop runs through the gate of a kit PMOS
* source follower whose drain and bulk follow its source, so that the follower's
* gain is 1 and its gate draws no current. The rest of each loop is ideal, and
* tests/test_loop.py holds the hand calculation of these values.

.subckt loop_normal VDD VSS
* loop A: gm R = 100 and 10, poles at 1.5915 kHz and 3.1831 MHz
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
* loop B: gm R = 10 and 10, poles at 15.915 kHz and 795.77 kHz
GB1 VSS VB NB VSS 50u
RB1 VB VSS 200k
CB1 VB VSS 50p
XMB DB VB SB SB
+ sg13_lv_pmos w=2u l=1u ng=1
IB VDD SB 10u
EB DB DRB SB VSS 1
VDB DRB VSS -0.5
GB2 NB VSS SB REFB 100u
RB2 NB VSS 100k
CB2 NB VSS 2p
VREFB REFB VSS 0.8
.ends loop_normal

.subckt loop_inverted VDD VSS
* loop A of loop_normal with the first stage's sign swapped
GA1 VA VSS NA VSS 100u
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
.ends loop_inverted

.subckt loop_weak VDD VSS
* loop A of loop_normal with gm R = 0.005 in the second stage, so T0 = 0.5
GA1 VSS VA NA VSS 100u
RA1 VA VSS 1meg
CA1 VA VSS 100p
XMA DA VA SA SA sg13_lv_pmos w=2u l=1u ng=1
IA VDD SA 10u
EA DA DRA SA VSS 1
VDA DRA VSS -0.5
GA2 NA VSS SA REFA 0.05u
RA2 NA VSS 100k
CA2 NA VSS 0.5p
VREFA REFA VSS 0.8
.ends loop_weak

.subckt loop_loaded VDD VSS
* loop A with a 20/20 um PMOS gate on VA that outweighs CA1, so that the probe's
* gate side draws current
GA1 VSS VA NA VSS 100u
RA1 VA VSS 1meg
CA1 VA VSS 1p
XMA DA VA SA SA sg13_lv_pmos w=2u l=1u ng=1
XML VDD VA VDD VDD sg13_lv_pmos w=20u l=20u ng=1
IA VDD SA 10u
EA DA DRA SA VSS 1
VDA DRA VSS -0.5
GA2 NA VSS SA REFA 100u
RA2 NA VSS 100k
CA2 NA VSS 0.1p
VREFA REFA VSS 0.8
.ends loop_loaded

.subckt bandgap VDD VSS VREF IPTAT TRIM0 TRIM1 TRIM2
* PMOS sources on VBP
XSRC VX1 VX2 VREF IPTAT NB DET VBP VDD bandgap_src
* MP4 and MP5 on VBP4
XCOPY VR4 VREF VBP4 VS4 VS5 VDD bandgap_copy
* Q1 and Q2; Q1's emitters and the bottoms of R1 and R2 are ground returns of their own
XNPN VX1 VSS VX2 VE2 VSS bandgap_npn
* R1 with its trim, R2, R4 and the degeneration of MP4 and MP5
XRES VE2 VSS VREF VSS VR4 VDD VS4 VS5 TRIM0 TRIM1 TRIM2 VSS bandgap_res
* amplifiers
XA1 VX2 VX1 VBP NB DET VDD VSS ota_a1
XA2 VR4 VX1 VBP4 NB DET VDD VSS ota_a2
* bias diode, four of the units that the amplifiers' tails and sinks copy
XMN1_1 NB NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMN1_2 NB NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMN1_3 NB NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMN1_4 NB NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
* start-up: the copy on DET against a weak sink; while DET is low, current into NB biases
* both amplifiers and each amplifier's second stage is held off, so VBP and VBP4 are pulled low
XMS1 DET VDD VS1 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMS2 VS1 VDD VS2 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMS3 VS2 VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMS4 NB DET VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1
.ends bandgap

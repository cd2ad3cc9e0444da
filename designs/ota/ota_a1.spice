.subckt ota_a1 INP INN OUT NB START VDD VSS
* input pair, drawn as a cross-quad
XM1_1 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_2 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_3 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_4 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_5 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_6 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_7 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM1_8 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_1 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_2 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_3 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_4 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_5 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_6 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_7 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_8 X INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
* mirror load, drawn as a cross-quad
XM3_1 D1 D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM3_2 D1 D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM3_3 D1 D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM3_4 D1 D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM4_1 X D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM4_2 X D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM4_3 X D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XM4_4 X D1 VDD VDD sg13_lv_pmos w=10u l=5u ng=1
* tail and second-stage sink, copies of the bias diode's unit in one row
XM5_1 TAIL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM5_2 TAIL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM5_3 TAIL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM5_4 TAIL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM7_1 OUT NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM7_2 OUT NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM7_3 OUT NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM7_4 OUT NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XM7_5 OUT NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1
* second stage, four fingers of 10 um
XM6 OUT X VDD VDD sg13_lv_pmos w=40u l=2u ng=4
* start-up: while START is low, X is held high and the second stage is off
XM8 X START VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
* Miller capacitor with a triode nulling resistor, bottom plate on OUT
XMZ X VSS Z VDD sg13_lv_pmos w=1u l=1.5u ng=1
XCC Z OUT cap_cmim w=75u l=75u
.ends ota_a1

* Two-stage Miller OTA. INP is the non-inverting input and INN the inverting one.
* START must be at VDD in operation.
* The tail and the second-stage sink mirror the bias diode on NB. For zero systematic offset,
* w_drive/l_drive must equal 2 * (w_load/l_load) * (w_sink/w_tail), with the tail and the sink
* at equal lengths, so that the load and the second-stage PMOS run at the same current density.
.subckt ota INP INN OUT NB START VDD VSS
+ w_input=16u l_input=8u w_load=20u l_load=2u w_tail=4u l_tail=8u
+ w_drive=40u l_drive=2u fingers_drive=4 w_sink=4u l_sink=8u
+ w_null=1u l_null=1.5u w_cap=60u l_cap=60u
* input pair, cross-quad halves
XM1A D1 INN TAIL VSS sg13_lv_nmos w={w_input/2} l={l_input} ng=1
XM2A X INP TAIL VSS sg13_lv_nmos w={w_input/2} l={l_input} ng=1
XM2B X INP TAIL VSS sg13_lv_nmos w={w_input/2} l={l_input} ng=1
XM1B D1 INN TAIL VSS sg13_lv_nmos w={w_input/2} l={l_input} ng=1
* mirror load, cross-quad halves
XM3A D1 D1 VDD VDD sg13_lv_pmos w={w_load/2} l={l_load} ng=1
XM4A X D1 VDD VDD sg13_lv_pmos w={w_load/2} l={l_load} ng=1
XM4B X D1 VDD VDD sg13_lv_pmos w={w_load/2} l={l_load} ng=1
XM3B D1 D1 VDD VDD sg13_lv_pmos w={w_load/2} l={l_load} ng=1
* tail
XM5 TAIL NB VSS VSS sg13_lv_nmos w={w_tail} l={l_tail} ng=1
* second stage; no finger may be wider than 10 um, because the kit's model gives a wide
* single finger far less current (finding D1 of doc/design_review.rst)
XM6 OUT X VDD VDD sg13_lv_pmos w={w_drive} l={l_drive} ng={fingers_drive}
XM7 OUT NB VSS VSS sg13_lv_nmos w={w_sink} l={l_sink} ng=1
* start-up: while START is low, X is held high and the second stage is off
XM8 X START VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
* Miller capacitor with a triode nulling resistor, bottom plate on OUT
XMZ X VSS Z VDD sg13_lv_pmos w={w_null} l={l_null} ng=1
XCC Z OUT cap_cmim w={w_cap} l={l_cap}
.ends ota

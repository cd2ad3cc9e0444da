drain current of one sg13_lv_pmos width drawn as one finger and as 10 um fingers, at the OTA's bias
.lib cornerMOSlv.lib mos_tt
Vdd vdd 0 1.2
Vgate gate 0 0.849
Vdrain drain 0 0.6
Vwide1 drain wide1 0
Vwide4 drain wide4 0
Vnarrow drain narrow 0
XMwide1 wide1 gate vdd vdd sg13_lv_pmos w=40u l=2u ng=1
XMwide4 wide4 gate vdd vdd sg13_lv_pmos w=40u l=2u ng=4
XMnarrow narrow gate vdd vdd sg13_lv_pmos w=10u l=2u ng=1
.control
op
let one_finger_na = -1e9*i(vwide1)
let four_fingers_na = -1e9*i(vwide4)
let ten_um_times_four_na = -4e9*i(vnarrow)
print one_finger_na four_fingers_na ten_um_times_four_na
.endc
.end

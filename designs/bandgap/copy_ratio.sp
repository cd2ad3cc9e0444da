* MP4 is sunk by R4's current with its drain at VR4, and MP5's drain is held at VREF, from the op bench run
* at the corner's own supply.
.if (vdd < 1.14)
* slow_cold_low
Vtable table 0 -40
Vref vref 0 0.60348
Vtarget target 0 0.70797
Isink sink 0 3.4549u
.nodeset v(vbp4)=0.36335 v(vr4)=0.70797
.elseif (vdd > 1.26)
* fast_hot_high
Vtable table 0 125
Vref vref 0 0.59948
Vtarget target 0 0.44373
Isink sink 0 2.5682u
.nodeset v(vbp4)=0.85884 v(vr4)=0.44373
.else
* tt
Vtable table 0 27
Vref vref 0 0.60063
Vtarget target 0 0.60294
Isink sink 0 3.2045u
.nodeset v(vbp4)=0.58039 v(vr4)=0.60294
.endif
Btemperature temperature 0 V = temper
Vdd vdd 0 {vdd}
Vmp4 vr4 sink 0
* VBP4 is held by a servo as in src_copy.sp
Bservo vbp4 0 V = {vdd} / 2 * (1 + tanh(2e4 / {vdd} * (v(vr4) - v(target))))
* degeneration as in bandgap_res, two strings of sixteen kit rppd units on each side
Xrs4a vdd vs4 0 degeneration_string
Xrs4b vdd vs4 0 degeneration_string
Xrs5a vdd vs5 0 degeneration_string
Xrs5b vdd vs5 0 degeneration_string
Xcopy vr4 vref vbp4 vs4 vs5 vdd bandgap_copy
.subckt degeneration_string top bottom sub
XR1 top n1 sub rppd w=1u l=19u
XR2 n1 n2 sub rppd w=1u l=19u
XR3 n2 n3 sub rppd w=1u l=19u
XR4 n3 n4 sub rppd w=1u l=19u
XR5 n4 n5 sub rppd w=1u l=19u
XR6 n5 n6 sub rppd w=1u l=19u
XR7 n6 n7 sub rppd w=1u l=19u
XR8 n7 n8 sub rppd w=1u l=19u
XR9 n8 n9 sub rppd w=1u l=19u
XR10 n9 n10 sub rppd w=1u l=19u
XR11 n10 n11 sub rppd w=1u l=19u
XR12 n11 n12 sub rppd w=1u l=19u
XR13 n12 n13 sub rppd w=1u l=19u
XR14 n13 n14 sub rppd w=1u l=19u
XR15 n14 n15 sub rppd w=1u l=19u
XR16 n15 bottom sub rppd w=1u l=19u
.ends degeneration_string
.control
op
if abs(v(temperature) - v(table)) gt 0.5
  echo "Error: the operating-point table holds the three sign-off corners only, and this run's supply and temperature are none of them"
else
  let reference = i(vmp4)
  let mp5_ratio = i(vref) / reference
  let mp4_ua = 1e6 * reference
  let vr4_error_uv = 1e6 * (v(vr4) - v(target))
  print mp5_ratio mp4_ua vr4_error_uv
end
.endc

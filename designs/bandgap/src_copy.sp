* Every drain is held at its voltage in the bandgap and MP2 is sunk by the core current, from the op bench
* run at the corner's own supply. MP8 is in triode there, because the start-up sink is far weaker than a copy.
.if (vdd < 1.14)
* slow_cold_low
Vtable table 0 -40
Vx1 vx1 0 0.70791
Vref vref 0 0.60348
Viptat iptat 0 0.38452
Vnb nb 0 0.39665
Vdet det 0 1.06233
Vtarget target 0 0.70798
Isink sink 0 1.6646u
.nodeset v(vbp)=0.48776 v(vx2)=0.70798
.elseif (vdd > 1.26)
* fast_hot_high
Vtable table 0 125
Vx1 vx1 0 0.44356
Vref vref 0 0.59948
Viptat iptat 0 0.29089
Vnb nb 0 0.35341
Vdet det 0 1.30374
Vtarget target 0 0.44367
Isink sink 0 3.4891u
.nodeset v(vbp)=0.76398 v(vx2)=0.44367
.else
* tt
Vtable table 0 27
Vx1 vx1 0 0.60285
Vref vref 0 0.60063
Viptat iptat 0 0.33555
Vnb nb 0 0.36672
Vdet det 0 1.18103
Vtarget target 0 0.60294
Isink sink 0 2.3597u
.nodeset v(vbp)=0.62552 v(vx2)=0.60294
.endif
Btemperature temperature 0 V = temper
Vdd vdd 0 {vdd}
Vmp2 vx2 sink 0
* VBP rises while MP2 gives more than the sink takes, so VX2 settles on its target. The servo's gain is 1e4
* and VBP is bounded to the supply, because an unbounded gate voltage gave the solver a false root.
Bservo vbp 0 V = {vdd} / 2 * (1 + tanh(2e4 / {vdd} * (v(vx2) - v(target))))
Xsrc vx1 vx2 vref iptat nb det vbp vdd bandgap_src
.control
op
if abs(v(temperature) - v(table)) gt 0.5
  echo "Error: the operating-point table holds the three sign-off corners only, and this run's supply and temperature are none of them"
else
  let reference = i(vmp2)
  let mp1_ratio = i(vx1) / reference
  let mp3_ratio = i(vref) / reference
  let mp6_ratio = i(viptat) / reference
  let mp7_ratio = i(vnb) / reference
  let mp8_ratio = i(vdet) / reference
  let mp2_ua = 1e6 * reference
  let vx2_error_uv = 1e6 * (v(vx2) - v(target))
  print mp1_ratio mp3_ratio mp6_ratio mp7_ratio mp8_ratio mp2_ua vx2_error_uv
end
.endc

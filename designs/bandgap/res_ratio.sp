* Each resistor is held at its voltage in the bandgap, from the op bench run at the corner's own supply.
* R1 takes VE2, R2 takes VREF and R4 takes VR4.
.if (vdd < 1.14)
* slow_cold_low
Vtable table 0 -40
Vr1 ve2 0 0.04235
Vr2 vref 0 0.60348
Vr4 vr4 0 0.70797
.elseif (vdd > 1.26)
* fast_hot_high
Vtable table 0 125
Vr1 ve2 0 0.07447
Vr2 vref 0 0.59948
Vr4 vr4 0 0.44373
.else
* tt
Vtable table 0 27
Vr1 ve2 0 0.05513
Vr2 vref 0 0.60063
Vr4 vr4 0 0.60294
.endif
Btemperature temperature 0 V = temper
Vdd vdd 0 {vdd}
* trim code as a swept voltage, TRIM0 the least significant bit, a bit on at the supply
Vcode code 0 0
Bt0 trim0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bt1 trim1 0 V = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
Bt2 trim2 0 V = {vdd} * floor(v(code) / 4 + 0.125)
Xres ve2 0 vref 0 vr4 vdd vs4 vs5 trim0 trim1 trim2 0 bandgap_res
.control
dc vcode 0 7 1
if abs(v(temperature)[0] - v(table)[0]) gt 0.5
  echo "Error: the operating-point table holds the three sign-off corners only, and this run's supply and temperature are none of them"
else
  let r1 = -v(ve2) / i(vr1)
  let r2 = -v(vref) / i(vr2)
  let r2_r1 = r2 / r1
  let r4_r2 = (-v(vr4)[0] / i(vr4)[0]) / r2[0]
  * steps of R1, positive where R1 falls as the code rises
  let step_pct = 100 * (r1[0,6] - r1[1,7]) / r1[0,6]
  let r1_step_min_pct = vecmin(step_pct)
  let r2_r1_c0 = r2_r1[0]
  let r2_r1_c1 = r2_r1[1]
  let r2_r1_c2 = r2_r1[2]
  let r2_r1_c3 = r2_r1[3]
  let r2_r1_c4 = r2_r1[4]
  let r2_r1_c5 = r2_r1[5]
  let r2_r1_c6 = r2_r1[6]
  let r2_r1_c7 = r2_r1[7]
  print r2_r1_c0 r2_r1_c1 r2_r1_c2 r2_r1_c3 r2_r1_c4 r2_r1_c5 r2_r1_c6 r2_r1_c7 r4_r2 r1_step_min_pct
end
.endc

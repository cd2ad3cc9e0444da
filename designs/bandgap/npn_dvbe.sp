bandgap_npn: dVBE of Q1 and Q2, each fed the bandgap's core current, over VT ln 8
* the core current through MP2 in the op bench at the corner's own supply
.if (vdd < 1.14)
* slow_cold_low
Vtable table 0 -40
I1 0 vx1 1.6646u
I2 0 vx2 1.6646u
.elseif (vdd > 1.26)
* fast_hot_high
Vtable table 0 125
I1 0 vx1 3.4891u
I2 0 vx2 3.4891u
.else
* tt
Vtable table 0 27
I1 0 vx1 2.3597u
I2 0 vx2 2.3597u
.endif
Btemperature temperature 0 V = temper
* both emitter returns and the substrate at ground
Xnpn vx1 0 vx2 0 0 bandgap_npn
* VT ln 8 at the run's temperature
Bideal ideal 0 V = 8.617333e-5 * (temper + 273.15) * ln(8)
.control
op
if abs(v(temperature) - v(table)) gt 0.5
  echo "Error: the core-current table holds the three sign-off corners only, and this run's supply and temperature are none of them"
else
  let npn_dvbe_mv = 1000 * (v(vx1) - v(vx2))
  let npn_dvbe_ratio = (v(vx1) - v(vx2)) / v(ideal)
  print npn_dvbe_ratio npn_dvbe_mv
end
.endc
.end

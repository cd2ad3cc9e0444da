# Bandgap trim

## Design

R1 is the cell `bandgap_r1` (`designs/bandgap/bandgap_r1.spice`). It follows the split of R1 in "Design of a bandgap-type voltage reference source in CMOS technology", section 4.4 (figure 4.14 and table 4.3), with the switches moved to the low end. All resistors are equal rppd units, w = 1 um and l = 19 um. A fixed part R1A of 4 units lies in series with a trimmed part R1B of 1 unit. Three trim resistors of 36, 18 and 9 units hang from the tap between R1A and R1B. Each is switched to the low end of R1 by an sg13_lv_nmos of L = 0.3 um and W = 2, 4 and 8 um, so that each switch's on-resistance scales with its resistor and the conductances stay binary-weighted. The low end of R1 is its `BOTTOM` port, which the bandgap ties to VSS, so every switch has its source at VSS and the full supply as gate drive.

| port | direction | description |
| --- | --- | --- |
| TOP | inout | top of R1, node VE2 under Q2's emitters |
| BOTTOM | inout | low end of R1 and the switches' sources, VSS in the bandgap |
| TRIM0, TRIM1, TRIM2 | input | trim code, CMOS levels; TRIM0 is the least significant bit |
| VSS | supply | substrate of the units and bulk of the switches |

A high bit closes its switch and puts its resistor in parallel with R1B. Code 0 therefore gives the largest R1 and the lowest VREF, and each code step lowers R1 by 0.40 to 0.54 % and raises VREF.

## Trim procedure

The code is chosen at 27 C as the one whose VREF lies nearest the target of 599.4 mV. The target is the zero-TC VREF that the `tc` bench finds at the typical corner (`vref_zero_tc_mv` at tt, by linear interpolation between the two codes where VREF(125 C) − VREF(−40 C) changes sign). It is recorded once in `designs/bandgap/tc.sp`.

## Trim table

R1 comes from `make trim-table` (`signoff sim signoff/bandgap.toml trim --schematic --at temp=27`), which forces 2 uA into the schematic of `bandgap_r1`. VREF at 27 C comes from the per-code lines that the `tc` bench writes to its run log, at the bench's own corner supply. `signoff run signoff/bandgap.toml` and the second command of `make trim-table` (`signoff sim signoff/bandgap.toml tc --schematic`) both run it. Both runs are of the schematic netlists of the commit that holds this report. The hand column is explained below.

| code | R1, hand, tt (kOhm) | R1, tt (kOhm) | R1, slow_cold_low (kOhm) | R1, fast_hot_high (kOhm) | VREF, tt (mV) | VREF, slow_cold_low (mV) | VREF, fast_hot_high (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 24.757 | 24.756 | 27.198 | 22.312 | 594.54 | 597.72 | 592.59 |
| 1 | 24.623 | 24.623 | 27.051 | 22.193 | 595.92 | 599.10 | 593.97 |
| 2 | 24.497 | 24.497 | 26.912 | 22.079 | 597.25 | 600.42 | 595.29 |
| 3 | 24.376 | 24.377 | 26.781 | 21.972 | 598.52 | 601.68 | 596.56 |
| 4 | 24.262 | 24.263 | 26.655 | 21.870 | 599.73 | 602.90 | 597.77 |
| 5 | 24.153 | 24.155 | 26.536 | 21.773 | 600.90 | 604.06 | 598.93 |
| 6 | 24.050 | 24.052 | 26.423 | 21.680 | 602.02 | 605.18 | 600.05 |
| 7 | 23.951 | 23.953 | 26.315 | 21.592 | 603.10 | 606.26 | 601.13 |

The VREF step falls from 1.38 mV (code 0 to 1) to 1.08 mV (code 6 to 7) at all three corners, within the step of at most 1.5 mV that finding R4 of `doc/design_review.rst` sets. The eight codes span 8.6 mV. The corner shifts of VREF at a fixed code are +3.2 mV at slow_cold_low and −2.0 mV at fast_hot_high.

| corner | code chosen | VREF at 27 C (mV) | box TC (ppm/C) |
| --- | --- | --- | --- |
| tt | 4 | 599.73 | 11.3 |
| slow_cold_low | 1 | 599.10 | 22.1 |
| fast_hot_high | 5 | 598.94 | 11.0 |

These are the figures of the `tc` row in `signoff run signoff/bandgap.toml`. Note that slow_cold_low chooses code 1, so only one code of margin is left below it. The trim range covers the corner shifts on nominal devices only. How it covers the mismatch spread is the subject of the `make mc` study, which is not built yet.

## Check against a hand calculation

The kit's rppd model gives a unit of rsh · l / (w + 2 · 0.006 um) plus two heads of rzspec / w. With rsh = 260 Ohm per square (res_typ) and rzspec = 35 Ohm·um, one unit is 260 · 19 / 1.012 + 2 · 35 = 4951.4 Ohm. With the switches taken as ideal, the code k gives

    R1(k) = Ru · (4 + 36 / (36 + k))

The hand column of the table follows from this. It lies within 0.01 % of the simulated R1 at every code, so the switch resistance is negligible at tt. The same formula with rsh = 286 and 234 Ohm per square gives 27.20 and 22.32 kOhm at code 0, against 27.198 and 22.312 kOhm for slow_cold_low and fast_hot_high.

The VREF step from code 4 to code 5 follows from VREF = A · ΔVBE + B · VBE1 with A = R2 / R1 and B = R2 / R4. At tt, R2 = 22 Ru = 108.93 kOhm gives A = 4.490 at code 4. The ΔVBE of the 16 to 128 array is 55.04 mV (the `dvbe` bench of `signoff/primitives.toml`, tt), so the PTAT part is 247.1 mV. R1 falls by 0.445 %, so the PTAT part rises by 1.100 mV. The core current rises by the same fraction, so VBE1 rises by VT · 0.445 % = 0.116 mV, and B = 22 / 38.33 = 0.574 adds 0.066 mV. The hand step is 1.166 mV, against 1.168 mV simulated.

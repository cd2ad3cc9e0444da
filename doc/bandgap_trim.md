# Bandgap trim

## Design

R1 is part of the group `bandgap_res` (`designs/bandgap/bandgap_res.spice`). It follows the split of R1 in "Design of a bandgap-type voltage reference source in CMOS technology", section 4.4 (figure 4.14 and table 4.3), with the switches moved to the low end. All resistors are equal rppd units, w = 1 um and l = 19 um. A fixed part R1A of 3 units lies in series with a trimmed part R1B of 2 units. Three trim resistors of 48, 24 and 12 units hang from the tap between R1A and R1B. Each is switched to the low end of R1 by an sg13_lv_nmos of L = 0.3 um and W = 0.25, 0.5 and 1 um, so that each switch's on-resistance scales with its resistor and the conductances stay binary-weighted. The low end of R1 is the group's port `VSS_R1`, which the bandgap ties to VSS, so every switch has its source at VSS and the full supply as gate drive.

| port of `bandgap_res` | direction | description |
| --- | --- | --- |
| VE2 | inout | top of R1, under Q2's emitters |
| VSS_R1 | inout | low end of R1 and the switches' sources, VSS in the bandgap |
| TRIM0, TRIM1, TRIM2 | input | trim code, CMOS levels; TRIM0 is the least significant bit |
| VSS | supply | substrate of the units and bulk of the switches |

A high bit closes its switch and puts its resistor in parallel with R1B. Code 0 therefore gives the largest R1 and the lowest VREF, and each code step lowers R1 by 1.1 to 1.6 % and raises VREF.

The step and the range follow finding M3 of `doc/design_review.rst`. With nearest-code selection, a sample lands on an end code when its untrimmed VREF lies more than three steps from the middle of the range, so the step is about 0.86σ of the untrimmed VREF at tt and the six inner codes span about ±2.6σ. The step was set from the untrimmed σ of the matching-resize schematic, 3.88 mV at tt over 300 samples, which gives a step near 3.3 mV. R1B carries two units, twice its former share, so that the trim resistors can stay long enough for steps of similar size across the range. With the amplifier cells the untrimmed σ at tt is 3.657 mV over 300 samples (`make mc N=300 MC_CORES=6` on 2026-12-26, `doc/bandgap_mc.md`), and the trim network was not changed.

The off switches must not leak. At 125 C an off NMOS of W = 8 um at L = 0.3 um, the former width of bit 2, passes 26 nA at the 26 mV across it, which shunted R1B and raised VREF by about 0.7 mV at 125 C at tt in a schematic before the amplifier cells. That figure was not rerun. The switches are therefore an eighth of their former width. Their on-resistance is then about 1.8 % of their trim resistor, estimated from the 547 Ohm of the former 2 um switch at tt.

## Trim procedure

The code is chosen at 27 C as the one whose VREF lies nearest the target of 599.1 mV. The `tc` bench (`designs/bandgap/tc.sp`) solves the operating point at 27 C of each of the eight codes, chooses the code from these, and then sweeps the temperature at the chosen code alone. Fourteen temperatures from −40 to 125 C are run as two sweeps that start at 27 C, one down to −40 C in steps of 13.4 C and one up to 125 C in steps of 14 C. Its `tc_ppm` is the box TC over the extremes of both sweeps against VREF at 27 C from the operating point. The bench's nodeset and the reason for the split are given in `doc/bandgap_mc.md`, Design.

The `tc_codes` bench (`designs/bandgap/tc_codes.sp`) sweeps the temperature at every code and prints `vref_zero_tc_mv`, the VREF at 27 C where VREF(125 C) − VREF(−40 C) changes sign, by linear interpolation between the two codes on either side. It fails when there is no such pair. At tt it gives 598.19 mV, at slow_cold_low 599.52 mV and at fast_hot_high 597.43 mV (`signoff sim signoff/bandgap.toml tc_codes --schematic`, the second command of `make trim-table`, on 2026-12-26). The matching-resize schematic gave 597.73 mV at tt.

The target is 599.1 mV, 0.9 mV above the zero-TC VREF at tt. At tt the curve of VREF against temperature rises at the hot end, in part through the substrate current of the npn13G2 units (see "Temperature behaviour" in `doc/bandgap.md`), so the box TC is not symmetric about the zero-TC VREF. On the matching-resize schematic, between the codes on either side of its least value, it rose by 5.1 ppm/C for each millivolt below and by 3.3 ppm/C for each millivolt above, so that a sample trimmed half a step either side of the target had about the same box TC. These slopes have not been updated for the amplifier cells, and the offset of 0.9 mV was kept. With the cells the box TC at tt is 22.27 ppm/C at code 3 and 19.63 ppm/C at code 4 (`tc_codes`). The target is recorded once, in `designs/bandgap/tc.sp`, and `designs/bandgap/mc_report.py` holds the same value, which `tests/test_mc_report.py` compares with the deck.

Both benches change the code with `alter` on the trim sources and never reset the circuit. After a `reset`, ngspice solves the first point of the next sweep from the deck's nodeset, and at −40 C that point lay 0.58 mV off the curve at tt, in a run on a schematic before the amplifier cells.

## Trim table

R1 comes from `make trim-table` (`signoff sim signoff/bandgap.toml trim --schematic --at temp=27`), which forces 2 uA into R1 in the schematic of `bandgap_res`. The R1 network did not change with the amplifier cells, and the run of 2026-12-26 gave the tt column below to every digit. The slow_cold_low and fast_hot_high columns of R1 are those of the run on the matching-resize schematic. VREF at 27 C comes from the per-code lines that the `tc_codes` bench writes to its run log, at the bench's own corner supply. The second command of `make trim-table` (`signoff sim signoff/bandgap.toml tc_codes --schematic`) runs it. The VREF columns are those of the matching-resize schematic and have not been updated for the amplifier cells. The hand column is explained below.

| code | R1, hand, tt (kOhm) | R1, tt (kOhm) | R1, slow_cold_low (kOhm) | R1, fast_hot_high (kOhm) | VREF, tt, matching resize (mV) | VREF, slow_cold_low, matching resize (mV) | VREF, fast_hot_high, matching resize (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 24.757 | 24.757 | 27.198 | 22.315 | 584.81 | 587.91 | 582.89 |
| 1 | 24.361 | 24.368 | 26.771 | 21.965 | 588.85 | 591.92 | 586.93 |
| 2 | 23.995 | 24.009 | 26.377 | 21.641 | 592.69 | 595.74 | 590.78 |
| 3 | 23.656 | 23.675 | 26.012 | 21.341 | 596.35 | 599.38 | 594.44 |
| 4 | 23.342 | 23.365 | 25.671 | 21.061 | 599.85 | 602.86 | 597.95 |
| 5 | 23.050 | 23.076 | 25.354 | 20.801 | 603.19 | 606.18 | 601.29 |
| 6 | 22.776 | 22.806 | 25.058 | 20.558 | 606.38 | 609.36 | 604.49 |
| 7 | 22.521 | 22.553 | 24.781 | 20.330 | 609.44 | 612.40 | 607.55 |

On the matching-resize schematic the VREF step fell from 4.03 mV (code 0 to 1) to 3.06 mV (code 6 to 7) at tt, and the eight codes spanned 24.6 mV. The corner shifts of VREF at a fixed code were +3.0 mV at slow_cold_low and −1.9 mV at fast_hot_high.

The code that the `tc` bench chooses at each corner, with its VREF at 27 C and its box TC, comes from `make bandgap` (`signoff run signoff/bandgap.toml`) on 2026-12-26, on the schematic built from the layout groups.

| corner | code chosen | VREF at 27 C (mV) | box TC (ppm/C) |
| --- | --- | --- | --- |
| tt | 4 | 600.63 | 19.70 |
| slow_cold_low | 3 | 600.24 | 20.36 |
| fast_hot_high | 4 | 598.67 | 17.44 |

These are the figures of the `tc` row, with the sweeps that start at 27 C. On the schematic before the regrouping, sweeps that started at 20 C and 35 C gave 19.634, 20.16 and 17.322 ppm/C, the same as a single sweep and as `tc_codes` at the same codes. How the range covers the mismatch spread is reported by `make mc N=300` (`doc/bandgap_mc.md`).

## Check against a hand calculation

The kit's rppd model gives a unit of rsh · l / (w + 2 · 0.006 um) plus two heads of rzspec / w. With rsh = 260 Ohm per square (res_typ) and rzspec = 35 Ohm·um, one unit is 260 · 19 / 1.012 + 2 · 35 = 4951.4 Ohm. With the switches taken as ideal, the code k gives

    R1(k) = Ru · (3 + 48 / (24 + k))

The hand column of the table follows from this. It lies within 0.03 % of the simulated R1 at code 0 to 2 and 0.14 % below it at code 7, where the on-resistance of the three narrow switches adds. The same formula with rsh = 286 and 234 Ohm per square gives 27.20 and 22.32 kOhm at code 0, against 27.198 and 22.315 kOhm for slow_cold_low and fast_hot_high.

The VREF step from code 4 to code 5 follows from VREF = A · ΔVBE + B · VBE1 with A = R2 / R1 and B = R2 / R4. At tt, R2 = 21.8 Ru = 107.94 kOhm and R1 = 23.365 kOhm give A = 4.620 at code 4. The ΔVBE of the 25 to 200 array is 55.04 mV (the `dvbe` bench of `signoff/primitives.toml`, tt), so the PTAT part is 254.3 mV. R1 falls from 23.365 to 23.076 kOhm, so the PTAT part rises by 1.25 %, or 3.185 mV. The core current rises by the same fraction, so VBE1 rises by VT · ln(1.0125) = 0.322 mV, and B = 21.8 / 38 = 0.574 adds 0.185 mV. The hand step is 3.369 mV, against 3.339 mV simulated on the matching-resize schematic, 0.9 % apart. The simulated step has not been updated for the amplifier cells.

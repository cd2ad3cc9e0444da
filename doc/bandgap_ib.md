# Bandgap base-current variant

## Design

The variant adds the base-current term of eq. 2.4 of the reference document to the plain bandgap ("lucprim architecture", section "Base-current variant"). Each npn13G2 base is tied to its collector through a resistor, RB1 for the 25 units of Q1 and RB2 for the 200 units of Q2. The voltage across R1 becomes ΔVBE + (RB1 − RB2)·IB, and VREF gains (R2/R1)·(RB1 − RB2)·IB. Since the base current rises faster than linearly with temperature, this term can bend the VREF curve against the residual curvature of VBE.

The netlist `designs/bandgap/bandgap_ib.spice` is written by `designs/bandgap/variant_ib.py` from `designs/bandgap/bandgap.spice` and must not be edited by hand. The changes are listed below.

| element | plain block | variant |
| --- | --- | --- |
| Q1 bases | on VX1 | on VB1, through RB1 to VX1 |
| Q2 bases | on VX2 | on VB2, through RB2 to VX2 |
| RB1 | none | 11 rhigh units (w = 0.5 um, l = 17 um) in series, 609 kOhm |
| RB2 | none | 1 rhigh unit, 55.4 kOhm |
| R1 | from VE2 to VSS | 3 rppd units (w = 1 um, l = 19 um) in parallel, 1.65 kOhm, in series above the trimmed R1 |
| R2 | 21 rppd units in series above one unit in parallel with four in series, 21.8 units in all | the same, with 3 parallel rppd units of the same size between it and VSS |

The resistances are taken from an operating point of one unit at 27 C with the kit's typical resistor models (55.4 kOhm for one rhigh unit, 4.95 kOhm for one rppd unit). RB1 − RB2 is about 0.55 MOhm, in the megohm range that the plan foresees for npn13G2's high current gain. The series part of R1 returns the zero-TC point to the trim range, and the foot of R2 returns the trimmed VREF to the plain block's target of the first schematic, 599.4 mV. The sizing was made for the first schematic and was not redone for the matching resize or for the amplifier cells. `variant_ib.py` carries the plain block's amplifier instances, `ota_a1` and `ota_a2`, and its four-unit bias diode into the variant unchanged.

The subcircuit keeps the name `bandgap`, not the plan's `bandgap_ib`, so that every bench of `signoff/bandgap.toml` runs on it unchanged. The variant is selected by the configuration's `variant` variable, which includes `signoff/bandgap/ib.toml` in place of `signoff/bandgap/plain.toml`.

## Running the variant

    make bandgap-ib

The target runs `signoff run signoff/bandgap.toml -D variant=ib --only spec`, which puts its runs in `build/signoff/bandgap-ib/`. On the first schematic the run ended in SIGNOFF FAIL, since the variant missed the rows named below, and the target failed with it. `make bandgap-ib` was not rerun with the amplifier cells. CI runs the plain block only.

Note that `signoff/bandgap/ib.toml` sets reltol to 1e-6 for all of the variant's simulations. At the default reltol the DC temperature sweeps converge poorly with the megohm base resistors, and VREF jitters by 0.5 to 1 mV between temperature points, which gives a spurious box TC. One scratch sweep of the plain block at tt and code 4, on a schematic before the amplifier cells, gave the same VREF at both settings to within 0.1 uV.

## Results

With the amplifier cells, the nominal runs of `signoff sim signoff/bandgap.toml -D variant=ib tc op --schematic` at the three corners give the figures below. The plain block's figures are those of `signoff run signoff/bandgap.toml` on 2026-12-26.

| corner | plain trim code | plain TC (ppm/C) | plain supply current (uA) | variant trim code | variant TC (ppm/C) | variant supply current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4 | 19.63 | 27.20 | 3 | 14.60 | 26.62 |
| slow_cold_low | 3 | 20.16 | 21.76 | 0 | 70.82 | 21.54 |
| fast_hot_high | 4 | 17.32 | 35.50 | 5 | 37.92 | 34.13 |

The variant gains 5.0 ppm/C over the plain block at tt and meets the TC row at fast_hot_high. At slow_cold_low it trims to code 0, the end of the range, and misses the TC row. The other rows of the variant were not run with the amplifier cells.

The remaining figures in this document belong to the first schematic, with Q1 and Q2 of 16 and 128 units, and were not rerun on the matching-resize schematic or with the amplifier cells.

Both blocks were run on the schematic at the three corners of `signoff/bandgap.limits.toml`. The variant's figures come from `signoff run signoff/bandgap.toml -D variant=ib --only spec`, and the plain block's from `signoff run signoff/bandgap.toml`. The TC is the box TC from −40 to 125 C after the trim code is chosen at 27 C.

| corner | plain trim code | plain TC (ppm/C) | variant trim code | variant VREF at 27 C (mV) | variant TC (ppm/C) |
| --- | --- | --- | --- | --- | --- |
| tt | 4 | 11.3 | 2 | 599.72 | 10.3 |
| slow_cold_low | 1 | 22.1 | 0 | 610.74 | 108.2 |
| fast_hot_high | 5 | 11.0 | 7 | 597.60 | 42.2 |

At tt the variant gains 1.0 ppm/C over the plain block. At the two outer corners its trimmed VREF leaves the trim range, which spans about 8.6 mV. At slow_cold_low VREF is 11.3 mV above the target at code 0, and the TC rises with every code. At fast_hot_high VREF is 1.8 mV below the target at code 7. Both corners miss the 40 ppm/C row.

An operating point at tt (the `op` bench's deck from that run, rerun with the drops across the base resistors printed) gives 2.23 mV across RB1 and 0.25 mV across RB2, that is a current gain near 600 for Q1. The 1.98 mV difference adds to the voltage across R1, and R2/R1 of about 4.5 carries it to VREF as about 9 mV. This term moves with the current gain of npn13G2 and with the sheet resistance of rhigh, which spreads from 1020 to 1700 Ohm/sq over the kit's resistor corners against 234 to 286 Ohm/sq for rppd. The base resistors therefore add a VREF error of about ±10 mV at the corners that the 3-bit trim cannot take up. The other rows of the variant's run are listed below with the plain block's worst figures for comparison.

| row | variant, worst | plain, worst |
| --- | --- | --- |
| supply current at 1.2 V | 32.3 uA, fast_hot_high | 33.5 uA, fast_hot_high |
| line | 0.81 mV, slow_cold_low | 0.81 mV, slow_cold_low |
| startup, from 0 V | 11.1 us, tt | 10.9 us, tt |
| startup, from the dead state (project row) | 9.8 us, fast_hot_high | 9.7 us, fast_hot_high |
| phase margin, A1 | 62.0 deg, fast_hot_high | 63.5 deg, fast_hot_high |
| phase margin, A2 | 70.0 deg, fast_hot_high | 70.0 deg, fast_hot_high |
| spread, sigma/mean | 0.0102, fast_hot_high (missed) | 0.0090, fast_hot_high |
| supply rejection at 1 MHz (stretch) | 26.5 dB, tt | 27.0 dB, tt |
| noise (stretch), larger of 20 pF and 10 fF | 231.6 uV, slow_cold_low | 173.2 uV, fast_hot_high |

The variant also misses the spread row at fast_hot_high, and its noise is about a third higher, as the rhigh units add their own flicker noise at the bases.

## Search

Four sizings were run with the `tc` bench at the three corners, all at reltol 1e-6. The first and third rows are from `signoff sim signoff/bandgap.toml tc --schematic -D variant=ib`. The second and fourth are from scratch configurations that ran the same bench on netlists written by `variant_ib.py` at those sizes. Their scripts were not kept.

| RB1, RB2 (units) | R1 series unit length | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- | --- |
| 11, 1 | 19 um | code 2, 10.3 ppm/C | code 0, 108.2 ppm/C | code 7, 42.2 ppm/C |
| 11, 1 | 16 um | code 0, 9.6 ppm/C | VREF 613.5 mV at code 0, sweep failed to converge | code 6, 32.5 ppm/C |
| 11, 1 | 22 um | code 4, 12.6 ppm/C | code 0, 91.3 ppm/C | code 7, 56.7 ppm/C |
| 6, 1 | 16 um | 33.5 ppm/C, zero TC beyond code 7 | code 0, 10.6 ppm/C, with gmin stepping failures | 58 ppm/C or more |

The committed sizing is the first row, which gives the lowest TC at tt. No sizing was found that holds the TC row at all three corners. A wider trim range, or a base resistor of the same material as R1 and R2, might reduce the corner shift, and neither was tried. The plain block remains the signed-off design, and the variant is kept as a study.

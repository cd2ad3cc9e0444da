# Bandgap npn-pair Monte Carlo

## Design

The study measures the spread of VREF that the npn13G2 units alone give, and compares it with the figure of 13.3 mV/√n that the plan uses for n units of Q1 against 8n units of Q2 ("lucprim architecture", section "VREF spread"). Finding R1 of "Design review of the architecture" asks for this check.

The deck `designs/bandgap/npn_mc.sp` holds two copies of the bandgap core. In the first, Q1 is one unit and Q2 is eight units. In the second, Q1 is 16 units and Q2 is 128 units. Every unit is its own npn13G2 instance with Nx = 1, because the kit's mismatch model draws one area factor for each instance, with σ = 10 %. Everything else is ideal, so that only the npn units carry mismatch:

- A voltage-controlled source of gain 10⁶ stands in for A1 and forces the collectors of Q1 and Q2 to the same potential.
- Two behavioural current sources feed Q1 and Q2 with the same current I. They follow max(control, 0) µA with a smooth knee of 1 nA, so the ideal loop has no zero-current solution.
- R1 is an ideal 24.263 kOhm, the value of code 4 at tt, between Q2's emitters and ground.
- VREF is a behavioural source equal to R2 · (I + VBE1 / R4), with R2 = 108.93 kOhm and R4 = 189.79 kOhm, the bandgap's values.

The models come from the section `hbt_typ_mismatch` of the kit's HBT corner library. Each sample redraws the area factors (`mc_source`) and solves one operating point at 27 C. The deck runs 200 samples after `setseed 1`, with one ngspice thread, and prints σ(VREF) and σ(VBE1) for both cores as the population standard deviation over the samples, together with the mean VREF of the second core.

## Running the study

    make study-npn-mc

The target copies the kit's `.spiceinit` into `build/studies/npn_mc/`, because ngspice reads it from the folder where it runs, and runs the deck there with `PDK=ihp-sg13g2`. The run takes about 2 min 35 s. Then `designs/bandgap/npn_mc_report.py` reads the log and prints each σ(VREF) against 13.3 mV/√n, and the ratio of the two σ(VREF) against 4.

The report fails when a figure is missing, garbled or printed twice, and when the log does not report one solved operating point for each of the 200 samples. Note that the deck itself cannot see a failed sample. A sample whose operating point fails keeps stale or empty vectors, and the deck still prints a σ.

The log holds about 20 lines of the form `Error: ..., 2 out of range for ^`. They come from the behavioural current sources while ngspice steps gmin, and they do not stop the operating point. Every one of the 200 samples is solved.

## Results

ngspice-45, 200 samples, `setseed 1`, hbt_typ, 27 C, from `make study-npn-mc`.

| Q1 against Q2 (units) | σ(VREF) (mV) | 13.3 mV/√n (mV) | ratio | σ(VBE1) (mV) |
| --- | --- | --- | --- | --- |
| 1 against 8 | 15.75 | 13.30 | 1.184 | 4.14 |
| 16 against 128 | 3.77 | 3.33 | 1.135 | 1.02 |

The ratio of the two σ(VREF) is 4.17, against 4 for a spread that falls as 1/√n. The mean VREF of the second core is 598.99 mV.

A standard deviation estimated from 200 samples has a standard error of about 5 %. The 95 % intervals are 14.4 to 17.5 mV for one unit and 3.45 to 4.20 mV for 16 units, so both lie above the plan's figure. The ratio of 4.17 is within the sampling error of 4, so the units average as independent draws and the 1/√n law holds. What the plan understates is the constant.

## Check against a hand estimate

Let δ1 and δ2 be the relative area errors of Q1 and Q2, each the mean over the units of its side, and let nVT = ΔVBE / ln 8 = 26.47 mV, from the ΔVBE of 55.04 mV at tt. With A = R2 / R1 = 4.490 and B = R2 / R4 = 0.574, the core current changes by the fraction (δ2 − δ1) / ln 8 and VBE1 by nVT · ((δ2 − δ1) / ln 8 − δ1), which gives

    ΔVREF = nVT · (A + B / ln 8) · (δ2 − δ1) − B · nVT · δ1 = 126.1 mV · δ2 − 141.3 mV · δ1

With σ(δ1) = 10 % / √n and σ(δ2) = 10 % / √(8n), σ(VREF) = 14.8 mV / √n. This is 14.8 mV for one unit and 3.70 mV for 16 units. The simulated figures lie 6 % and 2 % above it, within the sampling error. Finding R1 of the design review reports 13 mV from 40 seeds, and a σ from 40 samples has a standard error of about 11 %. The plan's figure therefore lies about one standard error below the hand estimate.

The same terms give σ(VBE1) = nVT · √((1 + 1 / ln 8)² + 1 / (8 · ln² 8)) · 10 % / √n, which is 3.95 mV for one unit against 4.14 mV simulated. The 2.66 mV of finding R1 is close to nVT · 10 %, the spread at a fixed current. Here the core current follows ΔVBE and adds to it.

## Spread budget

The spread row holds σ/mean to 1 %, that is σ to 6 mV at 0.6 V. The budget in "lucprim architecture", section "VREF spread", gives the npn term as 3.3 mV and the total, as a root sum of squares, as 4.6 mV (0.77 %). With the measured 3.77 mV in place of 3.3 mV the total becomes 5.0 mV (0.83 %), and the npn pair takes 40 % of the variance that the limit allows, instead of 30 %. The row still holds at 27 C, with σ 17 % below the limit. No larger array is needed for the budget at 27 C.

Note that the budget is drawn up at 27 C, while the row is held at every corner. To first order the npn term scales with nVT, and so with absolute temperature. It is then about 2.9 mV at −40 C and 5.0 mV at 125 C, where it is 0.84 % of VREF on its own and leaves about 0.55 % for all other terms together. The spread row of the bandgap sign-off (`mc` bench, 40 samples, schematic) follows the same order, with σ/mean of 0.0068 at slow_cold_low, 0.0076 at tt and 0.0092 at fast_hot_high. The margin at fast_hot_high, 8 %, is smaller than the 11 % standard error of a 40-sample σ, so another draw of samples may miss the row there. Any further margin at fast_hot_high must come from the npn array, where 25 and 200 units would give 0.8 times the present term, or from the amplifier offsets and the mirror ratios.

# Bandgap npn-pair Monte Carlo

## Design

The study measures the spread of VREF that the npn13G2 units alone give, and compares it with the figure of 13.3 mV/√n that the plan uses for n units of Q1 against 8n units of Q2 ("lucprim architecture", section "VREF spread"). Finding R1 of "Design review of the architecture" asks for this check.

The deck `designs/bandgap/npn_mc.sp` holds three copies of the bandgap core. In the first, Q1 is one unit and Q2 is eight units. In the second, Q1 is 16 units and Q2 is 128 units. In the third, Q1 is 25 units and Q2 is 200 units, the bandgap's array npn_25x200. Every unit is its own npn13G2 instance with Nx = 1, because the kit's mismatch model draws one area factor for each instance, with σ = 10 %. Everything else is ideal, so that only the npn units carry mismatch:

- A voltage-controlled source of gain 10⁶ stands in for A1 and forces the collectors of Q1 and Q2 to the same potential.
- Two behavioural current sources feed Q1 and Q2 with the same current I. They follow max(control, 0) µA with a smooth knee of 1 nA, so the ideal loop has no zero-current solution.
- R1 is an ideal 24.263 kOhm, the value of code 4 at tt, between Q2's emitters and ground.
- VREF is a behavioural source equal to R2 · (I + VBE1 / R4), with R2 = 108.93 kOhm and R4 = 189.79 kOhm, the bandgap's values.

The models come from the section `hbt_typ_mismatch` of the kit's HBT corner library. Each sample redraws the area factors (`mc_source`) and solves one operating point at 27 C. A DC sweep of the temperature from 27 C to 125 C in steps of 9.8 C then starts from that solution, and its last point gives the sample at 125 C. Both temperatures therefore see the same draws. The deck runs 200 samples after `setseed 1`, with one ngspice thread, and prints σ(VREF), σ(VBE1) and the mean VREF of every core at both temperatures. Each σ is the population standard deviation over the samples.

Note that the unit counts are not a parameter of the deck. Each unit must be its own instance line, so a core of other counts is written out in full. Note also that an operating point at 125 C from the netlist's own starting guess, with `.temp 125` in the deck, does not converge in this loop. The sweep from 27 C avoids this. For the first two samples, a sweep in steps of 1.96 C gave the same values at 125 C to seven digits.

## Running the study

    make study-npn-mc

The target copies the kit's `.spiceinit` into `build/studies/npn_mc/`, because ngspice reads it from the folder where it runs, and runs the deck there with `PDK=ihp-sg13g2`. The run took 29 min 54 s on one core. Then `designs/bandgap/npn_mc_report.py` reads the log and prints each σ(VREF) against the plan's figure, the ratios of σ(VREF) for one unit to those for 16 and 25 units against 4 and 5, and the ratio of σ(VREF) at 125 C to that at 27 C. The plan's figure of 13.3 mV/√n holds at 27 C. At 125 C the report scales it with absolute temperature, by 398.15 K / 300.15 K, as nVT scales.

The report fails when a figure is missing, garbled or printed twice, and when the log does not report one solved operating point and one temperature sweep of 11 points for each of the 200 samples. Note that the deck itself cannot see a failed sample. A sample whose operating point or sweep fails keeps stale or empty vectors, and the deck still prints a σ.

The log holds about 120 lines of the form `Error: ..., 2 out of range for ^`. They come from the behavioural current sources while ngspice steps gmin, and they do not stop the operating point. Each operating point and the first point of each sweep also report `Warning: Dynamic gmin stepping failed`, followed by `True gmin stepping completed`. Every one of the 200 samples is solved at both temperatures.

## Results

ngspice-45, 200 samples, `setseed 1`, hbt_typ, from `make study-npn-mc` on 2026-12-26.

| temperature | Q1 against Q2 (units) | σ(VREF) (mV) | plan (mV) | ratio | σ(VBE1) (mV) | mean VREF (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| 27 C | 1 against 8 | 14.67 | 13.30 | 1.103 | 3.96 | 642.62 |
| 27 C | 16 against 128 | 3.54 | 3.33 | 1.063 | 0.96 | 599.67 |
| 27 C | 25 against 200 | 3.13 | 2.66 | 1.176 | 0.84 | 592.73 |
| 125 C | 1 against 8 | 19.78 | 17.64 | 1.121 | 5.34 | 657.49 |
| 125 C | 16 against 128 | 4.77 | 4.41 | 1.081 | 1.29 | 601.20 |
| 125 C | 25 against 200 | 4.22 | 3.53 | 1.195 | 1.13 | 592.82 |

At 27 C the ratio of σ(VREF) for one unit to that for 16 units is 4.15, against 4 for a spread that falls as 1/√n, and to that for 25 units 4.69, against 5. From 27 C to 125 C every σ(VREF) grows by 1.348 or 1.349, against 1.327 for absolute temperature.

A standard deviation estimated from 200 samples has a standard error of about 5 %. For 25 against 200 units the 95 % intervals are 2.85 to 3.47 mV at 27 C and 3.84 to 4.68 mV at 125 C. Both intervals hold the plan's expectation for this array, about 3.0 mV at 27 C and about 4.0 mV at 125 C. The ratios to 1/√n are within the sampling error, so the units average as independent draws and the 1/√n law holds. The plan's constant is understated, as the hand estimate below shows.

The deck of two cores that came before gave 15.75 mV and 3.77 mV at 27 C for 1 and 16 units with the same seed. The third core changes the order in which the area factors are drawn, so the first two cores now see other draws. The differences, 7 % and 6 %, lie within the sampling error.

## Check against a hand estimate

Let δ1 and δ2 be the relative area errors of Q1 and Q2, each the mean over the units of its side, and let nVT = ΔVBE / ln 8 = 26.47 mV, from the ΔVBE of 55.04 mV at tt. With A = R2 / R1 = 4.490 and B = R2 / R4 = 0.574, the core current changes by the fraction (δ2 − δ1) / ln 8 and VBE1 by nVT · ((δ2 − δ1) / ln 8 − δ1), which gives

    ΔVREF = nVT · (A + B / ln 8) · (δ2 − δ1) − B · nVT · δ1 = 126.1 mV · δ2 − 141.3 mV · δ1

With σ(δ1) = 10 % / √n and σ(δ2) = 10 % / √(8n), σ(VREF) = 14.8 mV / √n. This is 14.8 mV for one unit, 3.70 mV for 16 units and 2.96 mV for 25 units. The simulated figures at 27 C lie 1 % and 4 % below it and 6 % above it, within the sampling error. Scaled with absolute temperature, the estimate at 125 C is 19.6 mV / √n, that is 19.6, 4.91 and 3.93 mV, and the simulated figures lie within 8 % of it. Finding R1 of the design review reports 13 mV from 40 seeds, and a σ from 40 samples has a standard error of about 11 %. The plan's figure therefore lies about one standard error below the hand estimate.

The same terms give σ(VBE1) = nVT · √((1 + 1 / ln 8)² + 1 / (8 · ln² 8)) · 10 % / √n, which is 3.95 mV for one unit against 3.96 mV simulated at 27 C. The 2.66 mV of finding R1 is close to nVT · 10 %, the spread at a fixed current. Here the core current follows ΔVBE and adds to it.

## Spread budget

The spread row holds σ/mean to 1 %, that is σ to 6 mV at 0.6 V. The budget in "lucprim architecture", section "VREF spread", gives the npn term as 3.3 mV and the total, as a root sum of squares, as 4.6 mV (0.77 %). The 16:128 array's 3.77 mV of the earlier run raised the total to 5.0 mV (0.83 %), and its npn pair took 40 % of the variance that the limit allows, instead of 30 %. With the 25:200 array's 3.13 mV at 27 C the total becomes 4.5 mV (0.75 %), and the npn pair takes 27 % of that variance.

Note that the budget is drawn up at 27 C, while the row is held at every corner. At 125 C the 25:200 array gives 4.22 mV, which is 0.70 % of VREF on its own and leaves about 0.71 % for all other terms together. The 16:128 array gives 4.77 mV there in the same run. With the 16:128 array, the spread row of the bandgap sign-off (`mc` bench, 40 samples, schematic) gave σ/mean of 0.0068 at slow_cold_low, 0.0076 at tt and 0.0092 at fast_hot_high. Its margin at fast_hot_high, 8 %, was smaller than the 11 % standard error of a 40-sample σ. The 25:200 array lowers the npn term at 125 C to 0.88 times the 16:128 array's in this run, against 0.8 for 1/√n. The two cores have independent draws, so the ratio has a standard error of about 7 %, and 0.88 lies about 1.5 standard errors above 0.8.

# Bandgap noise study

## Design

The stretch row on noise asks for at most 60 uVrms at VREF from 10 Hz to 100 kHz. The `noise` bench (`designs/bandgap/noise.sp`) measures it with an ngspice `.noise` analysis from VDD to VREF at the middle trim code, once with the 20 pF load of the port table and once with 10 fF, a gate, and prints the integrated output noise of each as `noise.vn_uvrms`. The row takes the larger, which is the gate load's at every corner (finding B2 of `doc/design_review.rst`). The study below was run on the first schematic, before the matching resize, which missed the row at all three corners of `signoff/bandgap.limits.toml` with 146.2 uVrms at tt, 130.1 uVrms at slow_cold_low and 173.2 uVrms at fast_hot_high. Its variants were defined against that schematic, and the study has not been run on the matching-resize schematic or on the schematic with the amplifier cells `ota_a1` and `ota_a2` (`doc/ota.md`). Every figure of the study below is therefore of the first schematic and was not rerun. The matching-resize schematic gave 117.5, 104.7 and 136.8 uVrms. The schematic with the amplifier cells gives 109.5, 98.5 and 125.3 uVrms at 10 fF and 95.9, 85.2 and 111.4 uVrms at 20 pF (`signoff run signoff/bandgap.toml` on 2026-12-26, `doc/bandgap.md`, Performance), and still misses the row.

The study weighs larger gate area against the other rows that it costs. Larger devices lower flicker noise, but the PMOS sources on VBP load A1's output and move A1's second pole, the sources on VBP4 do the same to A2, and all of them add to the area row. Each variant resizes some devices of `designs/bandgap/bandgap.spice` at a constant W/L, so that the currents and the transconductances stay as committed and only the gate area changes. The committed netlist is not changed by the study. Since the amplifiers became fixed cells, a variant resizes only the PMOS sources on VBP and VBP4, which the study sets by their w and l. The variants that resized the parametrised OTA were removed from `designs/bandgap/noise_study.py` (see Variants).

## Running the study

    make study-noise

The target first runs the resistor hand check described below. It then runs `designs/bandgap/noise_study.py variants`, which writes a scratch netlist and a sign-off configuration for each variant under `build/noise_study/VARIANT/` and runs four benches with `signoff sim --schematic` at tt, slow_cold_low and fast_hot_high.

| bench | deck | figures used |
| --- | --- | --- |
| `noise_study` | `designs/bandgap/noise_study.sp`, with `noise_study.py groups` as its post script | VREF at the operating point, noise by device group |
| `noise` | the sign-off's own `noise` bench | `vn_uvrms`, the larger of its two loads |
| `loop` | the sign-off's own `loop` bench | `pm_deg` (A1) and `pm_a2_deg` (A2) |
| `tc` | the sign-off's own `tc` bench, trim search included | `tc_ppm` |

At most three ngspice runs are in progress at once (`NOISE_CORES`, default 3), one for each corner, each on one thread. The study prints every figure of every variant, then a summary table, then the committed netlist's noise by device group at tt. A bench that cannot run at some corner is reported by name, the other benches and variants still run, and the command exits with an error at the end. The limits of the judged rows are read from `signoff/bandgap.limits.toml` and `signoff/bandgap.toml`.

The run reported here was made on the first schematic with `NOISE_CORES=4` and took 984 s on the shared 8-core machine with ngspice-45, while another sign-off run shared the machine. It ended with an error, since the `loop` bench of `all_fourfold` found no operating point at fast_hot_high (see Variants).

## Method

The `noise_study` deck repeats the `noise` bench at 20 pF only and adds the summary argument to the `noise` command, so that ngspice also writes the integrated output noise of each noise source of each device into `noise_totals.raw`. The post script sums the sources in power by device group. Note that ngspice's own total for a kit OSDI device is not the power sum of its sources (for a PSP transistor it is larger by orders of magnitude), so the device totals are left out, and the sum of all sources must agree with `onoise_total` to 0.1 % or the script fails.

Flicker noise is the sum of the sources that PSP names `flicker`, r3_cmc names `body 1/f noise`, and the HBT and plain resistors name `1overf...`. Every other source counts as white. This includes PSP's `igig` source, which is part of the channel thermal noise, since it drives both the correlated drain term and the induced gate noise.

## Noise sources of the committed design

The table gives the VREF noise of the first schematic at tt by device group, from 10 Hz to 100 kHz, and the device sizes are those of that schematic. The share is that of the output noise power. The table was not rerun on the matching-resize schematic or with the amplifier cells. The group patterns of `noise_study.py` now match the units of the cells, `xm1_1` and so on, in place of the former halves.

| group | devices | total (uVrms) | white (uVrms) | flicker (uVrms) | share |
| --- | --- | --- | --- | --- | --- |
| `a1_load` | A1's first-stage PMOS load, 20/2 um | 92.04 | 52.12 | 75.86 | 48.9 % |
| `vbp_core` | MP1, MP2 | 51.62 | 31.39 | 40.98 | 15.4 % |
| `a1_input` | A1's NMOS input pair, 16/8 um | 45.11 | 37.40 | 25.22 | 11.8 % |
| `a2_load` | A2's first-stage PMOS load, 5/2 um | 34.72 | 20.36 | 28.13 | 7.0 % |
| `vbp_output` | MP3 | 30.85 | 18.76 | 24.49 | 5.5 % |
| `r1` | R1 with its trim | 24.90 | 24.87 | 1.10 | 3.6 % |
| `npn` | Q1, Q2 | 18.55 | 18.55 | 0.27 | 2.0 % |
| `vbp4_sources` | MP4, MP5, four units each | 18.03 | 13.42 | 12.04 | 1.9 % |
| `vbp4_degeneration` | RS4, RS5 | 16.84 | 16.81 | 1.06 | 1.6 % |
| `a2_input` | A2's NMOS input pair, 2/16 um | 13.91 | 12.30 | 6.50 | 1.1 % |
| `r2` | R2 | 11.11 | 11.05 | 1.15 | 0.7 % |
| `r4` | R4 | 8.37 | 8.36 | 0.53 | 0.4 % |
| `a1_other` | A1's tail, second stage and compensation | 3.90 | 3.58 | 1.52 | 0.1 % |
| `vbp_copies` | MP6, MP7, MP8 | 1.94 | 1.75 | 0.84 | below 0.1 % |
| `a2_other` | A2's tail, second stage and compensation | 1.71 | 1.59 | 0.64 | below 0.1 % |
| `other` | bias diode, start-up, the bench's IPTAT load | 1.66 | 1.47 | 0.77 | below 0.1 % |
| total | | 131.58 | 87.50 | 98.26 | 100 % |

A1's first stage dominates both parts. Its load and input pair give 61 % of the noise power, and 64.2 uVrms of the 87.5 uVrms white part. Note that the load's thermal noise exceeds that of the input pair. The PMOS sources on VBP give 21 %. MP4 and MP5 reach VREF through their degeneration resistors and give 1.9 % only.

Flicker noise is 56 % of the noise power at tt and white noise 44 %. The split holds at the other corners. These figures are at 20 pF, where R2 and the load remove part of the band's upper end. With a gate load the totals are 146.2, 130.1 and 173.2 uVrms.

| corner | white (uVrms) | flicker (uVrms) | total (uVrms) |
| --- | --- | --- | --- |
| tt | 87.5 | 98.3 | 131.6 |
| slow_cold_low | 77.1 | 86.4 | 115.8 |
| fast_hot_high | 103.9 | 118.8 | 157.9 |

## Variants

The study of the first schematic ran the eight variants from `committed` to `all_fourfold` in the table below. Four of them, `a1_input_32_16`, `a1_load_40_4`, `a1_load_80_8` and `all_fourfold`, resized the parametrised OTA, and they were removed from `noise_study.py` when the amplifiers became fixed cells. Their results below stay as records of the first schematic. The variant `sources_fourfold`, which resizes the sources of `vbp_13um` and `vbp4_13um` together, replaces `all_fourfold`. It has not been run.

| variant | devices resized | gate area added (um²) |
| --- | --- | --- |
| `committed` | none | 0 |
| `vbp_9um` | MP1, MP2, MP3, MP6, MP7, MP8 from 6.6/6.6 um to 9.3/9.3 um | 258 |
| `vbp_13um` | the same six devices to 13.2/13.2 um | 784 |
| `vbp4_13um` | the eight units of MP4 and MP5 from 6.6/6.6 um to 13.2/13.2 um | 1045 |
| `a1_input_32_16` | A1's input pair from 16/8 um to 32/16 um | 768 |
| `a1_load_40_4` | A1's load from 20/2 um to 40/4 um | 240 |
| `a1_load_80_8` | A1's load from 20/2 um to 80/8 um | 1200 |
| `all_fourfold` | `vbp_13um`, `vbp4_13um`, `a1_input_32_16` and `a1_load_40_4` together, and A2's load from 5/2 um to 10/4 um | 2898 |
| `sources_fourfold` | `vbp_13um` and `vbp4_13um` together | the sum of the two |

The gate area added is the sum of the changes of W·L over the resized devices, as computed by `noise_study.py` from the netlists of the first schematic. The results are given below, all from the run of the first schematic, and `sources_fourfold` has no line, since it was not run. The noise is `noise.vn_uvrms`, the larger of its two loads, and the white part comes from the `noise_study` bench at 20 pF. The margins are the worst over the three corners, which is fast_hot_high for every variant, and the TC is the worst, which is slow_cold_low for every variant.

| variant | noise, tt (uVrms) | noise, slow_cold_low (uVrms) | noise, fast_hot_high (uVrms) | white part, tt (uVrms) | A1 margin (deg) | A2 margin (deg) | TC (ppm/C) | rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `committed` | 146.2 | 130.1 | 173.2 | 87.5 | 63.5 | 70.0 | 22.1 | noise |
| `vbp_9um` | 142.3 | 126.6 | 168.4 | 87.7 | 58.1 | 70.0 | 19.4 | noise |
| `vbp_13um` | 140.7 | 125.2 | 166.4 | 88.0 | 49.0 | 69.9 | 17.3 | noise, phase margin |
| `vbp4_13um` | 146.1 | 129.9 | 173.1 | 87.6 | 63.4 | 49.0 | 17.6 | noise, A2 phase margin |
| `a1_input_32_16` | 143.9 | 128.0 | 170.6 | 87.2 | 49.6 | 70.0 | 5538.5 | noise, phase margin, TC |
| `a1_load_40_4` | 129.5 | 115.7 | 152.2 | 87.4 | 65.5 | 70.0 | 16.9 | noise |
| `a1_load_80_8` | 124.3 | 111.4 | 145.6 | 87.2 | 71.0 | 70.1 | 19.0 | noise |
| `all_fourfold` | 117.8 | 105.5 | 137.9 | 87.7 | 43.9 | 47.1 | 12.6 | noise, phase margin, A2 phase margin |

The flicker part of each resized group falls as one over the square root of its gate area, as expected. For `a1_load_40_4` the group split predicts 73.1 uVrms of flicker noise at tt from the committed figures, and the run gives 73.0 uVrms. The white part stays within 0.6 uVrms of the committed 87.5 uVrms in every variant.

The sources on VBP cost A1's phase margin quickly. Doubling their gate area (`vbp_9um`) gains 3.9 uVrms at tt and takes 5.4 deg, and four times the area (`vbp_13um`) misses the 55 deg row. Four times the area on MP4 and MP5 takes A2's margin below 55 deg and gains 0.1 uVrms at tt. The larger input pair of A1 also misses the margin row.

A1's load is the cheapest lever. `a1_load_40_4` gains 16.7 uVrms at tt for 240 um², and both margins and the TC stay within their rows. `a1_load_80_8` gains a further 5.2 uVrms, but it shifts VREF at the middle code from 599.7 mV to 593.0 mV at tt. The `tc` bench then chooses code 7, the end of the trim range, at every corner, and the trimmed VREF lies up to 4.1 mV below the 599.4 mV target (fast_hot_high).

Two figures need a note. The TC of `a1_input_32_16` at slow_cold_low comes from code 1, which the trim search chooses by its VREF at 27 C. In that code's temperature sweep, VREF at 125 C lies 338 mV below VREF at −40 C, while the other codes give 13 to 30 ppm/C. Whether the variant has a second DC solution in the temperature range or the sweep only lost the working point was not examined. The `loop` bench of `all_fourfold` found no operating point at fast_hot_high ("Transient op failed, timestep too small"), so its margins are the worst of tt and slow_cold_low. Both margins miss 55 deg at tt already.

## Hand check

The deck `designs/bandgap/noise_resistor.sp` holds an ideal 100 kOhm resistor, fed by an AC current source that does not load it, at 27 C. It runs the same `noise` command with the summary argument from 10 Hz to 100 kHz and writes `noise_totals.raw`, which is then read by `noise_study.py groups`, the path that the study uses for the bandgap.

| quantity | value (uVrms) |
| --- | --- |
| sqrt(4kTRB), T = 300.15 K, R = 100 kOhm, B = 99,990 Hz | 12.874 |
| ngspice `onoise_total` | 12.874 |
| `noise_study.py groups`, sum of the resistor's sources | 12.87 |

The three agree to better than one part in 10⁶ (ngspice prints 12.87416 against 12.87417 from the formula). The resistor falls into the group `other`, all of it white.

## Conclusion

The conclusion rests on the study of the first schematic. No variant meets the 60 uVrms row, and gate area alone cannot meet it. Even with no flicker noise at all, the white part alone is 87.5 uVrms at tt and 103.9 uVrms at fast_hot_high with 20 pF, above the row at every corner, and a gate load only adds to it. The largest variant that was run, `all_fourfold`, adds 2,898 um² of gate area, reaches 117.8 uVrms at tt and 137.9 uVrms at fast_hot_high, and misses both phase-margin rows.

Meeting the row needs the white part lowered as well. At fast_hot_high, white noise power must fall by at least a factor of (103.9/60)² = 3.0 before any flicker noise is counted. A1's first stage gives most of the white part, and its load gives more than its input pair, so the next step is a lower input-referred thermal noise of A1 (more first-stage current, or a load of lower W/L within the 0.45 V VSG that the load may take at slow_cold_low), or a band limit at VREF. These would be weighed against the supply-current and start-up rows. Neither was simulated.

Three variants lower the noise at every corner and keep both margin rows and the TC row, namely `vbp_9um`, `a1_load_40_4` and `a1_load_80_8`. Of these, `a1_load_40_4` gains the most for its gate area, 16.7 uVrms at tt for 240 um², and gives 129.5, 115.7 and 152.2 uVrms, still more than twice the row. `a1_load_80_8` gains more but uses up the trim range. The review of the plan ("Design review of the architecture", section "Checked and found sound") estimates the block at about 25,000 um², about 5,000 um² below the 30,000 um² area row, so 240 um² of gate area is small. The drawn area of the larger devices was not estimated. `a1_load_40_4` and `a1_load_80_8` resized the parametrised OTA and cannot be run on the amplifier cells, whose sizes are fixed by their layouts.

## Not run

- The study was not rerun on the matching-resize schematic or with the amplifier cells, and the variant `sources_fourfold` has not been run.
- Only the schematic was simulated. The bandgap has no layout, so the area row was weighed by the gate area added and not by a drawn area.
- Only the `noise`, `loop` and `tc` benches were run on the variants. The `op`, `line`, `startup`, `mc` and `psrr` benches and the headroom of the resized devices were not checked, and no variant was run with mismatch.
- The cross corners were not run.
- The variants with more current or with a band limit at VREF, named in the conclusion, were not run.
- The cause of the TC figure of `a1_input_32_16` at slow_cold_low and of the failed operating point of `all_fourfold` at fast_hot_high were not examined.

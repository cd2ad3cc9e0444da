# Bandgap Monte Carlo at tt

## Design

`make mc` runs the bandgap schematic through N mismatch samples at the typical corner and reports the spread of the untrimmed VREF and the temperature coefficient after trim. The trimmed TC under mismatch is the project row `lucprim:case-tc-mismatch`, which finding S1 of `doc/design_review.rst` adds. The row is met when the mean plus three standard deviations of the trimmed box TC over the samples is at most 40 ppm/C. The report also judges the share of samples that trim to an end code, 0 or 7, against a target of at most 1 % of the samples.

Two benches of `signoff/bandgap.toml` are run on the schematic netlists at the corner tt (process tt, 1.2 V, 27 C).

| bench | deck | one sample | figures read by the report |
| --- | --- | --- | --- |
| mc | `designs/bandgap/mc.sp` | a DC temperature sweep at code 4 from 27 C to the corner's temperature, read at its last point | `vref`, `offset_a1_uv`, `offset_a2_uv` |
| tc | `designs/bandgap/tc.sp` | an operating point at 27 C for each of the eight codes, the choice of the code whose VREF at 27 C lies nearest 599.1 mV, and two DC sweeps at that code alone, from 27 C down to −40 C in 13.4 C steps and from 27 C up to 125 C in 14 C steps | the line `code K: vref(27 C) ... V` of each code, `trim_code`, `vref_trim_mv`, `tc_ppm` |

The A1 offset is read as v(VX2) − v(VX1) and the A2 offset as v(VR4) − v(VX1). Both include the systematic part.

Both benches, and the `offsets` bench, set the same nodeset, the working point at 27 C. It holds VBP at VDD − 0.6 V, VBP4 at VDD − 0.62 V, VX1, VX2, VR4 and VREF at 0.6 V, VE2 at 0.055 V, DET at VDD − 0.02 V and the sources VS4 and VS5 of MP4 and MP5 at VDD − 0.13 V. The mc bench carries this solution to the corner's temperature with a DC temperature sweep in steps of at most 15 C, which starts at 27 C, or at 26 C at tt, and reads VREF and both offsets at its last point. With an earlier form of the amplifier cells' schematic, which wrote M6 and CC as separate units (`doc/ota.md`, Devices), a plain operating point at the corner's temperature from this nodeset failed in 7 of 40 samples at fast_hot_high, where VX1 and VX2 lie near 0.45 V, and DET, VS4 and VS5 left at 0 V put the start-up in its dead-state branch. Over the 600 samples of the sign-off run of 2026-12-26, 200 at each corner, no run needed gmin stepping or the transient fallback. In a scratch comparison of 40 samples at each corner, the continuation and the former operating point agreed within 3.5 uV at tt and 0.04 uV at slow_cold_low, and within 20 uV at fast_hot_high over the 33 samples where the former operating point converged, often through the transient fallback.

The tc bench runs its trim search at 27 C first and sweeps afterwards. Each sweep starts at 27 C, so that it begins from the working point that the search has just solved. Sweeps that started next to 27 C, at 20 C and 35 C, found no operating point at fast_hot_high for the planted fault npn_ratio_one once the block was regrouped into its layout groups (`doc/bandgap_layout.md`), so that the fault could not be caught. The corner's temperature is restored before the sweeps only so that signoff sees it. From the former nodeset on VBP and VBP4 alone, the search's operating points went through the transient fallback in 3 of 100 samples at tt, and one sample did not end in 5 minutes, with a form of the cells' schematic that wrote CC as nine units. The former operating point at the corner's temperature, `vref_corner_code0_mv`, is no longer run. On nominal devices, before the regrouping, the sweeps that started at 20 C and 35 C gave the same box TC as a single sweep, 19.634, 20.16 and 17.322 ppm/C at tt, slow_cold_low and fast_hot_high. The sweeps from 27 C give 19.70, 20.36 and 17.44 ppm/C on the regrouped schematic (`make bandgap`, 2026-12-26), and 19.68, 20.37 and 17.44 ppm/C on the 5 C grid of `make vref-plot` in the same state.

Sample K is run with `.option seed=K`, for K from 1 to N, and with the mismatch sections of the kit's corner libraries (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`). signoff applies the seeds in the same way to both benches, so sample K of mc and sample K of tc hold the same draw. The report checks this through the difference between VREF of the mc bench and VREF at code 4 on the tc bench's per-code line. A tc sample keeps its draw across the operating points of its trim search and the sweeps at the chosen code. The first 40 samples are the draws of the spread row in `signoff run`. The tc bench also runs once without mismatch, and that run is not part of the statistics.

Each ngspice run uses one thread, since signoff's `.spiceinit` sets `num_threads=1`. `MC_CORES` sets how many runs go at once.

## Running

    make mc N=300 MC_CORES=4

`MC_CORES` defaults to 4 and `N` to 300. The target writes the following files.

| path | content |
| --- | --- |
| `build/mc/mc/spec/mc/tt_sample_K/run.log` | log of sample K on the mc bench |
| `build/mc/tc/spec/tc/tt_sample_K/run.log` | log of sample K on the tc bench |
| `doc/figures/bandgap_mc.png` | histograms of the untrimmed VREF and the trimmed TC, written by `designs/bandgap/mc_report.py` |

`designs/bandgap/mc_report.py` reads both benches' logs, prints the results table and the verdict, and writes the figure. It exits non-zero when a folder or log is missing, when the number of sample folders differs from N, when a figure is missing, printed twice or not a finite number, when a per-code line is garbled or missing, and when `trim_code` is not the code whose per-code VREF lies nearest the target of 599.1 mV (`TARGET_MV` in the report, `set target` in the deck). It also exits non-zero when the row or the end-code target is missed, and names each one missed on its error output. The tc bench chooses the code on the six digits of VREF that it prints, and the report checks the choice on the same digits. Where two codes lie equally far from the target in those digits, either is accepted. Note that `signoff sim` also exits non-zero when an ngspice run fails, and for the mc bench when the spread row misses over the N samples. `make` then stops before the tc bench.

One tc sample solves nine operating points and two sweeps of 14 temperatures in all. The timing below was made before the amplifier cells, on the bench with a single sweep, and was not rerun. The tc bench was timed on copies of the schematic netlists of commit 2dfe9b4, through a scratch configuration that held them, with `--corner tt --samples 6 -j 2`. Its seven runs (the nominal run and six samples) took 39.5 s of CPU time, 5.6 s a run. The former bench, which ran the sweep at every code, took 90.9 s for the same seven runs, 13.0 s a run. The difference of seven sweeps puts one sweep near 1.1 s, so most of a run's 5.6 s goes to its nine operating points. The mc bench then solved one operating point a sample, where it now solves a short temperature sweep.

In the same runs, and at the three corners without mismatch, the tc bench printed the same per-code VREF, `trim_code`, `vref_trim_mv` and `tc_ppm` as the former bench, to every printed digit.

## Results

The table holds the figures that `mc_report.py` prints for `make mc N=300 MC_CORES=6` on 2026-12-26, on the schematic netlists with the amplifier cells. The run logs do not name the ngspice version.

| figure | value |
| --- | --- |
| untrimmed VREF at code 4, mean | 600.645 mV |
| untrimmed VREF, σ | 3.657 mV |
| untrimmed VREF, σ/mean | 0.6088 % |
| untrimmed VREF, 3σ | 10.971 mV |
| trimmed TC, mean | 21.68 ppm/C |
| trimmed TC, σ | 4.72 ppm/C |
| trimmed TC, worst | 42.84 ppm/C (sample 108) |
| trimmed TC, mean + 3σ | 35.83 ppm/C |
| samples above 40 ppm/C | 2 |
| trim code histogram, codes 0 to 7 | 0 4 36 105 99 42 14 0 |
| samples at code 0 or 7 | 0 (0.00 %) |
| \|VREF trimmed − 599.1 mV\|, worst | 1.847 mV (sample 39) |
| \|VREF(mc) − VREF(tc, code 4)\|, worst | 0.520 uV |
| A1 offset, mean | 82.0 uV |
| A1 offset, σ | 253.6 uV |
| A2 offset, mean | 161.4 uV |
| A2 offset, σ | 484.6 uV |

σ is the sample standard deviation (n − 1), as in signoff's statistic rows. The pairing figure of 0.520 uV holds the rounding of the tc bench's six printed digits, up to 0.5 uV, and the small difference between the tc bench's operating point at 27 C and the mc bench's continuation at tt, so both benches drew the same mismatch in every sample.

The matching-resize schematic gave, in `make mc N=300 MC_CORES=4`, an untrimmed σ/mean of 0.6461 %, a trimmed TC of 38.95 ppm/C at mean + 3σ with 6 samples above 40 ppm/C, and 2 samples (0.67 %) at an end code.

![Histograms of the untrimmed VREF and the trimmed TC over 300 samples at tt](figures/bandgap_mc.png)

The picture was written by the run of the table.

## Verdict

Both targets are met. The trimmed TC's mean plus 3σ is 35.83 ppm/C, 10.4 % below the limit of 40 ppm/C, and none of the 300 samples trims to an end code, against at most 1 %. Two samples lie above 40 ppm/C on their own. The `tc_mismatch` row, which runs the same bench on the first 100 of these seeds, gives 37.21 ppm/C in the sign-off run of 2026-12-26.

The TC of a sample depends mostly on its residual at 27 C. In the run of the matching-resize schematic, samples trimmed more than 1 mV below the target had a mean TC of 24 to 27.5 ppm/C, and those within 1 mV of it 21 ppm/C, with a σ of 3.5 to 8.5 ppm/C within each band of 0.5 mV. This breakdown was not repeated for the run of the table. The spread within a band comes from the offset-type errors that the trim cannot correct, A1's and A2's offsets and the ratio of MP5 to MP4 (`doc/bandgap.md`, Mismatch).

## Checks against other calculations

The first check below was repeated on the run of the table. The second was made on the run of the matching-resize schematic, with the target at 598.6 mV, and was not repeated.

**Rows of signoff.** Samples 1 to 40 of the run of the table give σ/mean = 0.0067982 and samples 1 to 200 give 0.0062553, the figures of the `spread` and `spread_200` rows at tt in the sign-off run of 2026-12-26. Samples 1 to 100 of the tc bench give a mean of 22.232 ppm/C and a σ of 4.991 ppm/C, so mean + 3σ is 37.205 ppm/C, the figure of the `tc_mismatch` row. The seeds and the statistics therefore agree with signoff's. The matching-resize schematic's run agreed in the same way.

**Trim search and box TC.** The report checks in every sample that `trim_code` is the code whose per-code VREF at 27 C lies nearest the target. The worst sample of that run, 108, trimmed to code 6 at 599.982 mV. It was run again on the `vref_temp` bench at code 6, which sweeps in 5 C steps (`signoff sim signoff/bandgap.toml vref_temp --schematic --corner tt --samples 108 -j 1 --at b0=0 --at b1=1 --at b2=1`). Its VREF at 27 C was the same 599.982 mV. VREF was lowest at −40 C with 598.733 mV and highest at 125 C with 603.013 mV, so the box TC was 4.280 mV / (599.982 mV · 165 C) = 43.23 ppm/C, the tc bench's figure. Both extremes lay at the ends of the range, so the 15 C grid of the tc bench read the same box as the 5 C grid in that sample. The worst sample of the present run, also numbered 108, at 42.84 ppm/C, was not checked in this way.

## Not run

`make mc` covers the typical corner, 1.2 V and the schematic netlists only. The trimmed TC under mismatch was not run at slow_cold_low or fast_hot_high, at other supplies or on extracted netlists, and the bandgap layout does not exist yet. Two further draws of the `spread_200` and `tc_mismatch` rows through `--seed` are reported in `doc/bandgap.md`, Mismatch. They were run on the matching-resize schematic and were not rerun with the amplifier cells. The mismatch samples are not judged against the other rows of the bandgap, such as line regulation, start-up and phase margin. CI does not run `make mc`.

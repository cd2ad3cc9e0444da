# Bandgap Monte Carlo at tt

## Design

`make mc` runs the bandgap schematic through N mismatch samples at the typical corner and reports the spread of the untrimmed VREF and the temperature coefficient after trim. The trimmed TC under mismatch is the project row `lucprim:case-tc-mismatch`, which finding S1 of `doc/design_review.rst` adds. The row is met when the mean plus three standard deviations of the trimmed box TC over the samples is at most 40 ppm/C. The report also judges the share of samples that trim to an end code, 0 or 7, against a target of at most 1 % of the samples.

Two benches of `signoff/bandgap.toml` are run on the schematic netlists at the corner tt (process tt, 1.2 V, 27 C).

| bench | deck | one sample | figures read by the report |
| --- | --- | --- | --- |
| mc | `designs/bandgap/mc.sp` | one operating point at code 4 | `vref`, `offset_a1_uv`, `offset_a2_uv` |
| tc | `designs/bandgap/tc.sp` | an operating point at 27 C for each of the eight codes, the choice of the code whose VREF at 27 C lies nearest 598.6 mV, and a DC sweep from −40 to 125 C in 15 C steps at that code alone | the line `code K: vref(27 C) ... V` of each code, `trim_code`, `vref_trim_mv`, `tc_ppm` |

The A1 offset is read as v(VX2) − v(VX1) and the A2 offset as v(VR4) − v(VX1). Both include the systematic part.

Sample K is run with `.option seed=K`, for K from 1 to N, and with the mismatch sections of the kit's corner libraries (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`). signoff applies the seeds in the same way to both benches, so sample K of mc and sample K of tc hold the same draw. The report checks this through the difference between VREF of the mc bench and VREF at code 4 on the tc bench's per-code line. A tc sample keeps its draw across the eight operating points of its trim search and the sweep at the chosen code. The first 40 samples are the draws of the spread row in `signoff run`. The tc bench also runs once without mismatch, and that run is not part of the statistics.

Each ngspice run uses one thread, since signoff's `.spiceinit` sets `num_threads=1`. `MC_CORES` sets how many runs go at once.

## Running

    make mc N=300 MC_CORES=4

`MC_CORES` defaults to 4 and `N` to 300. The target writes the following files.

| path | content |
| --- | --- |
| `build/mc/mc/spec/mc/tt_sample_K/run.log` | log of sample K on the mc bench |
| `build/mc/tc/spec/tc/tt_sample_K/run.log` | log of sample K on the tc bench |
| `doc/figures/bandgap_mc.png` | histograms of the untrimmed VREF and the trimmed TC, written by `designs/bandgap/mc_report.py` |

`designs/bandgap/mc_report.py` reads both benches' logs, prints the results table and the verdict, and writes the figure. It exits non-zero when a folder or log is missing, when the number of sample folders differs from N, when a figure is missing, printed twice or not a finite number, when a per-code line is garbled or missing, and when `trim_code` is not the code whose per-code VREF lies nearest the target of 598.6 mV. It also exits non-zero when the row or the end-code target is missed, and names each one missed on its error output. The tc bench chooses the code on the six digits of VREF that it prints, and the report checks the choice on the same digits. Where two codes lie equally far from the target in those digits, either is accepted. Note that `signoff sim` also exits non-zero when an ngspice run fails, and for the mc bench when the spread row misses over the N samples. `make` then stops before the tc bench.

One tc sample solves nine operating points and one sweep of 12 temperatures. The tc bench was timed on copies of the schematic netlists of commit 2dfe9b4, through a scratch configuration that held them, with `--corner tt --samples 6 -j 2`. Its seven runs (the nominal run and six samples) took 39.5 s of CPU time, 5.6 s a run. The former bench, which ran the sweep at every code, took 90.9 s for the same seven runs, 13.0 s a run. The difference of seven sweeps puts one sweep near 1.1 s, so most of a run's 5.6 s goes to its nine operating points. The mc bench solves one operating point a sample.

In the same runs, and at the three corners without mismatch, the tc bench printed the same per-code VREF, `trim_code`, `vref_trim_mv` and `tc_ppm` as the former bench, to every printed digit.

## Results

The table holds the figures that `mc_report.py` prints for `make mc N=300 MC_CORES=4`, on the schematic netlists of the commit that holds this report, with ngspice-45. In that run the mc bench still had its nodeset on VBP and VBP4 alone. A later run of the mc stage with the committed, wider nodeset gave the same σ/mean to four digits (0.6461 %). The run logs do not name the ngspice version, which is that of `ngspice -v` on the machine that ran them.

| figure | value |
| --- | --- |
| untrimmed VREF at code 4, mean | 599.850 mV |
| untrimmed VREF, σ | 3.876 mV |
| untrimmed VREF, σ/mean | 0.6461 % |
| untrimmed VREF, 3σ | 11.628 mV |
| trimmed TC, mean | 22.38 ppm/C |
| trimmed TC, σ | 5.52 ppm/C |
| trimmed TC, worst | 43.23 ppm/C (sample 108) |
| trimmed TC, mean + 3σ | 38.95 ppm/C |
| samples above 40 ppm/C | 6 |
| trim code histogram, codes 0 to 7 | 1 7 37 87 102 50 15 1 |
| samples at code 0 or 7 | 2 (0.67 %) |
| \|VREF trimmed − 598.6 mV\|, worst | 1.896 mV (sample 133) |
| \|VREF(mc) − VREF(tc, code 4)\|, worst | 0.503 uV (sample 30) |
| A1 offset, mean | −82.4 uV |
| A1 offset, σ | 277.1 uV |
| A2 offset, mean | 211.9 uV |
| A2 offset, σ | 584.5 uV |

σ is the sample standard deviation (n − 1), as in signoff's statistic rows. The pairing figure of 0.5 uV is the rounding of the tc bench's six printed digits, so both benches drew the same mismatch in every sample.

![Histograms of the untrimmed VREF and the trimmed TC over 300 samples at tt](figures/bandgap_mc.png)

## Verdict

Both targets are met. The trimmed TC's mean plus 3σ is 38.95 ppm/C, 2.6 % below the limit of 40 ppm/C, and 2 of 300 samples trim to an end code, against at most 1 %. The margin on the TC is small. Six samples lie above 40 ppm/C on their own, and the first 100 samples, which are the draws of the `tc_mismatch` row, give 36.79 ppm/C. The TC of a sample depends mostly on its residual at 27 C. Samples trimmed more than 1 mV below the target have a mean TC of 24 to 27.5 ppm/C, and those within 1 mV of it 21 ppm/C, with a σ of 3.5 to 8.5 ppm/C within each band of 0.5 mV. The spread within a band comes from the offset-type errors that the trim cannot correct, A1's and A2's offsets and the ratio of MP5 to MP4 (`doc/bandgap.md`, Mismatch).

## Checks against other calculations

**Rows of signoff.** Samples 1 to 40 of the run give σ/mean = 0.007280 and samples 1 to 200 give 0.006732, the figures of the `spread` and `spread_200` rows at tt in `signoff run`. Samples 1 to 100 of the tc bench give a mean of 22.003 ppm/C and a σ of 4.930 ppm/C, so mean + 3σ is 36.794 ppm/C, the figure of the `tc_mismatch` row. The seeds and the statistics therefore agree with signoff's.

**Trim search and box TC.** In every one of the 300 samples, `trim_code` is the code whose per-code VREF at 27 C lies nearest 598.6 mV, which the report checks. The worst sample, 108, trims to code 6 at 599.982 mV. It was run again on the `vref_temp` bench at code 6, which sweeps in 5 C steps (`signoff sim signoff/bandgap.toml vref_temp --schematic --corner tt --samples 108 -j 1 --at b0=0 --at b1=1 --at b2=1`). Its VREF at 27 C is the same 599.982 mV. VREF is lowest at −40 C with 598.733 mV and highest at 125 C with 603.013 mV, so the box TC is 4.280 mV / (599.982 mV · 165 C) = 43.23 ppm/C, the tc bench's figure. Both extremes lie at the ends of the range, so the 15 C grid of the tc bench reads the same box as the 5 C grid in this sample.

## Not run

`make mc` covers the typical corner, 1.2 V and the schematic netlists only. The trimmed TC under mismatch was not run at slow_cold_low or fast_hot_high, at other supplies or on extracted netlists, and the bandgap layout does not exist yet. Two further draws of the `spread_200` and `tc_mismatch` rows through `--seed` are reported in `doc/bandgap.md`, Mismatch. The mismatch samples are not judged against the other rows of the bandgap, such as line regulation, start-up and phase margin. CI does not run `make mc`.

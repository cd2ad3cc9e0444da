# Bandgap Monte Carlo at tt

## Design

`make mc` runs the bandgap schematic through N mismatch samples at the typical corner and reports the spread of the untrimmed VREF and the temperature coefficient after trim. The trimmed TC under mismatch is the project row `lucprim:case-tc-mismatch`, which finding S1 of `doc/design_review.rst` adds. The row is met when the mean plus three standard deviations of the trimmed box TC over the samples is at most 40 ppm/C.

Two benches of `signoff/bandgap.toml` are run on the schematic netlists at the corner tt (process tt, 1.2 V, 27 C).

| bench | deck | one sample | figures read by the report |
| --- | --- | --- | --- |
| mc | `designs/bandgap/mc.sp` | one operating point at code 4 | `vref`, `offset_a1_uv`, `offset_a2_uv` |
| tc | `designs/bandgap/tc.sp` | an operating point at 27 C and a DC sweep from −40 to 125 C in 15 C steps for each of the eight codes, then the choice of the code whose VREF at 27 C lies nearest 599.4 mV | the line `code K: ...` of each code, `trim_code`, `vref_trim_mv`, `tc_ppm` |

The A1 offset is read as v(VX2) − v(VX1) and the A2 offset as v(VR4) − v(VX1). Both include the systematic part.

Sample K is run with `.option seed=K`, for K from 1 to N, and with the mismatch sections of the kit's corner libraries (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`). signoff applies the seeds in the same way to both benches, so sample K of mc and sample K of tc hold the same draw. The report checks this through the difference between VREF of the mc bench and VREF at code 4 on the tc bench's per-code line. A tc sample keeps its draw across the eight codes of its trim search. The first 40 samples are the draws of the spread row in `signoff run`. The tc bench also runs once without mismatch, and that run is not part of the statistics.

Each ngspice run uses one thread, since signoff's `.spiceinit` sets `num_threads=1`. `MC_CORES` sets how many runs go at once.

## Running

    make mc N=300 MC_CORES=3

`MC_CORES` defaults to 4 and `N` to 300. The target writes the following files.

| path | content |
| --- | --- |
| `build/mc/mc/spec/mc/tt_sample_K/run.log` | log of sample K on the mc bench |
| `build/mc/tc/spec/tc/tt_sample_K/run.log` | log of sample K on the tc bench |
| `doc/figures/bandgap_mc.png` | histograms of the untrimmed VREF and the trimmed TC, written by `designs/bandgap/mc_report.py` |

`designs/bandgap/mc_report.py` reads both benches' logs, prints the results table and the verdict, and writes the figure. It exits non-zero when a folder or log is missing, when the number of sample folders differs from N, when a figure is missing, printed twice or not a finite number, when a per-code line is garbled or missing, and when the row is missed. Note that `signoff sim` also exits non-zero when an ngspice run fails, and for the mc bench when the spread row misses over the N samples. `make` then stops before the tc bench.

With `MC_CORES=3`, a run of N = 300 takes 33 to 37 minutes on the project's machine. The mc bench takes under two minutes of this. One tc sample solves nine operating points and eight sweeps of 12 temperatures, and takes about 19 s of one core.

## Results

The table holds the figures that `mc_report.py` prints for `make mc N=300 MC_CORES=3`, on the schematic netlists with ngspice-45. The run logs do not name the ngspice version, which is that of `ngspice -v` on the machine that ran them.

| figure | value |
| --- | --- |
| untrimmed VREF at code 4, mean | 599.687 mV |
| untrimmed VREF, σ | 5.554 mV |
| untrimmed VREF, σ/mean | 0.9262 % |
| untrimmed VREF, 3σ | 16.663 mV |
| trimmed TC, mean | 19.51 ppm/C |
| trimmed TC, σ | 8.61 ppm/C |
| trimmed TC, worst | 63.43 ppm/C (sample 177) |
| trimmed TC, mean + 3σ | 45.35 ppm/C |
| samples above 40 ppm/C | 13 |
| trim code histogram, codes 0 to 7 | 63 18 25 26 27 35 28 78 |
| samples at code 0 or 7 | 141 |
| \|VREF trimmed − 599.4 mV\|, worst | 12.685 mV (sample 199) |
| \|VREF(mc) − VREF(tc, code 4)\|, worst | 0.500 uV (sample 91) |
| A1 offset, mean | 64.2 uV |
| A1 offset, σ | 696.8 uV |
| A2 offset, mean | 301.3 uV |
| A2 offset, σ | 1905.1 uV |

σ is the sample standard deviation (n − 1), as in signoff's statistic rows. The pairing figure of 0.5 uV is the rounding of the tc bench's six printed digits, so both benches drew the same mismatch in every sample.

![Histograms of the untrimmed VREF and the trimmed TC over 300 samples at tt](figures/bandgap_mc.png)

## Verdict on lucprim:case-tc-mismatch

The row is missed. The trimmed TC's mean plus 3σ is 45.35 ppm/C, above the limit, and 13 of the 300 samples lie above 40 ppm/C on their own. The miss is larger than the sampling error. A bootstrap of the 300 values (2000 resamples) gives a standard error of 2.1 ppm/C for mean + 3σ and a 95 % interval of 41.2 to 49.3 ppm/C.

Two causes show in the logs. The trim spans about 8.6 mV (`doc/bandgap_trim.md`), while the untrimmed 3σ is 16.7 mV. 141 samples therefore trim to code 0 or 7, where the residual at 27 C reaches 12.7 mV, and 7 of the 13 samples above the limit are among them. The other 6 trim inside the range and reach up to 47.9 ppm/C. The 159 samples that trim inside the range give a mean + 3σ of 43.8 ppm/C on their own, so a wider trim range alone does not meet the row. The errors that trim cannot correct, which finding S1 names (A1's offset and the ratio of MP5 to MP4), must be reduced as well. The bootstrap and the split by trim code were computed from the logs by scripts that are not part of the repository.

## Checks against other calculations

**Spread row.** Samples 1 to 40 of the run give σ/mean = 0.007595, the figure 0.00759 of the spread row at tt in `signoff run`. The seeds and the statistic therefore agree with signoff's. Over 300 samples the figure is 0.00926. The 40-sample figure therefore lies 18 % low, about 1.6 times the standard error of 11 % that a σ from 40 samples has. The measured σ of 5.55 mV exceeds the 4.6 mV of the budget in the architecture's section "VREF spread", and the 5.0 mV that follow with the npn term of `doc/bandgap_npn_mc.md`. The amplifier offsets account for most of the difference. With the measured σ of 697 uV for A1 and 1.91 mV for A2 in place of the budget's 0.49 and 0.8 mV, and the budget's gains of 4.0 and 0.575 to VREF, the root sum of squares becomes 5.45 mV.

**Trim search and box TC.** In every one of the 300 samples, `trim_code` is the code whose per-code VREF at 27 C lies nearest 599.4 mV, and `tc_ppm` equals that code's box TC. The worst sample, 177, trims to code 7 at 587.466 mV. It was run again on the `vref_temp` bench at code 7, which sweeps in 5 C steps (`signoff sim signoff/bandgap.toml vref_temp --schematic --corner tt --samples 177 -j 3 --at b0=1 --at b1=1 --at b2=1`). VREF is highest at −40 C with 589.855 mV and lowest at 115 C with 583.686 mV, so the box TC is 6.169 mV / (587.466 mV · 165 C) = 63.64 ppm/C. The 15 C points of the same sweep give 63.43 ppm/C, the tc bench's figure. The 15 C grid misses the minimum at 115 C and reads 0.21 ppm/C low. Over the 40 samples among 1 to 177 that trim to code 7, the 5 C grid reads 0 to 0.55 ppm/C above the tc bench, so the grid does not change the verdict.

## Not run

`make mc` covers the typical corner, 1.2 V and the schematic netlists only. The trimmed TC under mismatch was not run at slow_cold_low or fast_hot_high, at other supplies or on extracted netlists, and the bandgap layout does not exist yet. Only the seeds 1 to 300 were run, not another draw through `--seed`. The mismatch samples are not judged against the other rows of the bandgap, such as line regulation, start-up and phase margin. CI does not run `make mc`.

# Bandgap reference

## Design

The bandgap reference gives 599.4 mV from a 1.2 V supply. It sums a PTAT current and a VBE current into its output resistor R2:

    VREF = (R2/R1)·ΔVBE + (R2/R4)·VBE1

Amplifier A1 holds the collectors of Q1 (16 npn13G2 units) and Q2 (128 units) at the same potential, so that ΔVBE of the 1:8 pair lies across R1 and sets the core current. Amplifier A2 copies VBE1 onto R4. PMOS copies of both currents flow into R2. R1 carries a 3-bit trim that is set once at 27 C. The core current also biases both amplifiers, and a start-up circuit pulls A1's output low until the core current flows. "lucprim architecture", section "Bandgap reference", gives the topology and its design values.

| netlist | contents |
| --- | --- |
| `designs/bandgap/bandgap.spice` | the block, subcircuit `bandgap` |
| `designs/bandgap/bandgap_r1.spice` | R1 with its trim switches (`doc/bandgap_trim.md`) |
| `designs/ota/ota.spice` | the two-stage OTA, used as A1 and as A2 (`doc/ota.md`) |

The block exists as a schematic only. Its layout is not drawn yet, so no figure below has been signed off, and none includes extraction.

## Ports

| port | direction | description |
| --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| VREF | output | reference voltage, trimmed at 27 C to the code nearest to 599.4 mV (`tc` bench); loads must be MOS gates only, at most 20 pF in total |
| IPTAT | output | PMOS copy of the core current, 2.28 uA at tt into an NMOS diode (`op` bench) |
| TRIM0, TRIM1, TRIM2 | input | trim code, CMOS levels; TRIM0 is the least significant bit |

## Operating conditions

The block is specified from −40 to 125 C. Sign-off runs each row at the three corners below, which the specification fixes in `signoff/bandgap.limits.toml`.

| corner | MOS | resistors, capacitors, HBT | VDD | temperature |
| --- | --- | --- | --- | --- |
| tt | tt | typical | 1.2 V | 27 C |
| slow_cold_low | ss | wcs | 1.08 V | −40 C |
| fast_hot_high | ff | bcs | 1.32 V | 125 C |

The tc bench sweeps the temperature from −40 to 125 C at every corner, and the supply-current row is taken at 1.2 V at every corner.

## Performance

The figures come from `signoff run signoff/bandgap.toml` on the schematic netlists of the commit that holds this document, which ended in SIGNOFF OPEN because no layout exists. Each bench is described in "lucprim architecture", section "Specification rows".

| row | limit | tt | slow_cold_low | fast_hot_high | status |
| --- | --- | --- | --- | --- | --- |
| TC, box method after trim | at most 40 ppm/C | 11.3 | 22.1 | 11.0 | met on the schematic |
| supply current at 1.2 V | at most 60 uA | 25.8 | 20.7 | 33.5 | met on the schematic |
| line, 1.08 to 1.32 V | at most 3 mV | 0.07 | 0.81 | 0.74 | met on the schematic |
| start-up to 1 %, later of 20 pF and 10 fF | at most 20 us | 10.93 | 6.43 | 10.79 | met on the schematic |
| start-up bench, largest node voltage at the first time point (project row) | at most 1 mV | 0.118 | 0.106 | 0.143 | met on the schematic |
| start-up from the dead state, later of 20 pF and 10 fF (project row) | at most 20 us | 8.99 | 4.98 | 9.68 | met on the schematic |
| dead-state bench, largest distance from the dead state at the first time point (project row) | at most 1 mV | 0.0003 | 0.0000006 | 0.104 | met on the schematic |
| A1 phase margin | at least 55 deg | 68.5 | 93.0 | 63.5 | met on the schematic |
| A2 phase margin (project row) | at least 55 deg | 70.9 | 82.5 | 70.0 | met on the schematic |
| spread, σ/mean of untrimmed VREF, 40 samples | at most 0.01 | 0.0076 | 0.0068 | 0.0092 | met on the schematic |
| PSRR at 1 MHz (stretch) | at least 25 dB | 27.0 | 28.3 | 28.4 | met on the schematic |
| noise, 10 Hz to 100 kHz, larger of 20 pF and 10 fF (stretch) | at most 60 uVrms | 146.2 | 130.1 | 173.2 | missed |
| area (stretch) | at most 0.03 mm² | | | | not measured, no layout |

The supply rejection at 1 MHz is the lower of two loads on VREF, 1 pF and 20 pF. The light load sets it, and with 20 pF the rejection is 47.9 dB at tt, 49.7 dB at slow_cold_low and 48.8 dB at fast_hot_high. At DC it is 70.8, 40.9 and 56.5 dB.

The operating point at the middle trim code (code 4) gives the following figures. They come from the `op` bench of the same run.

| quantity | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- |
| untrimmed VREF at 1.2 V (mV) | 599.73 | 602.32 | 597.57 |
| IPTAT at 1.2 V (uA) | 2.28 | 1.61 | 3.36 |

The noise row is missed by a factor of two to three. It is read at both loads and the larger figure is kept (finding B2 of `doc/design_review.rst`). The source resistance of about 103 kOhm at VREF (finding S3) and 20 pF form a pole at 1/(2π · 103 kOhm · 20 pF) ≈ 77 kHz, inside the band, so the gate load gives the larger figure at every corner. With 20 pF the noise is 131.6 uVrms at tt, 115.8 uVrms at slow_cold_low and 157.9 uVrms at fast_hot_high. The following shares come from the noise study at 20 pF. At tt, A1's first stage gives 61 % of the noise power, its PMOS load more than its input pair, and the PMOS sources on VBP give 21 %. Flicker noise is 56 % of the power and white noise 44 %, and the white part alone, 87.5 uVrms at tt, lies above the row. Larger gate area therefore cannot meet the row on its own. The study in `doc/bandgap_noise.md` (`make study-noise`) weighs gate area against the phase margins and the area row. Until the row is met it stays in `signoff/pending`.

## Start-up

The start-up circuit compares MP8, a PMOS copy of the core current, with a sink of three weak NMOS devices in series. While the copy is below the sink, DET is low. DET then feeds current into NB, so that both amplifiers are biased, and holds each amplifier's second stage off through its START input, so that the sinks pull VBP and VBP4 low. Two benches run the start-up at each corner, each with 20 pF (the largest permitted load) and with 10 fF (one gate) on VREF.

| bench | start | settling time |
| --- | --- | --- |
| `startup` (`designs/bandgap/startup.sp`) | VDD ramps from 0 V in 1 us, with every node at 0 V | the last time VREF lies outside 1 % of the working operating point, or the transient's length (40 us) if it ends outside |
| `startup_dead` (`designs/bandgap/startup_dead.sp`) | the dead state, with VDD at the corner's supply and VBP and VBP4 held at VDD until the first time step, so that every PMOS source is off | the same |

Under `tran ... uic`, ngspice starts from the values of the deck's nodeset, which sets 0.6 V on VBP and VBP4 for the working operating point. The `startup` bench therefore sets an `.ic` of 0 V on every nodeset node and on every named node of the block, of R1 and of both amplifiers, and prints each of them at the first time point (finding B1 of `doc/design_review.rst`). `tests/test_startup_bench.py` derives the named nodes from the netlists and the nodeset nodes from every bench of the block, and fails when the list lacks one. The numbered nodes inside the resistor strings have no `.ic` and start at 0 V under uic. The `startup_dead` bench runs without uic, so the held nodes reach every piece of an extracted net. It prints VDD against its DC value, VBP and VBP4 against VDD, and the sources of MP4 and MP5 against VBP4 at the first time point. Both first-point figures are project rows.

The figures below come from the same run as the performance table.

| figure | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- |
| from 0 V, 20 pF, settling (us) | 10.93 | 6.43 | 10.79 |
| from 0 V, 10 fF, settling (us) | 3.87 | 5.88 | 3.23 |
| from 0 V, 10 fF, peak of VREF (mV) | 971.2 | 895.6 | 745.9 |
| dead state, 20 pF, settling (us) | 8.99 | 4.98 | 9.68 |
| dead state, 10 fF, settling (us) | 3.13 | 4.92 | 2.22 |
| dead state, 10 fF, peak of VREF (mV) | 985.6 | 899.3 | 812.6 |

With 20 pF, VREF rises to its final value without overshoot, and this load gives the later settling time, and so the row's figure, at every corner. With a gate load VREF overshoots to nearly 1 V before it settles, and a circuit on VREF must tolerate that level during start-up.

`make startup-check` repeats the start from 0 V at tt with 20 pF as a plain transient, with no uic and no nodeset (`designs/bandgap/startup_check.sp`). ngspice then finds the initial point itself with VDD at 0 V, and the settling time is read as the last crossing of either edge of the 1 % band about VREF averaged from 55 to 60 us. It gives 10.94 us with VDD and VBP at 0 V at the first point, against the bench's 10.93 us, a difference of 0.07 %.

## Temperature behaviour

![VREF against temperature](figures/bandgap_vref_temp.png)

The figure is written by `make vref-plot`. It runs the `vref_temp` bench at each corner with the code that the `tc` bench chooses there (4 at tt, 1 at slow_cold_low and 5 at fast_hot_high) and plots VREF in steps of 5 C. Its VREF at 27 C equals the tc bench's trimmed VREF at each corner to the 1 uV that both benches print. The box TC on the 5 C grid is 11.5, 22.7 and 11.1 ppm/C, 0.2 to 0.6 ppm/C above the row's figures, since the row takes 12 temperatures in steps of 15 C, as the specification's method states, and that grid misses the minimum of the curve near 100 C. At every corner VREF rises by about 1.1 mV from 105 to 125 C, and this rise sets the box TC at tt and fast_hot_high. Its cause has not been traced to a device yet.

The trim table, with VREF at every code and corner, is given in `doc/bandgap_trim.md`.

## Mismatch

The spread row holds σ/mean of the untrimmed VREF at code 4 over 40 fixed-seed samples at each corner. The largest figure, 0.0092 at fast_hot_high, is 8 % below the limit. A σ estimated from 40 samples has a standard error of about 11 %, and 300 samples give larger figures. The `mc` bench over 300 samples gives 0.0093 at tt (`make mc N=300`) and 0.0112 at fast_hot_high (`signoff sim signoff/bandgap.toml mc --schematic --corner fast_hot_high --samples 300`), which is past the limit. The block therefore meets the row only with the 40 seeds that the row names, and the miss at 300 samples is listed in `signoff/pending`.

The amplifier offsets exceed the plan's budget. Over the 300 samples at tt, A1's offset, read as v(VX2) − v(VX1), has a σ of 697 uV against 490 uV, and A2's, read as v(VR4) − v(VX1), 1.91 mV against 0.8 mV. Two scratch runs at fast_hot_high with 300 samples show how far the first-stage loads reach. With A1's load at 40/4 um in place of 20/2 um, A1's σ falls to 565 uV and σ/mean to 0.0105. With A2's load at 10/4 um as well, σ/mean is 0.0104. Neither meets the limit, and the committed design is unchanged. The scratch netlists differ from `designs/bandgap/bandgap.spice` in those two parameters only and were not kept.

The long run at tt, `make mc N=300`, is described in `doc/bandgap_mc.md`. It gives the histogram below and the trimmed TC under mismatch, which the project holds to 40 ppm/C at 3σ (finding S1 of `doc/design_review.rst`). The trimmed TC has a mean of 19.5 ppm/C and a σ of 8.6 ppm/C, so mean + 3σ is 45.4 ppm/C and misses the project's row. Of the 300 samples, 13 lie above 40 ppm/C and 141 trim to code 0 or code 7, because the untrimmed 3σ of 16.7 mV is about twice the 8.6 mV that the trim spans.

![Monte Carlo at tt](figures/bandgap_mc.png)

The npn pair alone gives σ(VREF) of 3.77 mV at 16 against 128 units, 13 % above the plan's estimate of 3.33 mV (`doc/bandgap_npn_mc.md`).

## Hand model

`lucprim.model.hand` gives the design equations in sympy, and `make hand-model` prints them with their comparison against ngspice at tt. The comparison runs `designs/npn/dvbe_slope.sp` for the ΔVBE slope over −40 to 125 C at 2 uA a side, and `designs/bandgap/offset_gain.sp`, which injects a DC source in series with A1's input, for A1's offset gain at code 4.

| figure | hand form | hand | ngspice | difference |
| --- | --- | --- | --- | --- |
| ΔVBE slope (uV/K) | k/q·ln 8 | 179.19 | 194.59 | −7.91 % |
| ΔVBE slope (uV/K) | nf(T)·k/q·ln 8 | 191.48 | 194.59 | −1.60 % |
| ΔVBE slope (uV/K) | nf(T) and the reverse Early voltage | 193.49 | 194.59 | −0.56 % |
| A1 offset gain | A + B/ln 8 | 4.7658 | 4.7367 | +0.61 % |
| A1 offset gain | A | 4.4898 | 4.7367 | −5.21 % |

Every form lies within 10 % of ngspice, the margin that `tests/test_hand.py` holds. The form with nf(T) alone misses the "within about 1 %" of finding R9 by 0.6 %, and its test is kept as an expected failure. The model gives the reference document's error budget of eq. 3.12 as ±61.3 mV and the ΔVBE slope for an area ratio of 20 as 258.152 uV/K, against the document's 2.58154·10⁻⁴ V/K.

The model's spread budget for this design at 27 C is σ(VREF) = 5.08 mV, a σ/mean of 0.85 %. The spread row's run at tt gives 0.76 % over 40 samples, and `make mc N=300` gives 0.93 %, above the model, mostly because the amplifier offsets exceed the plan's budget (see Mismatch).

## Variant

The base-current variant of "lucprim architecture", section "Base-current variant", is reported in `doc/bandgap_ib.md`. It gains 1 ppm/C at tt and misses the TC row at the two outer corners, so the plain block is the design that is signed off.

## Open items

Every row above that is not met on an extracted layout is listed in `signoff/pending` with its figure. The layout of the block, of R1 and of the OTA is not drawn yet, so DRC, LVS, extraction and the area row have not been run.

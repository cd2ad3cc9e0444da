# Bandgap reference

## Design

The bandgap reference gives about 599 mV from a 1.2 V supply. It sums a PTAT current and a VBE current into its output resistor R2:

    VREF = (R2/R1)·ΔVBE + (R2/R4)·VBE1

Amplifier A1 holds the collectors of Q1 (25 npn13G2 units) and Q2 (200 units) at the same potential, so that ΔVBE of the 1:8 pair lies across R1 and sets the core current. Amplifier A2 copies VBE1 onto R4. PMOS copies of both currents flow into R2. R1 carries a 3-bit trim that is set once at 27 C. The core current also biases both amplifiers, and a start-up circuit pulls A1's output low until the core current flows. "lucprim architecture", section "Bandgap reference", gives the topology and its design values, and its section "Matching" gives the targets to which the devices below were sized.

| netlist | contents |
| --- | --- |
| `designs/bandgap/bandgap.spice` | the block, subcircuit `bandgap`, built from the groups below, the amplifiers, the bias diode and the start-up devices |
| `designs/bandgap/bandgap_npn.spice` | group `bandgap_npn`, Q1 and Q2 |
| `designs/bandgap/bandgap_res.spice` | group `bandgap_res`, R1 with its trim switches (`doc/bandgap_trim.md`), R2, R4 and the degeneration of MP4 and MP5 |
| `designs/bandgap/bandgap_src.spice` | group `bandgap_src`, the six sources on VBP |
| `designs/bandgap/bandgap_copy.spice` | group `bandgap_copy`, MP4 and MP5 on VBP4 |
| `designs/ota/ota_a1.spice` | amplifier A1, subcircuit `ota_a1` (`doc/ota.md`) |
| `designs/ota/ota_a2.spice` | amplifier A2, subcircuit `ota_a2` (`doc/ota.md`) |

## Devices

Every resistor is an rppd unit of w = 1 um and l = 19 um, and every npn13G2 is a unit of Nx = 1. W is the total width of a device, and a device drawn as several instances in the netlist is counted in the last column but one. The group is the layout cell that holds the device ("lucprim architecture", section "Layout", and `doc/bandgap_layout.md`).

| device | function | kind | W / L (um) | instances | group |
| --- | --- | --- | --- | --- | --- |
| Q1 | diode-connected, collector and base on VX1 | npn13G2 | | 25 | `bandgap_npn` |
| Q2 | diode-connected, collector and base on VX2, emitters on VE2 | npn13G2 | | 200 | `bandgap_npn` |
| MP1, MP2 | core sources into VX1 and VX2 | sg13_lv_pmos | 6.6 / 6.6 | 2 each | `bandgap_src` |
| MP3 | copy of the core current into VREF | sg13_lv_pmos | 6.6 / 6.6 | 2 | `bandgap_src` |
| MP6, MP7, MP8 | IPTAT output, bias into NB, start-up detector DET | sg13_lv_pmos | 6.6 / 6.6 | 2 each | `bandgap_src` |
| MP4, MP5 | VBE current into R4 and its copy into VREF | sg13_lv_pmos | 6.6 / 6.6 | 4 each | `bandgap_copy` |
| RS4, RS5 | source degeneration of MP4 and MP5, two parallel strings of 16 units | rppd | 1 / 19 | 32 each | `bandgap_res` |
| R1A, R1B | fixed and trimmed parts of R1 | rppd | 1 / 19 | 3 and 2 | `bandgap_res` |
| RT0, RT1, RT2 | trim resistors in parallel with R1B | rppd | 1 / 19 | 48, 24 and 12 | `bandgap_res` |
| MT0, MT1, MT2 | trim switches, sources at VSS | sg13_lv_nmos | 0.25, 0.5 and 1 / 0.3 | 1 each | `bandgap_res` |
| R2 | output resistor, 21 units and one unit in parallel with four (21.8 units) | rppd | 1 / 19 | 26 | `bandgap_res` |
| R4 | VBE resistor | rppd | 1 / 19 | 38 | `bandgap_res` |
| A1 | two-stage OTA on VX1 and VX2, output VBP | cell `ota_a1` | | 1 | `ota_a1` |
| A2 | two-stage OTA on VX1 and VR4, output VBP4 | cell `ota_a2` | | 1 | `ota_a2` |
| MN1 | bias diode on NB, the unit that the amplifiers' tails and sinks copy | sg13_lv_nmos | 1 / 8 | 4 | top level |
| MS1, MS2, MS3 | start-up sink on DET | sg13_lv_nmos | 0.15 / 20 | 1 each | top level |
| MS4 | start-up current into NB | sg13_lv_pmos | 0.5 / 5 | 1 | top level |

The two amplifiers are the fixed cells `ota_a1` and `ota_a2`, two sizes of one two-stage Miller OTA. Their devices, layouts and own rows are given in `doc/ota.md`. The cells replace the parametrised OTA of the matching resize. The changes below follow from the layout, and every gate area is kept except that of A1's load, which is 200 um² a side against 220 um².

| device | matching resize | amplifier cells |
| --- | --- | --- |
| A1 input pair, each side | 40 / 16 um as two halves | 64 / 10 um, 8 units of 8 / 10 um |
| A2 input pair, each side | 10 / 16 um as two halves | 16 / 10 um, 2 units of 8 / 10 um |
| A1 load, each side | 44 / 5 um as two halves | 40 / 5 um, 4 units of 10 / 5 um |
| A1 second-stage sink | 4.55 / 8 um against a 4 / 8 um tail | 5 units of 1 / 8 um against 4 in the tail |
| bias diode MN1 | one 4 / 8 um device | 4 units of 1 / 8 um |
| Miller capacitor CC of A1 and of A2 | one 75 × 75 um cap_cmim | one 75 × 75 um cap_cmim, 8.45 pF, drawn as nine units of 938.87 fF |

The input pairs are 10 um long, the longest gate that the kit's PCells draw, and keep their gate area of 640 um² (A1) and 160 um² (A2) a side. The tail, the sink and the bias diode are drawn as the same 1/8 um unit, so A1's sink is five units against four in the tail, and its second stage runs at the current density of its load (`doc/ota.md`, Devices). A1's systematic offset on nominal devices is then +86.9 uV at tt (`op` bench, see Performance).

The top cell of the block is not drawn yet. The amplifier cells and the four layout groups have layouts, which pass DRC and LVS (`doc/ota.md`, `doc/bandgap_layout.md`), but every bandgap figure below is of the schematic netlists and none includes extraction.

## Ports

| port | direction | description |
| --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| VREF | output | reference voltage, trimmed at 27 C to the code nearest to 599.1 mV (`tc` bench); loads must be MOS gates only, at most 20 pF in total |
| IPTAT | output | PMOS copy of the core current, 2.37 uA at tt into an NMOS diode (`op` bench) |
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

The figures come from `signoff run signoff/bandgap.toml` (`make bandgap`) on 2026-12-26, on the schematic netlists of the commit that holds this document, because the block has no top cell yet. The schematic is built from the layout groups of `doc/bandgap_layout.md`, and the groups and the amplifier cells have their layouts. Each bench is described in "lucprim architecture", section "Specification rows". Figures that are marked as of the matching-resize schematic come from runs before the amplifier cells and have not been updated.

| row | limit | tt | slow_cold_low | fast_hot_high | status |
| --- | --- | --- | --- | --- | --- |
| TC, box method after trim | at most 40 ppm/C | 19.70 | 20.36 | 17.44 | met on the schematic |
| supply current at 1.2 V | at most 60 uA | 27.20 | 21.76 | 35.50 | met on the schematic |
| line, 1.08 to 1.32 V | at most 3 mV | 0.112 | 0.719 | 0.839 | met on the schematic |
| start-up to 1 %, later of 20 pF and 10 fF | at most 20 us | 11.61 | 12.22 | 11.91 | met on the schematic |
| start-up bench, largest node voltage at the first time point (project row) | at most 1 mV | | | 0.143 | met on the schematic |
| start-up from the dead state, later of 20 pF and 10 fF (project row) | at most 20 us | 10.83 | 11.05 | 10.65 | met on the schematic |
| dead-state bench, largest distance from the dead state at the first time point (project row) | at most 1 mV | | | 0.104 | met on the schematic |
| A1 phase margin | at least 55 deg | 71.39 | 104.91 | 63.87 | met on the schematic |
| A2 phase margin (project row) | at least 55 deg | 62.58 | 85.22 | 59.70 | met on the schematic |
| spread, σ/mean of untrimmed VREF, 40 samples | at most 0.01 | 0.00738 | 0.00616 | 0.00931 | met on the schematic |
| spread over 200 samples, `spread_200` (project row) | at most 0.01 | 0.00634 | 0.00535 | 0.00795 | met on the schematic |
| trimmed TC under mismatch, mean + 3σ over 100 samples, `tc_mismatch` (project row) | at most 40 ppm/C | 35.87 | | | met on the schematic |
| PSRR at 1 MHz (stretch) | at least 25 dB | 33.80 | 30.89 | 37.79 | met on the schematic |
| noise, 10 Hz to 100 kHz, larger of 20 pF and 10 fF (stretch) | at most 60 uVrms | 109.9 | 98.9 | 125.7 | missed |
| area (stretch) | at most 0.03 mm² | | | | not measured, no top cell |

The two first-point rows are given at their worst corner, fast_hot_high. At tt and slow_cold_low the start from 0 V gives 0.116 and 0.104 mV, and the start from the dead state 0.0003 and below 0.001 mV, from the nominal runs of `signoff sim signoff/bandgap.toml op psrr startup startup_dead noise --schematic --samples 0` on 2026-12-26 on the same netlists. The amplifier cells' own rows, open-loop gain and offset on the extracted cells, are given in `doc/ota.md`.

The supply rejection at 1 MHz is the lower of two loads on VREF, 1 pF and 20 pF, and the light load sets it. With 20 pF the rejection is 54.7 dB at tt, 52.2 dB at slow_cold_low and 58.2 dB at fast_hot_high, and at DC it is 67.0, 42.7 and 55.2 dB, from the same nominal runs.

The operating point at the middle trim code (code 4) gives the following figures. They come from the `op` bench of the same run, the slow_cold_low and fast_hot_high VREF and all IPTAT figures from the nominal runs named above.

| quantity | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- |
| untrimmed VREF at 1.2 V (mV) | 600.63 | 602.99 | 599.20 |
| IPTAT at 1.2 V (uA) | 2.37 | 1.68 | 3.49 |
| A1 offset, v(VX2) − v(VX1), nominal devices (uV) | 87.8 | 78.4 | 104.9 |
| A2 offset, v(VR4) − v(VX1), nominal devices (uV) | 96.3 | 69.0 | 187.3 |
| A1 input-pair VDS at 1.2 V (mV) | 422 | 323 | 577 |
| A1 input-pair VDS at 1.08 V (mV) | 305 | 206 | 460 |

The noise row is missed by a factor of 1.6 to 2.1. It is read at both loads and the larger figure is kept (finding B2 of `doc/design_review.rst`). The source resistance at VREF is R2, 21.8 units or about 108 kOhm (finding S3), and with 20 pF it forms a pole at 1/(2π · 108 kOhm · 20 pF) ≈ 74 kHz, inside the band, so the gate load gives the larger figure at every corner. With 20 pF the noise is 96.2 uVrms at tt, 85.6 uVrms at slow_cold_low and 111.8 uVrms at fast_hot_high. The matching-resize schematic gave 117.5, 104.7 and 136.8 uVrms on the row, and the first schematic 146.2, 130.1 and 173.2 uVrms. Why the amplifier cells lowered the noise against the matching resize was not examined. The shares in `doc/bandgap_noise.md` come from the noise study of the first schematic and were not rerun. That study found A1's first stage giving 61 % of the noise power at tt and the white part alone, 87.5 uVrms at 20 pF, above the row, so gate area cannot meet the row on its own. Until the row is met it stays in `signoff/pending`.

## Start-up

The start-up circuit compares MP8, a PMOS copy of the core current, with a sink of three weak NMOS devices in series. While the copy is below the sink, DET is low. DET then feeds current into NB, so that both amplifiers are biased, and holds each amplifier's second stage off through its START input, so that the sinks pull VBP and VBP4 low. Two benches run the start-up at each corner, each with 20 pF (the largest permitted load) and with 10 fF (one gate) on VREF.

| bench | start | settling time |
| --- | --- | --- |
| `startup` (`designs/bandgap/startup.sp`) | VDD ramps from 0 V in 1 us, with every node at 0 V | the last time VREF lies outside 1 % of the working operating point, or the transient's length (40 us) if it ends outside |
| `startup_dead` (`designs/bandgap/startup_dead.sp`) | the dead state, with VDD at the corner's supply and VBP and VBP4 held at VDD until the first time step, so that every PMOS source is off | the same |

Under `tran ... uic`, ngspice starts from the values of the deck's nodeset, which sets 0.6 V on VBP and VBP4 for the working operating point. The `startup` bench therefore sets an `.ic` of 0 V on every nodeset node and on every named node of the block, of R1 and of both amplifiers, and prints each of them at the first time point (finding B1 of `doc/design_review.rst`). `tests/test_startup_bench.py` derives the named nodes from the netlists and the nodeset nodes from every bench of the block, and fails when the list lacks one. The numbered nodes inside the resistor strings have no `.ic` and start at 0 V under uic. The `startup_dead` bench runs without uic, so the held nodes reach every piece of an extracted net. It prints VDD against its DC value, VBP and VBP4 against VDD, and the sources of MP4 and MP5 against VBP4 at the first time point. Both first-point figures are project rows.

The settling times below come from the same run as the performance table.

| figure | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- |
| from 0 V, 20 pF, settling (us) | 11.61 | 12.22 | 11.91 |
| from 0 V, 10 fF, settling (us) | 2.75 | 6.15 | 4.27 |
| dead state, 20 pF, settling (us) | 10.83 | 11.05 | 10.65 |
| dead state, 10 fF, settling (us) | 3.71 | 5.16 | 2.87 |

With 20 pF, VREF rises to its final value without overshoot, and this load gives the later settling time, and so the row's figure, at every corner. With a gate load VREF overshoots before it settles. On the matching-resize schematic its peak with 10 fF was 677.7, 970.6 and 608.1 mV from 0 V and 1010.7, 997.7 and 610.4 mV from the dead state at tt, slow_cold_low and fast_hot_high. These peaks have not been updated for the amplifier cells. With a light load VREF can rise close to VDD during start-up, and a circuit on VREF must tolerate that.

`make startup-check` repeats the start from 0 V at tt with 20 pF as a plain transient, with no uic and no nodeset (`designs/bandgap/startup_check.sp`). ngspice then finds the initial point itself with VDD at 0 V, and the settling time is read as the last crossing of either edge of the 1 % band about VREF averaged from 55 to 60 us. On the matching-resize schematic it gave 11.673 us with VDD and VBP at 0 V at the first point, against that schematic's bench figure of 11.67 us, a difference of 0.03 %. The check was not rerun with the amplifier cells.

## Temperature behaviour

![VREF against temperature](figures/bandgap_vref_temp.png)

The figure is written by `make vref-plot`. It runs the `vref_temp` bench at each corner with the code that the `tc` bench chooses there (4 at tt, 3 at slow_cold_low and 4 at fast_hot_high, as in the sign-off run of 2026-12-26) and plots VREF in steps of 5 C. The run of 2026-12-26 on the schematic built from the layout groups gives VREF at 27 C equal to the tc bench's trimmed VREF at each corner (600.63, 600.24 and 598.67 mV) to the 10 uV that both benches print, and a box TC on the 5 C grid of 19.68, 20.37 and 17.44 ppm/C, within 0.02 ppm/C of the row's figures, which take 14 temperatures from −40 to 125 C (`doc/bandgap_trim.md`). The next paragraph is of the matching-resize schematic and has not been updated for the amplifier cells.

On the matching-resize schematic VREF rose by 1.7 to 2.0 mV from 105 to 125 C at every corner, and this rise set the box TC. About 0.8 mV of it at tt came from the substrate current of the npn13G2 units. A scratch operating point at tt and 125 C, which is not kept in the repository, gave 85 pA of substrate current for each unit. Q2's 200 units then draw 15 nA more than Q1's 25 units, 0.48 % of the core current of 3.1 uA, so ΔVBE rises by VT · 0.48 % = 0.17 mV and VREF by A times that, about 0.76 mV. The rise grew from about 1.1 mV in the first schematic with the larger array of the matching resize. The trim switches add to it when they leak, which is why they are narrow (`doc/bandgap_trim.md`). The rest of the rise has not been traced to a device.

The trim table, with VREF at every code and corner, is given in `doc/bandgap_trim.md`.

## Mismatch

The devices were sized against the targets of "lucprim architecture", section "Matching", and findings M1 to M4 of `doc/design_review.rst` record why. Gate area went where the offset reaches VREF without being trimmed out. A1's pair and load, A2's pair and load, and the degeneration of MP4 and MP5 grew. Q1 and Q2 grew from 16 and 128 to 25 and 200 units, because the npn13G2 term grows with absolute temperature and the spread rows are untrimmed. MP1, MP2 and MP3 kept their size, because their errors are PTAT-type and the trim removes them, and a larger gate area on VBP would cost A1's phase margin. A1's Miller capacitor grew from 60 × 60 to 75 × 75 um, so that its crossover fell from 318 to 229 kHz at tt, below the poles that the larger pair adds at VX1 and VX2. A2's grew from 40 × 60 to 75 × 75 um for the same reason. The amplifier cells keep that capacitance as nine cap_cmim units of 938.87 fF (`doc/ota.md`). With the cells, a nominal scratch run of the loop bench gave A1's loop a crossover of 265.8, 273.9 and 301.7 kHz and A2's 376.4, 369.1 and 369.7 kHz at tt, slow_cold_low and fast_hot_high.

### Offset study

`make study-offsets` runs the `offsets` bench (`designs/bandgap/offsets.sp`) over 300 fixed-seed samples at tt. Each sample prints A1's input-referred offset, read as v(VX2) − v(VX1), A2's, read as v(VR4) − v(VX1), and the ratio of MP5's to MP4's drain current, together with the gm, current and gate area that the hand estimate needs. `designs/bandgap/offsets_report.py` takes σ over the samples and sets a hand estimate beside each σ. The estimate reads the kit's mismatch parameters from its model files, Avt over √(WL) for each device (3.9 mV·um for sg13_lv_nmos, 2.2 mV·um for sg13_lv_pmos), the current-factor terms and the rppd unit's spread. The report fails when a target is missed, when the simulation and the hand estimate differ by more than 20 %, or when an input is missing or garbled.

| quantity | simulated σ | hand estimate | difference | target |
| --- | --- | --- | --- | --- |
| A1 input-referred offset | 253.6 uV | 278.0 uV | +9.6 % | at most 350 uV |
| A2 input-referred offset | 484.9 uV | 544.9 uV | +12.4 % | at most 800 uV |
| MP5 to MP4 current ratio | 0.1266 % | 0.1304 % | +3.0 % | at most 0.2 % |

The table comes from `make study-offsets` on 2026-12-26, on the schematic with the amplifier cells. The bench sums the units of each amplifier, eight a side of A1's pair and four of its load, and two a side of A2's pair and load. The matching-resize schematic gave 277.1 uV for A1, 584.5 uV for A2 and 0.127 % for the ratio.

The hand estimate splits each σ into its terms. In A1 the input pair gives 218.0 uV, the load 171.7 uV and the current factor 15.8 uV. The 40/5 um load runs in moderate inversion, with a gm that is not small against the pair's. Its VSG must stay below 0.45 V at slow_cold_low (finding R7), so it cannot be driven deeper into strong inversion. In A2 the pair gives 436.0 uV, the load 325.4 uV and the current factor 29.8 uV. In the ratio of MP5 to MP4, the threshold mismatch of the two four-unit devices gives 0.1131 %, reduced by the degeneration, the current factor 0.0138 %, and the 32 rppd units on each side give 0.0635 %. On the matching-resize schematic gm·Rs of the degeneration was 1.57, and this figure has not been updated. As gm·Rs grows, the ratio's spread approaches that of the two resistor networks, so each degeneration is two parallel strings of 16 units, which halves the resistor term against the former single string of eight. The rppd unit's spread in the estimate is √((smm_rsh/100)²/(w·l) + (smm_w/w)²/l + (smm_l/l)²/w), 0.417 % for a 1 × 19 um unit. A Monte Carlo of single units over 300 samples gave 0.434 % for 1 × 19 um and 0.510 % for 2 × 5 um against 0.417 % and 0.543 % from the formula, 3.9 % and 6.6 % apart. That check was run once with scratch decks that are not kept in the repository.

### Spread

Two rows hold σ/mean of the untrimmed VREF at code 4 at each corner. The specification's `spread` row takes 40 fixed-seed samples, and the project row `spread_200` takes 200. The table gives both from the run of the performance table, and 300 samples at tt from `make mc N=300 MC_CORES=6` on 2026-12-26.

| samples | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- |
| 40, `spread` | 0.00738 | 0.00616 | 0.00931 |
| 200, `spread_200` | 0.00634 | 0.00535 | 0.00795 |
| 40, `spread`, before the regrouping | 0.00680 | 0.00544 | 0.00903 |
| 200, `spread_200`, before the regrouping | 0.00626 | 0.00518 | 0.00802 |
| 300, `make mc N=300`, before the regrouping | 0.006088 | | |
| 200, `--seed 7`, matching-resize schematic | 0.0064 | 0.0056 | 0.0079 |
| 200, `--seed 11`, matching-resize schematic | 0.0062 | 0.0053 | 0.0078 |

The rows before the regrouping are of the schematic with the amplifier cells whose sources and resistors were not yet in the group subcircuits. The same seeds draw other mismatch values in the regrouped schematic, since its devices lie in other subcircuits, and `make mc N=300` was not rerun after the regrouping. The last two lines are draws that CI never runs, from `signoff sim signoff/bandgap.toml mc --schematic --samples 200 --seed 7` and `--seed 11`, each at the three corners. They were run on the matching-resize schematic, before the amplifier cells, and were not rerun. In the draw of seed 7, one sample at slow_cold_low (sample 70022) converged only through ngspice's transient fallback, to a VREF of 591.33 mV, and the figure includes it.

The `mc` bench sets a nodeset that holds the working point at 27 C and carries it to the corner's temperature with a DC temperature sweep, and VREF is read at the sweep's last point (`doc/bandgap_mc.md`, Design). Over the 600 samples of the sign-off run, 200 at each corner, no run needed gmin stepping or the transient fallback. The `tc` and `offsets` benches use the same nodeset.

The plan's target is 0.85 % at every corner over 200 samples, which every corner meets, fast_hot_high with 0.795 %, and the limit of both rows is 1 %. fast_hot_high is the worst corner because the npn13G2 term grows with absolute temperature. The npn-only Monte Carlo of `doc/bandgap_npn_mc.md` gives 4.22 mV at 125 C for the pair alone, and it was not rerun. Note that the 40-sample row is closer to its limit at fast_hot_high, with 0.00931. A σ from 40 samples has a standard error of about 11 %, so with a true σ/mean of 0.00795 about one draw of 40 seeds in 85 (1.2 %) would exceed 0.01. This estimate follows from the χ² distribution of the sample variance with 39 degrees of freedom (Wilson and Hilferty's approximation gives the same). It is not a run.

### Trimmed TC under mismatch

The project row `tc_mismatch` runs the `tc` bench over 100 fixed-seed samples at tt and holds the mean plus three standard deviations of the trimmed box TC to 40 ppm/C (finding S1). The bench chooses each sample's code from the operating points of the eight codes at 27 C and then sweeps the temperature at that code (finding M4). The run of the performance table gives a mean of 21.53 ppm/C and a σ of 4.78 ppm/C, so mean + 3σ is 35.87 ppm/C, 10.3 % below the limit. signoff prints mean − 3σ and mean + 3σ, from which the mean and σ are taken.

`make mc N=300 MC_CORES=6` on 2026-12-26 runs the same benches over 300 samples (`doc/bandgap_mc.md`). It gives a mean of 21.68 ppm/C and a σ of 4.72 ppm/C, so mean + 3σ is 35.83 ppm/C, 10.4 % below the limit, and 2 samples lie above 40 ppm/C on their own. None of the 300 samples trims to an end code, against the plan's target of at most 1 %. The matching-resize schematic gave 38.95 ppm/C with 2 samples on an end code, and the first schematic 45.4 ppm/C with 141. The goal of 25 ppm/C in the plan is not reached. Two draws that CI never runs, `signoff sim signoff/bandgap.toml tc --schematic --corner tt --samples 100 --seed 7` and `--seed 11`, were run on the matching-resize schematic and were not rerun with the amplifier cells. The table gives them with the figures of the present schematic.

| draw | schematic | mean (ppm/C) | σ (ppm/C) | mean + 3σ (ppm/C) | samples above 40 ppm/C | samples on an end code |
| --- | --- | --- | --- | --- | --- | --- |
| seeds of the row, 100 samples | layout groups | 21.53 | 4.78 | 35.87 | | |
| seeds of the row, 100 samples | amplifier cells, before the regrouping | 22.23 | 4.99 | 37.21 | | |
| `make mc N=300` | amplifier cells, before the regrouping | 21.68 | 4.72 | 35.83 | 2 | 0 |
| seeds of the row, 100 samples | matching resize | 22.00 | 4.93 | 36.79 | 0 | 2 |
| `--seed 7`, 100 samples | matching resize, not rerun | 22.27 | 5.21 | 37.91 | 1 | 1 |
| `--seed 11`, 100 samples | matching resize, not rerun | 21.66 | 4.33 | 34.65 | 0 | 0 |
| `make mc N=300` | matching resize | 22.38 | 5.52 | 38.95 | 6 | 2 |

![Monte Carlo at tt](figures/bandgap_mc.png)

The picture was written by `make mc N=300 MC_CORES=6` on 2026-12-26.

The TC under mismatch depends mostly on where the trim leaves each sample. The target of 599.1 mV lies 0.9 mV above the zero-TC VREF of 598.19 mV at tt (`tc_codes` bench), the same offset as on the matching-resize schematic, where the zero-TC VREF was 597.73 mV and the target 598.6 mV. The study that set this offset was run on the matching-resize schematic and was not rerun. Over the 100 samples of a scratch run at tt with the target at the zero-TC VREF, a least-squares fit gave 3.8 ppm/C more for each millivolt by which the trimmed VREF lay below the target, and mean + 3σ was 44.6 ppm/C. With the target 0.9 mV higher, where a half step above and below cost about the same (`doc/bandgap_trim.md`), the same draws gave 36.8 ppm/C. Both scratch runs used an earlier form of the tc bench, which reset the circuit between codes, through a scratch configuration, and are not kept. The second gave the same 36.79 ppm/C as the row's run of the bench of that schematic.

## Corner crossings

The three sign-off corners pair slow MOS with a low supply and a cold die, and fast MOS with a high supply and a hot die. The specification's ranges also allow the other crossings of process, supply, temperature and passives. Seven of them were run once, outside CI, on the block's shortest benches (op, line, startup, startup_dead, loop and tc) with `make study-crossings`. That run was made on the matching-resize schematic, before the amplifier cells, and was not rerun, so every figure of this section belongs to that schematic. The corners are defined in `designs/bandgap/crossings.toml`, which includes the specification's rows from `signoff/bandgap.limits.toml` unchanged.

| corner | MOS | VDD | temperature | resistors, capacitors | HBT |
| --- | --- | --- | --- | --- | --- |
| ss_fast_passives | ss | 1.2 V | 27 C | bcs | bcs |
| ff_slow_passives | ff | 1.2 V | 27 C | wcs | wcs |
| slow_cold_high | ss | 1.32 V | −40 C | wcs | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | bcs | bcs |
| fast_mos_slow_hbt | ff | 1.2 V | 27 C | bcs | wcs |
| sf | sf | 1.2 V | 27 C | typical | typical |
| fs | fs | 1.2 V | 27 C | typical | typical |

The figures below come from one run of `make study-crossings` on the schematic netlists of the matching resize, which took 140 s on two cores. The line bench sweeps VDD from 1.08 to 1.32 V at every corner and the supply-current row is taken at 1.2 V, so the corner's own supply bears only on the tc, start-up and loop benches. The start-up columns give the settling time with 20 pF and with 10 fF on VREF.

| corner | supply current at 1.2 V (uA) | line (mV) | start-up from 0 V, 20 pF / 10 fF (us) | start-up from the dead state, 20 pF / 10 fF (us) | A1 phase margin (deg) | A2 phase margin (deg) | TC after trim (ppm/C) | trim code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| limit | at most 60 | at most 3 | at most 20 | at most 20 | at least 55 | at least 55 | at most 40 | |
| ss_fast_passives | 29.5 | 0.34 | 10.77 / 3.69 | 9.63 / 2.99 | 76.9 | 70.5 | 17.3 | 4 |
| ff_slow_passives | 24.8 | 0.22 | 12.75 / 3.81 | 11.74 / 3.20 | 62.1 | 62.3 | 23.8 | 3 |
| slow_cold_high | 21.5 | 0.56 | 11.94 / 3.38 | 10.91 / 2.50 | 65.4 | 67.2 | 22.2 | 3 |
| fast_hot_low | 35.0 | 1.00 | 12.99 / 5.11 | 11.36 / 3.86 | 67.3 | 65.3 | 25.7 | 4 |
| fast_mos_slow_hbt | 30.1 | 0.23 | 10.67 / 3.09 | 9.72 / 2.24 | 63.2 | 59.3 | 18.4 | 2 |
| sf | 26.8 | 0.26 | 11.77 / 3.49 | 10.73 / 3.45 | 65.4 | 65.0 | 19.4 | 4 |
| fs | 26.9 | 0.31 | 11.63 / 3.51 | 10.66 / 3.52 | 71.2 | 66.9 | 19.9 | 4 |

The first-point figures check that each start-up bench begins from the state it claims. Each is the largest over both loads and every node that the bench prints at its first time point.

| corner | start from 0 V, first point (mV) | dead state, first point (mV) |
| --- | --- | --- |
| limit | at most 1 | at most 1 |
| ss_fast_passives | 0.116 | 7.2e-05 |
| ff_slow_passives | 0.124 | 0.0018 |
| slow_cold_high | 0.128 | 6.6e-07 |
| fast_hot_low | 0.117 | 0.1 |
| fast_mos_slow_hbt | 0.124 | 0.0015 |
| sf | 0.116 | 0.00075 |
| fs | 0.116 | 0.00017 |

No figure missed its limit at any crossing on the matching-resize schematic. The smallest margin was A2's phase margin at fast_mos_slow_hbt, 59.3 deg against 55 deg. Before A2's Miller capacitor grew from 70 × 70 to 75 × 75 um it was 55.5 deg there, so the larger capacitor was kept. The configuration holds only the rows of `signoff/bandgap.limits.toml`, so signoff judged the supply current, line, start-up from 0 V, A1 margin and TC, and the project rows (A2 margin, first points, start-up from the dead state) were compared with their limits from the logs. The mismatch rows and the psrr and noise benches were not run at the crossings. With the amplifier cells, A2's margin at fast_hot_high is 59.71 deg against 62.2 deg on the matching-resize schematic, and the crossings have not been rerun to show how their margins moved.

## Hand model

`lucprim.model.hand` gives the design equations in sympy, and `make hand-model` prints them with their comparison against ngspice at tt. It reads the input pairs' sizes from the amplifier cells, summing the units on each input. The figures of this section are of the matching-resize schematic, and `make hand-model` was not rerun with the amplifier cells. The comparison runs `designs/npn/dvbe_slope.sp` for the ΔVBE slope over −40 to 125 C at 2 uA a side, on an array of 16 and 128 units (the hand slope at 25 and 200 units differs by 0.002 uV/K), and `designs/bandgap/offset_gain.sp`, which injects a DC source in series with A1's input, for A1's offset gain at code 4.

| figure | hand form | hand | ngspice | difference |
| --- | --- | --- | --- | --- |
| ΔVBE slope (uV/K) | k/q·ln 8 | 179.19 | 194.59 | −7.91 % |
| ΔVBE slope (uV/K) | nf(T)·k/q·ln 8 | 191.48 | 194.59 | −1.60 % |
| ΔVBE slope (uV/K) | nf(T) and the reverse Early voltage | 193.49 | 194.59 | −0.56 % |
| A1 offset gain | A + B/ln 8 | 4.9001 | 4.8631 | +0.76 % |
| A1 offset gain | A | 4.6242 | 4.8631 | −4.91 % |

Every form lies within 10 % of ngspice, the margin that `tests/test_hand.py` holds. The form with nf(T) alone misses the "within about 1 %" of finding R9 by 0.6 %, and its test is kept as an expected failure. The model gives the reference document's error budget of eq. 3.12 as ±61.3 mV and the ΔVBE slope for an area ratio of 20 as 258.152 uV/K, against the document's 2.58154·10⁻⁴ V/K.

The model's spread budget for this design at 27 C is σ(VREF) = 4.10 mV, a σ/mean of 0.69 %. It counts each amplifier's input pair alone, 0.218 mV for A1 and 0.436 mV for A2, and gives Q1 and Q2 2.88 and 0.91 mV. The amplifier cells keep the gate area of both pairs. `make mc N=300 MC_CORES=6` on 2026-12-26 gives σ = 3.657 mV at tt, 11 % below the model.

## Variant

The base-current variant of "lucprim architecture", section "Base-current variant", is reported in `doc/bandgap_ib.md`. Its sizing was made for the first schematic and was not redone. With the amplifier cells, the nominal runs of `signoff sim signoff/bandgap.toml -D variant=ib tc op --schematic` at the three corners gave 14.60, 70.82 and 37.92 ppm/C at tt, slow_cold_low and fast_hot_high, at codes 3, 0 and 5. Code 0 is the end of the trim range, so the variant still misses the TC row at slow_cold_low, and the plain block is the design that is signed off.

## Open items

Every row above that is not met on an extracted layout is listed in `signoff/pending` with its figure. The top cell of the block is not drawn yet, so DRC, LVS, extraction and the area row have not been run on the block. The amplifier cells and the four layout groups have layouts, which pass DRC and LVS, and rows of their own (`doc/ota.md`, `doc/bandgap_layout.md`). Two margins of the schematic are thin and must be watched after extraction. The 40-sample spread row at fast_hot_high gives 0.00931 against 0.01, and A2's phase margin at fast_hot_high is 59.70 deg against 55 deg. The trimmed TC under mismatch lies 9.8 % below its limit over 300 samples (see Mismatch).

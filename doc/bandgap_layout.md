# Bandgap layout groups

## Design

The bandgap is laid out as groups, each a cell of its own with a schematic subcircuit of the same name ("lucprim architecture", section "Layout"). `designs/bandgap/bandgap.spice` instantiates the four groups below, the amplifier cells `ota_a1` and `ota_a2` (`doc/ota.md`), the bias diode and the start-up devices, so the top cell's LVS will compare the same hierarchy. The top cell itself is not drawn yet.

| cell | schematic | contents | primitive | size (um) |
| --- | --- | --- | --- | --- |
| `bandgap_npn` | `designs/bandgap/bandgap_npn.spice` | Q1 and Q2, 25 and 200 npn13G2 units, as the 3x3 centroid tiled 5 by 5, a dummy ring and a ptap guard ring | npn | 107.62 x 110.13 |
| `bandgap_res` | `designs/bandgap/bandgap_res.spice` | R1 (R1A, R1B and the trim resistors RT0 to RT2), R2, R4 and the degeneration RS4 and RS5 of MP4 and MP5 in one rppd bank, the trim switches MT0 to MT2 below it, a ptap guard ring | res | 442.41 x 41.31 |
| `bandgap_src` | `designs/bandgap/bandgap_src.spice` | MP1, MP2, MP3, MP6, MP7 and MP8 on VBP, two units of 3.3 / 6.6 um each, in one row with a dummy at each end, in an NWell with its ntap ring | mirror | 110.92 x 12.97 |
| `bandgap_copy` | `designs/bandgap/bandgap_copy.spice` | MP4 and MP5 on VBP4, four units of 6.6 / 6.6 um each, interleaved, with a dummy at each end, in an NWell with its ntap ring | mirror | 80.60 x 14.59 |

The groups are drawn by `designs/bandgap/groups.py` (`make groups`, written to `build/`). Each group holds one primitive cell, whose pins are renamed to the bandgap's nets and brought out to the group's edge as labelled pins. The generator writes the group's netlist as the primitive's subcircuit and an instance of it. LVS compares the layout with the schematic files above, which are the design's netlists and are not generated.

The units of MP1, MP2, MP3, MP6, MP7 and MP8 are half as wide as the single 6.6 / 6.6 um devices of the earlier schematic, because a mirror row that is symmetric about its centre holds at most one branch with an odd count. Each source keeps its width and length. The degeneration of MP4 and MP5 lies in `bandgap_res`, so `bandgap_copy` has one source port for each device.

## Groups

### bandgap_npn

![bandgap_npn](figures/bandgap_npn.png)

The array is the npn primitive with `--ratio 1:8 --centroid --units 25 --tie`. Each unit's base is tied to its collector. Q1's emitters are a port of their own, VSS_Q1, so that the top cell can bring them to the core's ground point. The buses run on Metal4 at both sides and leave the cell at its bottom edge.

| port | layer | place | net in the bandgap |
| --- | --- | --- | --- |
| VX1 | Metal4 | bottom edge, left | Q1's collectors and bases |
| VSS_Q1 | Metal4 | bottom edge, right | Q1's emitters, VSS |
| VX2 | Metal4 | bottom edge, left | Q2's collectors and bases |
| VE2 | Metal4 | bottom edge, right | Q2's emitters, top of R1 |
| VSS | Metal1 | guard ring | substrate |

### bandgap_res

![bandgap_res](figures/bandgap_res.png)

The bank is the res primitive drawn from the network file `designs/bandgap/bandgap_res.toml` (`doc/primitives.md`, section on networks). It holds 217 rppd units of w = 1 um and l = 19 um in one row at a pitch of 2 um, with a dummy at each end. Every resistor's units lie in one orientation, and the order is mirror-symmetric about the centre of the row. Each chain is spread over a window about the centre whose share of the row grows with its unit count. The trim switches lie below the bank with their sources on VSS_R1. Inside the bank the wiring is on Metal1 and Metal2, with Metal3 risers at its right end. The ports leave the bank on Metal3, upwards from the tracks above the units and downwards from those below them.

| port | layer | place | net in the bandgap |
| --- | --- | --- | --- |
| VE2 | Metal3 | top edge | top of R1 |
| VSS_R1 | Metal3 | bottom edge | low end of R1 and the switches' sources, VSS |
| VREF | Metal3 | top edge | top of R2 |
| VSS_R2 | Metal3 | bottom edge | low end of R2, VSS |
| VR4 | Metal3 | top edge | top of R4 |
| VDD | Metal3 | top edge | tops of RS4 and RS5 |
| VS4, VS5 | Metal3 | top edge | sources of MP4 and MP5 |
| TRIM0, TRIM1, TRIM2 | Metal3 | bottom edge | trim code |
| VSS | Metal1 | guard ring | substrate, low end of R4, the dummies |

The nets TAP, SW0 to SW2 and R2F carry labels without pins, so that benches can probe them in the extracted cell.

The window was added for this bank. With every chain spread over the whole row, R2/R1 of the extracted cell came out 0.62 % below the schematic at tt and 0.68 % at fast_hot_high (`signoff sim signoff/bandgap.toml res_ratio`, 2026-12-26), against the row's 0.2 %. R1's five series units were then joined by Metal2 tracks about 440 um long, about 150 Ohm at 0.3 um width against 24.8 kOhm. With the window, the wire between two units of a chain is about as long, per unit joined, for every chain, so the wiring adds about the same share to each resistor and drops out of the ratios.

### bandgap_src

![bandgap_src](figures/bandgap_src.png)

The row is the mirror primitive with `--ratio 1:1:1:1:1:1 --w 3.3 --l 6.6 --sources bulk`, which doubles each count and draws each source's two units at equal distances from the centre. The common source track is joined to the ntap ring inside the cell, so the group has one VDD port. The drain tracks leave the cell at its left edge on Metal2, and the gate strap at its top edge through a via onto Metal2.

| port | layer | place | net in the bandgap |
| --- | --- | --- | --- |
| VX1, VX2 | Metal2 | left edge | drains of MP1 and MP2 |
| VREF | Metal2 | left edge | drain of MP3 |
| IPTAT | Metal2 | left edge | drain of MP6 |
| NB | Metal2 | left edge | drain of MP7 |
| DET | Metal2 | left edge | drain of MP8 |
| VBP | Metal2 | top edge | gates |
| VDD | Metal1 | ntap ring | sources and NWell |

### bandgap_copy

![bandgap_copy](figures/bandgap_copy.png)

The row is the mirror primitive with `--ratio 4:4 --w 6.6 --l 6.6 --sources separate`, in the order MP4 MP5 MP4 MP5 MP5 MP4 MP5 MP4. Each device's sources have a track of their own, VS4 and VS5, to its degeneration in `bandgap_res`.

| port | layer | place | net in the bandgap |
| --- | --- | --- | --- |
| VR4 | Metal2 | left edge | drain of MP4 |
| VREF | Metal2 | left edge | drain of MP5 |
| VBP4 | Metal2 | top edge | gates |
| VS4, VS5 | Metal2 | right edge | sources of MP4 and MP5 |
| VDD | Metal1 | ntap ring | NWell |

## Verification

### Sign-off

`signoff run signoff/bandgap.toml` runs DRC, LVS with device sizes and extraction on each group. `bandgap_res`, `bandgap_src` and `bandgap_copy` are extracted with wire resistance (`parasitics = "rc"`), since their benches compare ratios that the wiring moves. `bandgap_npn` is extracted with capacitance only, as signoff gives the npn13G2 wiring no resistance.

### Geometric checks

`make check-groups` runs the project's own checks on the groups, and `make check-rules` the LU.b and wide-metal margins on them as on every primitive.

| check | group | what it holds |
| --- | --- | --- |
| `luc check npn --q1 VSS_Q1 --q2 VE2` | `bandgap_npn` | Q1 and Q2 emitter centroids within 1 dbu, a complete dummy ring, a closed ptap guard ring |
| `luc check res --resistor ...` | `bandgap_res` | one orientation and one pitch, dummies at both ends, the centroids of R1, R2, R4, RS4 and RS5 within one unit pitch of each other, a closed ptap guard ring |
| `luc check mirror` | `bandgap_src`, `bandgap_copy` | each copy's gate centroid on the reference's within 1 dbu |
| `luc check ring --net VDD` | `bandgap_src`, `bandgap_copy` | a closed ntap ring with Cont, a Metal1 loop and the VDD label |

The planted fault `guard_ring_deleted` of `signoff/primitives.toml` is also an entry of `signoff/bandgap.toml`, where it rebuilds the groups and must fail `make check-groups`.

### Benches

Each group has a short bench on its extracted netlist at the three corners. Where a figure is compared with the schematic, `designs/bandgap/group_bench.py` runs the bench body twice, once on the extracted netlist and once on the group's schematic, and prints each deviation in percent, 100 · (extracted / schematic − 1), and the worst of a group of them.

| row | bench | figure | limit |
| --- | --- | --- | --- |
| `npn_dvbe_ratio` | `designs/bandgap/npn_dvbe.sp` | ΔVBE at the core current a side over VT · ln 8 | 1.0 to 1.1 |
| `res_ratio_dev` | `designs/bandgap/res_ratio.sp` | worst deviation of R2/R1 at the eight codes and of R4/R2 | at most 0.2 % |
| `res_trim_sense` | `designs/bandgap/res_ratio.sp` | smallest fall of R1 from one code to the next, relative to R1 | at least 0.5 % |
| `src_copy_dev` | `designs/bandgap/src_copy.sp` | worst deviation of the MP1, MP3, MP6 and MP7 currents over MP2's | at most 0.5 % |
| `copy_ratio_dev` | `designs/bandgap/copy_ratio.sp` | deviation of MP5's current over MP4's | at most 0.5 % |

The resistor bench holds R1, R2 and R4 at their operating-point voltages and sweeps the code. The source benches hold every drain at its operating-point voltage and set VBP (VBP4) with a servo, so that the reference carries the bandgap's current. The operating points are tables of the three corners in the decks, taken from the op bench. Note that a run at another corner or supply fails rather than measure at the wrong point, and that the tables must be renewed when the schematic changes. MP8 is not held to `src_copy_dev`: at the operating point DET lies about 20 mV below VDD, so MP8 works in triode with its current set by the start-up sink, and its deviation is printed as `mp8_ratio_dev_pct` only.

## Results

The figures below come from `make bandgap` (`signoff run signoff/bandgap.toml`) on 2026-12-26, on the groups as committed with this document. Every group is DRC clean, matches its schematic in LVS with device sizes, and is extracted. The areas are signoff's `CELL.area_um2`.

| cell | DRC | LVS | extraction | area (um²) |
| --- | --- | --- | --- | --- |
| `bandgap_npn` | clean | match | capacitance | 11,852 |
| `bandgap_res` | clean | match | resistance and capacitance | 18,276 |
| `bandgap_src` | clean | match | resistance and capacitance | 1,439 |
| `bandgap_copy` | clean | match | resistance and capacitance | 1,176 |

The benches' rows, on the extracted netlists:

| row | limit | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- | --- |
| `npn_dvbe_ratio` | 1.0 to 1.1 | 1.0234 | 1.0120 | 1.0423 |
| `res_ratio_dev` | at most 0.2 % | 0.118 | 0.109 | 0.128 |
| `res_trim_sense` | at least 0.5 % | 1.106 | 1.107 | 1.073 |
| `src_copy_dev` | at most 0.5 % | 0.0163 | 0.0155 | 0.0171 |
| `copy_ratio_dev` | at most 0.5 % | 0.0020 | 0.0019 | 0.0017 |

The extracted ratios at tt, from the same run:

| figure | code 0 | code 7 |
| --- | --- | --- |
| R2/R1, extracted | 4.3558 | 4.7803 |
| deviation from the schematic | −0.098 % | −0.118 % |
| R4/R2, extracted | 1.7411 (−0.114 %) | |

Every ratio of R2 to R1 and of R4 to R2 lies 0.09 to 0.13 % below the schematic's, so the wiring adds about 0.1 % more in proportion to R1 than to R2, and to R2 than to R4. MP8's deviation, which is printed but not held to a row, is −0.62, −0.48 and −1.04 % at tt, slow_cold_low and fast_hot_high, because a few ohms of source wiring matter at the 20 mV across it.

### Hand calculations

Each kind of ratio is compared once with a hand calculation from the drawn units. The schematic figures come from the same benches run with `--schematic` on 2026-12-26.

| figure | hand | schematic run | extracted run |
| --- | --- | --- | --- |
| R2/R1 at code 0, tt | 21.8 / 5 = 4.3600 | 4.3600 | 4.3558 |
| R2/R1 at code 7, tt | 4.7860 | 4.7860 | 4.7803 |
| R4/R2, tt | 38 / 21.8 = 1.7431 | 1.7431 | 1.7411 |
| MP5 over MP4, tt | 1 | 1.00002 | 1.00000 |
| ΔVBE at 27 C, tt | VT · ln 8 = 53.79 mV | 55.04 mV | 55.04 mV |

R2 is 21 units in series with one unit in parallel with four, 21.8 units, and R1 at code 0 is R1A and R1B, 5 units. At code 7 the three trim resistors of 48, 24 and 12 units lie in parallel with R1B through their switches. With ideal switches R1 is 3 + 48/31 = 4.548 units and R2/R1 is 4.793. Each switch's on-resistance, 1.13 kOhm · um over its width at tt (`designs/res/switch_ron.sp`), is 1.90 % of its trim resistor, so R1 is 4.555 units and R2/R1 4.786. The source copies are equal units at the same gate, so their ratio is 1 by construction, apart from the difference of their drain voltages. ΔVBE runs 2.3 % above VT · ln 8 in the schematic and in the extraction alike. The emission coefficient of the kit's model, nf = 1.018, accounts for 1.8 % of it (54.75 mV), and the rest was not traced.

## Limits of the groups

- The groups route on Metal1 and Metal2 where their primitives do, but not only there. The npn array carries its collector and emitter tracks on Metal3 and its buses on Metal4, the mirror rows join their drains and gates with Metal3 where they have two rows (not used here), the resistor bank has Metal3 risers at its right end, and the resistor bank's ports leave it on Metal3. The top cell must treat these as blockages.
- The resistor bank is 442 um long, because the res primitive draws one row. Its 18,276 um² is three times the 6,000 um² of the plan's estimate, mostly for the Metal2 tracks above and below the units, and alone it takes 61 % of the area row of 0.03 mm².
- `luc check mirror` checks the gate centroids but not the dummies at the ends of a mirror row, which no check of the project reads for the two PMOS groups.
- The source benches' operating points are fixed tables of the three corners, which must be renewed by hand when the schematic changes.

# Amplifiers ota_a1 and ota_a2

## Design

The bandgap's two amplifiers, A1 and A2, are two cells of one two-stage Miller OTA, `ota_a1` (`designs/ota/ota_a1.spice`) and `ota_a2` (`designs/ota/ota_a2.spice`). The first stage is an NMOS input pair M1 and M2 with a PMOS mirror load M3 and M4, both drawn as cross-quads. The second stage is a PMOS common-source device M6 with an NMOS current sink M7. The tail M5 and the sink M7 copy the bandgap's bias diode on NB, which lies outside the cells. The Miller capacitor CC has its bottom plate on OUT and is joined to the first-stage output X through MZ, a PMOS in triode with its gate at VSS, which acts as the nulling resistor. M8 holds X at VDD while START is low.

Each subcircuit has its sizes fixed, with one line for each unit device that the layout draws except M6 and CC, so that LVS compares device sizes. The bandgap instantiates the two cells by name (`XA1 ... ota_a1`, `XA2 ... ota_a2`).

## Ports

| port | direction | layer, edge | description |
| --- | --- | --- | --- |
| INP | input | Metal3, bottom | non-inverting input |
| INN | input | Metal3, bottom | inverting input |
| OUT | output | Metal2, right | drives PMOS gates only |
| NB | input | Metal2, left | gate of the bias diode, four 1/8 um NMOS units in the bandgap |
| START | input | Metal3, top | held at VDD in operation; low holds the second stage off |
| VDD | supply | Metal2, left | 1.08 to 1.32 V |
| VSS | supply | Metal1, bottom | the guard ring |

The pins follow the subcircuit's port order. Each is a labelled pin shape on metal at the cell's edge.

## Devices

| device | function | ota_a1 | ota_a2 |
| --- | --- | --- | --- |
| M1, M2 | input pair, each side | 8 units of 8/10 um | 2 units of 8/10 um |
| M3, M4 | mirror load, each side | 4 units of 10/5 um | 2 units of 6.25/5 um |
| M5 | tail | 4 units of 1/8 um | 1 unit of 1/8 um |
| M7 | second-stage sink | 5 units of 1/8 um | 4 units of 1/8 um |
| M6 | second stage | 40/2 um, four fingers of 10 um | 40/2 um, four fingers of 10 um |
| M8 | start-up | 0.3/1 um | 0.3/1 um |
| MZ | nulling resistor | 1/1.5 um | 1.5/1 um |
| CC | Miller capacitor | 75 x 75 um cap_cmim, 8.45 pF, drawn as nine units of 24.965 um | as A1 |

The bias diode is four units of 1/8 um at the core current, so A1's tail carries about the core current and A2's a quarter of it. For zero systematic offset the second stage must run at the load's current density, which holds when (W/L) of M6 equals 2 · (W/L) of one load side · (M7 units / M5 units). A1 gives 2 · 8 · 5/4 = 20 and A2 gives 2 · 2.5 · 4/1 = 20, against 40/2 = 20.

The gate areas are those of the matching resize (`doc/bandgap.md`, Mismatch), with three changes that the layout needs. The input pair's length is 10 um, the longest gate that the kit's PCells draw, and its width grew to keep the area (64/10 um against 40/16 um for A1, 16/10 against 10/16 um for A2). A1's load is 40/5 um in four 10 um units, and its sink five units against four in the tail, because the tail, the sink and the bias diode are all drawn as the same 1/8 um unit. CC is written as one 75 x 75 um cap_cmim and drawn as nine units of 938.87 fF, because the kit's PCell draws at most 8 pF (cmim_maxC) as one device. Each unit's side is solved from the kit's area and perimeter densities, so the nine units give the written capacitance to 0.004 %. LVS compares the summed MIM area, 5609 um² drawn against 5625 um² written, within its 1 %.

M6 is written as one device of four fingers, as the kit's model takes it, and the layout draws four one-finger devices, which LVS merges. Both single lines are there for ngspice's sake. With M6 written as four separate devices, the bandgap's operating point from the mc bench's nodeset failed in 4 of 6 mismatch samples at tt, and with one four-finger device in none of 10. With CC written as nine devices, the tc bench found no operating point for the block with the planted npn fault (`npn_ratio_one`) at tt and fast_hot_high, so the fault could not fail its row, and with one device it found one at all three corners. These were scratch runs, not kept.

## Layout

`designs/ota/layout.py` draws both cells from their parameters (`make ota`, `python3 designs/ota/layout.py [CELL] --out build`). It imports `lucprim.layout` and the primitives' classes only.

| piece | primitive | ota_a1 | ota_a2 |
| --- | --- | --- | --- |
| M1, M2 | pair, style quad | `Pair(sg13_lv_nmos, 8, 10, fingers=8)` | `Pair(sg13_lv_nmos, 8, 10, fingers=2)` |
| M5, M7 | mirror, D0 the tail and D1 the sink | `Mirror(sg13_lv_nmos, 1, 8, "4:5")` | `Mirror(sg13_lv_nmos, 1, 8, "1:4")` |
| M3, M4 | pair, style quad | `Pair(sg13_lv_pmos, 10, 5, fingers=4)` | `Pair(sg13_lv_pmos, 6.25, 5, fingers=2)` |
| M6 | mos | `Mos(sg13_lv_pmos, 10, 2, fingers=4)` | as A1 |
| M8, MZ | mos | `Mos(sg13_lv_pmos, 0.3, 1)`, `Mos(sg13_lv_pmos, 1, 1.5)` | `Mos(sg13_lv_pmos, 0.3, 1)`, `Mos(sg13_lv_pmos, 1.5, 1)` |
| CC | cap, without dummies | `Cap(units=9, unit="938.87f", dummies=False)` | as A1 |
| guard ring | ring | `Ring("VSS")` around the cell | as A1 |

Every piece keeps its own tap ring, ptap1 for the NMOS pieces and ntap1 for the PMOS pieces, and a ptap guard ring encloses the cell. The input pair lies at the bottom and the tail and sink row above it. Four Metal2 buses for TAIL, D1, X and OUT run across the cell above that row, and the PMOS pieces stand in one row above them with their tops aligned. CC covers the cell on Metal5 and TopMetal1.

| level | use |
| --- | --- |
| Metal1 | the pieces' straps and tap rings, the guard ring and the VSS pin |
| Metal2 | the pieces' tracks, the four buses, the VDD strap over the PMOS tap rings, NB and OUT to the cell's edge |
| Metal3 | vertical drops from each piece's track or strap to its bus, chosen clear of the pieces' own Metal3 joins; INP, INN and START to the edge |
| Metal4 | via landings only |
| Metal5, TopMetal1 | CC's bottom plate (OUT) and top plate (Z); OUT reaches the bottom plate through a via stack in the gap between two units, and Z leaves the top plate on TopMetal1 to a landing beside the array |

The two inputs leave the pair's lower gate joins on Metal3, meet on a symmetric Metal2 jog below the pair and run down to the bottom edge side by side, 1 um apart, so that both have the same length and layer. Each source track of the load, M6, M8 and the tail row runs onto its own tap ring. The load's diode connection is a Via2 where each of its gate joins crosses its upper DA track.

![ota_a1](figures/ota_a1.png)

![ota_a2](figures/ota_a2.png)

The pictures are rendered from the GDS by `designs/picture.py` (`make ota-pictures`), with the kit's layer colours and Metal5, MIM, TopMetal1 and the implants as outlines.

## Sign-off

Both cells are listed in `signoff/bandgap.toml` with their layouts. The figures below are from `signoff run signoff/bandgap.toml` on 2026-12-26.

| cell | size (um) | area (um²) | DRC | LVS | wiring capacitance (fF) |
| --- | --- | --- | --- | --- | --- |
| ota_a1 | 118.6 x 87.2 | 10,341 | no violation | 45 devices and 7 ports match | 624.8 |
| ota_a2 | 99.0 x 87.2 | 8,632 | no violation | 25 devices and 7 ports match | 323.1 |

`luc check rules` (`make check-rules`) gives both cells an LU.b margin of 9.27 um, a Metal1 spacing margin (M1.e) of 0.80 um and a Metal5 margin (M5.e) of 1.76 um, and finds no wide part on Metal2 to Metal4.

The planted fault `ota_inputs_swapped` (`tests/faults/ota_inputs_swapped.patch`) exchanges the INP and INN pins in the generator, and must fail LVS.

## Open-loop bench

`designs/ota/ota_open.sp` runs both extracted cells side by side, each at its load in the bandgap. The common mode is the VBE of one npn13G2 unit at the core current's share of one of Q1's 25 units, and NB comes from four 1/8 um units at 2.4 uA. OUT drives the gates of the PMOS devices that the amplifier drives in the bandgap, six 6.6/6.6 um devices for A1 and eight for A2 (MP4 and MP5, with their degeneration as one rppd of the same resistance). A servo on INN through a 1e9 s low-pass holds OUT at the gate voltage of a replica of those devices at their bandgap current, so the operating point matches the bandgap and the AC analysis sees the open loop. The offset is V(INP) − V(INN) at that point, with the sign of the bandgap's op bench.

| row | figure | limit | worst | corner |
| --- | --- | --- | --- | --- |
| ota_a1_gain | `ota_open.a1_gain_db` | at least 60 dB | 71.95 dB | slow_cold_low |
| ota_a2_gain | `ota_open.a2_gain_db` | at least 60 dB | 72.21 dB | slow_cold_low |
| ota_a1_offset | `ota_open.a1_offset_uv`, sigma of 100 samples | at most 350 uV | 256.8 uV | fast_hot_high |
| ota_a2_offset | `ota_open.a2_offset_uv`, sigma of 100 samples | at most 800 uV | 624.1 uV | fast_hot_high |

The rows are the project's own, with the offset limits of the plan's matching targets. They run at the three corners of `signoff/bandgap.limits.toml` on the extracted netlists. The worst values are from the sign-off run named above. The offset sigma was 250.8 and 614.7 uV at tt and 247.1 and 608.1 uV at slow_cold_low.

The nominal figures below are from `signoff sim signoff/bandgap.toml ota_open --corner tt,slow_cold_low,fast_hot_high --samples 0`, on the extracted netlists.

| corner | A1 gain (dB) | A1 UGF (kHz) | A1 margin (deg) | A1 offset (uV) | A2 gain (dB) | A2 UGF (kHz) | A2 margin (deg) | A2 offset (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 73.77 | 739.5 | 102.3 | 86.6 | 74.30 | 149.9 | 84.0 | 96.9 |
| slow_cold_low | 71.95 | 5,399 | 3.0 | 56.5 | 72.21 | 175.9 | 99.8 | 60.5 |
| fast_hot_high | 75.18 | 493.0 | 79.0 | 115.0 | 75.37 | 126.7 | 80.9 | 150.7 |

The nominal offset is the systematic part, from the finite gain and the unequal drain voltages of the load.

## Checks against hand values

The unity-gain frequency of a Miller OTA is gm1/(2π·CC), with gm1 the transconductance of one input side. The `offsets` bench on the bandgap at tt (`signoff sim signoff/bandgap.toml offsets --schematic --corner tt`) gives gm1 = 32.61 uS for A1 and 8.155 uS for A2, at a tail current within 2 % of the open-loop bench's. CC is 9 · 938.87 fF = 8.450 pF from the kit's area and perimeter densities.

| amplifier | hand UGF (kHz) | simulated UGF, tt (kHz) | hand against simulated |
| --- | --- | --- | --- |
| A1 | 614.3 | 739.5 | −16.9 % |
| A2 | 153.6 | 149.9 | +2.4 % |

A1 lies further off because its MZ is well above 1/gm6 (36.4 against 15.1 kOhm at tt, from the `null` bench), which puts a left-half-plane zero at 1/(2π·CC·(RZ − 1/gm6)), about 0.88 MHz, near the crossing.

The offset sigma is compared with the hand estimate of `make study-offsets` (`designs/bandgap/offsets_report.py`), which takes the kit's Avt and Af per device over √(WL) and the input and load gm of the bandgap's operating point.

| amplifier | hand sigma (uV) | ota_open sigma, 100 samples at tt (uV) | hand against ota_open | in the bandgap, 300 samples at tt (uV) |
| --- | --- | --- | --- | --- |
| A1 | 278.0 | 250.8 | +10.8 % | 253.6 |
| A2 | 544.9 | 614.7 | −11.4 % | 484.9 |

Both comparisons lie within 20 %. The last column is the `offsets` bench over 300 samples, run by `make study-offsets` on 2026-12-26.

## Notes

A1 alone is not stable as a follower at slow_cold_low. Its MZ is 83.6 kOhm there against 1/gm6 of 16.4 kOhm, so above the zero the gain levels off near 10 dB instead of falling through unity, and it crosses unity only past the second pole, at 5.4 MHz with 3 degrees of margin. In the bandgap A1 is never a follower. Its loop gain is scaled by gm(MP2)·R1, about 0.47, and the phase-margin row measures that loop, 104.7 degrees at slow_cold_low. The open-loop margin is therefore printed and gates nothing.

The table gives the triode resistance of MZ against 1/gm6, from `make study-ota-null` (`signoff sim signoff/bandgap.toml null --schematic`) on these cells.

| corner | A1, MZ (kOhm) | A1, 1/gm6 (kOhm) | A2, MZ (kOhm) | A2, 1/gm6 (kOhm) |
| --- | --- | --- | --- | --- |
| tt | 36.4 | 15.1 | 16.7 | 18.0 |
| slow_cold_low | 83.6 | 16.4 | 37.8 | 19.9 |
| fast_hot_high | 27.8 | 14.1 | 12.6 | 16.5 |

MZ in A2 is sized to 1/gm6 at tt, which cancels the right-half-plane zero there. MZ in A1 is about twice 1/gm6 at tt and five times at slow_cold_low, which moves the zero into the left half-plane. On the first schematic, A1's MZ at 2/1 um, that is at 1/gm6, gave the bandgap loop 53.5, 63.9 and 52.0 degrees at tt, slow_cold_low and fast_hot_high, against the 55 degrees of the phase-margin row (`signoff sim signoff/bandgap.toml loop --schematic` with only A1's MZ changed).

No finger may be wider than 10 um. The kit's sg13_lv_pmos model gives one wide finger far less current than the same width in fingers (finding D1 of `doc/design_review.rst`, `make study-finger-width`).

START is the bandgap's start-up detector output DET. While it is low, M8 holds X at VDD, so M6 is off and M7 pulls OUT low. M8 is off in operation, when START is within a few tens of millivolts of VDD.

# Primitives

Each primitive is a Python class whose result is a `Cell`: one top cell in a `klayout.db.Layout`, its SPICE subcircuit and its pin list. `Cell.write(folder)` writes `NAME.gds`, `NAME.spice` and `NAME.pins.json`, all three or none. The devices come from the kit's SG13_dev PCells, drawn in one `klayout -zz -r` run for each primitive. Layer numbers and design rules are read from the kit's layer properties and technology parameters.

## npn

### Structure

The npn primitive places npn13G2 units (Nx = 1, emitter 0.07 x 0.9 um) on a regular grid. With `--centroid` the ratio must be 1:(k²−1) for odd k, and Q1 takes the centre of each k x k tile. `--units N` tiles the pattern √N by √N, so N must be a square count. The bandgap's array, `--ratio 1:8 --centroid --units 16`, holds 16 units of Q1 and 128 of Q2 on a 12 x 12 grid. Without `--centroid` the units fill the grid row by row, Q1 first, and the free places hold dummies.

A complete ring of dummy units surrounds the grid. Each dummy has its collector, base and emitter tied to VSS in metal.

The unit pitch is 5.8 um by 6.21 um. At this pitch the p+ substrate rings that the kit's PCell draws around each unit coincide with their neighbours' rings, so the array carries one substrate mesh. That mesh is contacted along every grid line and covered by a Metal1 grid. A ptap1 guard ring, 1 um wide and 1 um clear of the mesh, encloses the array. The Metal1 grid joins the guard ring at every grid line, so the dummies and the substrate reach VSS through metal and not through the substrate alone.

### Routing

| level | use |
| --- | --- |
| Metal1 | the PCell's collector and base bars, the substrate grid, dummy ties |
| Metal2 | the PCell's emitter pad, and a stub from each collector and base bar to its track |
| Metal3 | horizontal tracks, one for each terminal net present in a row, at fixed offsets from the row |
| Metal4 | vertical buses outside the guard ring: collectors and bases on the left, emitters on the right |

The tracks lie at +1.6 um (C1), +2.4 um (C2), −1.6 um (B1), −2.4 um (B2), −0.4 um (E1) and +0.4 um (E2) from the emitter centres of their row. The buses are 0.38 um wide, which keeps them below the 0.39 um width at which the wide-metal spacing rule applies.

### Ports

| port | layer | direction | description |
| --- | --- | --- | --- |
| C1, B1, E1 | Metal4 | inout | collector, base and emitter of Q1 |
| C2, B2, E2 | Metal4 | inout | collector, base and emitter of Q2 |
| VSS | Metal1 | supply | guard ring, substrate of every unit, and every dummy terminal |

With `--tie` each base is joined to its collector at the bus, and the ports are C1, E1, C2, E2 and VSS. The netlist has one instance line for each unit, dummies included, with no `m=`.

### ΔVBE after extraction

The bench `designs/npn/dvbe.sp` feeds Q1 and Q2 of the extracted npn_16x128 and npn_1x8_cb arrays with 2 uA each, the bandgap's core current, as diodes. It prints ΔVBE and its ratio to VT·ln 8. The rows `dvbe_ratio` and `dvbe_ratio_1x8` of `signoff/primitives.toml` are the project's own and hold that ratio between 1.0 and 1.1 at every corner. The plan's design values for one unit against eight, 42.3 mV, 55.1 mV and 74.3 mV at −40, 27 and 125 C, give 1.01 to 1.04. The figures below are from `signoff sim signoff/primitives.toml dvbe` at each corner on 2026-12-25.

| corner | npn_16x128 ΔVBE (mV) | ratio | npn_1x8_cb ΔVBE (mV) | ratio |
| --- | --- | --- | --- | --- |
| tt, 27 C | 55.04 | 1.023 | 55.09 | 1.024 |
| slow_cold_low, −40 C | 42.28 | 1.012 | 42.34 | 1.013 |
| fast_hot_high, 125 C | 74.38 | 1.043 | 74.26 | 1.041 |

## ring

The ring primitive draws a closed tap ring whose inner edge is the given box (`--box x1,y1,x2,y2`, default 0,0,20,20 um). Nets whose names start with VSS, GND or VSUB take ptap1. Nets whose names start with VDD or VCC take ntap1 in an NWell. `--tap` names the device for any other net. The ring is built from square tap tiles of the kit's PCell, 0.1 um apart, which keeps the contact arrays of neighbouring tiles legal. Own Activ, implant, well and Metal1 shapes join the tiles into one loop. The width must be at least 0.78 um for ptap1 and 1.0 um for ntap1, because the nBuLay that ntap1 draws must meet NBL.a.

| port | layer | direction | description |
| --- | --- | --- | --- |
| net name | Metal1 | supply | a labelled piece of the ring at the middle of its bottom side |

## Cells signed off

The cells below are built by `make prims` and judged by `signoff run signoff/primitives.toml`. The figures are from that run on 2026-12-25.

| cell | command | size (um) | area (um²) | wiring (fF) | DRC | LVS |
| --- | --- | --- | --- | --- | --- | --- |
| npn_1x8 | `luc prim npn --ratio 1:8 --centroid` | 39.8 x 35.6 | 1417 | 32.3 | pass | pass, 25 devices |
| npn_4x32 | `luc prim npn --ratio 1:8 --centroid --units 4` | 57.2 x 54.2 | 3101 | 118.2 | pass | pass, 64 devices |
| npn_9x72 | `luc prim npn --ratio 1:8 --centroid --units 9` | 74.6 x 72.9 | 5435 | 251.1 | pass | pass, 121 devices |
| npn_16x128 | `luc prim npn --ratio 1:8 --centroid --units 16` | 92.0 x 91.5 | 8416 | 430.6 | pass | pass, 196 devices |
| npn_1x8_cb | `luc prim npn --ratio 1:8 --centroid --tie` | 38.0 x 35.6 | 1354 | 28.7 | pass | pass, 25 devices |
| npn_1x7_plain | `luc prim npn --ratio 1:7` | 39.8 x 35.6 | 1417 | 29.3 | pass | pass, 25 devices |
| ring_vss | `luc prim ring --net VSS` | 22.1 x 22.1 | 487 | 0 | pass | open |
| ring_vdd | `luc prim ring --net VDD` | 22.5 x 22.5 | 505 | 5.9 | pass | open |

Note that signoff's LVS refuses a cell whose schematic holds no device, and a lone ring has none because ptap1 and ntap1 are wires to it. The two lone rings therefore stay open in `signoff/pending` with a reason that starts with 'tool:'. The ring check of `luc check ring` stands in for them.

## Geometric checks

`luc check npn GDS` and `luc check ring GDS` are the project's own checks. signoff does not make them. Both read the GDS and the kit's layer table. Units are assigned to Q1 and Q2 by tracing each emitter through the metal stack to a labelled pin.

| check | passes when |
| --- | --- |
| npn.centroid | the emitter centroids of Q1 and Q2 lie within 1 database unit of each other |
| npn.dummies | every position of the grid's outer ring holds a unit that belongs to neither Q1 nor Q2 |
| npn.guard_ring, ring.guard_ring | one closed tap loop with exactly one hole encloses the protected box, carries contacts, has a closed Metal1 loop over it and a Metal1 label of its net |

The check exits 0 when every result passes, 1 when one fails and 2 when it cannot run (a missing, empty or unreadable GDS, no emitters, units off a regular grid). `make test` runs the npn check on every centroid cell above and the ring check on both rings. The plain cell npn_1x7_plain has no common centroid by design and is left out of the npn check. The planted fault `guard_ring_deleted` in `signoff/primitives.toml` removes the guard ring from the npn primitive, and this check must fail on the result.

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

## mirror

### Structure

The mirror primitive places one-finger units of sg13_lv_nmos or sg13_lv_pmos in one row. Each unit is drawn by the kit's nmos or pmos PCell with ng = 1, and every unit has the same orientation, with its source bar on the left and its drain bar on the right. The pitch is the unit's Activ width plus 0.3 um.

`--ratio R:N1:N2...` gives the unit counts of the reference D0 and of each output D1, D2 and so on. The row is mirror-symmetric about its centre, so that every output's gate centroid lies on the reference's. A symmetric row can hold at most one branch with an odd count, at its centre. Where more counts are odd, every count is doubled. The example `--ratio 1:1:2` therefore draws 2, 2 and 4 units, in the order D2 D0 D1 D2 D2 D1 D0 D2. `--dummies N` adds N dummy units at each end of the row. A dummy has its gate, drain, source and bulk on the bulk net.

A tap ring 1 um wide and 1 um clear of the devices, straps and tracks encloses the row. It is ptap1 on VSS for NMOS, and ntap1 on VDD for PMOS, where one NWell covers the whole cell and one pSD covers the row.

### Routing

| level | use |
| --- | --- |
| GatPoly | each gate continued past the PCell's end to a contact head |
| Metal1 | the PCell's source and drain bars, continued to their tracks; the gate strap over the contact heads; dummy ties to the ring |
| Metal2 | tracks below the row, 0.3 um wide at a 0.56 um pitch: S nearest the row, then D0, D1 and so on |

The tracks are 0.3 um wide, which keeps them below the 0.39 um width at which the wide-metal spacing rule applies on Metal2. The gate strap spans the active units only, and each dummy gate has its own contact head tied to the ring on Metal1.

### Ports

| port | layer | direction | description |
| --- | --- | --- | --- |
| D0 | Metal2 | inout | drain of the reference |
| D1, D2, ... | Metal2 | inout | drain of each output |
| G | Metal1 | input | common gate |
| S | Metal2 | inout | common source |
| VSS or VDD | Metal1 | supply | the ring, the bulk of every unit and every dummy terminal (VSS for NMOS, VDD for PMOS) |

The reference is not diode-connected in the cell, because the bandgap drives its PMOS sources from A1's output. D0 must be joined to G at the level above where a diode-connected reference is wanted. The netlist has one kit device line for each unit, dummies included, with ng = 1 and no `m=`.

### Matching

The spread of each output's ratio to the reference comes from the kit's mismatch model, which gives every unit its own threshold, mobility, W and L. The threshold and mobility spreads scale as the inverse root of the unit's area, and the W and L spreads are fixed amounts. For an output of n units against a reference of n0 units, a hand estimate is

    σ(I/(r·Iref)) = √((1/n + 1/n0) · ((gm/I · AVT)² / WL + Aβ² / WL + (σW/W)² + (σL/L)²))

with AVT, Aβ, σW and σL read from the kit's mismatch parameters (3.9 mV·um, 0.5 %·um, 4 nm and 2 nm for sg13_lv_nmos, and 2.2 mV·um, 0.33 %·um, 4 nm and 2 nm for sg13_lv_pmos). gm/I is the reference's, taken by the mirror bench from the change of its gate voltage for 1 % more current.

`make study-mirror-mc` runs the mirror bench on the extracted cells over 200 fixed-seed mismatch samples at tt, and `designs/mos/mirror_mc_report.py` sets the spread beside the hand estimate. The figures below are from that run on 2026-12-25.

| cell | output | units against reference | gm/I (1/V) | σ, Monte Carlo | σ, hand | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| mirror_pmos_1_1_2_w4_l1 | D1 | 2 against 2 | 13.70 | 1.65 % | 1.53 % | 1.07 |
| mirror_pmos_1_1_2_w4_l1 | D2 | 4 against 2 | 13.70 | 1.36 % | 1.33 % | 1.02 |
| mirror_nmos_1_4_w2_l2 | D1 | 4 against 1 | 14.97 | 3.19 % | 3.28 % | 0.97 |
| mirror_nmos_2_1_1_w0p5_l0p13 | D1 | 2 against 4 | 16.03 | 20.06 % | 21.36 % | 0.94 |
| mirror_nmos_2_1_1_w0p5_l0p13 | D2 | 2 against 4 | 16.03 | 19.95 % | 21.36 % | 0.93 |

The hand estimate lies within 7 % of the Monte Carlo spread. The rows of `signoff/primitives.toml` hold the nominal ratio only. The mismatch spread is not a row, because the limit that a block needs depends on its sizes and its budget.

## pair

The pair primitive draws two devices, A and B, each as `--fingers` one-finger units, with a common source. It uses the same units, tracks, ring and dummies as the mirror. `Pair(dev="sg13_lv_nmos", w="2u", l="1u", fingers=4, style="abba")` and `luc prim pair --dev sg13_lv_nmos --w 2 --l 1 --fingers 4 --style abba` give the same cell.

| style | rows | fingers | centroid |
| --- | --- | --- | --- |
| abab | one row, A B repeated | any count | A lies one pitch left of B |
| abba | one row, A B B A repeated | even | common |
| quad | two rows, A B ... above and B A ... below | even | common in x and y |

In one row, the gate straps GA and GB lie above the row, GB the farther, and the tracks S, DA and DB lie below it. In the cross-quad, the second row is mirrored in y below the first. The two rows share the source track between them, and each row has DA and DB tracks of its own, because a drain bar of the upper row and one of the lower row lie at the same x. The two DA tracks are joined on Metal3 beyond the left end of the tracks and the two DB tracks beyond the right end. The gate straps of the two rows are joined on Metal3 over the tracks.

| port | layer | direction | description |
| --- | --- | --- | --- |
| DA, DB | Metal2 | inout | drains of A and B |
| GA, GB | Metal1 | input | gates of A and B |
| S | Metal2 | inout | common source |
| VSS or VDD | Metal1 | supply | as for the mirror |

## Parameters and bounds

Each bad parameter is refused with one line that names it, a non-zero exit and no files, before KLayout is started.

| parameter | bound |
| --- | --- |
| `--dev` | sg13_lv_nmos or sg13_lv_pmos |
| `--w`, `--l` | within the kit's range for the device, read from its technology parameters (0.15 to 10 um and 0.13 to 10 um); on the kit's 5 nm grid, and on a 10 nm step for a width below 0.3 um, where the kit's PCell draws no contacts otherwise |
| `--ratio` | whole counts of at least 1, at most 8 branches, at most 64 units after doubling |
| `--fingers` | 1 to 32, even for abba and quad |
| `--style` | abab, abba or quad |
| `--dummies` | 0 to 8 at each end of a row |

## Cells signed off

The cells below are built by `make prims` and judged by `signoff run signoff/primitives.toml`. The figures are from that run on 2026-12-25. The device counts include the dummies.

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
| mirror_pmos_1_1_2_w4_l1 | `luc prim mirror --dev sg13_lv_pmos --w 4 --l 1 --ratio 1:1:2 --dummies 1` | 24.6 x 12.0 | 295 | 27.2 | pass | pass, 10 devices |
| mirror_nmos_1_4_w2_l2 | `luc prim mirror --dev sg13_lv_nmos --w 2 --l 2 --ratio 1:4 --dummies 2` | 30.6 x 9.0 | 276 | 15.3 | pass | pass, 9 devices |
| mirror_nmos_2_1_1_w0p5_l0p13 | `luc prim mirror --dev sg13_lv_nmos --w 0.5 --l 0.13 --ratio 2:1:1 --dummies 0` | 13.0 x 8.1 | 105 | 10.9 | pass | pass, 8 devices |
| pair_nmos_abba_4_w2_l1 | `luc prim pair --dev sg13_lv_nmos --w 2 --l 1 --fingers 4 --style abba` | 23.6 x 9.6 | 226 | 18.9 | pass | pass, 10 devices |
| pair_pmos_abab_3_w4_l0p5 | `luc prim pair --dev sg13_lv_pmos --w 4 --l 0.5 --fingers 3 --style abab --dummies 2` | 19.6 x 12.0 | 236 | 15.7 | pass | pass, 10 devices |
| pair_nmos_quad_2_w1_l0p13 | `luc prim pair --dev sg13_lv_nmos --w 1 --l 0.13 --fingers 2 --style quad --dummies 0` | 7.8 x 13.1 | 101 | 7.2 | pass | pass, 4 devices |
| pair_pmos_quad_4_w2_l2 | `luc prim pair --dev sg13_lv_pmos --w 2 --l 2 --fingers 4 --style quad --dummies 1` | 22.7 x 15.5 | 351 | 29.6 | pass | pass, 12 devices |

## Mirror and pair benches

Two benches of `signoff/primitives.toml` run on the extracted mirror and pair cells at the three corners. The rows are the project's own. They catch wiring faults that leave DRC and LVS clean, such as a unit drawn in the wrong branch.

| row | bench | method | limit | worst |
| --- | --- | --- | --- | --- |
| mirror_pmos_1_1_2_error | `designs/mos/mirror_ratio.sp` | reference diode-connected at 5 uA, each output held at the reference's drain voltage; worst \|I(Dk)/(rk·Iref) − 1\| | 1 % | 0.0014 % |
| mirror_nmos_1_4_error | same, 2 uA | | 1 % | 0.0013 % |
| mirror_nmos_2_1_1_error | same, 10 uA | | 1 % | 0.00001 % |
| pair_*_balance | `designs/mos/pair_split.sp` | 10 uA tail, equal gates, drains held; \|IA − IB\|/(IA + IB) | 0.1 % | below 1e-12 % |
| pair_*_split | same | 10 mV between the gates, turning A on harder; (IA − IB)/(IA + IB) | 0.02 to 0.3 | 0.079 (nmos abba), 0.085 (nmos quad), 0.080 (pmos abab), 0.045 (pmos quad) |

The split is about (gm/I)·ΔV/2, so 0.02 to 0.3 holds gm/I between 4 and 60 per volt. Swapped gates or drains give a negative split. The figures are from the run named under Cells signed off. The nominal balance and ratio are exact to numerical noise, because the units are identical and carry no mismatch in these runs.

Note that signoff's LVS refuses a cell whose schematic holds no device, and a lone ring has none because ptap1 and ntap1 are wires to it. The two lone rings therefore stay open in `signoff/pending` with a reason that starts with 'tool:'. The ring check of `luc check ring` stands in for them.

## Geometric checks

`luc check npn|ring|mirror|pair GDS` are the project's own checks. signoff does not make them. They read the GDS and the kit's layer table. npn units are assigned to Q1 and Q2 by tracing each emitter through the metal stack to a labelled pin. A MOS channel (GatPoly over Activ) is assigned to the drain label found on the source or drain beside it, traced through Cont and the metal stack. GatPoly is left out of that connectivity, so a gate does not join its source to its drain.

| check | passes when |
| --- | --- |
| npn.centroid | the emitter centroids of Q1 and Q2 lie within 1 database unit of each other |
| npn.dummies | every position of the grid's outer ring holds a unit that belongs to neither Q1 nor Q2 |
| mirror.centroid | for each output, its gate centroid lies within 1 database unit of the reference's, and neither net is shorted to another drain net or shares a channel with one |
| pair.centroid | the gate centroids of DA and DB lie within 1 database unit of each other, on the same terms |
| npn.guard_ring, ring.guard_ring | one closed tap loop with exactly one hole encloses the protected box, carries contacts, has a closed Metal1 loop over it and a Metal1 label of its net |

The check exits 0 when every result passes, 1 when one fails and 2 when it cannot run (a missing, empty or unreadable GDS, no emitters, units off a regular grid, no channel beside an asked net). `make test` runs the npn check on every centroid cell above, the ring check on both rings, the mirror check on every mirror and the pair check on every abba and quad pair. The plain cell npn_1x7_plain and the abab pair have no common centroid by design and are left out. On pair_pmos_abab_3_w4_l0p5 the pair check reports the halves 1.48 um apart, one unit pitch.

Two planted faults of `signoff/primitives.toml` test these checks. `guard_ring_deleted` removes the guard ring from the npn primitive, and `mirror_row_not_mirrored` repeats the left half of a mirror's row instead of mirroring it. `make check-geometry` must fail on each.

## Rule margins

`luc check rules GDS ...` (`lucprim.checks.rules`) measures the margin to two kit rules that the kit's DRC deck skips in the precheck mode that signoff runs. Every value is read from the kit's rule tables. The script prints one line for each rule and layer, and fails on a negative margin or a file it cannot read (exit 1 and 2).

| rule | measured figure | limit |
| --- | --- | --- |
| LU.b | the largest distance from any point of N+ Activ outside NWell (Activ not under pSD) to the nearest substrate tie (Activ under pSD outside NWell, with a Cont) | 20 um |
| M1.e | the smallest Metal1 space beside a part wider than 0.3 um, over a parallel run above 1 um | 0.22 um |
| M2.e to M5.e | the same on Metal2 to Metal5, beside a part wider than 0.39 um | 0.24 um |
| M1.f to M5.f | the same beside a part wider than 10 um, over a run above 10 um | 0.6 um |
| TM2.bR | the same on TopMetal2, beside a part wider than 5 um, over a run above 50 um | 5 um |

The LU.b distance is found by bisection on a Minkowski sum of the ties with a polygon inscribed in a circle, so it is never below the true distance and less than 0.01 um above it. Spaces are measured up to 2 um beyond each rule, and a rule with no neighbour that near is reported as a margin of at least 2 um. Note that the script's LU.b is stricter than the deck's, which flags only N+ shapes that do not touch the grown tie region at all and counts a tie without a contact.

`make test` runs the script on every primitive cell. The margins below are from `make check-rules` on 2026-12-25. No cell has a Metal2 to Metal5 part wider than 0.39 um, except the npn arrays' emitter pads on Metal2, which have no neighbour within 2.24 um over a run above 1 um. No cell has a part wider than 10 um or any TopMetal2.

| cell | LU.b margin (um) | M1.e margin (um) | M2.e margin (um) |
| --- | --- | --- | --- |
| npn_1x8, npn_4x32, npn_9x72, npn_16x128, npn_1x8_cb, npn_1x7_plain | 17.900 | 0.890 | at least 2.000 |
| ring_vss, ring_vdd | no N+ area | at least 2.000 | no wide part |
| mirror_pmos_1_1_2_w4_l1 | no N+ area | 0.800 | no wide part |
| mirror_nmos_1_4_w2_l2 | 16.525 | 0.800 | no wide part |
| mirror_nmos_2_1_1_w0p5_l0p13 | 17.470 | 0.800 | no wide part |
| pair_nmos_abba_4_w2_l1 | 16.225 | 0.800 | no wide part |
| pair_pmos_abab_3_w4_l0p5 | no N+ area | 0.800 | no wide part |
| pair_nmos_quad_2_w1_l0p13 | 17.295 | 0.900 | no wide part |
| pair_pmos_quad_4_w2_l2 | no N+ area | 0.900 | no wide part |

On npn_1x8 both worst margins were also worked out with plain arithmetic from the coordinates of the drawn shapes, listed with klayout.db, independently of the script's method. The worst Metal1 space lies between the guard ring's inner left edge at x = −15.750 um and the vertical substrate-grid strap whose left edge is at x = −14.640 um, which is 1.110 um. The script gives 1.110 um. The worst LU.b point is the bottom edge of a unit's N+ strip at y = −11.440 um, inside a p+ tie ring whose hole reaches y = −9.340 um above it, which is 2.100 um. The script gives 2.100 um.

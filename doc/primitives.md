# Primitives

Each primitive is a Python class whose result is a `Cell`: one top cell in a `klayout.db.Layout`, its SPICE subcircuit and its pin list. `Cell.write(folder)` writes `NAME.gds`, `NAME.spice` and `NAME.pins.json`, all three or none. The devices come from the kit's SG13_dev PCells, drawn in one `klayout -zz -r` run for each primitive. Layer numbers and design rules are read from the kit's layer properties and technology parameters.

## npn

### Structure

The npn primitive places npn13G2 units (Nx = 1, emitter 0.07 x 0.9 um) on a regular grid. With `--centroid` the ratio must be 1:(k²−1) for odd k, and Q1 takes the centre of each k x k tile. `--units N` tiles the pattern √N by √N, so N must be a square count. The bandgap's array, `--ratio 1:8 --centroid --units 25`, holds 25 units of Q1 and 200 of Q2 on a 15 x 15 grid. The former array, npn_16x128, holds 16 and 128 units on a 12 x 12 grid. Without `--centroid` the units fill the grid row by row, Q1 first, and the free places hold dummies.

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

The bench `designs/npn/dvbe.sp` feeds Q1 and Q2 of the extracted npn_16x128, npn_25x200 and npn_1x8_cb arrays with 2 uA each, the bandgap's core current, as diodes. It prints ΔVBE and its ratio to VT·ln 8. The rows `dvbe_ratio`, `dvbe_ratio_25x200` and `dvbe_ratio_1x8` of `signoff/primitives.toml` are the project's own and hold that ratio between 1.0 and 1.1 at every corner. The plan's design values for one unit against eight, 42.3 mV, 55.1 mV and 74.3 mV at −40, 27 and 125 C, give 1.01 to 1.04. The figures of npn_16x128 and npn_1x8_cb below are from `signoff sim signoff/primitives.toml dvbe` at each corner on 2026-12-25. Those of npn_25x200 are from `signoff run signoff/primitives.toml` on 2026-12-26, which gave the same figures for the other two arrays.

| corner | npn_16x128 ΔVBE (mV) | ratio | npn_25x200 ΔVBE (mV) | ratio | npn_1x8_cb ΔVBE (mV) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 55.04 | 1.023 | 55.04 | 1.023 | 55.09 | 1.024 |
| slow_cold_low, −40 C | 42.28 | 1.012 | 42.28 | 1.012 | 42.34 | 1.013 |
| fast_hot_high, 125 C | 74.38 | 1.043 | 74.48 | 1.044 | 74.26 | 1.041 |

## ring

The ring primitive draws a closed tap ring whose inner edge is the given box (`--box x1,y1,x2,y2`, default 0,0,20,20 um). Nets whose names start with VSS, GND or VSUB take ptap1. Nets whose names start with VDD or VCC take ntap1 in an NWell. `--tap` names the device for any other net. The ring is built from square tap tiles of the kit's PCell, 0.1 um apart, which keeps the contact arrays of neighbouring tiles legal. Own Activ, implant, well and Metal1 shapes join the tiles into one loop. The width must be at least 0.78 um for ptap1 and 1.0 um for ntap1, because the nBuLay that ntap1 draws must meet NBL.a.

The tiles are drawn with a side of an even number of grid steps, because the kit's tap PCell centres its contacts in the tile. A width of an odd number of steps gets tiles one step narrower than the ring, and the loop of own shapes still fills the full width. The box must leave a hole that the ring's own layers can hold. For ntap1 the NWell and nBuLay grow 0.24 um (NW.e) into the hole, so each side must be at least 1.98 um to keep the 1.5 um nBuLay notch (NBL.b). For ptap1 each side must be at least 0.37 um (pSD.b with the pSD growth of pSD.c1), and the hole must hold the smallest enclosed areas of Activ (Act.e, 0.15 um²) and pSD (pSD.l, 0.25 um²), which a square box of 0.56 um does. These figures are computed from the kit's technology parameters.

| port | layer | direction | description |
| --- | --- | --- | --- |
| net name | Metal1 | supply | a labelled piece of the ring at the middle of its bottom side |

## mirror

### Structure

The mirror primitive places one-finger units of sg13_lv_nmos or sg13_lv_pmos in one row. Each unit is drawn by the kit's nmos or pmos PCell with ng = 1, and every unit has the same orientation, with its source bar on the left and its drain bar on the right. The pitch is the unit's Activ width plus 0.3 um.

`--ratio R:N1:N2...` gives the unit counts of the reference D0 and of each output D1, D2 and so on. The row is mirror-symmetric about its centre, so that every output's gate centroid lies on the reference's. A symmetric row can hold at most one branch with an odd count, at its centre. Where more counts are odd, every count is doubled. The example `--ratio 1:1:2` therefore draws 2, 2 and 4 units, in the order D2 D0 D1 D2 D2 D1 D0 D2. `--dummies N` adds N dummy units at each end of the row. A dummy has its gate, drain, source and bulk on the bulk net.

`--sources` (`Mirror(..., sources=...)`) sets the sources of the units. With `common`, the default, every unit has its source on S. With `separate`, the units of branch k have a source Sk of their own, so that each branch can be degenerated by a resistor outside the cell, as in the bandgap's group bandgap_copy. With `bulk`, every source lies on the bulk net, as in the group bandgap_src, and the cell has no S port. The default name then ends in `_ss` for separate sources and in `_sb` for sources on the bulk, as in mirror_pmos_1_1_2_w4_l1_ss.

A tap ring 1 um wide and 1 um clear of the devices, straps and tracks encloses the row. It is ptap1 on VSS for NMOS, and ntap1 on VDD for PMOS, where one NWell covers the whole cell and one pSD covers the row.

### Routing

| level | use |
| --- | --- |
| GatPoly | each gate continued past the PCell's end to a contact head |
| Metal1 | the PCell's source and drain bars, continued to their tracks; the gate strap over the contact heads; dummy ties to the ring |
| Metal2 | tracks below the row, 0.3 um wide at a 0.56 um pitch: the source tracks nearest the row (S, or S0, S1 and so on), then D0, D1 and so on |

The tracks are 0.3 um wide, which keeps them below the 0.39 um width at which the wide-metal spacing rule applies on Metal2. The gate strap spans the active units only, and each dummy gate has its own contact head tied to the ring on Metal1.

With `--sources bulk` the source track carries no label and runs on at both ends onto the ring, where a Metal1 to Metal2 via on the ring's centre line joins it to the ring on each side. Separate source tracks need a single row of units. `draw_units` in `src/lucprim/prims/mos.py` refuses them for two rows, which share one source track as in the pair's cross-quad.

### Ports

| port | layer | direction | description |
| --- | --- | --- | --- |
| D0 | Metal2 | inout | drain of the reference |
| D1, D2, ... | Metal2 | inout | drain of each output |
| G | Metal1 | input | common gate |
| S | Metal2 | inout | common source, with `--sources common` |
| S0, S1, ... | Metal2 | inout | source of each branch, with `--sources separate` |
| VSS or VDD | Metal1 | supply | the ring, the bulk of every unit and every dummy terminal (VSS for NMOS, VDD for PMOS), and the sources with `--sources bulk` |

The reference is not diode-connected in the cell, because the bandgap drives its PMOS sources from A1's output. D0 must be joined to G at the level above where a diode-connected reference is wanted. The netlist has one kit device line for each unit, dummies included, with ng = 1 and no `m=`. The subcircuit's ports are the drains, G, the sources and the bulk, in that order, as in `.subckt mirror_pmos_1_1_2_w4_l1_ss D0 D1 D2 G S0 S1 S2 VDD`. With `--sources bulk` the units have their sources on the bulk net, as in `XD0_1 D0 G VDD VDD sg13_lv_pmos w=4u l=1u ng=1`, and S is left out of the ports.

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

## mos

The mos primitive draws one device as `--fingers` equal one-finger units in one row, with `--dummies` dummy units at each end. It is drawn by the same code as the mirror and pair (`draw_units` in `src/lucprim/prims/mos.py`) and has the same units, gate strap, ring and dummy ties. The source track S lies nearest the row and the drain track D below it. `Mos(dev="sg13_lv_pmos", w=10, l=2, fingers=4)` and `luc prim mos --dev sg13_lv_pmos --w 10 --l 2 --fingers 4` give the same cell, mos_pmos_4_w10_l2, with one dummy at each end. The default name is `mos_<kind>_<fingers>_w<w>_l<l>`, where kind is nmos or pmos and p stands for the decimal point. The amplifiers use the primitive for the second-stage PMOS (4 fingers of 10/2 um), the start-up device and the nulling device.

| port | layer | direction | description |
| --- | --- | --- | --- |
| D | Metal2 | inout | drain |
| G | Metal1 | input | gate |
| S | Metal2 | inout | source |
| VSS or VDD | Metal1 | supply | as for the mirror |

The subcircuit's ports are D, G, S and the bulk, in that order, as in `.subckt mos_pmos_4_w10_l2 D G S VDD`. The netlist has one kit device line for each unit, dummies included, with ng = 1 and no `m=`, such as `XM_1 D G S VDD sg13_lv_pmos w=10u l=2u ng=1` and `XDUMMY_1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=2u ng=1`. Note that the pin list (`NAME.pins.json`) gives the pins in the order S, D, G and bulk, tracks first, as for the mirror and pair. This differs from the subcircuit's port order, so pins must be found by name.

## res

### Structure

The res primitive places equal rppd units side by side in one row, at one pitch and in one orientation, with one dummy unit at each end. Each unit is drawn by the kit's rppd PCell with b = 0. The width is `--w` (default 1 um), and the length follows from the unit value asked with `--unit`:

    R = rsh · l / (w + 2 · lwd) + 2 · rz / w

The sheet resistance rsh (260 Ohm/sq), the width offset lwd (0.006 um) and the contact head rz (35 Ohm·um) are the kit's technology parameters rppdG2_rspec, rppdG2_lwd and rppd_rzspec, read at run time. The length is rounded to the kit's 5 nm grid, and the command prints the value that the drawn unit gives. For example, 5 kOhm at w = 1 um gives l = 19.19 um and 5000.2 Ohm. The pitch is w + 1 um and at least 2 um, which leaves room for a trim switch between two units.

`--series N` draws one resistor of N units in series. `--resistors 2:5` draws several resistors of the given unit counts in one bank. Each resistor is one chain of units in series, and a trimmed resistor is several chains (see Trim). The units are interdigitated in a mirror-symmetric order, so that each chain's even part is spread over both halves of the row and every centroid lies at the centre of the row. Each chain is spread within a window about the centre, whose share of the row is the chain's unit count over the largest chain's count. The largest chain therefore spans the whole row and a smaller chain stays nearer the centre. Neighbouring units of a chain then lie about equally far apart in every chain, and the wire that joins a chain's units is about proportional to its unit count. A symmetric row can hold one chain with an odd count. The odd units of further chains share the middle places, the smallest count nearest the centre, and a set of resistors whose centroids would then lie more than one pitch apart is refused. The bank `--resistors 2:5` is drawn as R2 R2 R1 R2 R1 R2 R2 between its dummies.

The window was introduced for the bandgap's bank of 219 units. With every chain spread over the whole bank, the five series units of R1 were joined by Metal2 tracks about 440 um long, about 150 Ohm at the track width of 0.3 um. R2/R1 of the extracted group bandgap_res (parasitics "rc") then came out 0.62 % below the schematic at tt and 0.68 % below at fast_hot_high. With the window, the worst deviation of R2/R1 at the eight codes and of R4/R2 is 0.108 % (`signoff sim signoff/bandgap.toml res_ratio` on 2026-12-26).

### Trim

`--trim K` splits the first resistor as the bandgap's R1 is split, after "Design of a bandgap-type voltage reference source in CMOS technology", section 4.4 (figure 4.14 and table 4.3). A fixed part R1A of a units runs from TOP to the node TAP, and R1B of b units from TAP to BOTTOM. K trim resistors RT0 to RT(K−1) hang from TAP, and each is switched to BOTTOM by an sg13_lv_nmos MTk of L = 0.3 um whose gate is the port TRIMk. BOTTOM is the low end of the resistor. The switches' sources lie on it, so with BOTTOM at VSS every switch has the full supply as gate drive. A high TRIMk closes MTk. With RTk of n0/2^k units, the code c gives

    R(c) = Ru · (a + 1 / (1/b + c/n0))

so code 0 gives the largest resistance, and each code step lowers it. `--step` sets the mean step, (R(0) − R(2^K − 1)) / ((2^K − 1) · R(0)), which is 1 % by default. The primitive takes the smallest b whose steps all lie within 0.7 to 1.4 times their mean and whose mean lies within 10 % of the step asked, because a larger b needs more trim units. n0 is rounded to a multiple of 2^(K−1). The same rule gives the bandgap's present R1 (a = 4, b = 1 and n0 = 36 for 5 units and a step of 0.46 %). A trim that no b between 1 and N − 1 can meet is refused.

| bank | a | b | RT0, RT1, RT2 (units) | steps over their mean, code 0 to 7 | mean step |
| --- | --- | --- | --- | --- | --- |
| `--unit 5k --series 12 --trim 3` | 9 | 3 | 56, 28, 14 | 1.305, 1.179, 1.070, 0.976, 0.893, 0.821, 0.757 | 0.974 % |

Every unit of R1A, R1B and the trim resistors lies in the one interdigitated row. The switch widths are binary-weighted, so that each switch's on-resistance is the same fraction of its trim resistor. The least significant switch is sized for an on-resistance of at most 0.5 % of RT0, with an on-resistance times width of 1.5 kOhm·um. That value lies above the largest that `make study-switch-ron` finds at the three corners, with 10 mV across the switch and the corner's supply on its gate.

| corner | on-resistance times width (kOhm·um) |
| --- | --- |
| tt | 1.129 |
| slow_cold_low | 1.077 |
| fast_hot_high | 1.431 |

The example bank has switches of 1.08, 2.16 and 4.32 um.

### Network

`--network FILE` draws a bank from a given network of chains and switches instead of unit counts. The bandgap's resistors are drawn this way from `designs/bandgap/bandgap_res.toml`, which holds R1 with its 3-bit trim, R2, R4 and the degeneration resistors RS4 and RS5. The unit is given by its drawn width and length, and the primitive designs no trim, so a trimmed resistor is written out as its chains and switches. `luc prim res --network designs/bandgap/bandgap_res.toml` and `Res(name="bandgap_res", **read_network("designs/bandgap/bandgap_res.toml"))`, with `read_network` from `lucprim.prims.res`, give the same cell. The command names the cell after the file unless `--name` is given, and it refuses `--dev`, `--unit`, `--w`, `--series`, `--resistors`, `--trim` and `--step` beside `--network`. From Python a network must be given a name.

| key | table | description |
| --- | --- | --- |
| dev | top level | kit resistor, rppd by default |
| w, l | top level | unit width and length in um |
| ports | top level | the subcircuit's ports in order, VSS among them |
| chains | top level | an array of tables, one for each chain |
| switches | top level | an array of tables, one for each switch, which may be left out |
| name | chains | the chain's name, which names its units and inner nodes |
| units | chains | the number of units in series, at least 1 |
| first, last | chains | the nets at the two ends of the chain |
| resistor | chains | the resistor that the chain belongs to |
| name | switches | the switch's instance name |
| drain, source | switches | the nets of the switch's drain and source |
| gate | switches | the port that drives the gate |
| w | switches | the switch's width in um |

Chains between the same two nets lie in parallel, as RS4A and RS4B between VDD and VS4. Each switch is an sg13_lv_nmos of L = 0.3 um with its bulk on VSS, placed below the bank as a trim switch is. The chains are interleaved as described under Structure. The centroid of each resistor, taken over the units of all its chains, must lie within one pitch of the centre of the row.

A file is refused with one line where a key is unknown or missing, a name is given twice, a chain has both ends on one net, or a switch has its drain and source on one net. Instance names must differ as well, so a switch named R_2 beside a chain R of two or more units is refused, and so is a chain named DUMMY. A gate must be a port of its own other than VSS, and not a terminal of any chain or switch. A net must not also be an inner node of a chain. Every port other than VSS must be touched by a chain or a switch, and every net that is not a port must join at least two terminals. The bounds are given under Parameters and bounds.

### Routing

| level | use |
| --- | --- |
| Metal1 | the PCell's contact pads, a stub from each pad to its track, the switches' bars continued to their tracks, the gate straps, the dummies' ties to the ring |
| Metal2 | horizontal tracks above and below the row, 0.3 um wide at a 0.56 um pitch; each net between two units is one segment, and segments are packed onto tracks first-fit |
| Metal3 | risers right of the row, which join the upper and lower tracks of a net with terminals on both sides |

The units of one chain are joined alternately at their upper and lower ends. The side on which each chain starts is chosen so that the fewest nets other than VSS need a riser. The switches lie below the lower tracks, each between two unit stubs, with their gates brought down to a contact head and a Metal1 strap. A ptap1 guard ring 1 um wide and 1 um clear of everything else encloses the bank and the switches. The dummies have both ends tied to the ring on Metal1. Where a chain ends on VSS, as R4 of the bandgap's bank does, each VSS track is tied by a via to the stub of the nearer dummy, which runs on to the ring, so VSS needs no riser.

### Ports

| port | layer | direction | description |
| --- | --- | --- | --- |
| TOP, BOTTOM | Metal2 | inout | the ends of a single resistor; BOTTOM is the low end of a trimmed one |
| TOP1, BOTTOM1, TOP2, BOTTOM2, ... | Metal2 | inout | the ends of each resistor of `--resistors`, in its order |
| TRIM0 ... TRIM(K−1) | Metal1 | input | trim code, CMOS levels; TRIM0 is the least significant bit |
| ports of a network | Metal2 | inout | each port other than VSS that a chain or a switch's drain or source touches, named as in the file |
| gates of a network | Metal1 | input | each switch's gate, named as in the file |
| VSS | Metal1 | supply | guard ring, substrate of every unit and bulk of the switches, and both ends of each dummy |

The nodes TAP and SW0 to SW(K−1) carry Metal2 labels without pins, so that benches can probe them in the extracted cell. In a network every chain end and switch terminal that is not a port is labelled in the same way, such as TAP, SW0 to SW2 and R2F in the bandgap's bank. The inner nodes of a chain carry no label. The netlist has one kit device line for each unit, dummies included (`XDUMMY_1 VSS VSS VSS rppd ...`), and one for each switch, with no `m=`. Units are named after their chain, as in the bank of the bandgap's group bandgap_res (XR1A_1, XR1B_1, XRT0_1 and so on), and the inner node R1A_1 joins XR1A_1 to XR1A_2. A network's switches keep the names of the file (XMT0), and its subcircuit takes the ports in the file's order, as in `.subckt bandgap_res VE2 VSS_R1 VREF VSS_R2 VR4 VDD VS4 VS5 TRIM0 TRIM1 TRIM2 VSS`.

### Bench

The bench `designs/res/res_trim.sp` runs on the extracted cells at the three corners. It forces 2 uA into TOP of the trimmed bank with BOTTOM at ground and prints the resistance at every code. It then prints the smallest and the largest code step over their mean, the mean step, and, with every switch closed, the largest ratio of a switch's voltage to that of the trim resistor in series with it, which is the ratio of their resistances. For the pair it prints |R2/R1 / 2.5 − 1| at 2 uA in each resistor. The rows are the project's own. The figures below are from `signoff run signoff/primitives.toml` on 2026-12-25. Note that the bank order was changed after that run (see Structure), so the figures are of the former order, in which every chain spanned the whole row.

| row | limit | tt | slow_cold_low | fast_hot_high |
| --- | --- | --- | --- | --- |
| res_trim_step_min (smallest step over the mean) | at least 0.5 | 0.758 | 0.757 | 0.781 |
| res_trim_step_max (largest step over the mean) | at most 1.5 | 1.304 | 1.304 | 1.296 |
| res_trim_step (mean step) | 0.5 to 1.5 % | 0.971 % | 0.972 % | 0.881 % |
| res_trim_switch (switch against its resistor) | at most 1 % | 0.371 % | 0.322 % | 0.519 % |
| res_pair_ratio (\|R2/R1 / 2.5 − 1\|) | at most 0.1 % | 2e-6 % | 2e-6 % | 2e-6 % |

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt (kOhm) | 60.000 | 59.241 | 58.554 | 57.931 | 57.363 | 56.842 | 56.364 | 55.922 |
| slow_cold_low (kOhm) | 65.348 | 64.520 | 63.772 | 63.092 | 62.472 | 61.905 | 61.383 | 60.903 |
| fast_hot_high (kOhm) | 54.733 | 54.108 | 53.543 | 53.024 | 52.578 | 52.138 | 51.734 | 51.357 |

A dead switch gives a step of zero, and two exchanged switches give a negative step, so either fails res_trim_step_min. The planted fault `trim_switches_exchanged` of `signoff/primitives.toml` gives the switch of RT0 the gate TRIM1 and the switch of RT1 the gate TRIM0, in the layout and the netlist alike, so that LVS passes, and signoff finds that res_trim_step_min fails. A trim whose resistance rises with the code fails res_trim_step. At fast_hot_high the switches' on-resistance is highest, and the mean step falls to 0.88 %.

### Check against a hand calculation

With the kit's values at 27 C, one unit of w = 1 um and l = 19.19 um is 260 · 19.19 / 1.012 + 2 · 35 = 5000.2 Ohm. Code 0 of the trimmed bank is 12 units, 60.002 kOhm, against 60.000 kOhm from the bench at tt. Code 7 with ideal switches is 9 + 1 / (1/3 + 7/56) = 11.182 units, 55.911 kOhm, against 55.922 kOhm from the bench. The 0.02 % between them is the switches' on-resistance. The bench figures are those of the former order, as noted under Bench. A factor of 2 in the sheet resistance, or a trim resistor of the wrong weight, would stand out at once. The steps over their mean that the primitive computes from the unit counts, 0.757 to 1.305, agree with the bench's 0.758 to 1.304 at tt.

The switch figure of the bench is compared with the separate run of `make study-switch-ron`. At tt that run gives 1.129 kOhm·um, so the 1.08 um switch of RT0 has 1045 Ohm against RT0's 56 units of 5000.2 Ohm, 280.0 kOhm, which is 0.373 %. The bench gives 0.371 % for the largest of the three switches at tt, and all three are sized for the same fraction.

## cap

### Structure

The cap primitive places equal square cap_cmim units on a regular grid, every unit drawn by the kit's cmim PCell in the same orientation. `--units N` gives the number of active units, which must be a square count n² with n from 1 to 16. A complete ring of dummy units surrounds the n x n grid, so the cell holds (n+2)² units at one pitch in x and y.

The unit side s follows from `--unit` and the kit's densities cmim_caspec (1.5 fF/um²) and cmim_cpspec (40 aF/um):

    C = caspec · s² + cpspec · 4 · s

s is solved from this and rounded to the kit's 5 nm grid. The command prints the drawn unit's capacitance. `--unit 100f` gives s = 8.11 um and 99.956 fF. The pitch is s + 2 um, which leaves 0.8 um between Metal5 plates of different nets (0.6 um for wide metal, M5.f) and at least 1.88 um between TopMetal1 plates (1.64 um, TM1.b).

Without `--ratio` all active units form one capacitor. `--ratio a:b` splits them into capacitor 1 of N·a/(a+b) units and capacitor 2 of N·b/(a+b) units. The inner capacitor is grown from the centre of the array in order of distance, one pair of tiles symmetric about the centre at a time, so that its units are unchanged by a half turn and both centroids coincide exactly. The inner capacitor takes the smaller count where the parity allows it. Its count must be even on an even grid, and odd on an odd grid, where it holds the centre tile. Where a distance group is split, the first choice of pairs that leaves each capacitor joined side by side is taken. `--units 16 --ratio 1:3` places the 4 units of capacitor 1 as the centre 2x2 block and the 12 units of capacitor 2 around it. A ratio whose capacitors cannot both be joined side by side is refused, for example 1:1 on 16 units, 2:1 on 9 and 3:2 on 25. The OTAs' Miller capacitors of the first schematic, 5.4 and 3.6 pF, fit as 3:2 on 100 units of 90 fF.

Each dummy has both plates on VSS. The Metal5 plates of the dummies are joined into one ring and their TopMetal1 plates into another, and the two rings are tied by rows of TopVia1 in the gaps between dummies, outside the MIM.

`--no-dummies` (`Cap(..., dummies=False)`) leaves out the dummy ring, so the cell holds the n x n active units only, with no TopVia1 ties. It is meant for a capacitor whose value alone matters, and the default name then ends in `_bare`. The amplifiers' Miller capacitors are drawn this way. After the matching resize each is 8.45 pF, the value of one cap_cmim of 75 x 75 um, which is above the kit's cmim_maxC of 8 pF for one unit. The amplifiers therefore draw it as nine bare units of 938.87 fF, `--units 9 --unit 938.87f --no-dummies`, each with a side of 24.965 um.

Note that below a side of about 2.4 um the kit's PCell draws a TopMetal1 plate 1.26 um wide, narrower than TM1.a. The primitive then adds a TopMetal1 square inside the MIM, so the smallest side is 1.64 um (4.30 fF).

### Routing

| level | use |
| --- | --- |
| MIM, Vmim | the PCell's dielectric and its vias to the top plate |
| Metal5 | the PCell's bottom plates, joined across the gap between side-by-side units of one capacitor, and the dummy ring |
| TopMetal1 | the PCell's top plates, joined between side-by-side units of one capacitor by bridges as wide as the plate, and the dummy ring |
| TopVia1 | rows across the middle of each gap between side-by-side dummies, tying their plates |

The units of a capacitor are joined only to side-by-side neighbours of the same capacitor, so neither capacitor's plates cross the other's.

### Ports

| port | layer | direction | description |
| --- | --- | --- | --- |
| TOP | TopMetal1 | inout | top plates of the one capacitor |
| BOTTOM | Metal5 | inout | bottom plates of the one capacitor |
| TOP1, BOTTOM1 | TopMetal1, Metal5 | inout | plates of capacitor 1, the first number of the ratio |
| TOP2, BOTTOM2 | TopMetal1, Metal5 | inout | plates of capacitor 2 |
| VSS | Metal5 | supply | both plates of every dummy |

A top-plate pin covers the top plate of one unit of its capacitor. A bottom-plate pin lies on the 0.6 um Metal5 strip beside the same unit's MIM. The netlist has one kit device line for each unit, top plate first, such as `XC1_1 TOP1 BOTTOM1 cap_cmim w=8.11u l=8.11u`. Dummies have both plates on VSS, and no line carries `m=`. Note that an array drawn with `--no-dummies` has no VSS port, as in `.subckt cap_cmim_9_938p87f_bare TOP BOTTOM`.

### Capacitance after extraction

The bench `designs/cap/cap_value.sp` drives a top plate with 1 V AC at 1 MHz and holds every other port at AC ground. It measures the current into the bottom plate through a 0 V source and takes C = |I|/(2πf). Each capacitor of a split cell is driven in its own instance. The rows `cap_1_3_ratio_error` and `cap_3_2_ratio_error` of `signoff/primitives.toml` are the project's own. They hold 100·|(C2/C1)/(b/a) − 1| to at most 1 % at every corner. The figures below are from `signoff run signoff/primitives.toml` on 2026-12-25.

| corner | cap_cmim_16_100f (pF) | cap_cmim_16_1_3_100f C1, C2 (pF) | ratio error | cap_cmim_100_3_2_90f C1, C2 (pF) | ratio error |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.6214 | 0.4041, 1.2121 | 0.025 % | 5.4797, 3.6581 | 0.135 % |
| slow_cold_low, −40 C | 1.7789 | 0.4435, 1.3301 | 0.022 % | 6.0113, 4.0124 | 0.123 % |
| fast_hot_high, 125 C | 1.4641 | 0.3648, 1.0941 | 0.027 % | 4.9486, 3.3040 | 0.149 % |

### Check against a hand calculation

One 8.11 um unit gives 1.5 fF/um² · 65.77 um² + 0.04 fF/um · 32.44 um = 98.66 fF + 1.30 fF = 99.96 fF. The kit's model of a lone unit gives 99.956 fF at tt in ngspice. Sixteen units give 1599.3 fF, against 1621.4 fF from the bench, 1.4 % more. The difference is the 22.1 fF of wiring capacitance that the extraction finds between TOP and BOTTOM. The corner figures follow the kit's area capacitance, which is scaled by 1.1 at wcs and 0.9 at bcs.

## Blocks

A block is a top cell built from placed primitive cells and the block's own wires, vias and pins. The module `lucprim.layout` holds `Block` for it. It also holds `assemble`, with which the primitives start their own layouts, and `copy_cell`, which copies a cell and the cells under it into another layout. `Drawing`, `METALS` and `VIAS` of `lucprim.route` are passed on by it as well. A block generator must import only `lucprim.layout` and the public names of `lucprim`, that is the primitive classes, `Kit` and the error classes. The first block generator is `designs/ota/layout.py`, which draws the amplifiers ota_a1 and ota_a2 described in `doc/ota.md`.

| name | use |
| --- | --- |
| `Block(name, kit=None)` | a new layout at a database unit of 1 nm with an empty top cell of the given name, for the default kit unless one is given |
| `Block.place(cell, x, y)` | places a `Cell` with its origin at (x, y), on the kit's grid, and returns a `Placed` |
| `Block.wire(layer, width, points)` | a wire of one width through two or more points, each segment horizontal or vertical and drawn as a rectangle that reaches half the width past both its ends, so that every joint is covered |
| `Block.port(layer, name, box, direction="inout")` | a pin shape and label of the block on metal, returned as a `Pin` |
| `Block.cell(spice, pins)` | the finished block as a `Cell` of the block's name, with the given subcircuit and pin list |
| `Block.draw` | the `Drawing` on the top cell, for the block's own rectangles, vias (`via`, `stack`) and labels |
| `Block.placed` | the `Placed` of every placement, in order |
| `Placed.box` | the placed cell's bounding box in the block's coordinates |
| `Placed.pins(name)`, `Placed.pin(name)` | the placed cell's pins of that name in the block's coordinates, all of them or the only one, which raises an error unless there is exactly one |

The layout of each cell is copied into the block once, under its own name, however often it is placed. Every placement is an instance of that copy. Two different cells of one name are refused, as is a cell whose name, or the name of a cell under it, is already in the block, because the second copy would otherwise take the first one's shapes silently. A cell must have the database unit of 1 nm.

The copy keeps no labels or pin shapes on its own top cell, so that only the block's ports name nets. Extraction of the flattened layout would otherwise join two pins of one name in different cells, such as the sources S of two primitives. The kit's device cells under the copy keep theirs. The pins of a placed cell are still available from `Placed.pin`, in the block's coordinates, for the block's wiring.

## Drawing grid

Every shape that a primitive draws lies on the kit's manufacturing grid of 5 nm, the technology parameter `grid` that the kit's PCells read. The drawing layer (`lucprim.route.Drawing`) stores each coordinate in whole database units and raises an error, named as a fault of the primitive, for a coordinate off the grid instead of rounding it. Rounding one edge would break the rule by which its neighbour was placed.

A gate or unit of an odd number of grid steps has its centre halfway between two grid points. What a primitive centres on such a gate (the poly head, the contact, the strap ends, the dummy ties) is centred on the grid point just left of or below the true centre, and extensions of the kit's shapes take the kit's own edges. The unit pitch of a MOS row and of a res bank is rounded up to an even number of grid steps, so that the row's centre and every unit's offset from it lie on the grid for any count of units. Every unit of a row is therefore drawn with the same offsets, and a row that is mirrored about its centre stays mirrored.

`luc check grid GDS ...` (`lucprim.checks.grid`) reads every vertex of every box, polygon and path, and the position of every label, through the cell hierarchy, and fails where one is not a whole number of grid steps from the origin. It leaves out the layers that the kit's DRC deck exempts from its off-grid rule (DigiBnd, DigiSub, dfpad, EdgeSeal, HeatRes, HeatTrans, IND, NoDRC, NoMetFiller, NoRCX, RadHard, Recog, RES, Scribe, SRAM and TEXT), because the kit's own rppd and npn13G2 cells place TEXT and HeatRes shapes off the grid. It exits 0 when every file passes, 1 when one fails, and 2 when it cannot read a file or finds no vertex outside the exempt layers. `make test` runs it on every signed-off cell.

The smallest cases are cells of `signoff/primitives.toml`, listed under Cells signed off, so that CI runs them through DRC, LVS and extraction. They are a 1:1 NMOS mirror with L = 1.005 um, the same mirror at the kit's shortest gate of 0.13 um, an abab NMOS pair of 3 fingers with W = 3.005 um and L = 0.515 um, a cross-quad with W = L = 2.005 um, and a ptap1 ring around a box of 20.005 x 15.005 um. `tests/test_on_grid.py` draws each of them as well and runs the grid check on it, and the primitive's geometric check where the cell has a common centroid or is a ring.

The same test draws the 76 fixed parameter sets of `tests/cases/grid/sets.toml` (24 mirrors, 24 pairs, 15 rings, 6 banks, 4 arrays and 3 npn pairs) and runs the grid check on each. The sizes are spread over each primitive's accepted range, and most of them are odd multiples of 5 nm. Outside CI, on 2026-12-25, the first 73 sets were drawn and run once through the kit's DRC and LVS with `signoff run --only drc,lvs` on a scratch configuration. Every mirror, pair, bank, array and npn cell was DRC and LVS clean. One ring was not DRC clean: an ntap1 ring around a box 0.505 um high, with NWell and nBuLay notches in its hole. The hole rules under ring were added for it, and a DRC run on the two rings added at the new limits found a ptap1 ring around a box of 0.37 x 0.375 um short of the enclosed areas of Activ and pSD, which led to the area rule. The last ring, around a box of 0.56 x 0.565 um, and the ntap1 ring at 1.98 um were DRC clean in a third run. The two failing boxes stay in the list as refused cases. The lone rings have no LVS, as described under Cells signed off.

## Parameters and bounds

A count, size or choice outside the bounds below is refused before KLayout is started. The command prints one line that names the parameter and its bound, exits non-zero and writes no files. The upper bounds keep every cell below 1 mm on a side, and the largest cell that each primitive can draw is given with its table.

Every length that a user gives (a gate width or length, a resistor width, a ring width or box coordinate) must be a whole number of the kit's 5 nm grid, and one that is not is refused in the same way, for example `luc: error: l 1.002 um is not a multiple of the kit's 0.005 um grid`. Lengths that a primitive derives from a value, such as a resistor's unit length or a capacitor's side, are rounded to the grid by the primitive.

### Common options

| parameter | bound | grid rule |
| --- | --- | --- |
| `--kit` | ihp-sg13g2, the only kit that lucprim knows, found under PDK_ROOT | none |
| `--name` | a plain identifier, a letter or underscore followed by letters, digits and underscores | none |
| `--out` | a folder that exists or can be created, and in which a file can be written | none |

`--out` is checked before KLayout is started, by creating a file in the folder, or in its nearest existing parent, and removing it again. An existing file where the folder should be, or a folder in which no file can be created, is refused with one line. Nothing is created by the check, and the folder is made only when the cell is written.

### npn

| parameter | bound | grid rule |
| --- | --- | --- |
| `--dev` | npn13G2 | none |
| `--ratio M:N` | whole counts of at least 1, with M = 1 and M + N the square of an odd number under `--centroid` | none |
| `--units` | a whole count of at least 1, a square count under `--centroid` | none |
| `--ratio` and `--units` together | (M + N) × units at most 10,000 devices in Q1 and Q2 | none |
| `--centroid`, `--tie` | flags without a value | none |

The npn primitive takes no length. Its unit device is the kit's npn13G2 at a fixed emitter size, whose pitch of 5.8 x 6.21 um is an even number of grid steps.

At the bound the units fill at most 100 x 100 places inside the dummy ring. The largest cell, `--ratio 1:9999`, measures 602 x 638 um.

### ring

| parameter | bound | grid rule |
| --- | --- | --- |
| `--net` | a plain identifier, starting with VSS, GND, VSUB, VDD or VCC unless `--tap` is given | none |
| `--tap` | ptap1 or ntap1 | none |
| `--width` | a finite number, from the tap's minimum given under ring to 10 um | a multiple of 5 nm |
| `--box x1,y1,x2,y2` | four finite numbers from −1000 to 1000 um, with x2 above x1 and y2 above y1, each side at most 960 um, and a hole as given under ring (sides of at least 1.98 um for ntap1, and 0.37 um and 0.25 um² of pSD hole for ptap1) | each coordinate a multiple of 5 nm |

The ring lies outside the box, so the largest ring measures 980 um on a side, and 980.5 um with the NWell of ntap1. The coordinate bound keeps the cell well inside the ±2.1 mm that KLayout's 32-bit coordinates reach at the 1 nm database unit.

### mirror and pair

| parameter | primitive | bound | grid rule |
| --- | --- | --- | --- |
| `--dev` | both | sg13_lv_nmos or sg13_lv_pmos | none |
| `--w`, `--l` | both | within the kit's range for the device, read from its technology parameters (0.15 to 10 um and 0.13 to 10 um) | a multiple of 5 nm, and of 10 nm for a width below 0.3 um, where the kit's PCell draws no contacts otherwise |
| `--ratio` | mirror | whole counts of at least 1, at most 8 branches and at most 64 units after doubling | none |
| `--fingers` | pair | 1 to 32, even for abba and quad | none |
| `--style` | pair | abab, abba or quad | none |
| `--sources` | mirror | common, separate or bulk | none |
| `--dummies` | both | 0 to 8 at each end of a row | none |

At these bounds a row holds at most 64 units and 16 dummies. A 10 um gate gives a pitch of 10.98 um, so the longest mirror and the longest one-row pair measure 883 um by at most 21 um, and the largest cross-quad 532 x 31.5 um.

### mos

| parameter | bound | grid rule |
| --- | --- | --- |
| `--dev` | sg13_lv_nmos or sg13_lv_pmos | none |
| `--w`, `--l` | as for the mirror and pair | as for the mirror and pair |
| `--fingers` | 1 to 64 | none |
| `--dummies` | 0 to 8 at each end of the row | none |

At these bounds the row holds 64 units and 16 dummies, as the longest mirror. The largest cell, `--dev sg13_lv_pmos --w 10 --l 10 --fingers 64 --dummies 8`, measures 883.2 x 16.9 um.

### res

| parameter | bound | grid rule |
| --- | --- | --- |
| `--dev` | rppd | none |
| `--unit` | a resistance above the two contact heads, 70 Ohm at w = 1 um, whose unit length lies between the kit's minimum of 0.5 um and 400 um | the unit length is rounded to the nearest multiple of 5 nm |
| `--w` | from the kit's minimum of 0.5 um to 10 um | a multiple of 5 nm |
| `--series`, `--resistors` | one of the two, whole counts of at least 1, at most 8 resistors | none |
| `--trim` | 0 to 5 bits, on a trimmed resistor of at least 2 units, with a step that the rule under Trim can meet | the switch widths are rounded up to a 10 nm step |
| `--step` | 0.1 to 10 % | none |
| all counts together | at most 480 units in the bank, trim resistors and dummies included, and a bank of at most 1 mm | none |
| `--network` | a readable TOML file as described under Network, without any of `--dev`, `--unit`, `--w`, `--series`, `--resistors`, `--trim` and `--step` | none |
| w in a network | as `--w` | a multiple of 5 nm |
| l in a network | from the kit's minimum of 0.5 um to 400 um | a multiple of 5 nm |
| chains in a network | 1 to 16 chains, because the side on which each chain starts is chosen over all combinations | none |
| switches in a network | at most 8, with at least two units in the bank, dummies included, for each switch, and a width within the kit's range for sg13_lv_nmos (0.15 to 10 um) | a multiple of 5 nm, and of 10 nm below 0.3 um |

The widest trim switch must stay at or below 10 um. At the bounds the bank is at most 1 mm wide, and its height is the unit length plus about 20 um of tracks, switches and ring.

### cap

| parameter | bound | grid rule |
| --- | --- | --- |
| `--dev` | cap_cmim | none |
| `--units` | a square count n² with n from 1 to 16, and a cell of at most 1 mm on a side | none |
| `--unit` | a capacitance above zero, with an optional suffix f, p, n, u or m, whose side lies between 1.64 um (TM1.a, 4.30 fF) and 75 um (MIM.g), and at most cmim_maxC (8 pF) | the unit's side is rounded to the nearest multiple of 5 nm |
| `--ratio` | a:b with whole counts of at least 1, N·a/(a+b) whole, and both capacitors joined side by side as described under Structure | none |
| `--no-dummies` | a flag without a value | none |

## Cells signed off

The cells below are built by `make prims` and judged by `signoff run signoff/primitives.toml`. The figures are from that run on 2026-12-25, and those of npn_25x200, cap_cmim_9_938p87f_bare and mos_pmos_4_w10_l2 from the run on 2026-12-26. The device counts include the dummies. The bank order of the res primitive was changed after these runs (see res, Structure), so the figures of res_rppd_5k_12_t3 and res_rppd_2k_2_5 are of the former order.

| cell | command | size (um) | area (um²) | wiring (fF) | DRC | LVS |
| --- | --- | --- | --- | --- | --- | --- |
| npn_1x8 | `luc prim npn --ratio 1:8 --centroid` | 39.8 x 35.6 | 1417 | 32.3 | pass | pass, 25 devices |
| npn_4x32 | `luc prim npn --ratio 1:8 --centroid --units 4` | 57.2 x 54.2 | 3101 | 118.2 | pass | pass, 64 devices |
| npn_9x72 | `luc prim npn --ratio 1:8 --centroid --units 9` | 74.6 x 72.9 | 5435 | 251.1 | pass | pass, 121 devices |
| npn_16x128 | `luc prim npn --ratio 1:8 --centroid --units 16` | 92.0 x 91.5 | 8416 | 430.6 | pass | pass, 196 devices |
| npn_25x200 | `luc prim npn --ratio 1:8 --centroid --units 25` | 109.4 x 110.1 | 12046 | 656.6 | pass | pass, 289 devices |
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
| res_rppd_5k_12_t3 | `luc prim res --dev rppd --unit 5k --series 12 --trim 3` | 228.4 x 38.7 | 8830 | 696.6 | pass | pass, 115 devices |
| res_rppd_2k_2_5 | `luc prim res --dev rppd --unit 2k --resistors 2:5` | 21.5 x 15.2 | 325 | 17.7 | pass | pass, 9 devices |
| cap_cmim_16_100f | `luc prim cap --dev cap_cmim --units 16` | 59.9 x 59.9 | 3583 | 84.6 | pass | pass, 36 devices |
| cap_cmim_16_1_3_100f | `luc prim cap --dev cap_cmim --units 16 --ratio 1:3` | 59.9 x 59.9 | 3583 | 90.2 | pass | pass, 36 devices |
| cap_cmim_100_3_2_90f | `luc prim cap --dev cap_cmim --units 100 --ratio 3:2 --unit 90f` | 115.5 x 115.5 | 13349 | 358.5 | pass | pass, 144 devices |
| cap_cmim_9_938p87f_bare | `luc prim cap --dev cap_cmim --units 9 --unit 938.87f --no-dummies` | 80.1 x 80.1 | 6415 | 97.1 | pass | pass, 9 devices |
| mos_pmos_4_w10_l2 | `luc prim mos --dev sg13_lv_pmos --w 10 --l 2 --fingers 4` | 22.7 x 16.9 | 383 | 23.6 | pass | pass, 6 devices |
| mirror_nmos_1_1_w2_l1p005 | `luc prim mirror --dev sg13_lv_nmos --w 2 --l 1.005 --ratio 1:1` | 15.7 x 9.0 | 141 | 8.6 | pass | pass, 6 devices |
| mirror_nmos_1_1_w2_l0p13 | `luc prim mirror --dev sg13_lv_nmos --w 2 --l 0.13 --ratio 1:1` | 10.4 x 9.0 | 94 | 6.0 | pass | pass, 6 devices |
| pair_nmos_abab_3_w3p005_l0p515 | `luc prim pair --dev sg13_lv_nmos --w 3.005 --l 0.515 --fingers 3 --style abab` | 15.8 x 10.6 | 167 | 12.6 | pass | pass, 8 devices |
| pair_nmos_quad_2_w2p005_l2p005 | `luc prim pair --dev sg13_lv_nmos --w 2.005 --l 2.005 --fingers 2 --style quad` | 15.7 x 15.1 | 237 | 14.4 | pass | pass, 8 devices |
| ring_vss_20p005_15p005 | `luc prim ring --net VSS --box 0,0,20.005,15.005 --name ring_vss_20p005_15p005` | 22.1 x 17.1 | 377 | 0 | pass | open |

The last five cells are the smallest cases described under Drawing grid. They have no bench of their own.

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

Note that signoff's LVS refuses a cell whose schematic holds no device, and a lone ring has none because ptap1 and ntap1 are wires to it. The three lone rings therefore stay open in `signoff/pending` with a reason that starts with 'tool:'. The ring check of `luc check ring` stands in for them.

## Geometric checks

`luc check npn|ring|mirror|pair|res|cap GDS` and `luc check cap GDS --bare` are the project's own checks. signoff does not make them. They read the GDS and the kit's layer table. npn units are assigned to Q1 and Q2 by tracing each emitter through the metal stack to a labelled pin. A MOS channel (GatPoly over Activ) is assigned to the drain label found on the source or drain beside it, traced through Cont and the metal stack. GatPoly is left out of that connectivity, so a gate does not join its source to its drain. The units of a res bank are assigned to resistors by tracing each body, PolyRes and GatPoly as one conductor, through Cont and the metal stack to Metal3. Activ is left out, so a trim switch does not join its source to its drain, and the TAP and SW labels count for resistor 1. The units of a cap array are assigned by tracing the top plate through Vmim, TopMetal1, TopVia1 and Metal5, and the bottom plate from the Metal5 under the MIM, to the labels.

| check | passes when |
| --- | --- |
| npn.centroid | the emitter centroids of Q1 and Q2 lie within 1 database unit of each other |
| npn.dummies | every position of the grid's outer ring holds a unit that belongs to neither Q1 nor Q2 |
| mirror.centroid | for each output, its gate centroid lies within 1 database unit of the reference's, and neither net is shorted to another drain net or shares a channel with one |
| pair.centroid | the gate centroids of DA and DB lie within 1 database unit of each other, on the same terms |
| res.pitch | every unit (PolyRes) has the same size and the same bottom edge, the left edges lie on one pitch, and the GatPoly heads and contacts sit at the same place relative to the body in every unit |
| res.dummies | the leftmost and the rightmost unit are each on a net that carries a VSS label and no TOP, BOTTOM, TAP or SW label |
| res.centroid | where two or more resistors are labelled, the mean unit centres in x of any two resistors lie within one unit pitch of each other, and no unit is on the nets of two resistors |
| cap.pitch | all MIM units have one size and one Vmim arrangement and lie on one grid, with equal steps in x and in y and the same step in both within 1 dbu, and every inner position holds one unit |
| cap.dummies | every position of the grid's outer ring holds a unit whose top and bottom plates are both on VSS and carry no TOP or BOTTOM label |
| cap.bare | with `--bare`, in place of cap.dummies, every position of the grid holds a unit whose top and bottom plates both carry a capacitor's plate label, so that no unit is a dummy |
| cap.centroid | with two capacitors, the MIM centroids of the units on TOP1 and BOTTOM1 and on TOP2 and BOTTOM2 lie within 1 dbu; no two of TOP1, BOTTOM1, TOP2, BOTTOM2 and VSS are shorted, and every unit with a plate on a capacitor has both plates on that capacitor |
| npn.guard_ring, ring.guard_ring, res.guard_ring | one closed tap loop with exactly one hole encloses the protected box, carries contacts, has a closed Metal1 loop over it and a Metal1 label of its net; for a res bank the box holds every PolyRes and GatPoly shape, the trim switches included |

The check exits 0 when every result passes, 1 when one fails and 2 when it cannot run (a missing, empty or unreadable GDS, no emitters, units off a regular grid, no channel beside an asked net; for a res bank no PolyRes, fewer than three units, units not in one row, a PolyRes that is not a rectangle, or no TOP or BOTTOM label; for a cap array no MIM, a MIM that is not a rectangle, a grid smaller than 3x3, or plate labels missing or mixed). `make test` runs the npn check on every centroid cell above, the ring check on the three rings, the mirror check on every mirror, the pair check on every abba and quad pair, the res check on both banks, the cap check on the three arrays with a dummy ring, and the cap check with `--bare` on cap_cmim_9_938p87f_bare. The plain cell npn_1x7_plain and the abab pairs have no common centroid by design and are left out, and so is mos_pmos_4_w10_l2, which is one device. The grid check runs on every cell. On pair_pmos_abab_3_w4_l0p5 the pair check reports the halves 1.48 um apart, one unit pitch.

`luc check res GDS --resistor NAME=NET,NET,...`, given once for each of two or more resistors, checks a bank drawn from a network, whose resistors carry no TOP and BOTTOM labels. Each resistor is named by the port nets that bound it, as in `--resistor R1=VE2,VSS_R1`. Its units are traced from the nets that carry a label of its own, one that no other resistor names, through the units' heads and the metal stack. The trace goes on through every net that carries neither a label named by a resistor nor VSS. VSS is never a start, so the dummies and the guard ring belong to no resistor. res.dummies then passes when both heads of each end unit carry a VSS label and no other net named by a resistor, and the unit belongs to no resistor. res.centroid compares the resistors as above, and also fails where the units of a resistor do not reach one of its nets. The check cannot run (exit 2) with fewer than two resistors, a resistor that is not of the form NAME=NET,NET, a name given twice, fewer than two different nets in a resistor, a named net with no label on Metal1 to Metal3, or a resistor whose nets are all VSS or another resistor's. `make check-groups` runs the check on the group bandgap_res with R1, R2, R4, RS4 and RS5.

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

`make test` runs the script on every primitive cell. The margins below are from `make check-rules` on 2026-12-25, and those of npn_25x200 from the run on 2026-12-26. The margins of res_rppd_5k_12_t3 and res_rppd_2k_2_5 are of the bank order before the change described under res, Structure. No cell has a Metal2 to Metal5 part wider than 0.39 um, except the npn arrays' emitter pads on Metal2, which have no neighbour within 2.24 um over a run above 1 um, and the cap arrays' Metal5 plates, which lie 0.8 um apart. No cell has a part wider than 10 um that the script reports, and no cell has any TopMetal2.

| cell | LU.b margin (um) | M1.e margin (um) | M2.e margin (um) |
| --- | --- | --- | --- |
| npn_1x8, npn_4x32, npn_9x72, npn_16x128, npn_25x200, npn_1x8_cb, npn_1x7_plain | 17.900 | 0.890 | at least 2.000 |
| ring_vss, ring_vdd, ring_vss_20p005_15p005 | no N+ area | at least 2.000 | no wide part |
| mirror_pmos_1_1_2_w4_l1 | no N+ area | 0.800 | no wide part |
| mirror_nmos_1_4_w2_l2 | 16.525 | 0.800 | no wide part |
| mirror_nmos_2_1_1_w0p5_l0p13 | 17.470 | 0.800 | no wide part |
| pair_nmos_abba_4_w2_l1 | 16.225 | 0.800 | no wide part |
| pair_pmos_abab_3_w4_l0p5 | no N+ area | 0.800 | no wide part |
| pair_nmos_quad_2_w1_l0p13 | 17.295 | 0.900 | no wide part |
| pair_pmos_quad_4_w2_l2 | no N+ area | 0.900 | no wide part |
| mirror_nmos_1_1_w2_l1p005, mirror_nmos_1_1_w2_l0p13 | 16.525 | 0.800 | no wide part |
| pair_nmos_abab_3_w3p005_l0p515 | 15.722 | 0.800 | no wide part |
| pair_nmos_quad_2_w2p005_l2p005 | 15.265 | 0.900 | no wide part |
| res_rppd_5k_12_t3 | 14.130 | 1.350 | no wide part |
| res_rppd_2k_2_5 | no N+ area | 1.350 | no wide part |
| cap_cmim_16_100f, cap_cmim_16_1_3_100f, cap_cmim_100_3_2_90f | no N+ area | no wide part | 0.560 on Metal5 |

On npn_1x8 both worst margins were also worked out with plain arithmetic from the coordinates of the drawn shapes, listed with klayout.db, independently of the script's method. The worst Metal1 space lies between the guard ring's inner left edge at x = −15.750 um and the vertical substrate-grid strap whose left edge is at x = −14.640 um, which is 1.110 um. The script gives 1.110 um. The worst LU.b point is the bottom edge of a unit's N+ strip at y = −11.440 um, inside a p+ tie ring whose hole reaches y = −9.340 um above it, which is 2.100 um. The script gives 2.100 um.

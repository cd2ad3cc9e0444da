# lucprim

lucprim is a Python library of layout primitives for the IHP SG13G2 process (1.2 V core devices), with a bandgap reference and the charge pump of a PLL built from them. The bandgap exists as a schematic with its benches, and its two amplifiers as laid-out cells. The bandgap's layout and the charge pump are not built yet. Each primitive is drawn from the kit's own PCells, placed and routed in `klayout.db`, and written as a GDS layout, a SPICE subcircuit and a pin list.

## Commands

| command | what it does |
| --- | --- |
| `make bandgap` | sets up `.venv` if it is missing, writes every primitive cell, the amplifier cells `ota_a1` and `ota_a2` and the bandgap's four layout groups into `build/`, and runs `signoff run signoff/bandgap.toml`, which signs off the amplifier cells and the groups and holds the bandgap schematic to its rows |
| `make test` | does the same, then runs the unit tests, the project's geometric checks on the primitives and the groups and the rule margins, and `signoff run signoff/primitives.toml`, and prints `signoff/pending` |

`make prims` writes the primitive cells alone, `make ota` the amplifier cells (`doc/ota.md`), and `make groups` the bandgap's layout groups (`doc/bandgap_layout.md`), whose own checks `make check-groups` runs. `make trim-table` prints the figures of the bandgap's trim table (`doc/bandgap_trim.md`). `make study-finger-width` runs the deck behind finding D1 of `doc/design_review.rst`.

`make study-cp-mirror` runs the Monte Carlo study of a 4/1 um NMOS mirror that `doc/design_review.rst` cites under S2.

The bandgap's and the primitives' studies and figures run outside CI.

| command | what it does |
| --- | --- |
| `make hand-model` | prints the hand model (`lucprim.model.hand`) and its comparison with ngspice |
| `make vref-plot` | writes `doc/figures/bandgap_vref_temp.png`, VREF against temperature at the three corners |
| `make mc N=300` | runs the `mc` and `tc` benches over N mismatch samples at tt, prints their statistics and writes `doc/figures/bandgap_mc.png` (`doc/bandgap_mc.md`) |
| `make study-npn-mc` | runs the Monte Carlo of the npn pair alone (`doc/bandgap_npn_mc.md`) |
| `make study-offsets` | runs the `offsets` bench over 300 mismatch samples at tt and compares A1's and A2's offsets and the MP5 to MP4 ratio with hand estimates from the kit's mismatch parameters (`doc/bandgap.md`, Mismatch) |
| `make study-crossings` | runs the bandgap's shortest benches once at seven crossings of process, supply, temperature and passives outside the three sign-off corners (`doc/bandgap.md`, Corner crossings) |
| `make study-noise` | runs the noise study (`doc/bandgap_noise.md`) |
| `make bandgap-ib` | runs every row on the base-current variant (`doc/bandgap_ib.md`) |
| `make startup-check` | repeats the bandgap's start from 0 V at tt as a plain transient with no uic and no nodeset, the second simulation behind the start-up figure (`doc/bandgap.md`, Start-up) |
| `make study-mirror-mc` | runs the mirror bench over 200 mismatch samples at tt and compares each ratio's spread with a hand estimate (`doc/primitives.md`) |
| `make ota-pictures` | renders `doc/figures/ota_a1.png` and `doc/figures/ota_a2.png` from the amplifiers' GDS |
| `make group-pictures` | renders the pictures of `doc/bandgap_layout.md` from the groups' GDS |
| `make study-switch-ron` | prints the trim switch's on-resistance times width at the three corners, behind the res primitive's switch sizing (`doc/primitives.md`) |

`make bench` compares the run time of `luc prim npn --ratio 1:8 --centroid --units 16` with a bare KLayout script that places the same PCells without routing, and prints the ratio. It is not a test.

## Tools

The project needs the process kit ihp-sg13g2 under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice on PATH, Python 3.11 as `python3`, and the sign-off command `signoff`. The Python packages (klayout, sympy, matplotlib, pytest) are installed by `make` into `.venv`.

`signoff` judges DRC, LVS, extraction, the specification rows and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, which is not a sign-off.

## Primitives

| primitive | command | cell |
| --- | --- | --- |
| npn | `luc prim npn --ratio 1:8 --centroid [--units N] [--tie]` | npn13G2 unit devices in a common centroid with a dummy ring, a substrate tap mesh and a ptap1 guard ring |
| ring | `luc prim ring --net VSS [--box x1,y1,x2,y2] [--width W]` | a closed ptap1 ring, or an ntap1 ring in an NWell for a supply net, with Metal1 and a label of its net |
| mirror | `luc prim mirror --dev sg13_lv_pmos --w 4 --l 1 --ratio 1:1:2 --dummies 1 [--sources common\|separate\|bulk]` | one row of MOS units, mirror-symmetric so that every output's gate centroid lies on the reference's, with dummies and a tap ring, and a common source, a source for each branch or the sources joined to the tap ring |
| pair | `luc prim pair --dev sg13_lv_nmos --w 2 --l 1 --fingers 4 --style abba` | a matched MOS pair with a common source, as abab, abba or a cross-quad (quad), with dummies and a tap ring |
| mos | `luc prim mos --dev sg13_lv_pmos --w 10 --l 2 --fingers 4` | one MOS device of equal one-finger units in a row, with dummies and a tap ring |
| res | `luc prim res --dev rppd --unit 5k --series 12 --trim 3 [--resistors 2:5] [--step 1%]` | equal rppd units in one row with a dummy at each end and a ptap1 guard ring; several resistors interdigitated about one centroid; an NMOS-switched binary trim at the low end, or with `--network FILE` the chains and switches of a network read from a TOML file |
| cap | `luc prim cap --dev cap_cmim --units 16 [--unit 100f] [--ratio 1:3] [--no-dummies]` | a square array of equal cap_cmim units with a complete dummy ring, or none; two capacitors in common centroid where a ratio is given |

The same cells are available from Python:

```python
from lucprim import Cap, Npn, Pair, Res
array = Npn(ratio="1:8", centroid=True, units=16, tie=True)
array.write("build")
diff = Pair(dev="sg13_lv_nmos", w="2u", l="1u", fingers=4, style="abba")
diff.write("build")
bank = Res(dev="rppd", unit="5k", series=12, trim=3)
bank.write("build")
miller = Cap(dev="cap_cmim", units=16)
miller.write("build")
```

`doc/primitives.md` describes the cells, their ports and their figures. A block is assembled from placed cells with `lucprim.layout` (`Block`), as `designs/ota/layout.py` does for the amplifiers. `luc check npn|ring|mirror|pair|res|cap GDS` runs the project's own geometric checks, `luc check grid GDS ...` finds vertices off the kit's 5 nm grid, and `luc check rules GDS ...` measures the margins to the kit's LU.b and wide-metal spacing rules. signoff makes none of them. Every length given to a primitive must be a multiple of the 5 nm grid.

## Bandgap

The bandgap sums a PTAT current and a VBE current into its output resistor R2, with two amplifiers that hold the core and the VBE copy (finding R0 of `doc/design_review.rst`). Its netlists are `designs/bandgap/bandgap.spice` (the block), the four layout groups `bandgap_npn`, `bandgap_res` (R1 with its 3-bit trim, R2, R4 and the degeneration), `bandgap_src` and `bandgap_copy` in `designs/bandgap/`, with their layouts drawn by `designs/bandgap/groups.py` (`doc/bandgap_layout.md`), and `designs/ota/ota_a1.spice` and `designs/ota/ota_a2.spice` (the two-stage OTA cells A1 and A2, with their layouts drawn by `designs/ota/layout.py`). The benches are ngspice decks under `designs/bandgap/` and are run by `signoff run signoff/bandgap.toml` at tt, slow_cold_low and fast_hot_high. `doc/bandgap.md` is the block's datasheet, with its ports and the figure of every row, and `doc/ota.md` the amplifiers', with their open-loop bench `designs/ota/ota_open.sp`. The `loop` bench is `designs/bandgap/loop.py`, which inserts a Tian probe on VBP and VBP4 into the netlist that signoff passes it.

## Open items

`signoff/pending` is the one list of what is not met or not built yet. The limits under `signoff/*.limits.toml` are copies of the locked specification and are never edited here.

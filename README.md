# lucprim

lucprim is a Python library of layout primitives for the IHP SG13G2 process (1.2 V core devices). A bandgap reference and the charge pump of a PLL are to be built from these primitives. Each primitive is drawn from the kit's own PCells, placed and routed in `klayout.db`, and written as a GDS layout, a SPICE subcircuit and a pin list.

## Commands

| command | what it does |
| --- | --- |
| `make prims` | sets up `.venv` if it is missing and writes every primitive cell into `build/` |
| `make test` | does the same, then runs the unit tests, the project's geometric checks and `signoff run signoff/primitives.toml`, and prints `signoff/pending` |

`make study-cp-mirror` runs the Monte Carlo study of a 4/1 um NMOS mirror that `doc/design_review.rst` cites under S2.

`make bench` compares the run time of `luc prim npn --ratio 1:8 --centroid --units 16` with a bare KLayout script that places the same PCells without routing, and prints the ratio. It is not a test.

## Tools

The project needs the process kit ihp-sg13g2 under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice on PATH, Python 3.11 as `python3`, and the sign-off command `signoff`. The Python packages (klayout, pytest) are installed by `make` into `.venv`.

`signoff` judges DRC, LVS, extraction, the specification rows and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, which is not a sign-off.

## Primitives

| primitive | command | cell |
| --- | --- | --- |
| npn | `luc prim npn --ratio 1:8 --centroid [--units N] [--tie]` | npn13G2 unit devices in a common centroid with a dummy ring, a substrate tap mesh and a ptap1 guard ring |
| ring | `luc prim ring --net VSS [--box x1,y1,x2,y2] [--width W]` | a closed ptap1 ring, or an ntap1 ring in an NWell for a supply net, with Metal1 and a label of its net |

The same cells are available from Python:

```python
from lucprim import Npn
array = Npn(ratio="1:8", centroid=True, units=16, tie=True)
array.write("build")
```

`doc/primitives.md` describes the cells, their ports and their figures. `luc check npn GDS` and `luc check ring GDS` run the project's own geometric checks, which signoff does not make.

## Open items

`signoff/pending` is the one list of what is not met or not built yet. The limits under `signoff/*.limits.toml` are copies of the locked specification and are never edited here.

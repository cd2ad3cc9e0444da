import argparse
import importlib
import sys
from pathlib import Path

from .cell import CellError, check_folder
from .kit import KitError
from .pcell import PCellError


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error."""

    def error(self, message):
        self.exit(2, f"luc: error: {message}\n")


def _box(text):
    try:
        values = tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"box {text!r} is not x1,y1,x2,y2 in um") from None
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"box {text!r} is not x1,y1,x2,y2 in um")
    return values


def _count(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def parser():
    top = Parser(prog="luc", description="lucprim layout primitives for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="write a primitive cell's GDS, SPICE netlist and pin list")
    prims = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    npn = prims.add_parser("npn", help="npn13G2 pair as unit devices with dummies and a guard ring")
    npn.add_argument("--ratio", default="1:8", help="units of Q1 to units of Q2 (default 1:8)")
    npn.add_argument("--centroid", action="store_true", help="common-centroid placement")
    npn.add_argument("--units", type=_count, default=1, help="multiplies both counts; a square count with --centroid")
    npn.add_argument("--tie", action="store_true", help="tie each device's base to its collector")
    npn.add_argument("--dev", default="npn13G2", help="kit device (npn13G2)")

    ring = prims.add_parser("ring", help="closed tap ring with Metal1, labelled with its net")
    ring.add_argument("--net", required=True, help="VSS-like nets get ptap1, VDD-like nets ntap1 in an NWell")
    ring.add_argument("--box", type=_box, default=(0.0, 0.0, 20.0, 20.0), help="inner edge x1,y1,x2,y2 in um")
    ring.add_argument("--width", type=float, default=1.0, help="tap width in um")
    ring.add_argument("--tap", choices=("ptap1", "ntap1"), help="tap device, where the net's name does not tell")

    mirror = prims.add_parser("mirror", help="MOS current mirror: unit devices in one row, centroids on the reference's")
    mirror.add_argument("--dev", default="sg13_lv_pmos", help="sg13_lv_nmos or sg13_lv_pmos (default sg13_lv_pmos)")
    mirror.add_argument("--w", default="4", help="unit gate width in um (default 4)")
    mirror.add_argument("--l", default="1", help="unit gate length in um (default 1)")
    mirror.add_argument("--ratio", default="1:1", help="units of the reference, then of each output (default 1:1)")
    mirror.add_argument("--dummies", type=_count, default=1, help="dummy units at each end of the row (default 1)")
    mirror.add_argument("--sources", default="common",
                        help="common (one source S), separate (S0, S1, ... for each branch) or bulk (the source joined "
                             "to the tap ring) (default common)")

    pair = prims.add_parser("pair", help="matched MOS pair with a common source")
    pair.add_argument("--dev", default="sg13_lv_nmos", help="sg13_lv_nmos or sg13_lv_pmos (default sg13_lv_nmos)")
    pair.add_argument("--w", default="2", help="unit gate width in um (default 2)")
    pair.add_argument("--l", default="1", help="unit gate length in um (default 1)")
    pair.add_argument("--fingers", type=_count, default=2, help="unit devices in each half (default 2)")
    pair.add_argument("--style", default="abba", help="abab, abba or quad (default abba)")
    pair.add_argument("--dummies", type=_count, default=1, help="dummy units at each end of every row (default 1)")

    mos = prims.add_parser("mos", help="one MOS device of equal unit fingers in a row, with dummies and a tap ring")
    mos.add_argument("--dev", default="sg13_lv_pmos", help="sg13_lv_nmos or sg13_lv_pmos (default sg13_lv_pmos)")
    mos.add_argument("--w", default="10", help="unit gate width in um (default 10)")
    mos.add_argument("--l", default="2", help="unit gate length in um (default 2)")
    mos.add_argument("--fingers", type=_count, default=4, help="unit devices (default 4)")
    mos.add_argument("--dummies", type=_count, default=1, help="dummy units at each end of the row (default 1)")

    res = prims.add_parser("res", help="rppd resistor bank of equal units, interdigitated, with an NMOS-switched trim")
    res.add_argument("--dev", help="kit resistor (default rppd)")
    res.add_argument("--unit", help="resistance of one unit, such as 5k or 2500 (default 5k)")
    res.add_argument("--w", help="unit width in um (default 1)")
    res.add_argument("--series", type=_count, help="units in series, for one resistor")
    res.add_argument("--resistors", help="units of each resistor, such as 2:5, interdigitated in one bank")
    res.add_argument("--trim", type=_count, help="trim bits on the first resistor (default 0)")
    res.add_argument("--step", help="mean change of the trimmed resistor for one code step (default 1%%)")
    res.add_argument("--network", help="TOML file with the unit, ports, chains and switches; the cell is named after the file by default")

    cap = prims.add_parser("cap", help="square cap_cmim array with a dummy ring, one capacitor or two in common centroid")
    cap.add_argument("--dev", default="cap_cmim", help="kit capacitor (cap_cmim)")
    cap.add_argument("--units", type=_count, default=16, help="active units, a square count (default 16)")
    cap.add_argument("--unit", default="100f", help="capacitance of one unit, such as 100f (default 100f)")
    cap.add_argument("--ratio", help="units of two capacitors, such as 1:3, in common centroid")
    cap.add_argument("--no-dummies", action="store_true", help="leave out the dummy ring, where only the value matters")

    for sub in (npn, ring, mirror, pair, mos, res, cap):
        sub.add_argument("--name", help="cell name (default from the parameters)")
        sub.add_argument("--out", default="build", help="output folder (default build)")
        sub.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")

    check = commands.add_parser("check", help="the project's own geometric checks on a GDS")
    check.add_argument("arguments", nargs=argparse.REMAINDER,
                       help="npn GDS | ring GDS [--box ...] [--net ...] | mirror GDS | pair GDS | res GDS [--resistor NAME=NET,NET ...] | cap GDS | rules GDS ... | grid GDS ...")
    return top


def _res(arguments, kit):
    from .prims import Res
    from .prims.res import read_network
    options = {key: getattr(arguments, key) for key in ("dev", "unit", "w", "series", "resistors", "trim", "step")}
    options = {key: value for key, value in options.items() if value is not None}
    if arguments.network is None:
        return Res(**options, name=arguments.name, kit=kit)
    if options:
        raise CellError(f"--network takes the unit and the chains from its file; leave out {', '.join('--' + key for key in options)}")
    name = arguments.name or Path(arguments.network).stem
    return Res(**read_network(arguments.network), name=name, kit=kit)


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "check":
        kind = arguments.arguments[0] if arguments.arguments else None
        if kind in ("rules", "res", "cap", "grid"):
            return importlib.import_module(f".checks.{kind}", __package__).main(arguments.arguments[1:])
        from .checks import geometry
        return geometry.main(arguments.arguments)
    from .kit import Kit
    from .prims import Cap, Mirror, Mos, Npn, Pair, Res, Ring
    try:
        kit = Kit(arguments.kit)
        check_folder(arguments.out)
        if arguments.primitive == "npn":
            cell = Npn(ratio=arguments.ratio, centroid=arguments.centroid, units=arguments.units,
                       tie=arguments.tie, dev=arguments.dev, name=arguments.name, kit=kit)
        elif arguments.primitive == "mirror":
            cell = Mirror(dev=arguments.dev, w=arguments.w, l=arguments.l, ratio=arguments.ratio,
                          dummies=arguments.dummies, sources=arguments.sources, name=arguments.name, kit=kit)
        elif arguments.primitive == "pair":
            cell = Pair(dev=arguments.dev, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                        style=arguments.style, dummies=arguments.dummies, name=arguments.name, kit=kit)
        elif arguments.primitive == "mos":
            cell = Mos(dev=arguments.dev, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                       dummies=arguments.dummies, name=arguments.name, kit=kit)
        elif arguments.primitive == "res":
            cell = _res(arguments, kit)
        elif arguments.primitive == "cap":
            cell = Cap(dev=arguments.dev, units=arguments.units, unit=arguments.unit, ratio=arguments.ratio,
                       dummies=not arguments.no_dummies, name=arguments.name, kit=kit)
        else:
            cell = Ring(net=arguments.net, box=arguments.box, width=arguments.width, tap=arguments.tap,
                        name=arguments.name, kit=kit)
        paths = cell.write(arguments.out)
    except (CellError, KitError, PCellError) as error:
        print(f"luc: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(str(path) for path in paths))
    for line in getattr(cell, "report", ()):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

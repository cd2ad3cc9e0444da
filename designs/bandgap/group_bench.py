import argparse
import math
import os
import re
import sys
from pathlib import Path

from ngspice_run import OSDI_MODELS, NgspiceError, run_ngspice, write_spiceinit

RUNS = ("extracted", "schematic")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# a .meas result line goes on with words such as "at= 1e-06" after its value
FIGURE_VALUE = re.compile(r"(\S+)(?:\s+\w+\s*=\s*\S+)*")
NAME = re.compile(r"[A-Za-z_]\w*")


class BenchError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error."""

    def error(self, message):
        self.exit(2, f"group_bench: error: {message}\n")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise BenchError(f"cannot read {what} {path}: {problem.strerror or problem}") from None


def defines(text, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.I | re.M)
    return bool(pattern.search(text))


def figures(text, name):
    """Every "name = number" line of an ngspice log, by lower-case name, in the order printed."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        figure, value = match[1].lower(), FIGURE_VALUE.fullmatch(match[2])
        try:
            parsed = float(value[1]) if value else math.nan
        except ValueError:
            parsed = math.nan
        if not math.isfinite(parsed):
            raise BenchError(f"{name}, line {number}, is no figure: {line.strip()!r}")
        if figure in found:
            raise BenchError(f"{name} prints {figure} twice")
        found[figure] = parsed
    if not found:
        raise BenchError(f"{name} holds no figure")
    return found


def deviations(extracted, schematic, compared, groups):
    """NAME_dev_pct for each compared figure and the worst absolute deviation of each group, in that order."""
    for run, own, other in (("schematic", extracted, schematic), ("extracted", schematic, extracted)):
        missing = [figure for figure in own if figure not in other]
        if missing:
            raise BenchError(f"the {run} run prints no {missing[0]}")
    wanted = list(dict.fromkeys([*compared, *(figure for _, members in groups for figure in members)]))
    for figure in wanted:
        if figure not in extracted:
            raise BenchError(f"neither run prints {figure}")
    results, deviation = [], {}
    for figure in wanted:
        if schematic[figure] == 0:
            raise BenchError(f"{figure} is 0 in the schematic run, so its deviation is undefined")
        deviation[figure] = 100 * (extracted[figure] / schematic[figure] - 1)
        results.append((f"{figure}_dev_pct", deviation[figure]))
    for group, members in groups:
        results.append((group, max(abs(deviation[figure]) for figure in members)))
    return results


def figure_list(text):
    names = [name.strip().lower() for name in text.split(",")]
    if not all(NAME.fullmatch(name) for name in names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of figure names with commas between them")
    return names


def worst_group(text):
    group, equals, members = text.partition("=")
    if not equals or not NAME.fullmatch(group.strip()):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FIGURE,FIGURE")
    return group.strip().lower(), figure_list(members)


def measure(arguments):
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = environment("SIGNOFF_CORNER")
    vdd = environment("SIGNOFF_VDD")
    temperature = environment("SIGNOFF_TEMP")
    pdk_root = environment("PDK_ROOT")
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    read(header, "SIGNOFF_HEADER")
    schematic = Path(arguments.schematic).resolve()
    body = read(arguments.body, "the deck body")
    for path, what in ((netlist, "SIGNOFF_NETLIST"), (schematic, "the schematic")):
        if not defines(read(path, what), arguments.cell):
            raise BenchError(f"{what} {path} holds no .subckt {arguments.cell}")

    groups = arguments.worst or []
    compared = [figure for names in arguments.compare or [] for figure in names]
    if not compared and not groups:
        raise BenchError("nothing to compare: give --compare or --worst")
    names = [f"{figure}_dev_pct" for figure in compared] + [group for group, _ in groups]
    if len(set(names)) != len(names):
        raise BenchError("a figure or group is named twice in --compare and --worst")

    # both runs
    write_spiceinit(folder, pdk_root)
    found = {}
    for run, cells in zip(RUNS, (netlist, schematic)):
        deck = [f"* {arguments.cell}, {run}, at {corner}, {vdd} V, {temperature} C", f'.include "{header}"',
                f'.include "{cells}"', body.rstrip("\n"), ".end"]
        (folder / f"group_{run}.sp").write_text("\n".join(deck) + "\n")
        log = run_ngspice(folder, f"group_{run}.sp", f"group_{run}.log")
        found[run] = figures(log, str(folder / f"group_{run}.log"))

    results = deviations(found["extracted"], found["schematic"], compared, groups)
    clash = [name for name, _ in results if name in found["extracted"]]
    if clash:
        raise BenchError(f"the bench prints {clash[0]} itself")
    return list(found["extracted"].items()), results


def main(argv=None):
    parser = Parser(prog="group_bench",
                    description="Runs one bench body on a cell's extracted netlist and on its schematic, and prints "
                                "the extracted figures and their deviations from the schematic's.")
    parser.add_argument("--cell", required=True, help="the subcircuit that both netlists must define")
    parser.add_argument("--body", required=True,
                        help="the bench's circuit and .control part, with no title, models, cells or .end")
    parser.add_argument("--schematic", required=True, help="the file of the cell's schematic subcircuit")
    parser.add_argument("--compare", action="append", type=figure_list, metavar="FIGURE,FIGURE",
                        help="print FIGURE_dev_pct = 100 (extracted / schematic - 1); may be repeated")
    parser.add_argument("--worst", action="append", type=worst_group, metavar="NAME=FIGURE,FIGURE",
                        help="compare these figures and print the largest absolute deviation as NAME; may be repeated")
    arguments = parser.parse_args(argv)
    try:
        own, results = measure(arguments)
    except (BenchError, NgspiceError) as problem:
        print(f"group_bench: error: {problem}", file=sys.stderr)
        return 1
    for name, value in own:
        print(f"{name} = {value:.10g}")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

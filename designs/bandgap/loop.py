import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ngspice_run import NgspiceError, run_ngspice, write_spiceinit

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GATE_SUFFIX = "_loopg"
START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 40
FAILING_MARGIN_DEG = -180.0
# Between two neighbouring points a larger step could have turned either way.
PHASE_STEP_LIMIT_DEG = 120.0


class LoopError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error."""

    def error(self, message):
        self.exit(2, f"loop: error: {message}\n")


@dataclass
class Statement:
    lines: list
    text: str


@dataclass
class Probe:
    figure: str
    net: str
    port: int = None
    drive: str = ""
    gate: str = ""

    @property
    def voltage_data(self):
        return f"loop_{self.figure}_voltage.data"

    @property
    def current_data(self):
        return f"loop_{self.figure}_current.data"


@dataclass
class Load:
    cell: str
    port: str


@dataclass
class Verdict:
    t0_db: float
    crossover_hz: float
    margin_deg: float
    reason: str = ""


def statements(text, name):
    """The statements of a SPICE text, with their + continuations joined. Comment and blank lines are left out."""
    found = []
    for index, line in enumerate(text.splitlines()):
        bare = line.strip()
        if not bare or bare.startswith("*"):
            continue
        if bare.startswith("+"):
            if not found:
                raise LoopError(f"{name}: line {index + 1} continues no statement")
            found[-1].lines.append(index)
            found[-1].text += " " + bare[1:]
        else:
            found.append(Statement([index], bare))
    return found


def words(text):
    text = re.split(r"(?:^|\s)[$;]", text, maxsplit=1)[0]
    return re.sub(r"\s*=\s*", "=", text).split()


def positional(tokens):
    """Nodes and the model or cell name: the words before the first parameter."""
    for count, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            return tokens[:count]
    return tokens


def gate_index(tokens, name):
    """The index of a kit MOS's gate in its words, or None for any other element."""
    kind, fixed = tokens[0][0].lower(), positional(tokens[1:])
    if kind == "x" and fixed and fixed[-1].lower() in MOS_MODELS:
        if len(fixed) != 5:
            raise LoopError(f"{name}: {tokens[0]} has {len(fixed) - 1} nodes, but a MOS needs 4")
        return 2
    if kind == "m":
        if len(fixed) < 5:
            raise LoopError(f"{name}: {tokens[0]} has {max(len(fixed) - 1, 0)} nodes and a model, but a MOS needs 4 nodes")
        return 2
    return None


def load_ports(found, loads, name):
    """For each cell named by a load, its number of ports and the places of its load ports."""
    defined = {}
    for statement in found:
        tokens = words(statement.text)
        if len(tokens) > 1 and tokens[0].lower() == ".subckt":
            defined.setdefault(tokens[1].lower(), positional(tokens[2:]))
    places = {}
    for load in loads:
        ports = defined.get(load.cell.lower())
        if ports is None:
            raise LoopError(f"--load {load.cell}:{load.port}: {name} holds no .subckt {load.cell}")
        lower = [port.lower() for port in ports]
        count = lower.count(load.port.lower())
        if count != 1:
            problem = "no port" if count == 0 else f"{count} ports named"
            raise LoopError(f"--load {load.cell}:{load.port}: .subckt {load.cell} in {name} has {problem} {load.port}")
        places.setdefault(load.cell.lower(), (len(ports), set()))[1].add(lower.index(load.port.lower()))
    return places


def load_indices(tokens, name, places):
    """The indices in its words of an instance's nodes on load ports, or none for any other element."""
    fixed = positional(tokens[1:])
    if tokens[0][0].lower() != "x" or not fixed or fixed[-1].lower() not in places:
        return []
    count, loads = places[fixed[-1].lower()]
    if len(fixed) - 1 != count:
        raise LoopError(f"{name}: {tokens[0]} has {len(fixed) - 1} nodes, but {fixed[-1]} has {count} ports")
    return [1 + place for place in sorted(loads)]


def rewrite(text, changed):
    """The text with each changed statement on one line in place of its own lines, or left out where it has no words."""
    lines = text.splitlines()
    dropped = set()
    for statement, tokens in changed:
        if tokens:
            lines[statement.lines[0]] = " ".join(tokens)
            dropped.update(statement.lines[1:])
        else:
            dropped.update(statement.lines)
    return "".join(line + "\n" for index, line in enumerate(lines) if index not in dropped)


def cell_block(found, cell, name):
    """The indices of the cell's .subckt statement and of its .ends."""
    start = None
    for index, statement in enumerate(found):
        tokens = words(statement.text)
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise LoopError(f"{name} holds no .subckt {cell}")
    depth = 0
    for index in range(start, len(found)):
        keyword = (words(found[index].text) or [""])[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return start, index
        elif keyword == ".end":
            break
    raise LoopError(f"{name}: .subckt {cell} has no .ends")


def probe_netlist(text, cell, probes, name, loads=()):
    """Move the MOS gates and the loads on each probed net to a net of their own, and make both nets ports of the cell.

    A load is an instance of a subcircuit whose given port counts as a gate. Returns the new text and the number of
    the cell's own ports. A probe on a port keeps that port's place."""
    found = statements(text, name)
    start, end = cell_block(found, cell, name)
    places = load_ports(found, loads, name)
    header = words(found[start].text)
    ports = positional(header[2:])
    parameters = header[2 + len(ports):]

    # the cell's own statements
    own, depth = [], 0
    for statement in found[start + 1:end]:
        tokens = words(statement.text)
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and not keyword.startswith("."):
            own.append((statement, tokens))

    nets = {}
    for node in ports:
        nets.setdefault(node.lower(), node)
    gates = []
    for statement, tokens in own:
        for node in positional(tokens[1:]):
            nets.setdefault(node.lower(), node)
        index = gate_index(tokens, name)
        if index is not None:
            gates.append((statement, tokens, index))
        gates += [(statement, tokens, index) for index in load_indices(tokens, name, places)]

    # gates onto their own nets
    changed, added = {}, []
    lower_ports = [port.lower() for port in ports]
    for probe in probes:
        key = probe.net.lower()
        if key not in nets:
            raise LoopError(f"{probe.net} is no net of {cell} in {name}")
        net = nets[key]
        gate = net + GATE_SUFFIX
        if gate.lower() in nets:
            raise LoopError(f"{cell} in {name} already has a net {gate}")
        moved = 0
        for statement, tokens, index in gates:
            if tokens[index].lower() == key:
                tokens[index] = gate
                changed[id(statement)] = (statement, tokens)
                moved += 1
        if not moved:
            raise LoopError(f"no MOS gate and no load of {cell} in {name} is on {net}")
        if key in lower_ports:
            probe.port = lower_ports.index(key)
            added.append(gate)
        else:
            added += [net, gate]
    changed[id(found[start])] = (found[start], [*header[:2], *ports, *added, *parameters])
    return rewrite(text, changed.values()), len(ports)


def probe_bench(text, cell, port_count, probes, name):
    """The bench with the added ports on the cell's instance and a Tian probe on each probed net."""
    found = statements(text, name)
    instances = []
    used = set()
    for statement in found:
        tokens = words(statement.text)
        if not tokens:
            continue
        if tokens[0].lower() == ".control":
            raise LoopError(f"{name} has a .control block of its own")
        if tokens[0].startswith("."):
            continue
        fixed = positional(tokens[1:])
        used.update(token.lower() for token in [tokens[0], *fixed])
        if tokens[0][0].lower() == "x" and fixed and fixed[-1].lower() == cell.lower():
            instances.append((statement, tokens))
    if len(instances) != 1:
        raise LoopError(f"{name} holds {len(instances)} instances of {cell}, not one")
    statement, tokens = instances[0]
    fixed = positional(tokens[1:])
    nodes = fixed[:-1]
    if len(nodes) != port_count:
        raise LoopError(f"{name}: {tokens[0]} has {len(nodes)} nodes, but {cell} has {port_count} ports")

    # top-level nodes of each probe
    appended = []
    for probe in probes:
        probe.drive = nodes[probe.port] if probe.port is not None else f"{probe.figure}_drive"
        probe.gate = f"{probe.figure}_gate"
        if probe.drive.lower() in ("0", "gnd"):
            raise LoopError(f"{name} ties {probe.net} to ground")
        fresh = [probe.gate, f"vprobe_{probe.figure}", f"iprobe_{probe.figure}"]
        if probe.port is None:
            fresh.append(probe.drive)
        if clash := [word for word in fresh if word.lower() in used]:
            raise LoopError(f"{name} already uses the name {clash[0]}")
        appended += [probe.gate] if probe.port is not None else [probe.drive, probe.gate]
    instance = [tokens[0], *nodes, *appended, fixed[-1], *tokens[1 + len(fixed):]]

    ends = [(other, []) for other in found if (words(other.text) or [""])[0].lower() == ".end"]
    lines = rewrite(text, [(statement, instance), *ends]).splitlines()
    for probe in probes:
        lines += [f"* probe {probe.figure} between {probe.net} and {probe.net}{GATE_SUFFIX}",
                  f"vprobe_{probe.figure} {probe.drive} {probe.gate} dc 0 ac 0",
                  f"iprobe_{probe.figure} 0 {probe.drive} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def control(probes):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    for probe in probes:
        for source, data in (("vprobe", probe.voltage_data), ("iprobe", probe.current_data)):
            lines += [f"alter {source}_{probe.figure} acmag = 1", sweep,
                      f"wrdata {data} v({probe.drive}) i(vprobe_{probe.figure})",
                      f"alter {source}_{probe.figure} acmag = 0"]
    return lines + [".endc"]


def read_data(path, probe):
    """Frequencies, and the two complex vectors that wrdata wrote in one AC run."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise LoopError(f"ngspice wrote no {path}") from None
    voltage, current = f"v({probe.drive})".lower(), f"i(vprobe_{probe.figure})".lower()
    if not lines or lines[0].lower().split() != ["frequency", voltage, voltage, current, current]:
        raise LoopError(f"{path} does not begin with the names frequency, {voltage} and {current}")
    frequencies, voltages, currents = [], [], []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}, line {number}, is not a row of numbers") from None
        if len(values) != 5:
            raise LoopError(f"{path}, line {number}, holds {len(values)} numbers, not 5")
        frequencies.append(values[0])
        voltages.append(complex(values[1], values[2]))
        currents.append(complex(values[3], values[4]))
    decades = math.log10(STOP_HZ / START_HZ)
    if len(frequencies) < decades * 20 + 1:
        raise LoopError(f"{path} holds {len(frequencies)} frequencies, fewer than 20 a decade from {START_HZ:g} to {STOP_HZ:g} Hz")
    if not (math.isclose(frequencies[0], START_HZ, rel_tol=1e-6) and math.isclose(frequencies[-1], STOP_HZ, rel_tol=1e-6)):
        raise LoopError(f"{path} runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, not from {START_HZ:g} to {STOP_HZ:g} Hz")
    return frequencies, voltages, currents


def return_ratio(voltage_run, current_run):
    """Tian's return ratio from the voltage and the current injection.

    Each run gives the voltage V at the probe's driver node and the current I through the probe's voltage source,
    from the driver node to the gate node. The current is injected into the driver node. Then
    T = Q / (1 - Q) with Q = 2 (I1 V2 - V1 I2) + V1 + I2, where 1 is the voltage run and 2 the current run."""
    ratio = []
    for v1, i1, v2, i2 in zip(*voltage_run, *current_run):
        q = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        if q == 1:
            raise LoopError("the loop gain is infinite at some frequency")
        ratio.append(q / (1 - q))
    return ratio


def judge(frequencies, ratio):
    """The loop's gain at the lowest frequency, its worst unity crossing and the margin there.

    The margin is 180 deg plus the phase of T, unwrapped from the lowest frequency. A loop that is positive feedback at the lowest frequency, or whose gain never reaches 1, gets the failing margin
    and a reason. A result that cannot be decided raises LoopError."""
    if len(frequencies) < 2 or len(frequencies) != len(ratio):
        raise LoopError("the loop gain needs two frequencies at least")
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies do not rise")
    if not all(cmath.isfinite(value) and value != 0 for value in ratio):
        raise LoopError("the loop gain is zero or not a number at some frequency")
    gains = [20 * math.log10(abs(value)) for value in ratio]
    t0_db = gains[0]
    if ratio[0].real == 0:
        raise LoopError(f"the loop gain at {frequencies[0]:g} Hz is imaginary, so its sign is undecided")
    if ratio[0].real < 0:
        return Verdict(t0_db, None, FAILING_MARGIN_DEG,
                       f"T({frequencies[0]:g} Hz) = {ratio[0]:.4g} has a negative real part, so the loop is positive feedback")
    if gains[-1] >= 0:
        raise LoopError(f"|T| is still {gains[-1]:.2f} dB at {frequencies[-1]:g} Hz, so the crossover lies beyond the sweep")

    # unwrapped phase
    phases = [math.degrees(cmath.phase(ratio[0]))]
    for before, after in zip(ratio, ratio[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))

    # unity crossings
    crossings = []
    for index in range(len(gains) - 1):
        gain, following = gains[index], gains[index + 1]
        if gain == 0:
            crossings.append((index, frequencies[index], phases[index]))
        elif gain * following < 0:
            share = gain / (gain - following)
            log_frequency = math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index])
            crossings.append((index + 1, math.exp(log_frequency), phases[index] + share * (phases[index + 1] - phases[index])))
    if not crossings:
        return Verdict(t0_db, None, FAILING_MARGIN_DEG, f"|T| stays below 1 from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    last = crossings[-1][0]
    for index in range(last):
        step = phases[index + 1] - phases[index]
        if abs(step) > PHASE_STEP_LIMIT_DEG:
            raise LoopError(f"the phase of T moves {step:.0f} deg between {frequencies[index]:g} and "
                            f"{frequencies[index + 1]:g} Hz, so its direction before the crossover is undecided")
    _, crossover, phase = min(crossings, key=lambda crossing: crossing[2])
    return Verdict(t0_db, crossover, 180 + phase)


def parse_probe(text):
    figure, equals, net = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", figure) or not re.fullmatch(r"[^\s=]+", net):
        raise argparse.ArgumentTypeError(f"{text!r} is not FIGURE=NET")
    return Probe(figure, net)


def parse_load(text):
    cell, colon, port = text.partition(":")
    if not colon or not re.fullmatch(r"[^\s:=]+", cell) or not re.fullmatch(r"[^\s:=]+", port):
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL:PORT")
    return Load(cell, port)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def measure(arguments):
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    header_path = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    pdk_root = environment("PDK_ROOT")
    if not folder.is_dir():
        raise LoopError(f"SIGNOFF_DIR {folder} is not a folder")
    if not header_path.is_file():
        raise LoopError(f"SIGNOFF_HEADER {header_path} is not a file")
    try:
        netlist = netlist_path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise LoopError(f"cannot read SIGNOFF_NETLIST: {problem}") from None
    try:
        bench = Path(arguments.bench).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise LoopError(f"cannot read the bench: {problem}") from None

    probes = arguments.probe
    for kind, values in (("figure", [probe.figure for probe in probes]), ("net", [probe.net.lower() for probe in probes])):
        if len(set(values)) != len(values):
            raise LoopError(f"a {kind} is probed twice")

    # deck
    cells, port_count = probe_netlist(netlist, arguments.cell, probes, str(netlist_path), arguments.load)
    body = probe_bench(bench, arguments.cell, port_count, probes, arguments.bench)
    (folder / "loop_cells.spice").write_text(cells)
    deck = [f"* loop gain of {arguments.cell} by Tian's probe", f'.include "{header_path.resolve()}"',
            f'.include "{folder / "loop_cells.spice"}"', body.rstrip("\n"), *control(probes), ".end"]
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    write_spiceinit(folder, pdk_root)

    # simulation
    for probe in probes:
        for data in (probe.voltage_data, probe.current_data):
            (folder / data).unlink(missing_ok=True)
    run_ngspice(folder, "loop.sp", "loop.log")

    # figures
    verdicts = []
    for probe in probes:
        frequencies, v1, i1 = read_data(folder / probe.voltage_data, probe)
        others, v2, i2 = read_data(folder / probe.current_data, probe)
        if frequencies != others:
            raise LoopError(f"the two runs of {probe.figure} have different frequencies")
        # A failed ac leaves the plot before it current, and wrdata would write that one again.
        if (v1, i1) == (v2, i2):
            raise LoopError(f"the current run of {probe.figure} repeats its voltage run")
        verdicts.append((probe, judge(frequencies, return_ratio((v1, i1), (v2, i2)))))
    return verdicts


def main(argv=None):
    parser = Parser(prog="loop", description="Phase margin of a feedback loop of a cell, by Tian's probe on a net.")
    parser.add_argument("--cell", required=True, help="the subcircuit that holds the probed nets")
    parser.add_argument("--bench", required=True,
                        help="a deck fragment without a title line: sources from {vdd} and one instance of the cell")
    parser.add_argument("--probe", required=True, action="append", type=parse_probe, metavar="FIGURE=NET",
                        help="print the phase margin of the loop through NET as FIGURE; may be repeated")
    parser.add_argument("--load", action="append", default=[], type=parse_load, metavar="CELL:PORT",
                        help="an instance of the subcircuit CELL is a gate load on the net at its port PORT; "
                             "may be repeated")
    arguments = parser.parse_args(argv)
    try:
        verdicts = measure(arguments)
    except (LoopError, NgspiceError) as problem:
        print(f"loop: error: {problem}", file=sys.stderr)
        return 1
    for probe, verdict in verdicts:
        if verdict.reason:
            print(f"loop: {probe.figure} on {probe.net}: {verdict.reason}; the margin is printed as {FAILING_MARGIN_DEG:g}",
                  file=sys.stderr)
        print(f"{probe.figure} = {verdict.margin_deg:.2f}")
        if verdict.crossover_hz is not None:
            print(f"{probe.figure}_fc_khz = {verdict.crossover_hz / 1e3:.6g}")
        print(f"{probe.figure}_t0_db = {verdict.t0_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

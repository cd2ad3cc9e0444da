import argparse
import ast
import operator
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

import sympy as sp

# The document's 2.58154e-4 V/K for ln 20 follows from k and q to six figures (1.38066e-23 and
# 1.60218e-19). The exact SI values below give 2.58152e-4 V/K.
BOLTZMANN = sp.Rational("1.380649e-23")
CHARGE = sp.Rational("1.602176634e-19")
ZERO_CELSIUS = sp.Rational("273.15")
THERMAL = BOLTZMANN / CHARGE

T = sp.Symbol("T", positive=True)

R1, R2, R3, R4 = sp.symbols("R1 R2 R3 R4", positive=True)
DELTA_VBE, VBE1 = sp.symbols("dVBE VBE1", positive=True)
BASE_CURRENT = sp.Symbol("IB", positive=True)
OFFSET1, OFFSET2 = sp.symbols("VOS1 VOS2", real=True)
A, B = sp.symbols("A B", positive=True)
RATIO = sp.Symbol("N", positive=True)
THERMAL_VOLTAGE = sp.Symbol("nVT", positive=True)

COLD_C = -40
HOT_C = 125
LIMIT_PERCENT = 10
TRIM_CODE = 4
# the bandgap's group cells, each in designs/bandgap/CELL.spice, and the names of R1's units in bandgap_res;
# offsets_report.py reads the same list, and tests/test_groups.py holds the layout generator's groups to it
GROUP_CELLS = ("bandgap_src", "bandgap_copy", "bandgap_npn", "bandgap_res")
R1_PREFIXES = ("XR1A_", "XR1B_", "XRT")

# The reference document's figures for eq. 3.1 to eq. 3.12 (section 3). Its 13 mV and 585 uV
# both follow from VT = 26 mV, and its 585 uV puts dArea = 0.05 into eq. 3.8 for the stated 5 % area error.
DOCUMENT = {
    "A": 9,
    "B": 1,
    "offset": sp.Rational("4e-3"),
    "thermal_voltage": sp.Rational("26e-3"),
    "area_ratio": 20,
    "area_error": sp.Rational("0.05"),
    "saturation_current": sp.Rational("1.081e-16"),
    "saturation_spread": sp.Rational("5.4e-17"),
}

# The plan's inputs to the VREF spread budget ("VREF spread" in Budgets). The pair offset is
# sqrt(2) times the mismatch constant over sqrt(W L) of one input device.
PLAN = {
    "mismatch_constant": 3.9e-3 * 1e-6,
    "mirror_error": 0.005,
    "unit_area_error": 0.10,
    "resistor_ratio_error": 0.002,
    "core_current": 2e-6,
    "spread_limit": 0.01,
}

MODEL_SECTIONS = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                  ("cornerHBT.lib", "hbt_typ"))
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
CARD_PARAMETERS = ("tnom", "nf", "tnf", "is", "ea", "xis", "pe", "me", "fc", "ver", "eaie")
NGSPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|no such vector|is not a valid .* line|Undefined parameter|Unable to open|"
    r"Too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class HandModelError(Exception):
    pass


class ModelCardError(HandModelError):
    pass


class SimulationError(HandModelError):
    pass


# reference document

def eq_2_1():
    """VREF of the document's figure 2.3 with ideal elements and no base current."""
    return (R1 + R2 + R3) / R1 * DELTA_VBE + R2 / R4 * VBE1


def eq_2_4():
    """VREF with the base currents: the drops across R2, R3 and R1 carrying the currents of eq. 2.2 and eq. 2.3."""
    current_r1 = DELTA_VBE / R1
    current_r4 = VBE1 / R4
    current_r2 = current_r1 + current_r4 + BASE_CURRENT
    current_r3 = current_r1 - BASE_CURRENT
    return sp.expand(R2 * current_r2 + R3 * current_r3 + R1 * current_r1)


def eq_3_1():
    return (DELTA_VBE + OFFSET1) * A + (VBE1 + OFFSET2) * B


def eq_3_1_gains():
    """dVREF/dVOS1 and dVREF/dVOS2 of eq. 3.1."""
    vref = eq_3_1()
    return sp.diff(vref, OFFSET1), sp.diff(vref, OFFSET2)


def eq_3_2_error():
    """The offset error of VREF at 0 K with the document's numbers (40 mV)."""
    first, second = eq_3_1_gains()
    values = {A: DOCUMENT["A"], B: DOCUMENT["B"], OFFSET1: DOCUMENT["offset"], OFFSET2: DOCUMENT["offset"]}
    return (first * OFFSET1 + second * OFFSET2).subs(values)


def eq_3_12():
    """The terms of eq. 3.12 in volts, and their total (61.3 mV).

    The first seven terms are scaled by the resistor factor, the base-current terms are added after it.
    Terms that the document gives only as figures are taken as printed."""
    vt = DOCUMENT["thermal_voltage"]
    first, second = eq_3_1_gains()
    gains = {A: DOCUMENT["A"], B: DOCUMENT["B"]}
    scaled = [
        ("A1 offset, A VOS1 (eq. 3.1)", (first * DOCUMENT["offset"]).subs(gains)),
        ("bias currents 1 % apart (eq. 3.7)", sp.Rational("2.35e-3")),
        ("beta 5 % apart, in dVBE (eq. 3.7)", sp.Rational("880e-6")),
        ("area ratio error, A VT dArea / 20 (eq. 3.8)",
         DOCUMENT["A"] * vt / DOCUMENT["area_ratio"] * DOCUMENT["area_error"]),
        ("A2 offset, B VOS2 (eq. 3.1)", (second * DOCUMENT["offset"]).subs(gains)),
        ("beta 8 to 18, in VBE1 (eq. 3.7)", sp.Rational("1e-3")),
        ("IS1 spread, B VT dIS1 / IS1 (eq. 3.9)",
         DOCUMENT["B"] * vt * DOCUMENT["saturation_spread"] / DOCUMENT["saturation_current"]),
    ]
    resistor_factor = sp.Rational("1.0023")
    added = [
        ("base current, currents 1 % apart (eq. 3.6)", sp.Rational("214e-6")),
        ("base current, beta 5 % apart (eq. 3.6)", sp.Rational("994e-6")),
        ("base current, 10 % resistor error (eq. 3.6)", sp.Rational("2.14e-3")),
        ("last term as printed in eq. 3.12", sp.Rational("2.3e-6")),
    ]
    total = resistor_factor * sum(value for _, value in scaled) + sum(value for _, value in added)
    return scaled, resistor_factor, added, total


def dvbe_plain(ratio):
    """dVBE = k/q T ln(ratio)."""
    return THERMAL * T * sp.log(ratio)


def slope_plain(ratio):
    return sp.diff(dvbe_plain(ratio), T)


# kit model card

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelCardError("PDK_ROOT is not set, so the kit's model cards cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def read_text(path):
    # the kit's libraries hold Latin-1 characters in their comments
    try:
        return Path(path).read_text(encoding="latin-1")
    except OSError as problem:
        raise ModelCardError(f"cannot read {path}: {problem.strerror or problem}") from None


def statements(text):
    """The statements of a SPICE text with their + continuations joined, as (line number, text)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        bare = re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].strip()
        if not bare or bare.startswith("*"):
            continue
        if bare.startswith("+") and found:
            found[-1][1] += " " + bare[1:]
        else:
            found.append([number, bare])
    return [(number, body) for number, body in found]


def words(statement):
    return re.sub(r"\s*=\s*", "=", statement).split()


def assignments(tokens):
    pairs = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if equals:
            pairs[name.lower()] = value
    return pairs


def block(found, opening, closing, name, path):
    """The statements between `opening name` and the `closing` that ends it, and the opening's words.
    Only .subckt blocks nest; inside a .lib section, `.lib file section` is a call, not an opening."""
    start = None
    for index, (_, body) in enumerate(found):
        tokens = words(body)
        if len(tokens) > 1 and tokens[0].lower() == opening and tokens[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise ModelCardError(f"{path} has no {opening} {name}")
    depth = 0
    for index in range(start, len(found)):
        keyword = words(found[index][1])[0].lower()
        if keyword == opening and (depth == 0 or opening == ".subckt"):
            depth += 1
        elif keyword == closing:
            depth -= 1
            if depth == 0:
                return found[start + 1:index], words(found[start][1])
    raise ModelCardError(f"{path}: {opening} {name} has no {closing}")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value = float(match[1])
    return value * SCALE[match[2].lower()] if match[2] else value


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, scope, where, seen=()):
    """A parameter's value: a SPICE number, or a quoted expression of numbers and other parameters."""
    value = spice_number(text)
    if value is not None:
        return value
    expression = text.strip()
    if len(expression) > 1 and expression[0] == expression[-1] and expression[0] in "'\"":
        expression = expression[1:-1]
    elif expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key in seen or key not in scope:
                raise ValueError(node.id)
            return evaluate(scope[key], scope, where, (*seen, key))
        raise ValueError(ast.dump(node))

    try:
        return walk(ast.parse(expression, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError):
        raise ModelCardError(f"{where}: {text!r} is neither a number nor an expression of known parameters") from None


@dataclass(frozen=True)
class ModelCard:
    device: str
    corner: str
    model: str
    path: Path
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def read_model_card(models=None, corner="hbt_typ", device="npn13G2", nx=1):
    """The parameters of a device's VBIC model that the hand model needs, as the corner's section of
    cornerHBT.lib sets them up: the section's .param values and the file that it includes."""
    folder = Path(models) if models else kit_models()
    corner_path = folder / "cornerHBT.lib"
    section, _ = block(statements(read_text(corner_path)), ".lib", ".endl", corner, corner_path)
    scope, includes = {}, []
    for _, body in section:
        tokens = words(body)
        keyword = tokens[0].lower()
        if keyword == ".param":
            scope.update(assignments(tokens[1:]))
        elif keyword == ".include" and len(tokens) > 1:
            includes.append(tokens[1].strip("'\""))
    if len(includes) != 1:
        raise ModelCardError(f"{corner_path}: section {corner} includes {len(includes)} files, not one")
    model_path = folder / includes[0]

    # subcircuit defaults, then the instance's own Nx
    body, header = block(statements(read_text(model_path)), ".subckt", ".ends", device, model_path)
    scope.update(assignments(header[2:]))
    models_found = []
    for _, text in body:
        tokens = words(text)
        if tokens[0].lower() == ".param":
            scope.update(assignments(tokens[1:]))
        elif tokens[0].lower() == ".model" and len(tokens) > 2:
            models_found.append(tokens)
    scope["nx"] = str(nx)
    if len(models_found) != 1:
        raise ModelCardError(f"{model_path}: .subckt {device} holds {len(models_found)} .model statements, not one")
    tokens = models_found[0]
    name = tokens[1]
    card = assignments(tokens[3:])
    values = {}
    for parameter in CARD_PARAMETERS:
        if parameter not in card:
            raise ModelCardError(f"{model_path}: the model {name} of {device} has no {parameter}")
        values[parameter] = evaluate(card[parameter], scope, f"{model_path}: {name} {parameter}")
    return ModelCard(device, corner, name, model_path, values)


# dVBE with the card's temperature forms

def nominal_temperature(card):
    return ZERO_CELSIUS + sp.nsimplify(card["tnom"])


def emission_coefficient(card):
    """nf(T). ngspice's VBIC scales NF by (1 + TNF (T - TNOM)) in the junction exponent,
    while IS(T) keeps the nominal NF."""
    return card["nf"] * (1 + card["tnf"] * (T - nominal_temperature(card)))


def dvbe_nf(card, ratio):
    return emission_coefficient(card) * THERMAL * T * sp.log(ratio)


def saturation_current(card):
    ratio = T / nominal_temperature(card)
    return card["is"] * (ratio ** card["xis"] * sp.exp(-card["ea"] * (1 - ratio) / (THERMAL * T))) ** (1 / card["nf"])


def junction_potential(card):
    """PE(T), as ngspice's VBIC maps it with EAIE."""
    vt = THERMAL * T
    ratio = T / nominal_temperature(card)
    potential = card["pe"]
    nominal = 2 * (vt / ratio) * sp.log(sp.exp(potential * ratio / (2 * vt)) - sp.exp(-potential * ratio / (2 * vt)))
    intrinsic = nominal * ratio - 3 * vt * sp.log(ratio) - card["eaie"] * (ratio - 1)
    return intrinsic + 2 * vt * sp.log((1 + sp.sqrt(1 + 4 * sp.exp(-intrinsic / vt))) / 2)


def early_factor(card, voltage, potential):
    """1 + qje/VER: VBIC's normalised B-E depletion charge below FC PE, over the reverse Early voltage.
    The B-C term is left out, because a diode-connected device has VBC = 0."""
    grading = card["me"]
    charge = potential * (1 - (1 - voltage / potential) ** (1 - grading)) / (1 - grading)
    return 1 + charge / card["ver"]


def junction_voltage(card, celsius, current, units, early=True):
    """VBE of `units` diode-connected unit devices sharing `current`."""
    temperature = ZERO_CELSIUS + sp.nsimplify(celsius)
    emission = emission_coefficient(card).subs(T, temperature)
    vt = THERMAL * temperature
    saturation = saturation_current(card).subs(T, temperature)
    ideal = float(emission * vt * sp.log(current / units / saturation))
    if not early:
        return ideal
    potential = float(junction_potential(card).subs(T, temperature))
    voltage = sp.Symbol("voltage")
    equation = emission * vt * sp.log(current / units * early_factor(card, voltage, potential) / saturation) - voltage
    solved = float(sp.nsolve(equation, voltage, ideal))
    if solved >= card["fc"] * potential:
        raise HandModelError(f"VBE = {solved:.3f} V at {celsius} C lies above FC PE = {card['fc'] * potential:.3f} V, "
                             "where the hand model's depletion charge does not hold")
    return solved


def dvbe_early(card, celsius, current, units1, units2):
    return junction_voltage(card, celsius, current, units1) - junction_voltage(card, celsius, current, units2)


def secant(expression, cold=COLD_C, hot=HOT_C):
    cold_k, hot_k = ZERO_CELSIUS + cold, ZERO_CELSIUS + hot
    return (expression.subs(T, hot_k) - expression.subs(T, cold_k)) / (hot_k - cold_k)


@dataclass(frozen=True)
class Slopes:
    plain: float
    emission: float
    early: float


def design_slopes(card, design, current=None):
    """The dVBE slope from COLD_C to HOT_C in V/K in the three forms, for the design's Q1 and Q2."""
    current = current or PLAN["core_current"]
    ratio = sp.Rational(design.q2_units, design.q1_units)
    early = [dvbe_early(card, celsius, current, design.q1_units, design.q2_units) for celsius in (COLD_C, HOT_C)]
    return Slopes(plain=float(slope_plain(ratio)), emission=float(secant(dvbe_nf(card, ratio))),
                  early=(early[1] - early[0]) / (HOT_C - COLD_C))


# design netlists

def repository(root=None):
    """The repository that holds the design's netlists: root, or this file's, or the working folder."""
    candidates = [Path(root)] if root else [Path(__file__).resolve().parents[3], Path.cwd()]
    for candidate in candidates:
        if (candidate / "designs" / "bandgap" / "bandgap.spice").is_file():
            return candidate
    raise HandModelError(f"no designs/bandgap/bandgap.spice under {' or '.join(str(path) for path in candidates)}")


def netlist_cell(path, cell):
    text = read_text(path)
    body, header = block(statements(text), ".subckt", ".ends", cell, path)
    return [words(statement) for _, statement in body], header


def positional(tokens):
    for count, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            return tokens[:count]
    return tokens


def flatten(cell_words, folder, where=""):
    """The cell's statements with every instance of a group cell replaced by the group's own statements,
    read from folder/GROUP.spice. The group's ports take the instance's nets, and its inner nets are
    prefixed with the instance's name; device names stay as the group gives them."""
    flat = []
    for tokens in cell_words:
        fixed = positional(tokens)
        if len(fixed) < 2 or not tokens[0].lower().startswith("x") or fixed[-1].lower() not in GROUP_CELLS:
            flat.append(tokens)
            continue
        cell = fixed[-1].lower()
        body, header = netlist_cell(Path(folder) / f"{cell}.spice", cell)
        ports = positional(header[2:])
        nodes = fixed[1:-1]
        if len(nodes) != len(ports):
            raise HandModelError(f"{where}: {tokens[0]} has {len(nodes)} nodes, but {cell} has {len(ports)} ports")
        nets = {port.lower(): node for port, node in zip(ports, nodes)}
        for inner in body:
            own = positional(inner)
            mapped = [nets.get(node.lower(), f"{tokens[0]}.{node}") for node in own[1:-1]]
            flat.append([inner[0], *mapped, own[-1], *inner[len(own):]])
    return flat


def unit_resistance(cell_words, top, bottom, prefix="x", closed=(), where=""):
    """Resistance from top to bottom in units of one rppd device, by nodal analysis of the cell's rppd
    instances whose names begin with prefix, or with one of a tuple of prefixes. A kit NMOS whose gate
    net is in closed is a short."""
    prefixes = (prefix,) if isinstance(prefix, str) else tuple(prefix)
    lowered = tuple(name.lower() for name in prefixes)
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    closed = {net.lower() for net in closed}
    units, geometry = [], None
    for tokens in cell_words:
        fixed = positional(tokens)
        model = fixed[-1].lower()
        if model == "sg13_lv_nmos" and len(fixed) == 6 and fixed[2].lower() in closed:
            parent[find(fixed[1].lower())] = find(fixed[3].lower())
        elif model == "rppd" and tokens[0].lower().startswith(lowered):
            size = assignments(tokens[len(fixed):])
            shape = (size.get("w"), size.get("l"))
            if geometry is None:
                geometry = shape
            elif shape != geometry:
                raise HandModelError(f"{where}: {tokens[0]} is w={shape[0]} l={shape[1]}, "
                                     f"not the unit w={geometry[0]} l={geometry[1]}")
            units.append((fixed[1].lower(), fixed[2].lower()))
    if not units:
        raise HandModelError(f"{where}: no rppd instance begins with {' or '.join(prefixes)}")

    # nodal analysis over the part connected to top
    edges = [(find(first), find(second)) for first, second in units]
    source, sink = find(top.lower()), find(bottom.lower())
    reached, frontier = {source}, [source]
    while frontier:
        node = frontier.pop()
        for first, second in edges:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if sink not in reached:
        raise HandModelError(f"{where}: no path of rppd units from {top} to {bottom}")
    nodes = sorted(reached - {sink})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for first, second in edges:
        if first == second or first not in reached:
            continue
        for here, there in ((first, second), (second, first)):
            if here in index:
                matrix[index[here]][index[here]] += 1
                if there in index:
                    matrix[index[here]][index[there]] -= 1
    matrix[index[source]][size] = Fraction(1)
    for column in range(size):
        pivot = next((row for row in range(column, size) if matrix[row][column] != 0), None)
        if pivot is None:
            raise HandModelError(f"{where}: the rppd network from {top} to {bottom} is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [left - factor * right for left, right in zip(matrix[row], matrix[column])]
    resistance = matrix[index[source]][size] / matrix[index[source]][index[source]]
    return sp.Rational(resistance.numerator, resistance.denominator)


def trim_nets(code):
    return [f"TRIM{bit}" for bit in range(3) if code >> bit & 1]


def amplifier_input(folder, bandgap, instance, where):
    """Width and length of one side of an amplifier's input pair, the units on INP summed, from the cell
    that the instance names in designs/ota."""
    lines = [tokens for tokens in bandgap if tokens[0].lower() == instance.lower()]
    if len(lines) != 1:
        raise HandModelError(f"{where} has {len(lines)} instances {instance}, not one")
    cell = positional(lines[0])[-1]
    path = folder / "ota" / f"{cell}.spice"
    cell_words, _ = netlist_cell(path, cell)
    widths, lengths = [], set()
    for tokens in cell_words:
        fixed = positional(tokens)
        if len(fixed) == 6 and fixed[-1].lower() == "sg13_lv_nmos" and fixed[2].lower() == "inp":
            size = assignments(tokens[len(fixed):])
            width, length = (spice_number(size.get(key, "")) for key in ("w", "l"))
            if not width or not length:
                raise HandModelError(f"{path}: {tokens[0]} has no numeric w and l")
            widths.append(width)
            lengths.add(length)
    if not widths:
        raise HandModelError(f"{path}: no sg13_lv_nmos unit has its gate on INP")
    if len(lengths) != 1:
        raise HandModelError(f"{path}: the units on INP are of {len(lengths)} lengths, not one")
    return sum(widths), lengths.pop()


@dataclass(frozen=True)
class Design:
    r1_units: sp.Rational
    r2_units: sp.Rational
    r4_units: sp.Rational
    q1_units: int
    q2_units: int
    a1_input: tuple
    a2_input: tuple
    trim_code: int

    @property
    def a(self):
        return self.r2_units / self.r1_units

    @property
    def b(self):
        return self.r2_units / self.r4_units

    @property
    def ratio(self):
        return sp.Rational(self.q2_units, self.q1_units)


def read_design(root=None, code=TRIM_CODE):
    """Resistor ratios, bipolar unit counts and amplifier input sizes, read from the schematic netlists
    of the bandgap and its group cells."""
    folder = repository(root) / "designs"
    bandgap_path = folder / "bandgap" / "bandgap.spice"
    top, _ = netlist_cell(bandgap_path, "bandgap")
    bandgap = flatten(top, folder / "bandgap", bandgap_path)
    groups = f"{bandgap_path} with its group cells"
    counts = {}
    for tokens in bandgap:
        fixed = positional(tokens)
        if fixed[-1].lower() == "npn13g2":
            nx = spice_number(assignments(tokens).get("nx", "1"))
            if nx != 1:
                raise HandModelError(f"{groups}: {tokens[0]} has Nx={nx}, but the hand model counts Nx=1 units")
            counts[fixed[1].lower()] = counts.get(fixed[1].lower(), 0) + 1
    for net in ("vx1", "vx2"):
        if net not in counts:
            raise HandModelError(f"{groups}: no npn13G2 unit has its collector on {net.upper()}")
    sizes = {amplifier: amplifier_input(folder, bandgap, amplifier, bandgap_path) for amplifier in ("XA1", "XA2")}
    return Design(
        r1_units=unit_resistance(bandgap, "VE2", "VSS", R1_PREFIXES, trim_nets(code), groups),
        r2_units=unit_resistance(bandgap, "VREF", "VSS", "XR2_", (), groups),
        r4_units=unit_resistance(bandgap, "VR4", "VSS", "XR4_", (), groups),
        q1_units=counts["vx1"], q2_units=counts["vx2"],
        a1_input=sizes["XA1"], a2_input=sizes["XA2"], trim_code=code)


# this design's offset gains and spread

ERROR_SOURCES = ("a1_offset", "a2_offset", "mp1_over_mp2", "q1_area", "q2_area", "mp3_over_mp2", "mp5_over_mp4")


def core_gains():
    """dVREF/dx of this design for each error source x, from one model of the core.

    A1 holds VX2 - VOS1 = VX1 with VX2 = VBE2 + I R1, and A2 holds VR4 = VX1 + VOS2. VREF is R2 times the
    sum of MP3's copy of I and MP5's copy of VR4/R4. VBE1 is the nominal VBE of Q1, nVT the emission
    coefficient times VT. The gains come out in A = R2/R1, B = R2/R4 and the area ratio N."""
    current = sp.Symbol("I")
    resistance = R1
    vbe1 = VBE1
    errors = {name: sp.Symbol(name, real=True) for name in ERROR_SOURCES}
    nominal_current = THERMAL_VOLTAGE * sp.log(RATIO) / resistance
    q1 = vbe1 + THERMAL_VOLTAGE * sp.log(current * (1 + errors["mp1_over_mp2"])
                                         / (nominal_current * (1 + errors["q1_area"])))
    q2 = (vbe1 - THERMAL_VOLTAGE * sp.log(RATIO)
          + THERMAL_VOLTAGE * sp.log(current / (nominal_current * (1 + errors["q2_area"]))))
    loop = sp.expand(sp.expand_log(q2 + current * resistance - errors["a1_offset"] - q1, force=True))
    (core,) = sp.solve(loop, current)
    vref = (A * resistance * core * (1 + errors["mp3_over_mp2"])
            + B * (q1.subs(current, core) + errors["a2_offset"]) * (1 + errors["mp5_over_mp4"]))
    nominal = {symbol: 0 for symbol in errors.values()}
    gains = {}
    for name, symbol in errors.items():
        gain = sp.diff(vref, symbol).subs(nominal)
        gains[name] = sp.simplify(sp.expand_log(gain, force=True))
    return gains, vbe1


def a1_offset_gain():
    return core_gains()[0]["a1_offset"]


def a2_offset_gain():
    return core_gains()[0]["a2_offset"]


@dataclass(frozen=True)
class OperatingPoint:
    emission_vt: float
    dvbe: float
    vbe1: float
    vref: float


def operating_point(card, design, celsius=27):
    current = PLAN["core_current"]
    temperature = ZERO_CELSIUS + celsius
    emission_vt = float(emission_coefficient(card).subs(T, temperature) * THERMAL * temperature)
    vbe1 = junction_voltage(card, celsius, current, design.q1_units)
    dvbe = vbe1 - junction_voltage(card, celsius, current, design.q2_units)
    return OperatingPoint(emission_vt, dvbe, vbe1, float(design.a * dvbe + design.b * vbe1))


def spread_budget(card, design):
    """Rows (source, sigma of the source, gain expression, gain value, sigma at VREF in V), their root sum
    of squares and the operating point, in the form of the plan's VREF spread table."""
    gains, vbe1 = core_gains()
    point = operating_point(card, design)
    values = {A: design.a, B: design.b, RATIO: design.ratio, THERMAL_VOLTAGE: point.emission_vt,
              vbe1: point.vbe1}

    def pair_offset(size):
        width, length = size
        return 2 ** 0.5 * PLAN["mismatch_constant"] / (width * length) ** 0.5

    mirror = PLAN["mirror_error"]
    rows = [
        ("A1 offset", pair_offset(design.a1_input), gains["a1_offset"]),
        ("A2 offset", pair_offset(design.a2_input), gains["a2_offset"]),
        ("MP1 against MP2", mirror, gains["mp1_over_mp2"]),
        ("MP3 against MP2", mirror, gains["mp3_over_mp2"]),
        ("MP5 against MP4", mirror, gains["mp5_over_mp4"]),
        (f"Q1 area, {design.q1_units} units", PLAN["unit_area_error"] / design.q1_units ** 0.5, gains["q1_area"]),
        (f"Q2 area, {design.q2_units} units", PLAN["unit_area_error"] / design.q2_units ** 0.5, gains["q2_area"]),
        ("rppd ratio", PLAN["resistor_ratio_error"], sp.Symbol("VREF")),
    ]
    values[sp.Symbol("VREF")] = point.vref
    budget = []
    for name, sigma, gain in rows:
        number = float(gain.subs(values))
        budget.append((name, sigma, gain, number, abs(sigma * number)))
    total = sum(row[4] ** 2 for row in budget) ** 0.5
    return budget, total, point


# ngspice comparison

def kit_ngspice():
    return kit_models().parent


def prepare_run(folder):
    """The tt header and a .spiceinit for one ngspice run in folder."""
    models = kit_models()
    lines = ["* tt"]
    for name, section in MODEL_SECTIONS:
        if not (models / name).is_file():
            raise SimulationError(f"the kit has no {models / name}")
        lines.append(f".lib {models / name} {section}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.2"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = kit_ngspice() / "osdi" / f"{model}.osdi"
        if not path.is_file():
            raise SimulationError(f"the kit has no {path}")
        init.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_bench(bench, figures, cells=None, folder=None):
    """Runs a bench deck (title line, body, .control) at tt in a folder of its own and returns the
    named figures that it prints. A temporary folder is removed after a clean run and kept after a failure."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    bench = Path(bench)
    try:
        title, _, body = bench.read_text().partition("\n")
    except OSError as problem:
        raise SimulationError(f"cannot read {bench}: {problem.strerror or problem}") from None
    temporary = folder is None
    folder = Path(tempfile.mkdtemp(prefix=f"hand_{bench.stem}_")) if temporary else Path(folder)
    prepare_run(folder)
    deck = [title, f'.include "{folder / "header.spice"}"']
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
        deck.append(f'.include "{folder / "cells.spice"}"')
    (folder / "bench.sp").write_text("\n".join(deck) + "\n" + body)
    log = folder / "bench.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if NGSPICE_ERROR.search(line):
            raise SimulationError(f"ngspice on {bench.name}: {line.strip()} (see {log})")
    if done.returncode != 0:
        raise SimulationError(f"ngspice on {bench.name} exited with {done.returncode} (see {log})")
    found = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in figures:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"ngspice on {bench.name} printed {line.strip()!r}, no number (see {log})") from None
    missing = [name for name in figures if name not in found]
    if missing:
        raise SimulationError(f"ngspice on {bench.name} printed no {', '.join(missing)} (see {log})")
    if temporary:
        shutil.rmtree(folder)
    return found


def break_input(text, cell="bandgap", instance="XA1", net="VX2", new_net="A1_INP", new_cell="bandgap_offset",
                where="netlist"):
    """The netlist with the instance's node `net` moved to `new_net`, and both nets added as ports of the
    cell, renamed new_cell. The instance's nodes must all stand on its first line."""
    lines = text.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            start = number
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise HandModelError(f"{where} has no complete .subckt {cell}")
    hits = [number for number in range(start + 1, end) if words(lines[number])[:1]
            and words(lines[number])[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise HandModelError(f"{where}: .subckt {cell} holds {len(hits)} instances {instance}, not one")
    first = hits[0]
    statement = lines[first]
    for line in lines[first + 1:end]:
        if not line.strip().startswith("+"):
            break
        statement += " " + line.strip()[1:]
    fixed = positional(words(statement)[1:])
    tokens = words(lines[first])
    if len(positional(tokens[1:])) < len(fixed):
        raise HandModelError(f"{where}: the nodes of {instance} run past its first line")
    places = [place for place, node in enumerate(fixed[:-1]) if node.lower() == net.lower()]
    if len(places) != 1:
        raise HandModelError(f"{where}: {instance} has {len(places)} nodes on {net}, not one")
    tokens[1 + places[0]] = new_net
    lines[first] = " ".join(tokens)
    header = lines[start].split()
    ports = positional(header[2:])
    lines[start] = " ".join([header[0], new_cell, *ports, net, new_net, *header[2 + len(ports):]])
    lines[end] = f".ends {new_cell}"
    return "\n".join(lines[start:end + 1]) + "\n"


def bench_units(path):
    """The diode-connected npn13G2 units of a bench deck, counted on each collector node through its subcircuits."""
    found = [(number, words(body)) for number, body in statements(read_text(path)) if number > 1]
    subcircuits, top, inside = {}, [], None
    for _, tokens in found:
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            inside = tokens[1].lower()
            subcircuits[inside] = ([node.lower() for node in positional(tokens[2:])], [])
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("x"):
            (subcircuits[inside][1] if inside else top).append(tokens)

    def count(instances, trail):
        units = {}
        for tokens in instances:
            fixed = positional(tokens)
            model, nodes = fixed[-1].lower(), [node.lower() for node in fixed[1:-1]]
            if model == "npn13g2":
                nx = spice_number(assignments(tokens).get("nx", "1"))
                if nx != 1 or len(nodes) < 2 or nodes[0] != nodes[1]:
                    raise HandModelError(f"{path}: {tokens[0]} is not a diode-connected Nx=1 unit")
                inner = {nodes[0]: 1}
            elif model in subcircuits:
                if model in trail:
                    raise HandModelError(f"{path}: {model} calls itself")
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise HandModelError(f"{path}: {tokens[0]} has {len(nodes)} nodes, {model} has {len(ports)} ports")
                inner = {}
                for node, number in count(body, (*trail, model)).items():
                    if node not in ports:
                        raise HandModelError(f"{path}: {model} has npn13G2 collectors on its internal node {node}")
                    outer = nodes[ports.index(node)]
                    inner[outer] = inner.get(outer, 0) + number
            else:
                continue
            for node, number in inner.items():
                units[node] = units.get(node, 0) + number
        return units

    return count(top, ())


@dataclass(frozen=True)
class Row:
    figure: str
    form: str
    hand: float
    ngspice: float
    bench: str

    @property
    def margin(self):
        return 100 * (self.hand - self.ngspice) / self.ngspice

    @property
    def within(self):
        return abs(self.margin) <= LIMIT_PERCENT


def compare(root=None, card=None, design=None):
    """The hand model against ngspice on the dVBE slope and on A1's offset gain."""
    folder = repository(root)
    card = card or read_model_card()
    design = design or read_design(folder)

    # the hand slope at the bench's own unit counts, which need not be the design's
    slope_bench = folder / "designs" / "npn" / "dvbe_slope.sp"
    units = bench_units(slope_bench)
    if "vx1" not in units or "vx2" not in units:
        raise HandModelError(f"{slope_bench}: no npn13G2 units on vx1 and vx2")
    counted = replace(design, q1_units=units["vx1"], q2_units=units["vx2"])
    slopes = design_slopes(card, counted)
    dvbe = run_bench(slope_bench, ("dvbe_slope_uv_per_k",))
    simulated_slope = dvbe["dvbe_slope_uv_per_k"]
    slope_basis = f"{slope_bench.name}, {counted.q1_units} and {counted.q2_units} units"

    bandgap = folder / "designs" / "bandgap"
    cells = "".join([break_input(read_text(bandgap / "bandgap.spice"), where=str(bandgap / "bandgap.spice")),
                     *(read_text(bandgap / f"{cell}.spice") for cell in GROUP_CELLS),
                     read_text(folder / "designs" / "ota" / "ota_a1.spice"), read_text(folder / "designs" / "ota" / "ota_a2.spice")])
    offset = run_bench(bandgap / "offset_gain.sp", ("offset_gain",), cells)
    full_gain = float(a1_offset_gain().subs({A: design.a, B: design.b, RATIO: design.ratio}))
    offset_basis = f"offset_gain.sp, code {design.trim_code}"
    return [
        Row("dVBE slope (uV/K)", f"k/q ln {counted.ratio}", 1e6 * slopes.plain, simulated_slope, slope_basis),
        Row("dVBE slope (uV/K)", f"nf(T) k/q ln {counted.ratio}", 1e6 * slopes.emission, simulated_slope, slope_basis),
        Row("dVBE slope (uV/K)", "nf(T) and VER", 1e6 * slopes.early, simulated_slope, slope_basis),
        Row("A1 offset gain", f"A + B/ln {design.ratio}", full_gain, offset["offset_gain"], offset_basis),
        Row("A1 offset gain", "A", float(design.a), offset["offset_gain"], offset_basis),
    ]


# report

def table(headings, rows):
    cells = [[str(cell) for cell in row] for row in [headings, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def shown(expression):
    return str(expression).replace("log(", "ln(")


def report(root=None):
    card = read_model_card()
    design = read_design(root)
    lines = ["Reference document", ""]
    lines.append(f"eq. 2.1   VREF = {shown(eq_2_1())}")
    lines.append(f"eq. 2.4   VREF = eq. 2.1 + {shown(sp.factor(eq_2_4() - sp.expand(eq_2_1())))}")
    first, second = eq_3_1_gains()
    lines.append(f"eq. 3.1   dVREF/dVOS1 = {first}, dVREF/dVOS2 = {second}")
    lines.append(f"eq. 3.2   A = {DOCUMENT['A']}, B = {DOCUMENT['B']}, VOS1 = VOS2 = {1e3 * float(DOCUMENT['offset']):g} mV "
                 f"give {1e3 * float(eq_3_2_error()):.1f} mV at 0 K")
    scaled, factor, added, total = eq_3_12()
    rows = [(name, f"{1e3 * float(value):.3f}") for name, value in scaled]
    rows.append((f"sum of the above times {float(factor)}", f"{1e3 * float(factor * sum(value for _, value in scaled)):.3f}"))
    rows += [(name, f"{1e3 * float(value):.4f}") for name, value in added]
    rows.append(("eq. 3.12 total", f"{1e3 * float(total):.1f}"))
    lines += ["", table(("eq. 3.12 term", "mV"), rows), ""]
    rows = [(f"k/q ln {ratio}", f"{1e6 * float(slope_plain(ratio)):.3f}") for ratio in (20, 8)]
    lines += [table(("dVBE slope", "uV/K"), rows)]

    lines += ["", "This design", ""]
    nominal = float(nominal_temperature(card))
    lines.append(f"{card.device} ({card.model} in {card.path.name}, {card.corner}): "
                 f"nf(T) = {card['nf']:g} (1 + {card['tnf']:g} (T - {nominal:g} K)), VER = {card['ver']:g} V")
    rows = [
        (f"R1, code {design.trim_code} (units)", str(design.r1_units), f"{float(design.r1_units):.4f}"),
        ("R2 (units)", str(design.r2_units), f"{float(design.r2_units):.4f}"),
        ("R4 (units)", str(design.r4_units), f"{float(design.r4_units):.4f}"),
        ("A = R2/R1", str(design.a), f"{float(design.a):.4f}"),
        ("B = R2/R4", str(design.b), f"{float(design.b):.4f}"),
        ("N = Q2/Q1", f"{design.q2_units}/{design.q1_units}", str(design.ratio)),
    ]
    lines += ["", table(("quantity", "exact", "value"), rows), ""]
    slopes = design_slopes(card, design)
    rows = [
        (f"k/q ln {design.ratio}", f"{1e6 * slopes.plain:.2f}"),
        (f"nf(T) k/q ln {design.ratio}", f"{1e6 * slopes.emission:.2f}"),
        ("nf(T) and the reverse Early voltage VER", f"{1e6 * slopes.early:.2f}"),
    ]
    current = f"{1e6 * PLAN['core_current']:g} uA"
    lines += [table((f"dVBE slope, {COLD_C} to {HOT_C} C, {current} a side", "uV/K"), rows), ""]

    gains, _ = core_gains()
    values = {A: design.a, B: design.b, RATIO: design.ratio}
    for name, key in (("A1", "a1_offset"), ("A2", "a2_offset")):
        lines.append(f"{name} offset gain = {shown(gains[key])} = {float(gains[key].subs(values)):.4f}")

    budget, total, point = spread_budget(card, design)
    rows = []
    for name, sigma, gain, number, at_vref in budget:
        if "offset" in name:
            size, value = f"{1e3 * sigma:.3f} mV", f"{number:.4g}"
        else:
            size, value = f"{100 * sigma:.3f} %", f"{1e3 * number:.4g} mV"
        rows.append((name, size, shown(sp.collect(gain, THERMAL_VOLTAGE)), value, f"{1e3 * at_vref:.2f}"))
    rows.append(("total (root sum of squares)", "", "", "", f"{1e3 * total:.2f}"))
    lines += ["", f"VREF spread at 27 C, {current} core current: VREF = {1e3 * point.vref:.1f} mV, "
              f"dVBE = {1e3 * point.dvbe:.2f} mV, VBE1 = {1e3 * point.vbe1:.1f} mV, nVT = {1e3 * point.emission_vt:.3f} mV", ""]
    lines.append(table(("source", "sigma", "gain to VREF", "value", "sigma at VREF (mV)"), rows))
    lines.append(f"sigma/mean = {100 * total / point.vref:.2f} % against the limit of {100 * PLAN['spread_limit']:g} %")
    return "\n".join(lines), card, design


def comparison_report(rows):
    body = [(row.figure, row.form, row.bench, f"{row.hand:.5g}", f"{row.ngspice:.5g}", f"{row.margin:+.2f}",
             "yes" if row.within else "MISS") for row in rows]
    lines = ["", f"Hand model against ngspice at tt: the dVBE slope from {COLD_C} to {HOT_C} C, "
             "A1's offset gain at 27 C", "",
             table(("figure", "hand form", "ngspice bench", "hand", "ngspice", "hand vs ngspice (%)",
                    f"within {LIMIT_PERCENT} %"), body)]
    misses = [row for row in rows if not row.within]
    if misses:
        lines.append("")
        for row in misses:
            lines.append(f"MISS: {row.figure}, {row.form}, lies {row.margin:+.2f} % from ngspice, "
                         f"beyond {LIMIT_PERCENT} %.")
    else:
        lines += ["", f"Every form lies within {LIMIT_PERCENT} % of ngspice."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucprim.model.hand", description="The bandgap's hand model.")
    parser.add_argument("--compare", action="store_true", help="also run ngspice and compare")
    parser.add_argument("--root", help="the repository (default: this file's, or the working folder)")
    arguments = parser.parse_args(argv)
    try:
        text, card, design = report(arguments.root)
        print(text)
        if arguments.compare:
            print(comparison_report(compare(arguments.root, card, design)))
    except HandModelError as problem:
        print(f"hand: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

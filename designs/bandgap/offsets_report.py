import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from lucprim.figures import FigureError, number, parse_figures, sample_logs
from lucprim.kit import Kit, KitError
from lucprim.model.hand import GROUP_CELLS

AMPLIFIERS = {"a1": "A1", "a2": "A2"}
AMPLIFIER_FIGURES = ("id", "gm_input", "gm_load", "area_input_um2", "area_load_um2")
MIRROR_FIGURES = ("ratio_mp5_mp4", "id_mp4", "gm_mp4", "degeneration_mp4", "area_mp4_um2")
FIGURES = (
    *(f"offset_{amplifier}_uv" for amplifier in AMPLIFIERS),
    *MIRROR_FIGURES,
    *(f"{amplifier}_{figure}" for amplifier in AMPLIFIERS for figure in AMPLIFIER_FIGURES),
)
TARGETS = {"a1": 350.0, "a2": 800.0, "ratio": 0.2}
AGREEMENT = 0.20
TERMS = ("pair", "load", "beta", "degeneration")

MOS_FILE = "sg13g2_moslv_mismatch.lib"
RESISTOR_FILE = "resistors_mod_mismatch.lib"
MOS_PARAMETERS = {f"sg13g2_lv_{device}_{key}_mm": (device, key) for device in ("nmos", "pmos") for key in ("delvto", "factuo")}
RESISTOR_PARAMETERS = ("smm_rsh", "smm_w", "smm_l")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
RPPD_BLOCK = re.compile(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
BANDGAP_BLOCK = re.compile(r"^\.subckt\s+bandgap\s(.*?)^\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
LENGTH = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u?)", re.IGNORECASE)
SIDES = {"MP4": "XRS4_", "MP5": "XRS5_"}


@dataclass(frozen=True)
class Mismatch:
    """The kit's local variation. Avt is in V um and Af in um; rppd's smm_rsh is in % um, smm_w and smm_l in um."""
    avt_n: float
    af_n: float
    avt_p: float
    af_p: float
    rppd_sheet: float
    rppd_width: float
    rppd_length: float


@dataclass(frozen=True)
class Degeneration:
    units: int
    width: float
    length: float


@dataclass
class Row:
    name: str
    unit: str
    digits: int
    simulated: float
    target: float
    terms: dict

    @property
    def hand(self):
        return math.sqrt(sum(self.terms.values()))

    @property
    def difference(self):
        return (self.hand - self.simulated) / self.simulated

    @property
    def meets_target(self):
        return self.simulated <= self.target

    @property
    def agrees(self):
        return abs(self.difference) <= AGREEMENT

    def format(self, value):
        return f"{value:.{self.digits}f}"


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {what} {path}: {error.strerror}") from None


def assignments(text, wanted, where):
    """The values of the names in wanted among the text's 'name=value' pairs. Each must be set once."""
    found = {}
    for line in text.splitlines():
        for name, value in ASSIGNMENT.findall(line.split(";")[0]):
            if name in wanted:
                if name in found:
                    raise FigureError(f"{where}: {name} is set more than once")
                found[name] = number(value, f"{where}, {name}")
    for name in wanted:
        if name not in found:
            raise FigureError(f"{where}: no parameter {name}")
        if found[name] <= 0:
            raise FigureError(f"{where}: {name} is {found[name]:g}, not a positive number")
    return found


def read_kit(folder):
    mos_path = Path(folder) / MOS_FILE
    mos_text = "\n".join(line for line in read(mos_path, "the kit's MOS mismatch file").splitlines()
                         if line.lower().startswith(".param"))
    mos = assignments(mos_text, MOS_PARAMETERS, str(mos_path))
    table = {MOS_PARAMETERS[name]: value for name, value in mos.items()}
    resistor_path = Path(folder) / RESISTOR_FILE
    block = RPPD_BLOCK.search(read(resistor_path, "the kit's resistor mismatch file"))
    if not block:
        raise FigureError(f"{resistor_path}: no block from '.subckt rppd' to '.ends rppd'")
    resistor = assignments(block[1], RESISTOR_PARAMETERS, f"{resistor_path}, rppd")
    return Mismatch(table[("nmos", "delvto")], table[("nmos", "factuo")], table[("pmos", "delvto")], table[("pmos", "factuo")],
                    resistor["smm_rsh"], resistor["smm_w"], resistor["smm_l"])


def length_um(text, where):
    match = LENGTH.fullmatch(text)
    if not match:
        raise FigureError(f"{where}: '{text}' is not a length in um or m")
    value = number(match[1], where) * (1 if match[2] else 1e6)
    if value <= 0:
        raise FigureError(f"{where}: '{text}' is not a positive length")
    return value


def instances(text):
    """The instance lines of the text, each joined with its '+' continuation lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuit(text, cell):
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)


def bandgap_cells(path):
    """The instance lines of .subckt bandgap and of each group cell that it instantiates, with the file of each.
    A group cell is read from the netlist itself, or else from CELL.spice in the netlist's folder."""
    text = read(path, "the netlist")
    block = BANDGAP_BLOCK.search(text)
    if not block:
        raise FigureError(f"{path}: no '.subckt bandgap'")
    found = [(path, instances(block[1]))]
    for line in found[0][1]:
        nodes = [word for word in line.split() if "=" not in word]
        cell = nodes[-1].lower()
        if line[0] not in "Xx" or len(nodes) < 2 or cell not in GROUP_CELLS:
            continue
        where, group = path, subcircuit(text, cell)
        if not group:
            where = Path(path).parent / f"{cell}.spice"
            group = subcircuit(read(where, f"the group cell {cell}"), cell)
            if not group:
                raise FigureError(f"{where}: no '.subckt {cell}'")
        found.append((where, instances(group[1])))
    return found


def read_degeneration(path):
    """The count and size of the rppd units of MP4's degeneration, which MP5's must match. The units may
    stand in the bandgap's own subcircuit or in one of its group cells."""
    units = {side: [] for side in SIDES}
    for where, lines in bandgap_cells(path):
        for line in lines:
            name = line.split()[0]
            for side, prefix in SIDES.items():
                if not name.upper().startswith(prefix):
                    continue
                words = line.split()
                parameters = {match[1].lower(): match[2] for word in words if (match := ASSIGNMENT.fullmatch(word))}
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) != 4 or nodes[-1].lower() != "rppd":
                    raise FigureError(f"{where}: {name} is not an rppd unit with three terminals")
                if set(parameters) != {"w", "l"}:
                    raise FigureError(f"{where}: {name} must set w and l and nothing else")
                units[side].append((length_um(parameters["w"], f"{where}, {name} w"),
                                    length_um(parameters["l"], f"{where}, {name} l")))
    for side, sizes in units.items():
        if not sizes:
            raise FigureError(f"{path}: the bandgap has no {SIDES[side]} units for {side}'s degeneration, "
                              f"in its own subcircuit or in a group cell")
        if len(set(sizes)) != 1:
            raise FigureError(f"{path}: {side}'s degeneration units are of {len(set(sizes))} sizes, not one")
    if len(units["MP4"]) != len(units["MP5"]):
        raise FigureError(f"{path}: MP4's degeneration has {len(units['MP4'])} units and MP5's {len(units['MP5'])}")
    if units["MP4"][0] != units["MP5"][0]:
        raise FigureError(f"{path}: MP4's degeneration units are {units['MP4'][0][0]:g} x {units['MP4'][0][1]:g} um "
                          f"and MP5's {units['MP5'][0][0]:g} x {units['MP5'][0][1]:g} um")
    width, length = units["MP4"][0]
    return Degeneration(len(units["MP4"]), width, length)


def read_samples(bench, samples):
    """Each figure's values over the samples, in sample order."""
    values = {name: [] for name in FIGURES}
    for log in sample_logs(bench, samples).values():
        for name, value in parse_figures(read(log, "the log"), FIGURES, str(log)).items():
            values[name].append(value)
    return values


def amplifier_terms(mismatch, current, gm_input, gm_load, area_input, area_load):
    """Variance of the input-referred offset in V^2, by term."""
    return {
        "pair": 2 * mismatch.avt_n ** 2 / area_input,
        "load": 2 * (gm_load / gm_input) ** 2 * mismatch.avt_p ** 2 / area_load,
        "beta": 2 * (current / gm_input) ** 2 * (mismatch.af_n ** 2 / area_input + mismatch.af_p ** 2 / area_load),
    }


def unit_sigma(mismatch, width, length):
    """Relative sigma of one rppd unit, w and l in um."""
    return math.sqrt((mismatch.rppd_sheet / 100) ** 2 / (width * length) + (mismatch.rppd_width / width) ** 2 / length
                     + (mismatch.rppd_length / length) ** 2 / width)


def ratio_terms(mismatch, gm_over_i, degeneration, area, network):
    """Relative variance of the MP5 to MP4 ratio, by term. Pair is the threshold mismatch of MP4 against MP5."""
    share = 1 / (1 + degeneration) ** 2
    return {
        "pair": 2 * (gm_over_i * mismatch.avt_p) ** 2 / area * share,
        "beta": 2 * mismatch.af_p ** 2 / area * share,
        "degeneration": 2 * (degeneration / (1 + degeneration)) ** 2
                        * unit_sigma(mismatch, network.width, network.length) ** 2 / network.units,
    }


def mean_of(values, name):
    mean = statistics.fmean(values[name])
    if mean < 0 or (mean == 0 and name != "degeneration_mp4"):
        raise FigureError(f"{name} has a mean of {mean:g} over the samples, which must be positive")
    return mean


def summarise(values, mismatch, network):
    rows = []
    for amplifier, label in AMPLIFIERS.items():
        figures = [mean_of(values, f"{amplifier}_{figure}") for figure in AMPLIFIER_FIGURES]
        terms = {name: 1e12 * variance for name, variance in amplifier_terms(mismatch, *figures).items()}
        simulated = statistics.stdev(values[f"offset_{amplifier}_uv"])
        rows.append(Row(f"{label} offset", "uV", 1, simulated, TARGETS[amplifier], terms))
    # the simulated ratio's sigma is taken relative to its mean, as the hand estimate is
    ratio_mean = mean_of(values, "ratio_mp5_mp4")
    gm_over_i = mean_of(values, "gm_mp4") / mean_of(values, "id_mp4")
    terms = ratio_terms(mismatch, gm_over_i, mean_of(values, "degeneration_mp4"), mean_of(values, "area_mp4_um2"), network)
    simulated = 100 * statistics.stdev(values["ratio_mp5_mp4"]) / ratio_mean
    terms = {name: 1e4 * variance for name, variance in terms.items()}
    rows.append(Row("MP5/MP4 ratio", "%", 4, simulated, TARGETS["ratio"], terms))
    for row in rows:
        if row.simulated == 0:
            raise FigureError(f"{row.name} has the same value in every sample, so the hand estimate cannot be compared")
    return rows


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    return [("  ".join(f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}" for index, (cell, width) in
                       enumerate(zip(row, widths)))).rstrip() for row in (header, *lines)]


def render(rows, samples, network, mismatch):
    comparison = [(f"{row.name} sigma ({row.unit})", row.format(row.simulated), row.format(row.hand),
                   f"{100 * row.difference:+.1f} %", f"<= {row.target:g}",
                   "met" if row.meets_target else "MISSED", "yes" if row.agrees else "NO") for row in rows]
    terms = [(f"{row.name} ({row.unit})", *(row.format(math.sqrt(row.terms[term])) if term in row.terms else "-"
                                             for term in TERMS), row.format(row.hand)) for row in rows]
    lines = [f"bandgap offsets at tt, schematic, {samples} mismatch samples"]
    header = ("quantity", "simulated", "hand", "difference", "target", "verdict", f"within {100 * AGREEMENT:g} %")
    lines += table(header, comparison)
    lines += ["", "hand estimate by term, each a sigma in the row's unit, the total their root sum of squares"]
    lines += table(("quantity", *TERMS, "total"), terms)
    lines += ["", "For the ratio, pair is the threshold mismatch of MP4 against MP5.",
              f"Each degeneration is {network.units} rppd units of {network.width:g} x {network.length:g} um, "
              f"one unit {100 * unit_sigma(mismatch, network.width, network.length):.4f} % "
              f"(smm_rsh {mismatch.rppd_sheet:g} % um, smm_w {mismatch.rppd_width:g} um, smm_l {mismatch.rppd_length:g} um).",
              f"Avt and Af are {1e3 * mismatch.avt_n:g} mV um and {100 * mismatch.af_n:g} % um for the NMOS, "
              f"{1e3 * mismatch.avt_p:g} mV um and {100 * mismatch.af_p:g} % um for the PMOS."]
    return "\n".join(lines)


def failures(rows):
    messages = []
    for row in rows:
        if not row.meets_target:
            messages.append(f"{row.name} sigma of {row.format(row.simulated)} {row.unit} misses its target of at most "
                            f"{row.target:g} {row.unit}")
        if not row.agrees:
            messages.append(f"{row.name} hand estimate of {row.format(row.hand)} {row.unit} differs from the simulated "
                            f"{row.format(row.simulated)} {row.unit} by {100 * row.difference:+.1f} %, more than "
                            f"{100 * AGREEMENT:g} %")
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="A1 and A2 offsets and the MP5 to MP4 ratio over the offsets bench's "
                                                 "mismatch samples, against hand estimates from the kit's mismatch parameters")
    parser.add_argument("--bench", type=Path, required=True, help="the offsets bench's folder, holding tt_sample_1 and on")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples that the bench ran")
    parser.add_argument("--netlist", type=Path, default=Path("designs/bandgap/bandgap.spice"))
    parser.add_argument("--kit", type=Path,
                        help="the kit's ngspice models folder (default $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models)")
    options = parser.parse_args(argv)
    try:
        if options.samples < 2:
            raise FigureError(f"{options.samples} samples give no standard deviation")
        kit = options.kit or Kit().root / "libs.tech" / "ngspice" / "models"
        mismatch = read_kit(kit)
        network = read_degeneration(options.netlist)
        rows = summarise(read_samples(options.bench, options.samples), mismatch, network)
    except (FigureError, KitError) as error:
        print(f"offsets_report: {error}", file=sys.stderr)
        return 1
    print(render(rows, options.samples, network, mismatch))
    messages = failures(rows)
    for message in messages:
        print(f"offsets_report: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())

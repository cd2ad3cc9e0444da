import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from lucprim.figures import FigureError, number, parse_figures, sample_logs
from lucprim.kit import Kit, KitError

# each ratio the mirror bench prints: the cell, its output, and the bench's gm/I figure for that cell
OUTPUTS = {
    "pmos_d1": ("mirror_pmos_1_1_2_w4_l1", "D1", "pmos_gm_over_i"),
    "pmos_d2": ("mirror_pmos_1_1_2_w4_l1", "D2", "pmos_gm_over_i"),
    "nmos_d1": ("mirror_nmos_1_4_w2_l2", "D1", "nmos_gm_over_i"),
    "short_d1": ("mirror_nmos_2_1_1_w0p5_l0p13", "D1", "short_gm_over_i"),
    "short_d2": ("mirror_nmos_2_1_1_w0p5_l0p13", "D2", "short_gm_over_i"),
}
REFERENCE = "D0"
DEVICE_LINE = re.compile(r"X\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=1")
PARAMETER_LINE = re.compile(r"\.param\s+(sg13g2_lv_[np]mos_\w+_mm)\s*=\s*(\S+)")
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")


def mismatch_parameters(path):
    """The kit's mismatch parameters of the low-voltage MOS devices, by device and key."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read the kit's mismatch parameters: {error}") from None
    found = {match[1]: number(match[2], f"{path}, {match[1]}") for match in PARAMETER_LINE.finditer(text)}
    table = {}
    for device in ("nmos", "pmos"):
        for key in MISMATCH_KEYS:
            name = f"sg13g2_lv_{device}_{key}_mm"
            if name not in found:
                raise FigureError(f"{path}: no parameter {name}")
            table[(device, key)] = found[name]
    return table


def cell_units(path):
    """Device kind, unit W and L in um, and the unit count on each drain net of a mirror's netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read the netlist: {error}") from None
    units = {}
    sizes = set()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path}: the line '{line.strip()}' is not a one-finger kit MOS device")
        drain, device, width, length = match.groups()
        sizes.add((device[-4:], number(width, f"{path}, w"), number(length, f"{path}, l")))
        units[drain] = units.get(drain, 0) + 1
    if len(sizes) != 1:
        raise FigureError(f"{path}: {len(sizes)} unit sizes, not one")
    device, width, length = sizes.pop()
    return device, width, length, units


def hand_sigma(parameters, device, width, length, gm_over_i, output_units, reference_units):
    """Standard deviation of I(output)/(ratio * I(reference)) from the kit's per-unit mismatch.

    Each unit spreads in threshold and mobility as the inverse root of its area, and in W and L by a
    fixed amount; the branches average their units, so the ratio spreads by the root of 1/n + 1/n0.
    """
    area = width * length
    unit = (
        (gm_over_i * parameters[(device, "delvto")] / math.sqrt(area)) ** 2
        + (parameters[(device, "factuo")] / math.sqrt(area)) ** 2
        + (parameters[(device, "dw")] * 1e6 / width) ** 2
        + (parameters[(device, "dl")] * 1e6 / length) ** 2
    )
    return math.sqrt((1 / output_units + 1 / reference_units) * unit)


def report(bench, samples, cells, parameters):
    nominal = parse_figures(read(Path(bench) / "tt" / "run.log"), sorted({item[2] for item in OUTPUTS.values()}),
                            str(Path(bench) / "tt" / "run.log"))
    logs = sample_logs(bench, samples)
    values = {name: [] for name in OUTPUTS}
    for sample, log in logs.items():
        figures = parse_figures(read(log), list(OUTPUTS), str(log))
        for name, value in figures.items():
            values[name].append(value)
    rows = []
    for name, (cell, output, gm_name) in OUTPUTS.items():
        device, width, length, units = cell_units(Path(cells) / f"{cell}.spice")
        for net in (output, REFERENCE):
            if net not in units:
                raise FigureError(f"{cell}: no unit on {net}")
        expected = hand_sigma(parameters, device, width, length, nominal[gm_name], units[output], units[REFERENCE])
        measured = statistics.stdev(values[name])
        rows.append({
            "cell": cell, "output": output, "units": units[output], "reference_units": units[REFERENCE],
            "width": width, "length": length, "gm_over_i": nominal[gm_name],
            "mean": statistics.fmean(values[name]), "sigma": measured, "hand": expected, "ratio": measured / expected,
        })
    return rows


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="mirror ratio spread against the kit's mismatch parameters")
    parser.add_argument("--bench", type=Path, required=True, help="the mirror bench's folder, holding tt and tt_sample_1 on")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cells", type=Path, default=Path("build"), help="the folder of the mirror cells' netlists")
    parser.add_argument("--mismatch", type=Path, help="the kit's MOS mismatch parameters (default from PDK_ROOT)")
    options = parser.parse_args(argv)
    try:
        if options.samples < 2:
            raise FigureError(f"{options.samples} samples give no standard deviation")
        path = options.mismatch
        if path is None:
            path = Kit().root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
        rows = report(options.bench, options.samples, options.cells, mismatch_parameters(path))
    except (FigureError, KitError) as error:
        print(f"mirror_mc_report: error: {error}", file=sys.stderr)
        return 1
    print(f"mirror ratio spread at tt, {options.samples} samples")
    for row in rows:
        print(f"{row['cell']} {row['output']}: {row['units']} against {row['reference_units']} units of "
              f"{row['width']:g}/{row['length']:g} um, gm/I {row['gm_over_i']:.2f} /V, mean {row['mean']:.4f}, "
              f"sigma {100 * row['sigma']:.2f} %, hand {100 * row['hand']:.2f} %, ratio {row['ratio']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

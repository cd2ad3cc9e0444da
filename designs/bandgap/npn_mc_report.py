"""sigma(VREF) of the npn pair alone, from the ngspice log of npn_mc.sp, against the plan's 13.3 mV/sqrt(n)."""

import argparse
import math
import re
import sys
from pathlib import Path

PLAN_MV = 13.3
PLAN_CELSIUS = 27
UNITS = (1, 16, 25)
# the suffix of each temperature's figures in the log; the deck sweeps each sample from 27 C to 125 C
TEMPERATURES = {"": 27, "_hot": 125}
SWEEP_ROWS = 11
SAMPLES = 200
FIGURES = ("sigma_vref", "sigma_vbe1", "mean_vref")
NAMES = [f"{figure}_n{units}{suffix}_mv" for suffix in TEMPERATURES for figure in FIGURES for units in UNITS]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$")


class ReportError(Exception):
    pass


def read_figures(path, samples=SAMPLES):
    """The figures of NAMES from the log's 'name = value' lines. Each must appear once, as a positive number.

    A sample whose op or sweep fails leaves the vectors of the sample before it in place, so the deck would count
    that sample twice without a word. ngspice reports the rows of each analysis that it solves, and the log must
    hold one op and one full sweep for each sample."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        raise ReportError(f"there is no {path}") from None
    rows = [int(match[1]) for line in lines if (match := ROWS.match(line))]
    if (solved := rows.count(1)) != samples:
        raise ReportError(f"{path} reports {solved} solved operating points, not one for each of {samples} samples")
    if (swept := rows.count(SWEEP_ROWS)) != samples:
        raise ReportError(f"{path} reports {swept} temperature sweeps of {SWEEP_ROWS} points, "
                          f"not one for each of {samples} samples")
    found = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match or match[1] not in NAMES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ReportError(f"{path}, line {number}: {match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{path}, line {number}: {match[1]} is {match[2]}, not a positive number")
        if match[1] in found:
            raise ReportError(f"{path}, line {number}: {match[1]} appears twice")
        found[match[1]] = value
    if missing := [name for name in NAMES if name not in found]:
        raise ReportError(f"{path} has no line for {', '.join(missing)}")
    return found


def kelvin(celsius):
    return celsius + 273.15


def expected_mv(units, celsius=PLAN_CELSIUS):
    """The plan's figure, scaled with absolute temperature as nVT is."""
    return PLAN_MV / math.sqrt(units) * kelvin(celsius) / kelvin(PLAN_CELSIUS)


def report(figures):
    lines = [f"{'temp C':>6}  {'n':>3}  {'sigma(VREF) mV':>14}  {'plan mV':>7}  {'ratio':>6}  {'sigma(VBE1) mV':>14}"
             f"  {'mean VREF mV':>12}"]
    for suffix, celsius in TEMPERATURES.items():
        for units in UNITS:
            sigma = figures[f"sigma_vref_n{units}{suffix}_mv"]
            plan = expected_mv(units, celsius)
            lines.append(f"{celsius:>6}  {units:>3}  {sigma:>14.2f}  {plan:>7.2f}  {sigma / plan:>6.3f}"
                         f"  {figures[f'sigma_vbe1_n{units}{suffix}_mv']:>14.3f}"
                         f"  {figures[f'mean_vref_n{units}{suffix}_mv']:>12.2f}")
    smallest = UNITS[0]
    for units in UNITS[1:]:
        narrowing = figures[f"sigma_vref_n{smallest}_mv"] / figures[f"sigma_vref_n{units}_mv"]
        lines.append(f"sigma(VREF) at n = {smallest} over n = {units}: {narrowing:.2f}, "
                     f"against {math.sqrt(units / smallest):g} for 1/sqrt(n)")
    (cold, cold_celsius), (hot, hot_celsius) = TEMPERATURES.items()
    growth = ", ".join(f"n = {units} {figures[f'sigma_vref_n{units}{hot}_mv'] / figures[f'sigma_vref_n{units}{cold}_mv']:.3f}"
                       for units in UNITS)
    lines.append(f"sigma(VREF) at {hot_celsius} C over {cold_celsius} C: {growth}, "
                 f"against {kelvin(hot_celsius) / kelvin(cold_celsius):.3f} for absolute temperature")
    lines.append(f"plan: {PLAN_MV} mV/sqrt(n) at {PLAN_CELSIUS} C, scaled with absolute temperature")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="ngspice's output from npn_mc.sp")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="the samples that the deck runs")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.log, args.samples)
    except ReportError as error:
        print(f"npn_mc_report: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

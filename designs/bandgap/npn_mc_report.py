"""sigma(VREF) of the npn pair alone, from the ngspice log of npn_mc.sp, against the plan's 13.3 mV/sqrt(n)."""

import argparse
import math
import re
import sys
from pathlib import Path

PLAN_MV = 13.3
UNITS = (1, 16)
SAMPLES = 200
NAMES = [f"sigma_vref_n{n}_mv" for n in UNITS] + [f"sigma_vbe1_n{n}_mv" for n in UNITS] + ["mean_vref_n16_mv"]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SOLVED = re.compile(r"^No\. of Data Rows : 1\s*$")


class ReportError(Exception):
    pass


def read_figures(path, samples=SAMPLES):
    """The figures of NAMES from the log's 'name = value' lines. Each must appear once, as a positive number.

    A sample whose op fails leaves the vectors of the sample before it in place, so the deck would count that
    sample twice without a word. ngspice reports each op that it solves, and the log must hold one for each sample."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        raise ReportError(f"there is no {path}") from None
    if (solved := sum(1 for line in lines if SOLVED.match(line))) != samples:
        raise ReportError(f"{path} reports {solved} solved operating points, not one for each of {samples} samples")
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


def expected_mv(units):
    return PLAN_MV / math.sqrt(units)


def report(figures):
    lines = [f"{'n':>3}  {'sigma(VREF) mV':>14}  {'13.3/sqrt(n) mV':>15}  {'ratio':>6}  {'sigma(VBE1) mV':>14}"]
    for units in UNITS:
        sigma = figures[f"sigma_vref_n{units}_mv"]
        lines.append(f"{units:>3}  {sigma:>14.2f}  {expected_mv(units):>15.2f}  {sigma / expected_mv(units):>6.3f}"
                     f"  {figures[f'sigma_vbe1_n{units}_mv']:>14.3f}")
    narrowing = figures[f"sigma_vref_n{UNITS[0]}_mv"] / figures[f"sigma_vref_n{UNITS[-1]}_mv"]
    lines.append(f"sigma(VREF) at n = {UNITS[0]} over n = {UNITS[-1]}: {narrowing:.2f}, "
                 f"against {math.sqrt(UNITS[-1] / UNITS[0]):g} for 1/sqrt(n)")
    lines.append(f"mean VREF at n = {UNITS[-1]}: {figures[f'mean_vref_n{UNITS[-1]}_mv']:.2f} mV")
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

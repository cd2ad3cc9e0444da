"""VREF against temperature at each corner's trim code, from the wrdata files of the vref_temp bench."""

import argparse
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["temp-sweep", "v(vref)", "trim_code"]
START_C = -40.0
STOP_C = 125.0
TRIM_C = 27.0
CODES = range(8)
LARGEST_BYTES = 100_000
GENERATOR = "designs/bandgap/plot_vref_temp.py (make vref-plot)"


class SweepError(Exception):
    pass


@dataclass
class Sweep:
    corner: str
    code: int
    temperatures: list
    vrefs: list


def read_sweep(path, corner):
    """The sweep that wrdata wrote with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SweepError(f"{corner}: there is no {path}") from None
    if not lines or lines[0].lower().split() != HEADER:
        raise SweepError(f"{corner}: {path} does not begin with the names {' '.join(HEADER)}")
    temperatures, vrefs, codes = [], [], set()
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{corner}: {path}, line {number}, is not a row of numbers") from None
        if len(values) != len(HEADER):
            raise SweepError(f"{corner}: {path}, line {number}, holds {len(values)} numbers, not {len(HEADER)}")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{corner}: {path}, line {number}, holds a number that is not finite")
        temperatures.append(values[0])
        vrefs.append(values[1])
        codes.add(values[2])
    if len(temperatures) < 3:
        raise SweepError(f"{corner}: {path} holds {len(temperatures)} temperatures, fewer than 3")
    if any(after <= before for before, after in zip(temperatures, temperatures[1:])):
        raise SweepError(f"{corner}: the temperatures in {path} do not rise")
    if not (math.isclose(temperatures[0], START_C) and math.isclose(temperatures[-1], STOP_C)):
        raise SweepError(f"{corner}: {path} runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                         f"not from {START_C:g} to {STOP_C:g} C")
    if min(vrefs) <= 0:
        raise SweepError(f"{corner}: {path} holds a VREF of {min(vrefs):g} V")
    if len(codes) != 1 or (code := codes.pop()) not in CODES:
        raise SweepError(f"{corner}: {path} does not hold one trim code from 0 to 7")
    return Sweep(corner, int(code), temperatures, vrefs)


def vref_at(temperatures, vrefs, temperature):
    """VREF at a temperature, interpolated linearly between the two nearest points of the sweep."""
    for index in range(len(temperatures) - 1):
        low, high = temperatures[index], temperatures[index + 1]
        if low <= temperature <= high:
            return vrefs[index] + (vrefs[index + 1] - vrefs[index]) * (temperature - low) / (high - low)
    raise SweepError(f"the sweep from {temperatures[0]:g} to {temperatures[-1]:g} C does not hold {temperature:g} C")


def box_tc(temperatures, vrefs):
    """The box TC in ppm/C, the spread of VREF over the sweep against VREF at 27 C, as the tc bench takes it.

    VREF at 27 C is interpolated here, where the bench solves a point of its own. On the 5 C grid the two
    differ by about 1 uV.
    """
    span = temperatures[-1] - temperatures[0]
    return 1e6 * (max(vrefs) - min(vrefs)) / (vref_at(temperatures, vrefs, TRIM_C) * span)


def draw(sweeps):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for sweep in sweeps:
        label = f"{sweep.corner}, code {sweep.code}, {box_tc(sweep.temperatures, sweep.vrefs):.1f} ppm/°C"
        axes.plot(sweep.temperatures, [1000 * vref for vref in sweep.vrefs], marker=".", label=label)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xlim(START_C, STOP_C)
    axes.grid(True, linewidth=0.5)
    axes.legend(title="corner, trim code, box TC", loc="lower left")
    figure.tight_layout()
    return figure


def render(figure):
    from matplotlib import pyplot

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": GENERATOR})
    pyplot.close(figure)
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=2, action="append", required=True, metavar=("NAME", "FILE"),
                        help="a corner's name and the vref_temp.dat of its run")
    parser.add_argument("--out", type=Path, required=True, help="the PNG to write")
    args = parser.parse_args(argv)
    try:
        names = [corner for corner, _ in args.corner]
        if len(set(names)) != len(names):
            raise SweepError(f"a corner is given more than once in {' '.join(names)}")
        sweeps = [read_sweep(path, corner) for corner, path in args.corner]
        for sweep in sweeps:
            step = sweep.temperatures[1] - sweep.temperatures[0]
            cold, trim, hot = (1000 * vref_at(sweep.temperatures, sweep.vrefs, temperature)
                               for temperature in (START_C, TRIM_C, STOP_C))
            print(f"{sweep.corner}: code {sweep.code}, VREF {cold:.3f} mV at {START_C:g} C, {trim:.3f} mV at "
                  f"{TRIM_C:g} C, {hot:.3f} mV at {STOP_C:g} C, box TC "
                  f"{box_tc(sweep.temperatures, sweep.vrefs):.2f} ppm/C in {step:g} C steps")
    except SweepError as error:
        print(f"plot_vref_temp: {error}", file=sys.stderr)
        return 1
    # the size is checked before writing, so that a failed run leaves no figure behind
    png = render(draw(sweeps))
    if len(png) >= LARGEST_BYTES:
        print(f"plot_vref_temp: the figure is {len(png)} bytes, not below {LARGEST_BYTES}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_bytes(png)
    print(f"wrote {args.out}, {len(png) / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

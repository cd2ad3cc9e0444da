import argparse
import re
import statistics
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from lucprim.figures import FigureError as ReportError
from lucprim.figures import number, parse_figures, sample_logs

# the target of designs/bandgap/tc.sp, which tests/test_mc_report.py compares with this value
TARGET_MV = 599.1
TC_LIMIT_PPM = 40.0
END_CODE_LIMIT_PCT = 1.0
CODES = range(8)
END_CODES = (0, 7)
MIDDLE_CODE = 4
MC_NAMES = ("vref", "offset_a1_uv", "offset_a2_uv")
TC_NAMES = ("trim_code", "vref_trim_mv", "tc_ppm")
CODE_LINE = re.compile(r"code (\d+): vref\(27 C\) (\S+) V")
# The tc bench chooses its code on the six digits that it prints, and this report checks the choice
# on the same digits. Two codes that lie equally far from the target in those digits differ only in
# the rounding of binary arithmetic, which may fall either way in ngspice, so either counts as nearest.
TIE_V = 1e-9
LARGEST_FIGURE_BYTES = 100_000


@dataclass
class Sample:
    number: int
    vref: float
    offset_a1_uv: float
    offset_a2_uv: float
    trim_code: int
    vref_trim_mv: float
    tc_ppm: float
    vref_by_code: dict


def parse_codes(text, where):
    """VREF at 27 C in volts for each code, from the tc bench's per-code lines."""
    vrefs = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{where}: the line '{line.strip()}' is garbled")
        code = int(match[1])
        if code not in CODES or code in vrefs:
            raise ReportError(f"{where}: code {code} is out of range or printed twice")
        vrefs[code] = number(match[2], f"{where}, code {code}")
    if missing := [code for code in CODES if code not in vrefs]:
        raise ReportError(f"{where}: no line for code {', '.join(map(str, missing))}")
    return vrefs


def check_choice(vrefs, code, where):
    """Fails unless code is the one whose VREF at 27 C lies nearest the target."""
    gaps = {other: abs(vref - TARGET_MV / 1e3) for other, vref in vrefs.items()}
    nearest = min(gaps, key=lambda other: (gaps[other], other))
    if gaps[code] - gaps[nearest] > TIE_V:
        raise ReportError(f"{where}: trim_code is {code}, but code {nearest} lies nearer {TARGET_MV} mV "
                          f"({1e3 * gaps[nearest]:.3f} mV against {1e3 * gaps[code]:.3f} mV)")


def read_samples(mc_folder, tc_folder, samples):
    mc_logs, tc_logs = sample_logs(mc_folder, samples), sample_logs(tc_folder, samples)
    result = []
    for sample in range(1, samples + 1):
        mc = parse_figures(mc_logs[sample].read_text(errors="replace"), MC_NAMES, str(mc_logs[sample]))
        text = tc_logs[sample].read_text(errors="replace")
        tc = parse_figures(text, TC_NAMES, str(tc_logs[sample]))
        code = tc["trim_code"]
        if code not in CODES:
            raise ReportError(f"{tc_logs[sample]}: trim_code {code:g} is not a code from 0 to 7")
        vrefs = parse_codes(text, str(tc_logs[sample]))
        check_choice(vrefs, int(code), str(tc_logs[sample]))
        result.append(Sample(sample, mc["vref"], mc["offset_a1_uv"], mc["offset_a2_uv"], int(code),
                             tc["vref_trim_mv"], tc["tc_ppm"], vrefs))
    return result


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1), as signoff's statistic rows take them."""
    return statistics.fmean(values), statistics.stdev(values)


def worst(samples, key):
    """The sample with the greatest key, and that key. The lowest-numbered sample wins a tie."""
    chosen = max(samples, key=lambda sample: (key(sample), -sample.number))
    return chosen.number, key(chosen)


def summarise(samples):
    vref_mean, vref_sigma = mean_sigma([1e3 * sample.vref for sample in samples])
    tc_mean, tc_sigma = mean_sigma([sample.tc_ppm for sample in samples])
    a1_mean, a1_sigma = mean_sigma([sample.offset_a1_uv for sample in samples])
    a2_mean, a2_sigma = mean_sigma([sample.offset_a2_uv for sample in samples])
    codes = Counter(sample.trim_code for sample in samples)
    end_codes = sum(codes[code] for code in END_CODES)
    return {
        "samples": len(samples),
        "vref_mean_mv": vref_mean,
        "vref_sigma_mv": vref_sigma,
        "vref_sigma_over_mean": vref_sigma / abs(vref_mean),
        "vref_three_sigma_mv": 3 * vref_sigma,
        "tc_mean_ppm": tc_mean,
        "tc_sigma_ppm": tc_sigma,
        "tc_worst": worst(samples, lambda sample: sample.tc_ppm),
        "tc_three_sigma_ppm": tc_mean + 3 * tc_sigma,
        "tc_over_limit": sum(sample.tc_ppm > TC_LIMIT_PPM for sample in samples),
        "tc_holds": tc_mean + 3 * tc_sigma <= TC_LIMIT_PPM,
        "codes": [codes[code] for code in CODES],
        "end_codes": end_codes,
        "end_code_pct": 100 * end_codes / len(samples),
        "end_codes_hold": 100 * end_codes <= END_CODE_LIMIT_PCT * len(samples),
        "residual_worst": worst(samples, lambda sample: abs(sample.vref_trim_mv - TARGET_MV)),
        "pairing_worst": worst(samples, lambda sample: 1e6 * abs(sample.vref - sample.vref_by_code[MIDDLE_CODE])),
        "a1_mean_uv": a1_mean,
        "a1_sigma_uv": a1_sigma,
        "a2_mean_uv": a2_mean,
        "a2_sigma_uv": a2_sigma,
    }


def render(summary):
    tc_sample, tc_worst = summary["tc_worst"]
    residual_sample, residual = summary["residual_worst"]
    pairing_sample, pairing = summary["pairing_worst"]
    tc_verdict = "met" if summary["tc_holds"] else "NOT MET"
    end_verdict = "met" if summary["end_codes_hold"] else "NOT MET"
    rows = [
        (f"untrimmed VREF at code {MIDDLE_CODE}, mean", f"{summary['vref_mean_mv']:.3f} mV"),
        ("untrimmed VREF, sigma", f"{summary['vref_sigma_mv']:.3f} mV"),
        ("untrimmed VREF, sigma/mean", f"{100 * summary['vref_sigma_over_mean']:.4f} %"),
        ("untrimmed VREF, 3 sigma", f"{summary['vref_three_sigma_mv']:.3f} mV"),
        ("trimmed TC, mean", f"{summary['tc_mean_ppm']:.2f} ppm/C"),
        ("trimmed TC, sigma", f"{summary['tc_sigma_ppm']:.2f} ppm/C"),
        ("trimmed TC, worst", f"{tc_worst:.2f} ppm/C (sample {tc_sample})"),
        ("trimmed TC, mean + 3 sigma", f"{summary['tc_three_sigma_ppm']:.2f} ppm/C"),
        (f"samples above {TC_LIMIT_PPM:g} ppm/C", f"{summary['tc_over_limit']}"),
        ("trim code histogram, codes 0 to 7", " ".join(map(str, summary["codes"]))),
        ("samples at code 0 or 7", f"{summary['end_codes']} ({summary['end_code_pct']:.2f} %)"),
        (f"|VREF trimmed - {TARGET_MV} mV|, worst", f"{residual:.3f} mV (sample {residual_sample})"),
        (f"|VREF(mc) - VREF(tc, code {MIDDLE_CODE})|, worst", f"{pairing:.3f} uV (sample {pairing_sample})"),
        ("A1 offset, mean", f"{summary['a1_mean_uv']:.1f} uV"),
        ("A1 offset, sigma", f"{summary['a1_sigma_uv']:.1f} uV"),
        ("A2 offset, mean", f"{summary['a2_mean_uv']:.1f} uV"),
        ("A2 offset, sigma", f"{summary['a2_sigma_uv']:.1f} uV"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"bandgap mc at tt, schematic, {summary['samples']} fixed-seed samples"]
    lines += [f"  {name:<{width}}  {value}" for name, value in rows]
    lines.append(f"lucprim:case-tc-mismatch, trimmed TC at most {TC_LIMIT_PPM:g} ppm/C at 3 sigma: {tc_verdict}")
    lines.append(f"end codes, at most {END_CODE_LIMIT_PCT:g} % of samples trimmed to code 0 or 7: {end_verdict}")
    return "\n".join(lines)


def plot(samples, summary, path):
    try:
        import matplotlib
    except ImportError:
        raise ReportError("matplotlib is missing; 'make mc' installs it into .venv") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.hist([1e3 * sample.vref for sample in samples], bins=30, color="tab:blue")
    left.set_xlabel(f"untrimmed VREF at code {MIDDLE_CODE} (mV)")
    left.set_ylabel("samples")
    right.hist([sample.tc_ppm for sample in samples], bins=30, color="tab:green")
    right.axvline(TC_LIMIT_PPM, color="tab:red", label=f"limit {TC_LIMIT_PPM:g} ppm/C")
    right.axvline(summary["tc_three_sigma_ppm"], color="black", linestyle="--", label="mean + 3 sigma")
    right.set_xlabel("trimmed box TC, -40 to 125 C (ppm/C)")
    right.legend(fontsize="small")
    figure.suptitle(f"bandgap at tt, schematic, {summary['samples']} mismatch samples", fontsize="medium")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "generated by designs/bandgap/mc_report.py (make mc)"})
    pyplot.close(figure)
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    if path.stat().st_size > LARGEST_FIGURE_BYTES:
        raise ReportError(f"{path} is {path.stat().st_size} bytes, more than {LARGEST_FIGURE_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistics of the bandgap's mc and tc benches over their mismatch samples.")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples that each bench ran")
    parser.add_argument("--mc", type=Path, required=True, help="the mc bench's folder, holding tt_sample_1 and on")
    parser.add_argument("--tc", type=Path, required=True, help="the tc bench's folder, holding tt_sample_1 and on")
    parser.add_argument("--figure", type=Path, required=True, help="the histogram PNG to write")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise ReportError("--samples must be 2 or more")
        samples = read_samples(args.mc, args.tc, args.samples)
        summary = summarise(samples)
        print(render(summary))
        plot(samples, summary, args.figure)
    except (ReportError, OSError) as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1
    missed = []
    if not summary["tc_holds"]:
        missed.append(f"lucprim:case-tc-mismatch is not met, the trimmed TC's mean + 3 sigma is "
                      f"{summary['tc_three_sigma_ppm']:.2f} ppm/C")
    if not summary["end_codes_hold"]:
        missed.append(f"the end-code target is not met, {summary['end_codes']} of {summary['samples']} samples "
                      f"({summary['end_code_pct']:.2f} %) trim to code 0 or 7, more than {END_CODE_LIMIT_PCT:g} %")
    for line in missed:
        print(f"mc_report: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

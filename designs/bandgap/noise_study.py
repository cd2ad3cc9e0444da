import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "build" / "noise_study"
CONFIG = ROOT / "signoff" / "bandgap.toml"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CORNERS = ("tt", "slow_cold_low", "fast_hot_high")
BENCHES = ("noise_study", "noise", "loop", "tc")
# every corner of a bench must print these, or the study stops
REQUIRED = {
    "noise_study": ("vref_mv", "total_uvrms"),
    "noise": ("vn_uvrms",),
    "loop": ("pm_deg", "pm_a2_deg"),
    "tc": ("tc_ppm",),
}
# the noise bench prints its figures once for each load on VREF, and the study takes the larger, as the row does
PRINTS = {"noise": 2}
# rows that the summary judges; the area row needs a layout and is weighed by the gate area added
JUDGED = ("noise.vn_uvrms", "loop.pm_deg", "loop.pm_a2_deg", "tc.tc_ppm")
DEAD_MV = 300.0

# The first pattern that a device's name matches decides its group.
GROUPS = (
    ("a1_input", r"\.xa1\.xm[12]_\d+\."),
    ("a1_load", r"\.xa1\.xm[34]_\d+\."),
    ("a1_other", r"\.xa1\."),
    ("a2_input", r"\.xa2\.xm[12]_\d+\."),
    ("a2_load", r"\.xa2\.xm[34]_\d+\."),
    ("a2_other", r"\.xa2\."),
    ("vbp_core", r"\.xsrc\.xmp[12]_\d+\."),
    ("vbp_output", r"\.xsrc\.xmp3_\d+\."),
    ("vbp_copies", r"\.xsrc\.xmp[678]_\d+\."),
    ("vbp4_sources", r"\.xcopy\.xmp[45]_\d+\."),
    ("vbp4_degeneration", r"\.xres\.xrs[45]_\d+\."),
    ("r1", r"\.xres\.x(?:r1[ab]_\d+|rt\d+_\d+|mt\d+)\."),
    ("r2", r"\.xres\.xr2_\d+\."),
    ("r4", r"\.xres\.xr4_\w+\."),
    ("npn", r"\.xnpn\.xq[12]_\d+\."),
    ("other", r""),
)
# PSP names its flicker sources "flicker", r3_cmc "body 1/f noise", the HBT and the plain resistors "1overf..."
FLICKER = re.compile(r"flicker|1overf|1/f")

# Each variant names the instances it resizes and their new parameters, on top of the committed netlists.
# W/L stays as committed, so the currents and gm stay and only the gate area changes.
# The sources on VBP are two units each at half the device's width, those on VBP4 square units.
SOURCES_VBP = tuple(f"XMP{device}_{unit}" for device in (1, 2, 3, 6, 7, 8) for unit in (1, 2))
SOURCES_VBP4 = tuple(f"XMP{side}_{unit}" for side in (4, 5) for unit in range(1, 5))
# the bandgap's own cells, which a variant may resize, and the amplifiers, which it leaves as committed
CELLS = {name: f"designs/bandgap/{name}.spice"
         for name in ("bandgap", "bandgap_src", "bandgap_copy", "bandgap_npn", "bandgap_res")}
AMPLIFIERS = {"ota_a1": "designs/ota/ota_a1.spice", "ota_a2": "designs/ota/ota_a2.spice"}


def square(instances, side_um, units=1):
    """Devices of side_um by side_um, each instance one of units in parallel at a width of side_um/units."""
    return {name: {"w": f"{side_um / units:g}u", "l": f"{side_um:g}u"} for name in instances}


def merged(*parts):
    result = {}
    for part in parts:
        for instance, parameters in part.items():
            result.setdefault(instance, {}).update(parameters)
    return result


VBP_9UM = square(SOURCES_VBP, 9.3, units=2)
VBP_13UM = square(SOURCES_VBP, 13.2, units=2)
VBP4_13UM = square(SOURCES_VBP4, 13.2)
VARIANTS = {
    "committed": {},
    "vbp_9um": VBP_9UM,
    "vbp_13um": VBP_13UM,
    "vbp4_13um": VBP4_13UM,
    "sources_fourfold": merged(VBP_13UM, VBP4_13UM),
}


class StudyError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}")

    def field(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if len(found) != 1:
            raise StudyError(f"{path} has no single '{key}' line")
        return found[0]

    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
        start, end = lines.index("Variables:") + 1, lines.index("Values:")
    except ValueError:
        raise StudyError(f"{path} is not an ASCII raw file with a header, variables and values")
    if points != 1:
        raise StudyError(f"{path} holds {points} points, not one")
    rows = [line.split("\t") for line in lines[start:end]]
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise StudyError(f"{path} lists {len(rows)} variables in place of {count}")
    names = [re.sub(r"^v\((.*)\)$", r"\1", row[2]) for row in rows]
    words = " ".join(lines[end + 1:]).split()
    if len(words) != count + 1:
        raise StudyError(f"{path} holds {len(words) - 1} values for {count} names")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise StudyError(f"{path} holds a value that is not a number")
    if not all(math.isfinite(value) for value in values):
        raise StudyError(f"{path} holds a value that is not finite")
    return names, values


def micrometres(value):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)u", value)
    if not match:
        raise StudyError(f"the size {value} is not in um")
    return float(match[1])


def group_of(device):
    return next(group for group, pattern in GROUPS if re.search(pattern, device))


def groups(folder):
    """Integrated output noise of each group of devices, in uVrms, from a run's noise_totals.raw.

    ngspice gives each device a total and each of its noise sources a total. The device total of a kit
    OSDI device is not the power sum of its sources (for a PSP transistor it is larger by orders of
    magnitude), so only the sources are summed, in power, and their sum must equal onoise_total."""
    names, values = read_raw(Path(folder) / "noise_totals.raw")
    if "onoise_total" not in names:
        raise StudyError(f"{folder}/noise_totals.raw holds no onoise_total")
    total = values[names.index("onoise_total")]
    output = [(name[len("onoise_total_"):], value) for name, value in zip(names, values)
              if name.startswith("onoise_total_")]
    if not output:
        raise StudyError(f"{folder}/noise_totals.raw holds no device noise; the noise command needs its summary argument")
    known = {name for name, _ in output}
    devices = {name for name in known if any(other.startswith(name + "_") for other in known)}
    power = defaultdict(float)
    white = defaultdict(float)
    for name, value in output:
        if name in devices:
            continue
        device = max((device for device in devices if name.startswith(device + "_")), key=len, default=None)
        if device is None:
            raise StudyError(f"the source {name} belongs to no device")
        group = group_of(device)
        power[group] += value * value
        if not FLICKER.search(name[len(device):]):
            white[group] += value * value
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise StudyError(f"the sources sum to {1e6 * summed:.3f} uV, onoise_total is {1e6 * total:.3f} uV")
    figures = {}
    for group, _ in GROUPS:
        figures[f"{group}_uvrms"] = 1e6 * math.sqrt(power[group])
        figures[f"{group}_white_uvrms"] = 1e6 * math.sqrt(white[group])
    figures["white_uvrms"] = 1e6 * math.sqrt(sum(white.values()))
    figures["flicker_uvrms"] = 1e6 * math.sqrt(max(sum(power.values()) - sum(white.values()), 0.0))
    figures["total_uvrms"] = 1e6 * total
    return figures


def table(figures):
    """Rows of group, total, white and flicker uVrms and share of the output noise power, largest first.

    Groups without noise are left out."""
    total = figures["total_uvrms"]
    rows = []
    for group, _ in GROUPS:
        noise, white = figures[f"{group}_uvrms"], figures[f"{group}_white_uvrms"]
        if noise > 0:
            rows.append((group, noise, white, math.sqrt(max(noise * noise - white * white, 0.0)),
                         100 * (noise / total) ** 2))
    rows.sort(key=lambda row: -row[1])
    lines = [f"{'group':<20}{'uVrms':>9}{'white':>9}{'flicker':>9}{'share %':>9}"]
    lines += [f"{group:<20}{noise:9.2f}{white:9.2f}{flicker:9.2f}{share:9.1f}"
              for group, noise, white, flicker, share in rows]
    lines.append(f"{'total':<20}{total:9.2f}{figures['white_uvrms']:9.2f}{figures['flicker_uvrms']:9.2f}{100.0:9.1f}")
    return lines


def statement(lines, instance):
    """First and last-plus-one line of an instance's statement, which may run over + lines."""
    start = next((index for index, line in enumerate(lines) if line.split()[:1] == [instance]), None)
    if start is None:
        raise StudyError(f"no instance {instance}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return start, end


def setting(text, instance, key):
    lines = text.splitlines()
    start, end = statement(lines, instance)
    found = [match[1] for line in lines[start:end] for match in re.finditer(rf"\s{key}=(\S+)", line)]
    if len(found) != 1:
        raise StudyError(f"{instance} holds {len(found)} settings of {key}")
    return found[0]


def gate_area(text, instance, parameters):
    """Gate area in um2 of the devices whose sizes the parameters set, with the instance's settings in text."""
    if set(parameters) != {"w", "l"}:
        raise StudyError(f"{instance}: a variant sets w and l, not {', '.join(sorted(parameters))}")
    return micrometres(setting(text, instance, "w")) * micrometres(setting(text, instance, "l"))


def committed_cells():
    """The committed netlist of each of the bandgap's own cells, by cell."""
    try:
        return {name: (ROOT / path).read_text() for name, path in CELLS.items()}
    except OSError as error:
        raise StudyError(f"cannot read {error.filename}: {error.strerror}")


def holder(cells, instance):
    """The cell whose netlist holds the instance."""
    found = [name for name, text in cells.items() if any(line.split()[:1] == [instance] for line in text.splitlines())]
    if not found:
        raise StudyError(f"no instance {instance}")
    if len(found) > 1:
        raise StudyError(f"{instance} stands in {' and '.join(found)}")
    return found[0]


def resized_cells(variant, cells):
    """The cells with the variant's instances resized."""
    resized = dict(cells)
    for instance, parameters in VARIANTS[variant].items():
        name = holder(resized, instance)
        resized[name] = resize(resized[name], instance, parameters)
    return resized


def added_area(variant):
    """Gate area in um2 that a variant adds to the committed netlists."""
    committed = committed_cells()
    resized = resized_cells(variant, committed)
    added = 0.0
    for instance, parameters in VARIANTS[variant].items():
        name = holder(committed, instance)
        added += gate_area(resized[name], instance, parameters) - gate_area(committed[name], instance, parameters)
    return added


def resize(text, instance, parameters):
    """The netlist with new key=value parameters on one instance."""
    lines = text.splitlines()
    start, end = statement(lines, instance)
    for key, value in parameters.items():
        pattern = re.compile(rf"(\s{key}=)\S+")
        hits = [index for index in range(start, end) if pattern.search(lines[index])]
        if len(hits) != 1:
            raise StudyError(f"{instance} holds {len(hits)} settings of {key}")
        lines[hits[0]] = pattern.sub(rf"\g<1>{value}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def bench_entries(config=CONFIG):
    """The sign-off's own entries for the benches of the study, so that a variant runs the same benches."""
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text()).get("bench", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the benches of {config}: {error}")
    chosen = []
    for bench in BENCHES:
        if bench == "noise_study":
            chosen.append({"name": "noise_study", "deck": "designs/bandgap/noise_study.sp",
                           "post": "python3 designs/bandgap/noise_study.py groups"})
        elif bench in entries:
            chosen.append(entries[bench])
        else:
            raise StudyError(f"{config} has no bench {bench}")
    return chosen


def toml_table(name, entry):
    # json.dumps writes strings, numbers and lists in forms that TOML reads alike
    return f"[[{name}]]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in entry.items())


def prepare(variant):
    """Scratch netlists and a configuration for one variant under build/noise_study/VARIANT."""
    folder = STUDY / variant
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, text in resized_cells(variant, committed_cells()).items():
        path = folder / f"{name}.spice"
        path.write_text(f"* generated by designs/bandgap/noise_study.py from {CELLS[name]}, variant {variant}\n{text}")
        cells[name] = str(path.relative_to(ROOT))
    cells.update(AMPLIFIERS)
    origin = f"generated by designs/bandgap/noise_study.py, variant {variant}"
    parts = [f'# {origin}\ninclude = "signoff/bandgap.limits.toml"\nname = "noise_study_{variant}"\n']
    parts += [toml_table("cell", {"name": name, "layout": "", "schematic": path}) for name, path in cells.items()]
    parts += [toml_table("bench", entry) for entry in bench_entries()]
    config = folder / "study.toml"
    config.write_text("\n".join(parts))
    return config


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def faults(output, bench):
    """signoff's summary lines of the bench's runs that carry a fault in place of figures."""
    found = []
    for line in output.splitlines():
        match = re.match(rf"{re.escape(bench)} [^:]*: (.*)$", line)
        if match and not re.match(r"\w+=", match[1]):
            found.append(line)
    return found


def read_figures(runs, bench, partial=False):
    """Figures printed in the logs of each corner's run folder under runs, by name and corner.

    Each figure that the study needs must be printed at every corner as a finite number, once or as many
    times as PRINTS gives for the bench, and the largest value is kept. After a failed run, partial keeps
    what the other corners printed, for the summary."""
    count = PRINTS.get(bench, 1)
    printed = defaultdict(lambda: defaultdict(list))
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        corner = folder.name.split("_vdd_")[0]
        if corner not in CORNERS:
            continue
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
            for line in lines:
                if match := FIGURE.match(line.strip()):
                    printed[match[1]][corner].append(match[2])
    figures = defaultdict(dict)
    for name, corners in printed.items():
        for corner, words in corners.items():
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            finite = bool(values) and all(math.isfinite(value) for value in values)
            if name in REQUIRED[bench] and not partial and (len(words) != count or not finite):
                raise StudyError(f"{bench} printed {name} at {corner} as {' and '.join(words)}; see {runs / corner}")
            if finite:
                figures[name][corner] = max(values)
    for name in REQUIRED[bench] if not partial else ():
        if missing := [corner for corner in CORNERS if corner not in figures.get(name, {})]:
            raise StudyError(f"{bench} printed no {name} at {', '.join(missing)}; see {runs}")
    return figures


def simulate(variant, benches, cores):
    """Runs the benches of one variant with signoff, one at a time, and returns their figures by corner
    and the failures of the benches that could not run, by bench.

    signoff's summary line shortens long lists, so the figures are read from each run's logs. signoff sim
    exits 1 both for a failed run and for a row that is not met, and a variant may well miss a row, so
    a failed run is told from the summary lines and from figures missing at a corner."""
    config = prepare(variant)
    figures = {}
    failures = {}
    for bench in benches:
        try:
            found = run_bench(variant, config, bench, cores)
        except StudyError as error:
            failures[bench] = str(error)
            found = read_figures(STUDY / variant / bench / "spec" / bench, bench, partial=True)
        figures.update({(bench, name): values for name, values in found.items()})
    return figures, failures


def run_bench(variant, config, bench, cores):
    out = STUDY / variant / bench
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "-j", str(cores),
               "--corner", ",".join(CORNERS), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = STUDY / variant / f"{bench}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise StudyError(f"signoff sim {bench} could not run (exit {result.returncode}); see {log}")
    if broken := faults(result.stdout, bench):
        raise StudyError(broken[0])
    found = read_figures(out / "spec" / bench, bench)
    if dead := [corner for corner, value in found.get("vref_mv", {}).items() if value < DEAD_MV]:
        raise StudyError(f"VREF is below {DEAD_MV:g} mV at {', '.join(dead)}, the dead state")
    return found


def limits(configs=(LIMITS, CONFIG)):
    """Bounds of the rows that the study judges, by figure, from the sign-off's own files."""
    found = {}
    for config in configs:
        try:
            rows = tomllib.loads(Path(config).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"cannot read the rows of {config}: {error}")
        for row in rows:
            # the Monte Carlo rows read the same figures as statistics, and the study runs nominal devices
            if row.get("figure") in JUDGED and "samples" not in row:
                found[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    if missing := [figure for figure in JUDGED if figure not in found]:
        raise StudyError(f"no row holds {', '.join(missing)}")
    return {figure: found[figure] for figure in JUDGED}


def missed(figures, bounds):
    names = []
    for figure, (name, low, high) in bounds.items():
        bench, _, key = figure.partition(".")
        values = figures[(bench, key)].values() if (bench, key) in figures else []
        if any(low is not None and value < low or high is not None and value > high for value in values):
            names.append(name)
    return names


SUMMARY = f"{'variant':<16}{'gate um2':>9}{'vn tt':>8}{'vn slow':>8}{'vn fast':>8}{'white tt':>9}" \
          f"{'pm':>7}{'pm_a2':>7}{'tc':>7}  rows missed"


def summary(variant, figures, failures, bounds):
    """One line of the summary table: noise at each corner, the worst margins and TC, and the rows missed.

    A bench that failed at some corner gives its worst over the corners that ran, and is named."""
    def pick(bench, name, choose):
        values = figures.get((bench, name), {})
        return f"{choose(values.values()):.1f}" if values else "-"

    noise = figures.get(("noise", "vn_uvrms"), {})
    white = figures.get(("noise_study", "white_uvrms"), {})
    words = [f"{variant:<16}{added_area(variant):9.0f}"]
    words += [f"{noise[corner]:8.1f}" if corner in noise else f"{'-':>8}" for corner in CORNERS]
    words.append(f"{white['tt']:9.1f}" if "tt" in white else f"{'-':>9}")
    words += [f"{pick('loop', 'pm_deg', min):>7}", f"{pick('loop', 'pm_a2_deg', min):>7}", f"{pick('tc', 'tc_ppm', max):>7}"]
    words.append("  " + (", ".join(missed(figures, bounds)) or "none"))
    if failures:
        words.append(f"; {', '.join(failures)} failed")
    return "".join(words)


def main():
    parser = argparse.ArgumentParser(description="VREF noise by device group, and resized variants against the rows")
    commands = parser.add_subparsers(dest="command", required=True)
    grouping = commands.add_parser("groups", help="noise by device group of one run, also the noise_study bench's post script")
    grouping.add_argument("folder", nargs="?", type=Path, help="run folder with noise_totals.raw (default $SIGNOFF_DIR)")
    grouping.add_argument("--table", action="store_true", help="a table with shares in place of figures")
    run = commands.add_parser("variants", help="run the benches on scratch copies of the netlist")
    run.add_argument("--variant", action="append", choices=sorted(VARIANTS), help="default: every variant")
    run.add_argument("--bench", action="append", choices=BENCHES, help="default: every bench")
    run.add_argument("--cores", type=int, default=3, help="ngspice runs at once, each one thread (default 3)")
    arguments = parser.parse_args()

    try:
        if arguments.command == "groups":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise StudyError("no run folder given and SIGNOFF_DIR is not set")
            figures = groups(Path(folder))
            if arguments.table:
                print("\n".join(table(figures)))
            else:
                for name, value in figures.items():
                    print(f"{name} = {value:.3f}")
            return
        if arguments.cores < 1:
            raise StudyError("--cores must be 1 or more")
        bounds = limits()
        benches = arguments.bench or list(BENCHES)
        chosen = arguments.variant or list(VARIANTS)
        lines = []
        failed = []
        for variant in chosen:
            figures, failures = simulate(variant, benches, arguments.cores)
            print(f"variant {variant}")
            for (bench, name), values in figures.items():
                print(f"  {bench}.{name}: " + ", ".join(
                    f"{corner} {values[corner]:.4g}" if corner in values else f"{corner} -" for corner in CORNERS))
            for bench, problem in failures.items():
                print(f"  {bench} failed: {problem}")
                failed.append(f"{variant} {bench}")
            lines.append(summary(variant, figures, failures, bounds))
            sys.stdout.flush()
        print("summary: noise in uVrms, gate area added in um2, margins in deg and TC in ppm/C at the worst corner")
        print(SUMMARY)
        print("\n".join(lines))
        split = STUDY / "committed" / "noise_study" / "spec" / "noise_study" / "tt"
        if "committed" in chosen and "noise_study" in benches and "committed noise_study" not in failed:
            print("committed netlist at tt, VREF noise by device group in uVrms, share of the noise power")
            print("\n".join(table(groups(split))))
        if failed:
            raise StudyError(f"benches that could not run: {', '.join(failed)}")
    except StudyError as error:
        sys.exit(f"noise_study: {error}")


if __name__ == "__main__":
    main()

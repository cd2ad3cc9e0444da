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
CORNERS = ("tt", "slow_cold_low", "fast_hot_high")
BENCHES = ("noise_study", "noise", "loop", "tc")
# every corner of a bench must print these, or the study stops
REQUIRED = {
    "noise_study": ("vref_mv", "total_uvrms"),
    "noise": ("vn_uvrms",),
    "loop": ("pm_deg", "pm_a2_deg"),
    "tc": ("tc_ppm",),
}
DEAD_MV = 300.0

# The first pattern that a device's name matches decides its group.
GROUPS = (
    ("a1_input", r"\.xa1\.xm[12][ab]\."),
    ("a1_load", r"\.xa1\.xm[34][ab]\."),
    ("a1_other", r"\.xa1\."),
    ("a2_input", r"\.xa2\.xm[12][ab]\."),
    ("a2_load", r"\.xa2\.xm[34][ab]\."),
    ("a2_other", r"\.xa2\."),
    ("vbp_core", r"\.xmp[12]\."),
    ("vbp_output", r"\.xmp3\."),
    ("vbp_copies", r"\.xmp[678]\."),
    ("vbp4_sources", r"\.xmp[45]_\d+\."),
    ("vbp4_degeneration", r"\.xrs[45]_\d+\."),
    ("r1", r"\.xr1\."),
    ("r2", r"\.xr2_\d+\."),
    ("r4", r"\.xr4_\w+\."),
    ("npn", r"\.xq[12]_\d+\."),
    ("other", r""),
)
# PSP names its flicker sources "flicker", r3_cmc "body 1/f noise", the HBT and the plain resistors "1overf..."
FLICKER = re.compile(r"flicker|1overf|1/f")

# Each variant names the instances it resizes and their new parameters, on top of the committed netlists.
# W/L stays as committed, so the currents and gm stay and only the gate area changes.
SOURCES_VBP = ("XMP1", "XMP2", "XMP3", "XMP6", "XMP7", "XMP8")
SOURCES_VBP4 = tuple(f"XMP{side}_{unit}" for side in (4, 5) for unit in range(1, 5))


def square(instances, side_um):
    return {name: {"w": f"{side_um}u", "l": f"{side_um}u"} for name in instances}


def merged(*parts):
    result = {}
    for part in parts:
        for instance, parameters in part.items():
            result.setdefault(instance, {}).update(parameters)
    return result


VBP_9UM = square(SOURCES_VBP, 9.3)
VBP_13UM = square(SOURCES_VBP, 13.2)
VBP4_13UM = square(SOURCES_VBP4, 13.2)
A1_INPUT_32_16 = {"XA1": {"w_input": "32u", "l_input": "16u"}}
A1_LOAD_40_4 = {"XA1": {"w_load": "40u", "l_load": "4u"}}
A1_LOAD_80_8 = {"XA1": {"w_load": "80u", "l_load": "8u"}}
A2_LOAD_10_4 = {"XA2": {"w_load": "10u", "l_load": "4u"}}

VARIANTS = {
    "committed": {},
    "vbp_9um": VBP_9UM,
    "vbp_13um": VBP_13UM,
    "vbp4_13um": VBP4_13UM,
    "a1_input_32_16": A1_INPUT_32_16,
    "a1_load_40_4": A1_LOAD_40_4,
    "a1_load_80_8": A1_LOAD_80_8,
    "all_fourfold": merged(VBP_13UM, VBP4_13UM, A1_INPUT_32_16, A1_LOAD_40_4, A2_LOAD_10_4),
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


def group_of(device):
    return next(group for group, pattern in GROUPS if re.search(pattern, device))


def groups(folder):
    """Integrated output noise of each group of devices, in uVrms, from the deck's noise_totals.raw.

    ngspice gives each device a total and each of its noise sources a total. The device total of a kit
    OSDI device is not the sum of its sources (it repeats one input-referred source), so only the
    sources are summed, in power, and their sum must equal onoise_total."""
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


def resize(text, instance, parameters):
    """The netlist with new key=value parameters on one instance, whose statement may run over + lines."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:1] == [instance]), None)
    if start is None:
        raise StudyError(f"no instance {instance}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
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
    bandgap = (ROOT / "designs/bandgap/bandgap.spice").read_text()
    for instance, parameters in VARIANTS[variant].items():
        bandgap = resize(bandgap, instance, parameters)
    (folder / "bandgap.spice").write_text(bandgap)
    cells = {"bandgap": f"{folder.relative_to(ROOT)}/bandgap.spice",
             "bandgap_r1": "designs/bandgap/bandgap_r1.spice",
             "ota": "designs/ota/ota.spice"}
    parts = [f'include = "signoff/bandgap.limits.toml"\nname = "noise_study_{variant}"\n']
    parts += [toml_table("cell", {"name": name, "layout": "", "schematic": path}) for name, path in cells.items()]
    parts += [toml_table("bench", entry) for entry in bench_entries()]
    config = folder / "study.toml"
    config.write_text("\n".join(parts))
    return config


FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def faults(output, bench):
    """signoff's summary lines of the bench's runs that carry a fault in place of figures."""
    found = []
    for line in output.splitlines():
        match = re.match(rf"{re.escape(bench)} [^:]*: (.*)$", line)
        if match and not re.match(r"\w+=", match[1]):
            found.append(line)
    return found


def read_figures(runs):
    """Figures printed in the logs of each corner's run folder under runs, by name and corner."""
    figures = defaultdict(dict)
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        corner = folder.name.split("_vdd_")[0]
        if corner not in CORNERS:
            continue
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
            for line in lines:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match[1]].setdefault(corner, float(match[2]))
    return figures


def simulate(variant, benches, cores):
    """Runs the benches of one variant with signoff, one at a time, and returns their figures by corner.

    signoff's summary line shortens long lists, so the figures are read from each run's logs. signoff sim
    exits 1 both for a failed run and for a row that is not met, and a variant may well miss a row, so
    a failed run is told from the summary lines and from figures missing at a corner."""
    config = prepare(variant)
    figures = {}
    for bench in benches:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "-j", str(cores)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = STUDY / variant / f"{bench}.log"
        log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise StudyError(f"{variant}: signoff sim {bench} could not run (exit {result.returncode}); see {log}")
        if broken := faults(result.stdout, bench):
            raise StudyError(f"{variant}: {broken[0]}")
        runs = ROOT / "build" / "signoff" / f"noise_study_{variant}.sim.{bench}" / "spec" / bench
        found = read_figures(runs)
        for name in REQUIRED[bench]:
            if missing := [corner for corner in CORNERS if corner not in found.get(name, {})]:
                raise StudyError(f"{variant}: {bench} printed no {name} at {', '.join(missing)}; see {runs}")
        figures.update({(bench, name): values for name, values in found.items()})
    dead = [corner for corner, value in figures.get(("noise_study", "vref_mv"), {}).items() if value < DEAD_MV]
    if dead:
        raise StudyError(f"{variant}: VREF is below {DEAD_MV:g} mV at {', '.join(dead)}, the dead state")
    return figures


def summary(variant, figures):
    def corners(bench, name):
        values = figures.get((bench, name), {})
        return [values.get(corner) for corner in CORNERS]

    noise = corners("noise", "vn_uvrms")
    margins = [value for value in corners("loop", "pm_deg") if value is not None]
    margins_a2 = [value for value in corners("loop", "pm_a2_deg") if value is not None]
    drifts = [value for value in corners("tc", "tc_ppm") if value is not None]
    words = [f"{variant}:"]
    if all(value is not None for value in noise):
        words.append("vn_uvrms " + " / ".join(f"{value:.1f}" for value in noise))
    if margins and margins_a2:
        words.append(f"pm_deg worst {min(margins):.1f}, pm_a2_deg worst {min(margins_a2):.1f}")
    if drifts:
        words.append(f"tc_ppm worst {max(drifts):.1f}")
    return "  ".join(words)


def main():
    parser = argparse.ArgumentParser(description="VREF noise by device group, and resized variants against the rows")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("groups", help="post script of the noise_study bench; reads $SIGNOFF_DIR")
    run = commands.add_parser("variants", help="run the benches on scratch copies of the netlist")
    run.add_argument("--variant", action="append", choices=sorted(VARIANTS), help="default: every variant")
    run.add_argument("--bench", action="append", choices=BENCHES, help="default: every bench")
    run.add_argument("--cores", type=int, default=3, help="ngspice runs at once, each one thread (default 3)")
    arguments = parser.parse_args()

    try:
        if arguments.command == "groups":
            if "SIGNOFF_DIR" not in os.environ:
                raise StudyError("SIGNOFF_DIR is not set; groups runs as the post script of the noise_study bench")
            for name, value in groups(Path(os.environ["SIGNOFF_DIR"])).items():
                print(f"{name} = {value:.3f}")
            return
        benches = arguments.bench or list(BENCHES)
        lines = []
        for variant in arguments.variant or list(VARIANTS):
            figures = simulate(variant, benches, arguments.cores)
            print(f"variant {variant}")
            for (bench, name), values in figures.items():
                print(f"  {bench}.{name}: " + ", ".join(
                    f"{corner} {values[corner]:.4g}" if corner in values else f"{corner} -" for corner in CORNERS))
            lines.append(summary(variant, figures))
            sys.stdout.flush()
        print("summary")
        for line in lines:
            print("  " + line)
    except StudyError as error:
        sys.exit(f"noise_study: {error}")


if __name__ == "__main__":
    main()

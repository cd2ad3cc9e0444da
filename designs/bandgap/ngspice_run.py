import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
NGSPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|no such vector|is not a valid .* line|Undefined parameter|Unable to open|"
    r"Too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt")


class NgspiceError(Exception):
    """A run that could not be set up or that ngspice did not finish. Each script prints it as its own error."""


def write_spiceinit(folder, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = models / f"{model}.osdi"
        if not path.is_file():
            raise NgspiceError(f"the kit has no {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice_failure(text):
    """The first line of a log that tells of an ngspice error, with the two lines that say why, or None."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if NGSPICE_ERROR.search(line):
            # ngspice names the line that failed, and only the next two say why
            told = lines[index:index + 3] if line.lstrip().startswith("Error on line") else [line]
            return " ".join(part.strip() for part in told)
    return None


def run_ngspice(folder, deck, log):
    """Runs the deck in batch mode in the folder, with its output in the log, and returns the log's text."""
    variables = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(folder / log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=variables, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    text = (folder / log).read_text(errors="replace")
    failure = ngspice_failure(text)
    if failure:
        raise NgspiceError(f"ngspice: {failure} (see {folder / log})")
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode} (see {folder / log})")
    return text

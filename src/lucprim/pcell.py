import json
import os
import shutil
import subprocess
import tempfile
from importlib import resources
from pathlib import Path

import klayout.db as db

from .kit import KitError

BATCH_TIMEOUT_S = 600


class PCellError(Exception):
    pass


def run_pcells(kit, variants):
    """Draw kit PCells in one KLayout batch run.

    variants maps a cell name to (pcell, params); every parameter value is passed as a
    string, as the kit's PCells expect. Returns a klayout.db.Layout holding one static,
    flat cell for each variant.
    """
    klayout = shutil.which("klayout")
    if klayout is None:
        raise KitError("klayout is not on PATH")
    spec = {
        "library": kit.library,
        "technology": kit.technology,
        "variants": [
            {"name": name, "pcell": pcell, "params": {key: str(value) for key, value in params.items()}}
            for name, (pcell, params) in variants.items()
        ],
    }
    script = resources.files("lucprim").joinpath("pcell_batch.py")
    with tempfile.TemporaryDirectory(prefix="lucprim-pcell-") as folder:
        spec_path = Path(folder) / "spec.json"
        out_path = Path(folder) / "pcells.gds"
        spec_path.write_text(json.dumps(spec))
        # The kit's PCell library preprocesses some of its modules into a fixed file name under
        # the temporary folder and deletes it afterwards, so two KLayout runs sharing /tmp race.
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path), KLAYOUT_HOME=folder, TMPDIR=folder)
        command = [klayout, "-zz", "-r", str(script), "-rd", f"spec={spec_path}", "-rd", f"out={out_path}"]
        try:
            run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=BATCH_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise PCellError(f"KLayout did not finish the PCells in {BATCH_TIMEOUT_S} s") from None
        if run.returncode != 0 or not out_path.is_file():
            message = _klayout_error(run.stderr + run.stdout) or f"KLayout exited with {run.returncode}"
            raise PCellError(message)
        layout = db.Layout()
        layout.read(str(out_path))
    missing = [name for name in variants if not layout.has_cell(name)]
    if missing:
        raise PCellError(f"KLayout wrote no cell for {', '.join(missing)}")
    return layout


def _klayout_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("ERROR:"):
            return line[len("ERROR:"):].strip()
    return lines[-1] if lines else ""

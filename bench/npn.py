import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from lucprim.kit import Kit

REPEATS = 3
here = Path(__file__).resolve().parent


def best_of(command, env):
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        subprocess.run(command, env=env, check=True, capture_output=True)
        times.append(time.perf_counter() - start)
    return min(times)


def main():
    kit = Kit()
    with tempfile.TemporaryDirectory() as folder:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path), KLAYOUT_HOME=folder, TMPDIR=folder)
        luc = [sys.executable, "-m", "lucprim.cli", "prim", "npn", "--ratio", "1:8", "--centroid", "--units", "16", "--out", folder]
        bare = ["klayout", "-zz", "-r", str(here / "npn_bare.py"), "-rd", f"out={folder}/bare.gds"]
        primitive = best_of(luc, env)
        baseline = best_of(bare, env)
    print(f"luc prim npn --ratio 1:8 --centroid --units 16: {primitive:.2f} s (best of {REPEATS})")
    print(f"klayout -zz -r bench/npn_bare.py (same PCells, no routing): {baseline:.2f} s (best of {REPEATS})")
    print(f"ratio: {primitive / baseline:.2f}")


if __name__ == "__main__":
    main()

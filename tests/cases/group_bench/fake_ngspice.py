import os
import sys
from pathlib import Path

# stands in for ngspice -b DECK: prints the log that the test names for the deck's run and exits with its code
deck = Path(sys.argv[-1]).name
run = "extracted" if "extracted" in deck else "schematic"
if os.environ.get("OMP_NUM_THREADS") != "1":
    print("Error: OMP_NUM_THREADS is not 1")
    sys.exit(1)
print(Path(os.environ[f"FAKE_{run.upper()}_LOG"]).read_text(), end="")
sys.exit(int(os.environ.get(f"FAKE_{run.upper()}_EXIT", "0")))

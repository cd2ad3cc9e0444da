import math
import re
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")


class FigureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' is not a finite number")
    return value


def parse_figures(text, names, where):
    """The value of each 'name = value' line whose name is one of names. Each must be printed once."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in found:
            found[name.strip()].append(number(value.strip(), f"{where}, {name.strip()}"))
    for name, values in found.items():
        if len(values) != 1:
            raise FigureError(f"{where}: {name} is printed {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def sample_logs(folder, samples):
    """The run.log of each of a bench's samples at tt, numbered from 1, as signoff sim --samples leaves them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FigureError(f"there is no folder {folder}")
    found = sorted(int(match[1]) for entry in folder.iterdir()
                   if entry.is_dir() and (match := SAMPLE_FOLDER.fullmatch(entry.name)))
    if len(found) != samples:
        raise FigureError(f"{folder} holds {len(found)} samples, not {samples}")
    logs = {}
    for sample in range(1, samples + 1):
        log = folder / f"tt_sample_{sample}" / "run.log"
        if sample not in found:
            raise FigureError(f"{folder} has no folder tt_sample_{sample}")
        if not log.is_file():
            raise FigureError(f"there is no {log}")
        logs[sample] = log
    return logs

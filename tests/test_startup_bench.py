import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BANDGAP = ROOT / "designs" / "bandgap"
STARTUP = BANDGAP / "startup.sp"
# instance paths of the subcircuits inside the bandgap, as the decks name them
INSTANCES = {"bandgap": ["xdut"], "ota_a1": ["xdut.xa1"], "ota_a2": ["xdut.xa2"], "bandgap_src": ["xdut.xsrc"],
             "bandgap_copy": ["xdut.xcopy"], "bandgap_npn": ["xdut.xnpn"], "bandgap_res": ["xdut.xres"]}
NETLISTS = [ROOT / "designs" / "ota" / "ota_a1.spice", ROOT / "designs" / "ota" / "ota_a2.spice",
            *(BANDGAP / f"{cell}.spice" for cell in ("bandgap_src", "bandgap_copy", "bandgap_npn", "bandgap_res")),
            BANDGAP / "bandgap.spice"]
# nets that a source drives in every bench
DRIVEN = {"vdd", "vss", "trim0", "trim1", "trim2"}


def statements(text):
    """Lines of a SPICE file with their continuations joined, comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def node_values(text, keyword):
    """Nodes and values of every .ic or .nodeset statement."""
    found = {}
    for line in statements(text):
        if line.lower().startswith(keyword + " "):
            found.update((node.lower(), value) for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.I))
    return found


def printed_nodes(text):
    match = re.search(r"^set nodes = \((.*)\)$", text, re.M)
    if not match:
        raise AssertionError("the start-up bench sets no list of nodes")
    return match[1].split()


def named_nodes(path):
    """Inner nodes of each subcircuit, with a name of their own; the numbered string taps are left out."""
    nodes = {}
    name = ports = None
    for line in statements(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], {word.lower() for word in words[2:] if "=" not in word}
            nodes[name] = set()
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            pins = [word.lower() for word in words[1:] if "=" not in word][:-1]
            nodes[name] |= {pin for pin in pins if pin not in ports and not re.fullmatch(r"[a-z0-9]+_\d+", pin)}
    return nodes


def block_nodes():
    found = set()
    for path in NETLISTS:
        for subcircuit, inner in named_nodes(path).items():
            found |= {f"{instance}.{node}" for instance in INSTANCES[subcircuit] for node in inner}
    return found | {"vref", "iptat"}


def benches():
    return sorted(path for path in BANDGAP.glob("*.sp") if re.search(r"^Xdut .* bandgap$", path.read_text(), re.M))


def test_the_printed_list_is_the_list_held_at_zero():
    text = STARTUP.read_text()
    held = node_values(text, ".ic")
    assert set(held.values()) == {"0"}
    printed = printed_nodes(text)
    assert len(printed) == len(set(printed))
    assert set(printed) == set(held)


def test_every_named_node_of_the_block_starts_at_zero():
    held = node_values(STARTUP.read_text(), ".ic")
    assert block_nodes() - DRIVEN - set(held) == set()
    assert set(held) - block_nodes() == set()


@pytest.mark.parametrize("bench", benches(), ids=lambda path: path.stem)
def test_every_nodeset_node_of_a_bench_starts_at_zero(bench):
    held = node_values(STARTUP.read_text(), ".ic")
    assert set(node_values(bench.read_text(), ".nodeset")) - set(held) == set()


def test_the_benches_are_found():
    assert {"startup", "startup_dead", "noise", "op", "tc"} <= {path.stem for path in benches()}


def test_a_missing_node_is_found():
    text = STARTUP.read_text().replace(" v(xdut.xa2.z)=0", "")
    held = node_values(text, ".ic")
    assert block_nodes() - DRIVEN - set(held) == {"xdut.xa2.z"}
    assert set(printed_nodes(text)) - set(held) == {"xdut.xa2.z"}


def test_a_bench_without_a_list_fails():
    with pytest.raises(AssertionError, match="no list of nodes"):
        printed_nodes(STARTUP.read_text().replace("set nodes =", "set names ="))

import os
import re
from pathlib import Path

import pytest

from lucprim import CellError, Res
from lucprim.prims import res

from test_cli import assert_one_line_error, luc, without_klayout


@pytest.fixture(scope="session")
def trimmed(kit, tmp_path_factory):
    cell = Res(unit="5k", series=12, trim=3, kit=kit)
    cell.write(tmp_path_factory.mktemp("res_trim"))
    return cell


def device_lines(cell, model):
    return [line for line in cell.spice.splitlines() if line.startswith("X") and f" {model} " in line]


def test_trim_design_of_the_bandgap_r1():
    fixed, inner, least, steps = res.trim_design(5, 3, 0.0046)
    assert (fixed, inner, least) == (4, 1, 36)
    assert len(steps) == 7


@pytest.mark.parametrize("count, bits, step", [(12, 3, 0.01), (12, 3, 0.005), (20, 3, 0.01), (12, 2, 0.01), (12, 4, 0.01)])
def test_trim_steps_lie_near_their_mean(count, bits, step):
    fixed, inner, least, steps = res.trim_design(count, bits, step)
    assert fixed + inner == count
    assert least % 2 ** (bits - 1) == 0
    mean = sum(steps) / len(steps)
    assert abs(mean / step - 1) <= 0.1
    assert all(res.STEP_SPREAD[0] <= value / mean <= res.STEP_SPREAD[1] for value in steps)
    totals = [fixed + 1 / (1 / inner + code / least) for code in range(2 ** bits)]
    assert all(high > low for high, low in zip(totals, totals[1:]))


@pytest.mark.parametrize("count, bits, step", [(2, 5, 0.01), (3, 3, 0.1), (12, 5, 0.01)])
def test_trim_that_the_bank_cannot_hold(count, bits, step):
    with pytest.raises(CellError, match="cannot be drawn"):
        res.trim_design(count, bits, step)


@pytest.mark.parametrize("counts", [[2, 5], [5, 2], [4, 6], [2, 2, 8], [12], [9, 4, 56, 28, 14]])
def test_interleave_keeps_each_count_and_one_centroid(counts):
    order = res.interleave(counts)
    assert [order.count(chain) for chain in range(len(counts))] == counts
    assert order == order[::-1]
    offsets = res.centroid_offsets(order, [{chain} for chain in range(len(counts))])
    assert all(abs(offset) < 1e-9 for offset in offsets)


@pytest.mark.parametrize("counts", [[4, 40], [40, 4]])
def test_interleave_keeps_a_short_chain_near_the_centre(counts):
    order = res.interleave(counts)
    short = counts.index(min(counts))
    places = [place for place, chain in enumerate(order) if chain == short]
    centre = (len(order) - 1) / 2
    # the long chain spans the bank, the short one a window of about a tenth of it
    assert max(abs(place - centre) for place in places) <= 0.15 * len(order)
    long_places = [place for place, chain in enumerate(order) if chain != short]
    assert max(abs(place - centre) for place in long_places) >= 0.45 * len(order)


def test_interleave_of_two_and_five():
    assert res.interleave([2, 5]) == [1, 1, 0, 1, 0, 1, 1]


@pytest.mark.parametrize("counts, worst", [([3, 5], 1 / 6), ([5, 3], 1 / 6), ([1, 1, 1], 1.0)])
def test_interleave_with_several_odd_counts(counts, worst):
    order = res.interleave(counts)
    offsets = res.centroid_offsets(order, [{chain} for chain in range(len(counts))])
    assert max(abs(offset) for offset in offsets) == pytest.approx(worst)


@pytest.mark.parametrize("text, value", [("5k", 5000), ("2500", 2500), ("4.7K", 4700), ("1meg", 1e6), ("2e3", 2000), ("750 Ohm", 750)])
def test_parse_value(text, value):
    assert res.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "0", "-5k", "5kk", "", True])
def test_parse_value_refuses(text):
    with pytest.raises(CellError, match="unit"):
        res.parse_value(text)


@pytest.mark.parametrize("text, value", [("1%", 0.01), ("0.5 %", 0.005), ("0.02", 0.02), ("10%", 0.1), ("0.1%", 0.001)])
def test_parse_step(text, value):
    assert res.parse_step(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["10.01%", "0.099%", "x", "-1%"])
def test_parse_step_refuses(text):
    with pytest.raises(CellError, match="step"):
        res.parse_step(text)


def test_unit_length_gives_the_asked_value(kit):
    length, value = res.unit_length(kit, "rppd", 5000.0, 1.0)
    grid = kit.rule("grid")
    sheet, head, shrink = res.sheet_parameters(kit, "rppd")
    assert abs(value - 5000.0) <= sheet * grid / (1.0 + 2 * shrink) / 2 + 1e-6
    assert length == pytest.approx(19.19)


def test_unit_length_bounds(kit):
    with pytest.raises(CellError, match="contact heads"):
        res.unit_length(kit, "rppd", 60.0, 1.0)
    sheet, head, shrink = res.sheet_parameters(kit, "rppd")
    longest = sheet * res.MAX_LENGTH / (1.0 + 2 * shrink) + 2 * head
    res.unit_length(kit, "rppd", longest - 1.0, 1.0)
    with pytest.raises(CellError, match="outside"):
        res.unit_length(kit, "rppd", longest + 5.0, 1.0)


def test_trimmed_bank_netlist(trimmed):
    units = device_lines(trimmed, "rppd")
    switches = device_lines(trimmed, "sg13_lv_nmos")
    fixed, inner, least = trimmed.trim["fixed"], trimmed.trim["inner"], trimmed.trim["least"]
    assert len(units) == fixed + inner + least + least // 2 + least // 4 + 2
    assert len(switches) == 3
    assert "m=" not in trimmed.spice
    assert trimmed.spice.splitlines()[0] == ".subckt res_rppd_5k_12_t3 TOP BOTTOM TRIM0 TRIM1 TRIM2 VSS"
    widths = [float(re.search(r" w=([0-9.]+)u", line).group(1)) for line in switches]
    assert widths == pytest.approx([widths[0], 2 * widths[0], 4 * widths[0]])
    for bit, line in enumerate(switches):
        assert line.split()[1:5] == [f"SW{bit}", f"TRIM{bit}", "BOTTOM", "VSS"]
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in units) == 2


def test_switch_width_against_its_resistor(trimmed):
    for bit, width in enumerate(trimmed.switch_widths):
        resistor = trimmed.value * trimmed.trim["least"] / 2 ** bit
        assert res.SWITCH_RON_WIDTH / width / resistor <= res.SWITCH_SHARE + 1e-12


def test_trimmed_bank_pins_and_order(trimmed):
    assert {pin.name for pin in trimmed.pins} == {"TOP", "BOTTOM", "TRIM0", "TRIM1", "TRIM2", "VSS"}
    assert trimmed.order[0] == trimmed.order[-1] == "dummy"
    # R1A and R1B have odd counts, so the middle holds one unit of each and the row is symmetric elsewhere
    middle = len(trimmed.order) // 2
    assert sorted(trimmed.order[middle - 1:middle + 1]) == ["R1A", "R1B"]
    assert trimmed.order[1:middle - 1] == trimmed.order[-2:middle:-1]
    assert trimmed.value == pytest.approx(5000, rel=1e-3)


@pytest.mark.parametrize("arguments, problem", [
    (["--dev", "rhigh"], "rhigh"),
    (["--unit", "10"], "contact heads"),
    (["--unit", "5x"], "5x"),
    (["--unit", "500meg"], "outside"),
    (["--series", "0"], "at least 1"),
    (["--series", "-3"], "at least 1"),
    (["--resistors", "2:0"], "at least 1"),
    (["--resistors", "2:x"], "2:x"),
    (["--resistors", "1:1:1:1"], "centroid"),
    (["--resistors", ":".join(["2"] * 9)], "at most 8"),
    (["--series", "4", "--resistors", "2:2"], "not both"),
    (["--series", "12", "--trim", "6"], "trim"),
    (["--series", "2", "--trim", "5"], "cannot be drawn"),
    (["--series", "12", "--trim", "3", "--step", "20%"], "step"),
    (["--series", "479"], "more than 480"),
    (["--w", "0.4"], "outside"),
    (["--w", "10.005"], "outside"),
    (["--w", "1.002"], "multiple"),
    (["--kit", "nokit"], "nokit"),
    (["--name", "bad name"], "cell name"),
])
def test_bad_input_refused_before_klayout(tmp_path, arguments, problem):
    environment = without_klayout(tmp_path)
    if "--series" not in arguments and "--resistors" not in arguments:
        arguments = ["--series", "4", *arguments]
    work = tmp_path / "work"
    work.mkdir()
    run = luc(work, "prim", "res", *arguments, "--out", str(work / "out"), environment=environment)
    assert_one_line_error(run, problem)
    assert list(work.iterdir()) == []


def test_good_input_reaches_klayout(tmp_path):
    run = luc(tmp_path, "prim", "res", "--series", "4", "--out", str(tmp_path / "out"), environment=without_klayout(tmp_path))
    assert_one_line_error(run, "klayout is not on PATH")


def test_command_writes_three_files_and_reports_the_unit(tmp_path):
    run = luc(tmp_path, "prim", "res", "--unit", "2k", "--resistors", "2:5", "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == ["res_rppd_2k_2_5.gds", "res_rppd_2k_2_5.pins.json", "res_rppd_2k_2_5.spice"]
    assert re.search(r"l = 7\.51 um, 199\d\.\d Ohm \(asked 2000 Ohm\)", run.stdout)


def chain_lines(name, count, first, last, size):
    nodes = [first, *(f"{name}_{index}" for index in range(1, count)), last]
    return [f"X{name}_{index} {low} {high} VSS rppd {size}" for index, (low, high) in enumerate(zip(nodes, nodes[1:]), start=1)]


def test_signed_off_pair_netlist_is_unchanged(kit):
    cell = Res(unit="2k", resistors="2:5", kit=kit)
    size = "w=1u l=7.51u"
    expected = [".subckt res_rppd_2k_2_5 TOP1 BOTTOM1 TOP2 BOTTOM2 VSS",
                *chain_lines("R1", 2, "TOP1", "BOTTOM1", size), *chain_lines("R2", 5, "TOP2", "BOTTOM2", size),
                f"XDUMMY_1 VSS VSS VSS rppd {size}", f"XDUMMY_2 VSS VSS VSS rppd {size}", ".ends res_rppd_2k_2_5"]
    assert cell.spice == "\n".join(expected) + "\n"


def test_signed_off_trimmed_netlist_is_unchanged(trimmed):
    size = "w=1u l=19.19u"
    expected = [".subckt res_rppd_5k_12_t3 TOP BOTTOM TRIM0 TRIM1 TRIM2 VSS"]
    for name, count, first, last in [("R1A", 9, "TOP", "TAP"), ("R1B", 3, "TAP", "BOTTOM"),
                                     ("RT0", 56, "TAP", "SW0"), ("RT1", 28, "TAP", "SW1"), ("RT2", 14, "TAP", "SW2")]:
        expected += chain_lines(name, count, first, last, size)
    for bit, width in enumerate(["1.08u", "2.16u", "4.32u"]):
        expected.append(f"XMT{bit} SW{bit} TRIM{bit} BOTTOM VSS sg13_lv_nmos w={width} l=0.3u ng=1")
    expected += [f"XDUMMY_1 VSS VSS VSS rppd {size}", f"XDUMMY_2 VSS VSS VSS rppd {size}", ".ends res_rppd_5k_12_t3"]
    assert trimmed.spice == "\n".join(expected) + "\n"
    assert [pin.name for pin in trimmed.pins] == ["TOP", "BOTTOM", "TRIM0", "TRIM1", "TRIM2", "VSS"]


# R is trimmed like the bandgap's R1, and S has two strings in parallel that end on the ground net
SMALL = {
    "w": 1, "l": 5,
    "ports": ["A", "B", "C", "G", "VSS"],
    "chains": [("RA", 3, "A", "T", "R"), ("RB", 2, "T", "B", "R"), ("RT", 2, "T", "SW", "R"),
               ("S1", 2, "C", "VSS", "S"), ("S2", 2, "C", "VSS", "S")],
    "switches": [("M1", "SW", "G", "B", 0.5)],
}


@pytest.fixture(scope="session")
def small(kit, tmp_path_factory):
    cell = Res(**SMALL, name="res_small", kit=kit)
    cell.write(tmp_path_factory.mktemp("res_small"))
    return cell


def test_network_netlist(small):
    size = "w=1u l=5u"
    expected = [".subckt res_small A B C G VSS",
                *chain_lines("RA", 3, "A", "T", size), *chain_lines("RB", 2, "T", "B", size), *chain_lines("RT", 2, "T", "SW", size),
                *chain_lines("S1", 2, "C", "VSS", size), *chain_lines("S2", 2, "C", "VSS", size),
                "XM1 SW G B VSS sg13_lv_nmos w=0.5u l=0.3u ng=1",
                f"XDUMMY_1 VSS VSS VSS rppd {size}", f"XDUMMY_2 VSS VSS VSS rppd {size}", ".ends res_small"]
    assert small.spice == "\n".join(expected) + "\n"


def test_network_placement_and_report(small):
    assert small.resistors == ["R", "S"]
    assert small.counts == [7, 4]
    # RA's odd unit takes the middle, so both centroids lie on the bank's centre
    assert small.order[0] == small.order[-1] == "dummy"
    assert small.order[len(small.order) // 2] == "RA"
    assert small.offsets == pytest.approx([0.0, 0.0])
    assert small.report[1:3] == ["res_small: resistor R, 7 units, centroid +0.000 pitches from the bank's centre",
                                 "res_small: resistor S, 4 units, centroid +0.000 pitches from the bank's centre"]
    assert re.fullmatch(r"res_small: 13 units at a 2 um pitch, \d+ Metal2 tracks above the bank and \d+ below, cell [0-9.]+ x [0-9.]+ um",
                        small.report[3])


def test_network_pins_and_labels(small):
    # ground is pinned on the ring only; T and SW are labelled without a pin
    assert sorted((pin.name, pin.layer) for pin in small.pins) == [("A", "Metal2"), ("B", "Metal2"), ("C", "Metal2"),
                                                                    ("G", "Metal1"), ("VSS", "Metal1")]
    layout, top = small.layout, small.top
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, set()).add((layout.get_info(index).layer, layout.get_info(index).datatype))
    assert set(labels) == {"A", "B", "C", "G", "VSS", "T", "SW"}
    assert not any(name.startswith(("RA_", "RB_", "RT_", "S1_", "S2_")) for name in labels)


def test_network_tracks_stay_narrow(small, kit):
    metal2 = small.layout.find_layer(*kit.layer("Metal2"))
    widths = [min(box.width(), box.height()) * small.layout.dbu for box in (shape.bbox() for shape in small.top.shapes(metal2).each())]
    assert widths and max(widths) < 0.39


def network(**changes):
    arguments = {key: (list(value) if isinstance(value, list) else value) for key, value in SMALL.items()}
    arguments.update(changes)
    return arguments


def replaced(key, index, item):
    items = list(SMALL[key])
    items[index] = item
    return items


@pytest.mark.parametrize("changes, problem", [
    ({"chains": SMALL["chains"] + [("RA", 2, "A", "T", "R")]}, "chain RA is given twice"),
    ({"chains": replaced("chains", 3, ("S1", 0, "C", "VSS", "S"))}, "chain S1: 0 units, fewer than 1"),
    ({"chains": replaced("chains", 3, ("S1", 2.0, "C", "VSS", "S"))}, "is not a whole number"),
    ({"chains": replaced("chains", 3, ("S1", 2, "C", "C", "S"))}, "starts and ends on net C"),
    ({"chains": replaced("chains", 3, ("S 1", 2, "C", "VSS", "S"))}, "chain name 'S 1' is not a plain identifier"),
    ({"chains": replaced("chains", 3, ("S1", 2, "C", "VSS"))}, "is not (name, units, first, last, resistor)"),
    ({"chains": []}, "one or more chains"),
    ({"chains": replaced("chains", 4, ("S2", 2, "C", "RA_1", "S"))}, "net RA_1 is also an inner node of chain RA"),
    ({"switches": [("RA_1", "SW", "G", "B", 0.5)]}, "switch RA_1 and chain RA both give instance XRA_1"),
    ({"switches": SMALL["switches"] * 2}, "switch M1 is given twice"),
    ({"ports": ["A", "B", "C", "G", "VSS", "D"]}, "port D is touched by no chain or switch"),
    ({"ports": ["A", "B", "C", "G", "VSS", "A"]}, "port A is given twice"),
    ({"ports": ["A", "B", "C", "G"]}, "VSS"),
    ({"chains": replaced("chains", 2, ("RT", 2, "T", "SX", "R"))}, "net SX is neither a port nor shared by two terminals"),
    ({"switches": SMALL["switches"] + [("M2", "SZ", "H", "B", 0.5)], "ports": SMALL["ports"] + ["H"]},
     "net SZ is neither a port nor shared by two terminals"),
    ({"switches": [("M1", "SW", "H", "B", 0.5)]}, "switch M1: gate H is not a port"),
    ({"switches": [("M1", "SW", "A", "B", 0.5)]}, "switch M1: gate A is a terminal of another chain or switch"),
    ({"switches": [("M1", "SW", "G", "SW", 0.5)]}, "drain and source on one net"),
    ({"switches": [("M1", "SW", "G", "B", 0.14)]}, "switch M1: w 0.14 um is outside the kit's range for sg13_lv_nmos (0.15 to 10 um)"),
    ({"switches": [("M1", "SW", "G", "B", 10.01)]}, "switch M1: w 10.01 um is outside"),
    ({"switches": [("M1", "SW", "G", "B", 0.255)]}, "multiple of 0.01 um"),
    ({"chains": [("R1", 1, "A", "B", "R1"), ("R2", 1, "C", "D", "R2"), ("R3", 1, "E", "F", "R3"),
                 ("R4", 1, "H", "I", "R4"), ("R5", 1, "J", "K", "R5")],
      "ports": ["A", "B", "C", "D", "E", "F", "H", "I", "J", "K", "VSS"], "switches": []},
     "resistor R4's centroid lies 2.00 pitches from the bank's centre, more than one"),
    ({"chains": [("R", res.MAX_UNITS - 1, "A", "B", "R")], "ports": ["A", "B", "VSS"], "switches": []}, "481 units in the bank, dummies included, more than 480"),
    ({"unit": "5k"}, "leave out unit"),
    ({"series": 4, "trim": 2}, "leave out series, trim"),
    ({"l": 0.49}, "l 0.49 um is outside 0.5 to 400 um"),
    ({"l": None}, "unit length l"),
])
def test_network_refused_before_klayout(kit, changes, problem):
    with pytest.raises(CellError) as error:
        Res(**network(**changes), name="res_small", kit=kit)
    assert problem in str(error.value)
    assert "\n" not in str(error.value)


def test_network_limits_just_inside(kit):
    chains, switches, ports, resistors = res.network(kit, [("R", res.MAX_UNITS - 2, "A", "B", "R")], [("M", "B", "G", "VSS", 0.15)],
                                                     ["A", "B", "G", "VSS"])
    assert Res._refuse_size(chains, 2.0) == res.MAX_UNITS
    assert switches[0].width == 0.15


def single_units(count):
    return {"w": 1, "l": 5, "chains": [(f"R{index}", 1, f"A{index}", f"B{index}", f"R{index}") for index in range(count)],
            "ports": [net for index in range(count) for net in (f"A{index}", f"B{index}")] + ["VSS"]}


def test_network_centroid_one_pitch_off_is_drawn(kit):
    # three single units put two resistors one pitch from the centre, four put two of them 1.5 pitches off
    cell = Res(**single_units(3), name="res_three", kit=kit)
    assert max(abs(offset) for offset in cell.offsets) == pytest.approx(1.0)
    with pytest.raises(CellError, match="centroid lies 1.50 pitches from the bank's centre"):
        Res(**single_units(4), name="res_four", kit=kit)


def test_network_needs_a_name(kit):
    with pytest.raises(CellError, match="a network needs a cell name"):
        Res(**SMALL, kit=kit)


def test_network_keywords_need_chains(kit):
    with pytest.raises(CellError, match="l, ports belong to a network"):
        Res(series=4, l=5, ports=["A"], kit=kit)


def write_network(folder, text):
    path = folder / "net.toml"
    path.write_text(text)
    return path


BANDGAP = Path(__file__).resolve().parents[1] / "designs" / "bandgap"


@pytest.mark.parametrize("text, problem", [
    ("w = 1\nl = [", "is not TOML"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\nchains = []\ncolour = 'red'\n", "unknown key 'colour'"),
    ("w = 1\nports = ['A', 'VSS']\nchains = []\n", "no 'l' given"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\nchains = 3\n", "chains is not an array of tables"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\nchains = [3]\n", "chains entry 1 is not a table"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\n[[chains]]\nname = 'R'\nunits = 2\nfirst = 'A'\nlast = 'VSS'\nresistor = 'R'\nkind = 'x'\n",
     "chains entry 1: unknown key 'kind'"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\n[[chains]]\nname = 'R'\nfirst = 'A'\nlast = 'VSS'\nresistor = 'R'\n", "chains entry 1: no 'units' given"),
    ("w = 1\nl = 5\nports = ['A', 'VSS']\nchains = []\n[[switches]]\nname = 'M'\n", "switches entry 1: no 'drain' given"),
])
def test_network_file_refused(tmp_path, text, problem):
    with pytest.raises(CellError, match=re.escape(problem)):
        res.read_network(write_network(tmp_path, text))


def test_network_file_missing(tmp_path):
    with pytest.raises(CellError, match="cannot be read"):
        res.read_network(tmp_path / "none.toml")


def test_network_file_not_text(tmp_path):
    path = tmp_path / "net.toml"
    path.write_bytes(b"w = '\xff'\n")
    with pytest.raises(CellError, match="is not TOML"):
        res.read_network(path)


def test_bandgap_network_matches_its_schematic(kit):
    arguments = res.read_network(BANDGAP / "bandgap_res.toml")
    chains, switches, ports, resistors = res.network(kit, arguments["chains"], arguments["switches"], arguments["ports"])
    assert sum(chain.count for chain in chains) == 217
    counts = {name: sum(chain.count for chain in chains if resistors[chain.resistor] == name) for name in resistors}
    assert counts == {"R1": 89, "R2": 26, "R4": 38, "RS4": 32, "RS5": 32}
    netlist = Res._netlist("bandgap_res", ports, chains, "rppd", 1.0, 19.0, switches)
    assert reduced(netlist) == reduced((BANDGAP / "bandgap_res.spice").read_text(), dummies=False)


def reduced(spice, dummies=True):
    """Ports, resistor strings as (end, end, units) with series units merged, and the other devices."""
    lines = [line.split() for line in spice.splitlines() if line.strip() and not line.startswith("*")]
    ports = lines[0][2:]
    strings = [(parts[1], parts[2], 1) for parts in lines if parts[0].startswith("X") and "rppd" in parts]
    if dummies:
        assert strings.count(("VSS", "VSS", 1)) == 2
        strings = [string for string in strings if string != ("VSS", "VSS", 1)]
    others = sorted(tuple(parts[1:]) for parts in lines if parts[0].startswith("X") and "rppd" not in parts)
    touched = {net for device in others for net in device[:4]}
    while True:
        ends = {}
        for index, (first, last, _) in enumerate(strings):
            ends.setdefault(first, []).append(index)
            ends.setdefault(last, []).append(index)
        inner = next((net for net, found in ends.items() if net not in ports and net not in touched and len(found) == 2), None)
        if inner is None:
            break
        one, other = (strings[index] for index in ends[inner])
        outer = [net for net in (*one[:2], *other[:2]) if net != inner]
        strings = [string for index, string in enumerate(strings) if index not in ends[inner]] + [(*sorted(outer), one[2] + other[2])]
    return ports, sorted(tuple(sorted(string[:2])) + (string[2],) for string in strings), others


def test_command_with_a_network_file(tmp_path):
    path = write_network(tmp_path, "\n".join([
        "w = 1", "l = 5", "ports = ['A', 'B', 'C', 'VSS']",
        "chains = [",
        "  { name = 'R', units = 2, first = 'A', last = 'B', resistor = 'R' },",
        "  { name = 'S', units = 2, first = 'C', last = 'B', resistor = 'S' },",
        "]", ""]))
    run = luc(tmp_path, "prim", "res", "--network", str(path), "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == ["net.gds", "net.pins.json", "net.spice"]
    assert "net: resistor S, 2 units, centroid +0.000 pitches from the bank's centre" in run.stdout


@pytest.mark.parametrize("arguments, problem", [
    (["--series", "4"], "--network takes the unit and the chains from its file; leave out --series"),
    (["--unit", "5k", "--trim", "2"], "leave out --unit, --trim"),
])
def test_network_command_refuses_other_options(tmp_path, arguments, problem):
    path = write_network(tmp_path, "w = 1\nl = 5\nports = ['A', 'B', 'VSS']\nchains = [{ name = 'R', units = 2, first = 'A', last = 'B', resistor = 'R' }]\n")
    work = tmp_path / "work"
    work.mkdir()
    run = luc(work, "prim", "res", "--network", str(path), *arguments, "--out", str(work / "out"), environment=without_klayout(tmp_path))
    assert_one_line_error(run, problem)
    assert list(work.iterdir()) == []


def test_network_command_refuses_a_bad_file_before_klayout(tmp_path):
    path = write_network(tmp_path, "w = 1\nl = 5\nports = ['A', 'B', 'VSS']\nchains = [{ name = 'R', units = 0, first = 'A', last = 'B', resistor = 'R' }]\n")
    work = tmp_path / "work"
    work.mkdir()
    run = luc(work, "prim", "res", "--network", str(path), "--out", str(work / "out"), environment=without_klayout(tmp_path))
    assert_one_line_error(run, "chain R: 0 units, fewer than 1")
    assert list(work.iterdir()) == []

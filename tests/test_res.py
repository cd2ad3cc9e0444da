import os
import re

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

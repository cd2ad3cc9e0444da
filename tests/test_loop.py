import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import assert_refused, figures, load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "loop.py"
CASES = Path(__file__).resolve().parent / "cases" / "loop"
MODELS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

loop = load_script(SCRIPT, "loop")


@pytest.fixture
def corner(tmp_path):
    """A run folder and the variables of the sign-off's tt corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = ["* tt"]
    for name, section in MODELS:
        assert (models / name).is_file(), f"the kit has no {models / name}"
        lines.append(f".lib {models / name} {section}")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", ".temp 27", ".param vdd=1.2"]
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SIGNOFF_NETLIST=str(CASES / "cells.spice"), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
                SIGNOFF_PROCESS="tt", SIGNOFF_SEED="")


def run_loop(variables, cell, bench, *probes, netlist=None, loads=()):
    if netlist:
        variables = dict(variables, SIGNOFF_NETLIST=str(CASES / netlist))
    command = [sys.executable, str(SCRIPT), "--cell", cell, "--bench", str(CASES / bench)]
    for probe in probes:
        command += ["--probe", probe]
    for load in loads:
        command += ["--load", load]
    return subprocess.run(command, cwd=ROOT, env=variables, capture_output=True, text=True, timeout=120)


def two_pole_loop(t0, first_pole_hz, second_pole_hz):
    """Unity crossover (Hz) and phase margin (deg) of T(s) = T0 / ((1 + s/p1) (1 + s/p2)).

    |T| = 1 gives (1 + x / f1^2) (1 + x / f2^2) = T0^2 with x = f^2, a quadratic in x.
    The margin is 180 - atan(f / f1) - atan(f / f2) at that frequency."""
    a = 1 / (first_pole_hz * second_pole_hz) ** 2
    b = 1 / first_pole_hz ** 2 + 1 / second_pole_hz ** 2
    c = 1 - t0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first_pole_hz) + math.atan(crossover / second_pole_hz))
    return crossover, margin


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


# Loop A of loop_normal: GA1 = 100 uS into RA1 = 1 MOhm and CA1 = 100 pF, the follower with a gain of 1, and
# GA2 = 100 uS into RA2 = 100 kOhm and CA2 = 0.5 pF. T0 = 100 * 10 = 1000, p1 = 1.5915 kHz, p2 = 3.1831 MHz, so
# fc = 1448.6 kHz and PM = 65.59 deg.
LOOP_A = (100e-6 * 1e6 * 100e-6 * 100e3, pole(1e6, 100e-12), pole(100e3, 0.5e-12))
# Loop B: GB1 = 50 uS, RB1 = 200 kOhm, CB1 = 50 pF, GB2 = 100 uS, RB2 = 100 kOhm, CB2 = 2 pF.
# T0 = 10 * 10 = 100, p1 = 15.915 kHz, p2 = 795.77 kHz, so fc = 994.34 kHz and PM = 39.59 deg.
LOOP_B = (50e-6 * 200e3 * 100e-6 * 100e3, pole(200e3, 50e-12), pole(100e3, 2e-12))


def test_hand_calculation():
    assert two_pole_loop(*LOOP_A) == pytest.approx((1448.6e3, 65.59), rel=1e-4)
    assert two_pole_loop(*LOOP_B) == pytest.approx((994.34e3, 39.59), rel=1e-4)


def test_two_loops_against_hand_calculation(corner):
    found = figures(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg=VA", "pm_b_deg=VB"))
    assert sorted(found) == sorted(["pm_deg", "pm_deg_fc_khz", "pm_deg_t0_db", "pm_b_deg", "pm_b_deg_fc_khz", "pm_b_deg_t0_db"])
    for figure, (t0, first, second) in (("pm_deg", LOOP_A), ("pm_b_deg", LOOP_B)):
        crossover, margin = two_pole_loop(t0, first, second)
        assert found[figure] == pytest.approx(margin, abs=0.5)
        assert found[f"{figure}_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
        assert found[f"{figure}_t0_db"] == pytest.approx(20 * math.log10(t0), abs=0.05)


def test_deck(corner):
    figures(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg=VA"))
    folder = Path(corner["SIGNOFF_DIR"])
    cells = (folder / "loop_cells.spice").read_text()
    assert ".subckt loop_normal VDD VSS VA VA_loopg\n" in cells
    assert "XMA DA VA_loopg SA SA sg13_lv_pmos w=2u l=1u ng=1\n" in cells
    assert "XMB DB VB SB SB\n+ sg13_lv_pmos w=2u l=1u ng=1\n" in cells
    assert "RA1 VA VSS 1meg\n" in cells
    deck = (folder / "loop.sp").read_text()
    assert "Xdut vdd 0 pm_deg_drive pm_deg_gate loop_normal\n" in deck
    assert "vprobe_pm_deg pm_deg_drive pm_deg_gate dc 0 ac 0\n" in deck
    assert "iprobe_pm_deg 0 pm_deg_drive dc 0 ac 0\n" in deck
    assert (folder / ".spiceinit").read_text().count("osdi ") == 4


def test_probed_port(corner):
    found = figures(run_loop(corner, "loop_port", "bench_port.sp", "pm_deg=VA", netlist="port.spice"))
    crossover, margin = two_pole_loop(*LOOP_A)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["pm_deg_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert "Xdut vdd 0 va pm_deg_gate loop_port\n" in (Path(corner["SIGNOFF_DIR"]) / "loop.sp").read_text()


def test_loaded_gate_side(corner):
    """With a large gate on the probed net the probe's current run counts, and T must equal the return ratio of GA1."""
    found = figures(run_loop(corner, "loop_loaded", "bench_loaded.sp", "pm_deg=VA"))

    # the control of GA1 cut from NA above 1 Hz, and driven from VTEST
    folder = Path(corner["SIGNOFF_DIR"])
    text = (CASES / "cells.spice").read_text()
    block = re.search(r"(?ms)^\.subckt loop_loaded .*?^\.ends loop_loaded$", text)[0]
    cut = block.replace("GA1 VSS VA NA VSS 100u\n",
                        "GA1 VSS VA NX VSS 100u\nLCUT NA NX 1e9\nCCUT NX TEST 1\nVTEST TEST VSS dc 0 ac 1\n")
    assert cut != block
    (folder / "reference_cells.spice").write_text(cut + "\n")
    (folder / "reference.sp").write_text("\n".join([
        "* return ratio of GA1 in loop_loaded", f".include {folder / 'header.spice'}", ".include reference_cells.spice",
        "Vdd vdd 0 {vdd}", "Xdut vdd 0 loop_loaded", ".control", "set wr_singlescale", "set numdgt=15",
        "ac dec 40 1 1e9", "wrdata reference.data v(xdut.na) v(xdut.nx)", ".endc", ".end"]) + "\n")
    loop.write_spiceinit(folder, os.environ["PDK_ROOT"])
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    frequencies, ratio = [], []
    for line in (folder / "reference.data").read_text().splitlines():
        values = [float(word) for word in line.split()]
        frequencies.append(values[0])
        ratio.append(-complex(values[1], values[2]) / complex(values[3], values[4]))
    reference = loop.judge(frequencies, ratio)

    assert found["pm_deg"] == pytest.approx(reference.margin_deg, abs=0.2)
    assert found["pm_deg_fc_khz"] == pytest.approx(reference.crossover_hz / 1e3, rel=0.002)
    assert found["pm_deg_t0_db"] == pytest.approx(reference.t0_db, abs=0.01)
    # CA1 alone would give a first pole at 159 kHz and a crossover at 49 MHz
    assert found["pm_deg_fc_khz"] < 0.5 * two_pole_loop(1000, pole(1e6, 1e-12), pole(100e3, 0.1e-12))[0] / 1e3


def test_inverted_loop(corner):
    run = run_loop(corner, "loop_inverted", "bench_inverted.sp", "pm_deg=VA")
    found = figures(run)
    assert found["pm_deg"] == -180
    assert found["pm_deg_t0_db"] == pytest.approx(60, abs=0.05)
    assert "positive feedback" in run.stderr


def test_loop_below_unity(corner):
    run = run_loop(corner, "loop_weak", "bench_weak.sp", "pm_deg=VA")
    found = figures(run)
    assert found["pm_deg"] == -180
    assert "pm_deg_fc_khz" not in found
    assert found["pm_deg_t0_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert "below 1" in run.stderr


@pytest.mark.parametrize("probe, problem", [
    ("pm_deg=NOSUCH", "NOSUCH is no net of loop_normal"),
    ("pm_deg=NA", "no MOS gate and no load of loop_normal"),
])
def test_net_refused(corner, probe, problem):
    assert_refused(run_loop(corner, "loop_normal", "bench_normal.sp", probe), problem)


def grouped_follower(folder):
    """cells.spice with loop A's follower in loop_normal moved into a subcircuit whose gate is its middle port."""
    text = (CASES / "cells.spice").read_text()
    grouped = text.replace("XMA DA VA SA SA sg13_lv_pmos w=2u l=1u ng=1\n", "XFA DA VA SA follower\n", 1)
    assert grouped != text
    grouped += "\n.subckt follower D G S\nXM D G S S sg13_lv_pmos w=2u l=1u ng=1\n.ends follower\n"
    (folder / "grouped.spice").write_text(grouped)
    return folder / "grouped.spice"


def test_load_against_hand_calculation(corner, tmp_path):
    netlist = grouped_follower(tmp_path)
    found = figures(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg=VA", netlist=netlist,
                             loads=["follower:G"]))
    crossover, margin = two_pole_loop(*LOOP_A)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["pm_deg_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert "XFA DA VA_loopg SA follower\n" in (Path(corner["SIGNOFF_DIR"]) / "loop_cells.spice").read_text()


@pytest.mark.parametrize("loads, problem", [
    ([], "no MOS gate and no load of loop_normal"),
    (["follower:S"], "no MOS gate and no load of loop_normal"),
    (["follower:X"], "--load follower:X: .subckt follower in"),
    (["buffer:G"], "holds no .subckt buffer"),
    (["follower"], "'follower' is not CELL:PORT"),
    (["follower:"], "'follower:' is not CELL:PORT"),
    ([":G"], "':G' is not CELL:PORT"),
    (["follower:G:S"], "'follower:G:S' is not CELL:PORT"),
])
def test_load_refused(corner, tmp_path, loads, problem):
    netlist = grouped_follower(tmp_path)
    assert_refused(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg=VA", netlist=netlist, loads=loads),
                   problem)


@pytest.mark.parametrize("netlist, problem", [
    ("unterminated.spice", ".subckt loop_normal has no .ends"),
    ("truncated.spice", "XMA has 2 nodes, but a MOS needs 4"),
    ("port.spice", "holds no .subckt loop_normal"),
    ("no_such_file.spice", "cannot read SIGNOFF_NETLIST"),
    ("unknown_model.spice", "ngspice: "),
])
def test_garbled_netlist(corner, netlist, problem):
    assert_refused(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg=VA", netlist=netlist), problem)


def test_missing_variable(corner):
    variables = {key: value for key, value in corner.items() if key != "SIGNOFF_HEADER"}
    assert_refused(run_loop(variables, "loop_normal", "bench_normal.sp", "pm_deg=VA"), "SIGNOFF_HEADER is not set")


def test_missing_bench(corner):
    assert_refused(run_loop(corner, "loop_normal", "no_such_bench.sp", "pm_deg=VA"), "cannot read the bench")


def test_bad_probe(corner):
    assert_refused(run_loop(corner, "loop_normal", "bench_normal.sp", "pm_deg"), "FIGURE=NET")


NETLIST = """\
.SUBCKT top VDD VSS
+ OUT wi=16u
MP1 OUT vbp VDD VDD pmos_model w=1u l=1u
XMN1 OUT VBP VSS VSS SG13_LV_NMOS w = 1u l=1u
XA1 VBP inp OUT VDD VSS ota
CP VBP VSS 1f
.ENDS top
"""


def test_netlist_edit():
    probe = loop.Probe("pm_deg", "VBP")
    cells, port_count = loop.probe_netlist(NETLIST, "TOP", [probe], "test")
    assert port_count == 3
    assert probe.port is None
    assert cells == """\
.SUBCKT top VDD VSS OUT vbp vbp_loopg wi=16u
MP1 OUT vbp_loopg VDD VDD pmos_model w=1u l=1u
XMN1 OUT vbp_loopg VSS VSS SG13_LV_NMOS w=1u l=1u
XA1 VBP inp OUT VDD VSS ota
CP VBP VSS 1f
.ENDS top
"""


def test_netlist_short_m_line():
    with pytest.raises(loop.LoopError, match="MP1 has 3 nodes and a model"):
        loop.probe_netlist(NETLIST.replace("MP1 OUT vbp VDD VDD", "MP1 OUT vbp VDD"), "top", [loop.Probe("pm_deg", "VBP")], "test")


GROUPED = """\
.subckt top VDD VSS OUT
XSRC N1 N2 vbp VDD sources
XCOPY VBP4
+ N3 VDD COPIES
XMN1 OUT VBP VSS VSS sg13_lv_nmos w=1u l=1u
XA1 N1 VBP VDD VSS amplifier
XA2 VBP VBP4 VDD VSS amplifier
.ends top
.subckt sources OUT1 OUT2 G S
XM1 OUT1 G S S sg13_lv_pmos w=1u l=1u
XM2 OUT2 G S S sg13_lv_pmos w=1u l=1u
.ends sources
.SUBCKT Copies G D S
XM1 D G S S sg13_lv_pmos w=1u l=1u
.ENDS Copies
.subckt amplifier IN OUT VDD VSS
.ends amplifier
"""


def grouped_probes():
    return [loop.Probe("pm_deg", "VBP"), loop.Probe("pm_a2_deg", "vbp4")]


@pytest.mark.parametrize("loads", [
    [loop.Load("sources", "G"), loop.Load("copies", "g"), loop.Load("amplifier", "IN")],
    [loop.Load("amplifier", "IN"), loop.Load("COPIES", "G"), loop.Load("sources", "g")],
])
def test_loads_moved(loads):
    """XSRC's gate port is the third of four, and XA1's OUT on VBP is no load, while XA2's IN is."""
    cells, port_count = loop.probe_netlist(GROUPED, "top", grouped_probes(), "test", loads)
    assert port_count == 3
    assert cells == """\
.subckt top VDD VSS OUT vbp vbp_loopg VBP4 VBP4_loopg
XSRC N1 N2 vbp_loopg VDD sources
XCOPY VBP4_loopg N3 VDD COPIES
XMN1 OUT vbp_loopg VSS VSS sg13_lv_nmos w=1u l=1u
XA1 N1 VBP VDD VSS amplifier
XA2 vbp_loopg VBP4 VDD VSS amplifier
.ends top
""" + GROUPED.split(".ends top\n")[1]


def test_load_beside_mos_gate():
    """Without a load on VBP the MOS gate alone moves, and without either the probe is refused."""
    cells, _ = loop.probe_netlist(GROUPED, "top", [loop.Probe("pm_deg", "VBP")], "test", [loop.Load("copies", "G")])
    assert "XSRC N1 N2 vbp VDD sources\n" in cells
    assert "XMN1 OUT vbp_loopg VSS VSS sg13_lv_nmos w=1u l=1u\n" in cells
    without = GROUPED.replace("XMN1 OUT VBP VSS VSS sg13_lv_nmos w=1u l=1u\n", "")
    with pytest.raises(loop.LoopError, match="no MOS gate and no load of top in test is on vbp"):
        loop.probe_netlist(without, "top", [loop.Probe("pm_deg", "VBP")], "test", [loop.Load("copies", "G")])


@pytest.mark.parametrize("netlist, load, problem", [
    (GROUPED, loop.Load("mirror", "G"), "--load mirror:G: test holds no .subckt mirror"),
    (GROUPED, loop.Load("sources", "D"), "--load sources:D: .subckt sources in test has no port D"),
    (GROUPED.replace(".subckt sources OUT1 OUT2 G S", ".subckt sources OUT1 G G S"), loop.Load("sources", "G"),
     ".subckt sources in test has 2 ports named G"),
    (GROUPED.replace("XSRC N1 N2 vbp VDD sources", "XSRC N1 vbp VDD sources"), loop.Load("sources", "G"),
     "test: XSRC has 3 nodes, but sources has 4 ports"),
    (GROUPED.replace("XSRC N1 N2 vbp VDD sources", "XSRC N1 N2 N3 vbp VDD sources"), loop.Load("sources", "G"),
     "test: XSRC has 5 nodes, but sources has 4 ports"),
])
def test_load_netlist_refused(netlist, load, problem):
    with pytest.raises(loop.LoopError, match=re.escape(problem)):
        loop.probe_netlist(netlist, "top", grouped_probes(), "test", [load])


GRID = [10 ** (step / 40) for step in range(9 * 40 + 1)]


def linear(knots, x):
    """The value at x of a line through knots given as (x, value)."""
    for (x0, y0), (x1, y1) in zip(knots, knots[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(x)


def shaped(knots_db, knots_deg):
    """T on GRID with gain and phase linear in log10 f between knots."""
    return [10 ** (linear(knots_db, math.log10(f)) / 20) * cmath.exp(1j * math.radians(linear(knots_deg, math.log10(f))))
            for f in GRID]


# |T| crosses 1 downwards at 10^3.23 Hz, upwards at 10^4.6417 Hz and downwards again at 10^5.43 Hz, each between
# two points of GRID and inside one straight piece of gain and of phase.
CROSSINGS_DB = [(0, 30), (2, 12.3), (4, -7.7), (5, 4.3), (7, -15.7), (9, -60)]


@pytest.mark.parametrize("knots_deg, worst", [
    ([(0, 0), (2, -150), (3.5, -150), (4, -130), (5.2, -130), (5.3, -120), (9, -170)], 3.23),
    ([(0, 0), (2, -120), (3.5, -120), (4, -130), (5.2, -130), (5.3, -150), (9, -170)], 5.43),
])
def test_worst_crossing(knots_deg, worst):
    verdict = loop.judge(GRID, shaped(CROSSINGS_DB, knots_deg))
    assert verdict.crossover_hz == pytest.approx(10 ** worst, rel=1e-9)
    assert verdict.margin_deg == pytest.approx(180 + linear(knots_deg, worst), abs=1e-9)
    assert verdict.margin_deg < 30
    assert verdict.reason == ""


def single_pole(t0, pole_hz, phase_deg=0.0):
    return [t0 * cmath.exp(1j * math.radians(phase_deg)) / (1 + 1j * f / pole_hz) for f in GRID]


@pytest.mark.parametrize("stop_gain, decided", [(0.999, True), (1.001, False)])
def test_gain_at_sweep_end(stop_gain, decided):
    ratio = single_pole(1e6, 1e3)
    ratio = [value * stop_gain / abs(ratio[-1]) for value in ratio]
    if decided:
        verdict = loop.judge(GRID, ratio)
        assert verdict.crossover_hz == pytest.approx(1e9, rel=1e-3)
        assert verdict.margin_deg == pytest.approx(90, abs=0.01)
    else:
        with pytest.raises(loop.LoopError, match="beyond the sweep"):
            loop.judge(GRID, ratio)


@pytest.mark.parametrize("phase_deg", [-89.5, -90.5])
def test_sign_at_lowest_frequency(phase_deg):
    verdict = loop.judge(GRID, single_pole(1e3, 1e3, phase_deg))
    if phase_deg > -90:
        crossover = 1e3 * math.sqrt(1e3 ** 2 - 1)
        assert verdict.crossover_hz == pytest.approx(crossover, rel=1e-3)
        assert verdict.margin_deg == pytest.approx(180 + phase_deg - math.degrees(math.atan(crossover / 1e3)), abs=1e-3)
        assert verdict.reason == ""
    else:
        assert verdict.margin_deg == -180
        assert "positive feedback" in verdict.reason


def test_no_crossing():
    verdict = loop.judge(GRID, single_pole(0.9, 1e3))
    assert verdict.margin_deg == -180
    assert verdict.crossover_hz is None
    assert verdict.t0_db == pytest.approx(20 * math.log10(0.9), abs=1e-3)


@pytest.mark.parametrize("step_deg, decided", [(119, True), (121, False)])
def test_phase_step(step_deg, decided):
    ratio = [value * (cmath.exp(-1j * math.radians(step_deg)) if f > 10 else 1)
             for f, value in zip(GRID, single_pole(1e3, 1e3))]
    if decided:
        crossover = 1e3 * math.sqrt(1e3 ** 2 - 1)
        assert loop.judge(GRID, ratio).margin_deg == pytest.approx(180 - 119 - math.degrees(math.atan(crossover / 1e3)), abs=1e-3)
    else:
        with pytest.raises(loop.LoopError, match="undecided"):
            loop.judge(GRID, ratio)


def probe_runs(driver, gate, transconductance, driver_first):
    """V at the probe's + node and I through its source from + to -, in the voltage run and in the current run.

    The current into the circuit is Yd vd + gm vg at the driver node and Yg vg at the gate node."""
    if driver_first:
        own_plus, other_plus, own_minus, other_minus = driver, transconductance, gate, 0
    else:
        own_plus, other_plus, own_minus, other_minus = gate, 0, driver, transconductance
    total = own_plus + other_plus + own_minus + other_minus
    runs = []
    for source, injected in ((1, 0), (0, 1)):
        plus = (injected + (other_plus + own_minus) * source) / total
        minus = plus - source
        runs.append(([plus], [own_minus * minus + other_minus * plus]))
    return runs


@pytest.mark.parametrize("driver_first", [True, False])
def test_tian_formula(driver_first):
    driver, gate, gm = complex(2e-6, 3e-6), complex(0.5e-6, 4e-6), 1e-3
    voltage_run, current_run = probe_runs(driver, gate, gm, driver_first)
    assert loop.return_ratio(voltage_run, current_run)[0] == pytest.approx(gm / (driver + gate), rel=1e-9)

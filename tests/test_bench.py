import math

import numpy as np
import pytest

from slimcopy import bench
from slimcopy.errors import MissingVectorError, SignalError
from slimcopy.rawfile import Plot

FREQUENCY = np.logspace(2, 10, 801)
MEMCELL = """.subckt sc_memcell bus gate amp vcn phi vss
xm1 drain1 gate vss vss sg13_hv_nmos w=8u l=2u ng=2
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends sc_memcell"""


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(dc_gain, pole1, pole2):
    # |T| = 1 solved as a quadratic in (f/pole)^2
    a, b = 1 / pole1**2, 1 / pole2**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain**2))) / (2 * a * b)
    unity = math.sqrt(square)
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


# PHASE MARGIN

def test_known_second_order_loop():
    margin, unity = bench.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e4, 1e7))
    expected_margin, expected_unity = two_pole_margin(1000, 1e4, 1e7)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 50 < margin < 54


def test_known_well_damped_loop():
    margin, _ = bench.phase_margin(FREQUENCY, two_pole(FREQUENCY, 100, 1e4, 1e8))
    assert margin == pytest.approx(two_pole_margin(100, 1e4, 1e8)[0], abs=0.1)
    assert margin > 80


def test_sweep_in_either_order():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    forward = bench.phase_margin(FREQUENCY, gain)
    backward = bench.phase_margin(FREQUENCY[::-1], gain[::-1])
    assert forward == pytest.approx(backward)


def test_positive_feedback_is_refused():
    with pytest.raises(SignalError, match="negative feedback"):
        bench.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e4, 1e7))


def test_worst_of_two_crossings():
    # A resonance that lifts the gain back above unity gives a second, worse crossing.
    s = 2j * np.pi * FREQUENCY
    peak = 2 * np.pi * 1e8
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e9) / (1 + s / (peak * 30) + (s / peak) ** 2)
    first = bench.phase_margin(FREQUENCY[FREQUENCY < 5e7], gain[FREQUENCY < 5e7])
    margin, unity = bench.phase_margin(FREQUENCY, gain)
    assert first[0] > 80
    assert unity > 1e8
    assert margin < 30


# NULL DOUBLE INJECTION

@pytest.mark.parametrize("forward", [True, False])
def test_bilateral_network(forward):
    # A transconductance from x to y with loads on both sides has loop gain gm (Zx || Zy).
    s = 2j * np.pi * FREQUENCY
    gm = 1e-3
    zx = 1 / (1 / 50e3 + s * 2e-12)
    zy = 1 / (1 / 200e3 + s * 0.5e-12)
    if not forward:
        zx, zy = zy, zx
    voltage_x = 1 / (zy * (gm + 1 / zy + 1 / zx))
    voltage_y = voltage_x - 1
    joined = 1 / (1 / zx + gm + 1 / zy)
    probe_current = joined * (gm + 1 / zy)

    gain = bench.middlebrook(voltage_x, voltage_y, probe_current)
    assert np.allclose(gain, gm * zx * zy / (zx + zy), rtol=1e-9)


def test_runs_combined_by_probe_name():
    s = 2j * np.pi * FREQUENCY
    gm, zx, zy = 1e-3, 1 / (1 / 50e3 + s * 2e-12), 1 / (1 / 200e3 + s * 0.5e-12)
    voltage_x = 1 / (zy * (gm + 1 / zy + 1 / zx))
    joined = 1 / (1 / zx + gm + 1 / zy)
    names = ["frequency", "v(gm_x)", "v(gm_y)", "i(vgm)"]
    voltage_run = ac_plot(names, [FREQUENCY, voltage_x, voltage_x - 1, np.zeros_like(s)])
    current_run = ac_plot(names, [FREQUENCY, joined, joined, joined * (gm + 1 / zy)])
    frequency, gain = bench.loop_gain_from_runs(voltage_run, current_run, "gm")
    assert np.allclose(gain, gm * zx * zy / (zx + zy))


def ac_plot(names, columns):
    return Plot(
        title="bench test",
        name="AC Analysis",
        flags=("complex",),
        names=names,
        types=["frequency"] + ["voltage"] * (len(names) - 1),
        data=np.column_stack(columns).astype(complex),
    )


# BAD INPUT

def test_missing_vector():
    names = ["frequency", "v(gm_x)", "i(vgm)"]
    run = ac_plot(names, [FREQUENCY, np.ones_like(FREQUENCY), np.ones_like(FREQUENCY)])
    with pytest.raises(MissingVectorError):
        bench.loop_gain_from_runs(run, run, "gm")


def test_empty_sweep():
    with pytest.raises(SignalError):
        bench.phase_margin(np.array([]), np.array([]))


def test_gain_below_unity_from_the_start():
    with pytest.raises(SignalError, match="below unity"):
        bench.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 1e7))


def test_sweep_ends_above_unity():
    with pytest.raises(SignalError, match="still"):
        bench.phase_margin(FREQUENCY[:300], two_pole(FREQUENCY[:300], 1000, 1e4, 1e7))


def test_non_finite_gain():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    gain[400] = np.nan
    with pytest.raises(SignalError, match="non-finite"):
        bench.phase_margin(FREQUENCY, gain)


# NETLIST

def test_missing_cell_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(MEMCELL + "\n")
    with pytest.raises(bench.LoopError, match="sc_pbias"):
        bench.netlist_cells(path)


def test_continuation_lines_and_comments():
    block = ".subckt cell a b\nxm1 a b vss vss sg13_hv_nmos ; storage\n+ w=1u l=1u\n.ends cell"
    lines = bench.logical_lines(block)
    assert lines[1] == "xm1 a b vss vss sg13_hv_nmos w=1u l=1u"
    assert [index for index, _ in bench.mos_lines(lines)] == [1]
    assert list(bench.subcircuits(block + "\n")) == ["cell"]


def fake_operating_point(table):
    def run(folder, deck, text):
        assert "op" in text.split(".control")[1].split()
        (folder / f"{deck[:-3]}.txt").write_text(table)
        return ""
    return run


def test_nodesets_take_every_circuit_node(monkeypatch, tmp_path):
    table = ("bm_x = 1.550841e+00\nxdut.xampm.d3 = 2.5e+00\nvdd#branch = -1.2e-03\n"
             "n.xdut.xampm.xabc.nsg13_hv_nmos#bi = 3.46e-13\nn.xdut.xrab.nr1#flow(b_re1) = 9.2e-14\n")
    monkeypatch.setattr(bench, "run_ngspice", fake_operating_point(table))
    assert bench.nodesets(tmp_path, "case_op", ["* deck"]) == [".nodeset v(bm_x)=1.550841",
                                                                ".nodeset v(xdut.xampm.d3)=2.5"]


def test_operating_point_without_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_ngspice", fake_operating_point("vdd#branch = -1.2e-03\n"))
    with pytest.raises(bench.LoopError):
        bench.nodesets(tmp_path, "case_op", ["* deck"])


def test_warm_control_turns_the_direct_iteration_back_on():
    lines = bench.control_lines(["gm"], "case", warm=True)
    assert lines[:2] == [".control", "option noopiter=0"]
    assert "option noopiter=0" not in bench.control_lines(["gm"], "case")


def test_operating_point_with_an_unreadable_value_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_ngspice", fake_operating_point("bm_x = nan\n"))
    with pytest.raises(bench.LoopError):
        bench.nodesets(tmp_path, "case_op", ["* deck"])

import math

import numpy as np
import pytest

from slimcopy import loop
from slimcopy.errors import MissingVectorError, SignalError
from slimcopy.rawfile import Plot

FREQUENCY = np.logspace(2, 10, 801)
MEMCELL = """.subckt sc_memcell bus gate amp phi vss vdd vbp
xm1 drain1 gate vss vss sg13_hv_nmos w=8u l=2u ng=2
xmc bus boost drain1 vss sg13_hv_nmos w=30u l=1u ng=2
xmf vss drain1 shift shift sg13_hv_pmos w=10u l=1u ng=1
xmfs shift vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1
xmb boost shift vss vss sg13_hv_nmos w=0.5u l=5.5u ng=1
xmbs boost vbp vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1
xcm amp gate cap_cmim w=11.5u l=11.5u
.ends sc_memcell"""
MEMCELL_PLAIN = """.subckt sc_memcell bus gate amp vcn phi vss
xm1 drain1 gate vss vss sg13_hv_nmos w=8u l=2u ng=2
xmc bus vcn drain1 vss sg13_hv_nmos w=60u l=2u ng=4
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends sc_memcell"""
MILLER = """.subckt sc_miller gate amp phi vcn vcl vdd vss
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xm4c amp vcl drain4 vdd sg13_hv_pmos w=40u l=0.5u ng=4
xm5 amp phi g4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xc4 g4 vdd cap_cmim w=28.3u l=28.3u
.ends sc_miller"""
MILLER_PLATE = """.subckt sc_miller gate amp phi phid vcn vcl vdd vss
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3
xm3c d3 vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xm4c d3 vcl drain4 vdd sg13_hv_pmos w=40u l=0.5u ng=4
xm5 d3 phi g4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xc4 g4 vdd cap_cmim w=28.3u l=28.3u
xmpr amp phid vcn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmph amp phid d3 vdd sg13_hv_pmos w=1u l=0.4u ng=1
.ends sc_miller"""

MILLER_TRACKED = """.subckt sc_miller gate amp phi phid vb6 vbp vcp vcn vcl vdd vss
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3
xm3c amp vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=2
xm4c amp vcl drain4 vdd sg13_hv_pmos w=8u l=0.5u ng=1
xc4 g4 vdd cap_cmim w=31.6u l=31.6u
xm6 y vb6 amp vss sg13_hv_nmos w=2u l=1u ng=1
xmib drainib vbp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
xmibc y vcp drainib vdd sg13_hv_pmos w=2u l=1u ng=1
xm5n g4 phi y vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm5p g4 phib y vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xinvn phib phi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xinvp phib phi vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xsb1 y phi sbmid vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xsb2 sbmid phid amp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xwg4 g4 vss cparasitic c=0.3f
.ends sc_miller"""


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
    margin, unity = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e4, 1e7))
    expected_margin, expected_unity = two_pole_margin(1000, 1e4, 1e7)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 50 < margin < 54


def test_known_well_damped_loop():
    margin, _ = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 100, 1e4, 1e8))
    assert margin == pytest.approx(two_pole_margin(100, 1e4, 1e8)[0], abs=0.1)
    assert margin > 80


def test_sweep_in_either_order():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    forward = loop.phase_margin(FREQUENCY, gain)
    backward = loop.phase_margin(FREQUENCY[::-1], gain[::-1])
    assert forward == pytest.approx(backward)


def test_positive_feedback_is_refused():
    with pytest.raises(SignalError, match="negative feedback"):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e4, 1e7))


def test_worst_of_two_crossings():
    # A resonance that lifts the gain back above unity gives a second, worse crossing.
    s = 2j * np.pi * FREQUENCY
    peak = 2 * np.pi * 1e8
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e9) / (1 + s / (peak * 30) + (s / peak) ** 2)
    first = loop.phase_margin(FREQUENCY[FREQUENCY < 5e7], gain[FREQUENCY < 5e7])
    margin, unity = loop.phase_margin(FREQUENCY, gain)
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

    gain = loop.middlebrook(voltage_x, voltage_y, probe_current)
    assert np.allclose(gain, gm * zx * zy / (zx + zy), rtol=1e-9)


def test_runs_combined_by_probe_name():
    s = 2j * np.pi * FREQUENCY
    gm, zx, zy = 1e-3, 1 / (1 / 50e3 + s * 2e-12), 1 / (1 / 200e3 + s * 0.5e-12)
    voltage_x = 1 / (zy * (gm + 1 / zy + 1 / zx))
    joined = 1 / (1 / zx + gm + 1 / zy)
    names = ["frequency", "v(gm_x)", "v(gm_y)", "i(vgm)"]
    voltage_run = ac_plot(names, [FREQUENCY, voltage_x, voltage_x - 1, np.zeros_like(s)])
    current_run = ac_plot(names, [FREQUENCY, joined, joined, joined * (gm + 1 / zy)])
    frequency, gain = loop.loop_gain_from_runs(voltage_run, current_run, "gm")
    assert np.allclose(gain, gm * zx * zy / (zx + zy))


def ac_plot(names, columns):
    return Plot(
        title="loop test",
        name="AC Analysis",
        flags=("complex",),
        names=names,
        types=["frequency"] + ["voltage"] * (len(names) - 1),
        data=np.column_stack(columns).astype(complex),
    )


# WORST OF THE CASES

@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_in_either_order(order):
    results = [
        ("gm", "phi1", 30, 77.0, 1e7),
        ("tm", "phi1", 30, 61.0, 1e7),
        ("ds", "phi1", 70, 48.0, 2e8),
        ("ds", "phi1", 50, 52.0, 2e8),
    ][::order]
    assert loop.figures(results) == {"pm_track_deg": 61.0, "pm_hold_deg": 48.0}


@pytest.mark.parametrize("order", [1, -1])
def test_booster_figure_takes_the_worst_in_either_order(order):
    results = [
        ("gm", "phi1", 30, 40.0, 1e7),
        ("bm", "phi1", 30, 72.0, 3e7),
        ("bs", "phi1", 70, 64.0, 3e7),
        ("ds", "phi1", 70, 48.0, 2e8),
    ][::order]
    assert loop.booster_figures(results) == {"pm_booster_deg": 64.0}
    assert loop.figures(results) == {"pm_track_deg": 40.0, "pm_hold_deg": 48.0}


def test_booster_figure_needs_a_booster_loop():
    with pytest.raises(loop.LoopError, match="booster"):
        loop.booster_figures([("gm", "phi1", 30, 77.0, 1e7), ("ds", "phi1", 70, 48.0, 2e8)])


def test_figures_need_both_loops():
    with pytest.raises(loop.LoopError):
        loop.figures([("gm", "phi1", 30, 77.0, 1e7)])


# NETLIST EDITS

def test_memcell_break_moves_the_switch_pin():
    text = loop.broken_memcell(MEMCELL)
    assert text.splitlines()[0] == ".subckt sc_memcell_loop bus gate amp phi vss vdd vbp gate_sw boost boost_c"
    assert "xms bus phi gate_sw vss" in text
    assert "xm1 drain1 gate vss vss" in text


def test_memcell_break_moves_the_cascode_gate():
    text = loop.broken_memcell(MEMCELL)
    assert "xmc bus boost_c drain1 vss" in text
    assert "xmb boost shift vss vss" in text
    assert "xmbs boost vbp vdd vdd" in text


def test_cascode_on_a_bias_port_is_refused():
    with pytest.raises(loop.LoopError, match="no booster"):
        loop.broken_memcell(MEMCELL_PLAIN)


def test_extracted_fingers_all_move():
    # An extracted cell lists each finger, with drain and source in either order
    fingers = MEMCELL.replace("xmc bus boost drain1 vss sg13_hv_nmos w=30u l=1u ng=2",
                              "X1 drain1 boost bus vss sg13_hv_nmos w=15u l=1u\nX8 bus boost drain1 vss sg13_hv_nmos w=15u l=1u")
    assert fingers != MEMCELL
    text = loop.broken_memcell(fingers)
    assert "X1 drain1 boost_c bus vss" in text
    assert "X8 bus boost_c drain1 vss" in text


def test_bus_devices_with_two_gates_are_refused():
    doubled = MEMCELL.replace(".ends", "xmc2 bus vcn drain1 vss sg13_hv_nmos w=30u l=1u ng=2\n.ends")
    with pytest.raises(loop.LoopError, match="cascode on the bus"):
        loop.broken_memcell(doubled)


def test_miller_break_moves_the_t4_gate():
    text = loop.broken_miller(MILLER)
    assert text.splitlines()[0] == ".subckt sc_miller_loop gate amp phi vcn vcl vdd vss g4 g4_t4"
    assert "xm4 drain4 g4_t4 vdd vdd" in text
    assert "xm5 amp phi g4 vss" in text
    assert "xc4 g4 vdd" in text


def test_miller_break_with_switched_plate():
    text = loop.broken_miller(MILLER_PLATE)
    assert text.splitlines()[0] == ".subckt sc_miller_loop gate amp phi phid vcn vcl vdd vss g4 g4_t4"
    assert "xm4 drain4 g4_t4 vdd vdd" in text
    assert "xm5 d3 phi g4 vss" in text
    assert "xmph amp phid d3 vdd" in text


def test_miller_break_on_the_tracked_load():
    text = loop.broken_miller(MILLER_TRACKED)
    assert text.splitlines()[0] == ".subckt sc_miller_loop gate amp phi phid vb6 vbp vcp vcn vcl vdd vss g4 g4_t4"
    assert "xm4 drain4 g4_t4 vdd vdd" in text
    assert text.count("g4_t4") == 2
    assert "xm5n g4 phi y vss" in text
    assert "xm5p g4 phib y vdd" in text
    assert "xc4 g4 vdd" in text
    assert "xm6 y vb6 amp vss" in text


def test_miller_break_with_reversed_plates():
    text = loop.broken_miller(MILLER_TRACKED.replace("xc4 g4 vdd", "xc4 vdd g4"))
    assert "xm4 drain4 g4_t4 vdd vdd" in text
    assert "xc4 vdd g4" in text


def test_miller_without_a_holding_capacitor_is_refused():
    with pytest.raises(loop.LoopError, match="capacitor"):
        loop.broken_miller(MILLER_TRACKED.replace("xc4 g4 vdd", "xc4 g4 vss"))


def test_second_device_on_the_gate_line_is_refused():
    doubled = MILLER_TRACKED.replace(".ends", "xm4b drain4 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=2\n.ends")
    with pytest.raises(loop.LoopError, match="gated by g4"):
        loop.broken_miller(doubled)


def test_two_switches_on_one_phase_are_refused():
    doubled = MEMCELL.replace(".ends", "xms2 bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1\n.ends")
    with pytest.raises(loop.LoopError, match="one device"):
        loop.broken_memcell(doubled)


def test_missing_cell_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(MEMCELL + "\n" + MILLER + "\n")
    with pytest.raises(loop.LoopError, match="sc_pbias"):
        loop.netlist_cells(path)


# BAD INPUT

def test_missing_vector():
    names = ["frequency", "v(gm_x)", "i(vgm)"]
    run = ac_plot(names, [FREQUENCY, np.ones_like(FREQUENCY), np.ones_like(FREQUENCY)])
    with pytest.raises(MissingVectorError):
        loop.loop_gain_from_runs(run, run, "gm")


def test_empty_sweep():
    with pytest.raises(SignalError):
        loop.phase_margin(np.array([]), np.array([]))


def test_gain_below_unity_from_the_start():
    with pytest.raises(SignalError, match="below unity"):
        loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 1e7))


def test_sweep_ends_above_unity():
    with pytest.raises(SignalError, match="still"):
        loop.phase_margin(FREQUENCY[:300], two_pole(FREQUENCY[:300], 1000, 1e4, 1e7))


def test_non_finite_gain():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    gain[400] = np.nan
    with pytest.raises(SignalError, match="non-finite"):
        loop.phase_margin(FREQUENCY, gain)


def test_command_line_without_netlist(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_NETLIST" in captured.err


def test_stage_brings_out_both_cells():
    block = loop.subcircuits((loop.ROOT / "cells" / "slimcopy.spice").read_text())["slimcopy"]
    text, cells = loop.broken_top(block)
    assert cells == [("gatem", "ampm"), ("gates", "amps")]
    ports = text.splitlines()[0].split()[9:]
    assert ports == ["gatem", "gatem_sw", "ampm", "ampm_c", "gatem_g4", "gatem_t4",
                     "gates", "gates_sw", "amps", "amps_c", "gates_g4", "gates_t4",
                     "gatem_bo", "gatem_bc", "gates_bo", "gates_bc"]
    assert "xcellm iin gatem ampm_c phi1d vss vdd vbp gatem_sw gatem_bo gatem_bc sc_memcell_loop" in text


def test_stage_with_a_short_cell_instance_is_refused():
    block = ".subckt slimcopy vdd vss iin iout\nxcellm iin gatem ampm sc_memcell\n.ends slimcopy"
    with pytest.raises(loop.LoopError, match="3 nodes"):
        loop.broken_top(block)

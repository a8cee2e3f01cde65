import math

import numpy as np
import pytest

from slimcopy import lines
from slimcopy.errors import MissingVectorError, RawFileError
from slimcopy.bench import LoopError
from slimcopy.rawfile import Plot

FREQUENCY = np.logspace(3, 10, 701)
BIASGEN = """.subckt sc_biasgen iref vbp vcp vcl vcn vb6 vdd vss
xps1 vgn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1
xn1 s1 vgn vss vss sg13_hv_nmos w=18u l=8u ng=2
xn1c pd boost s1 vss sg13_hv_nmos w=3u l=0.5u ng=1
xbls vss s1 shift shift sg13_hv_pmos w=3u l=1u ng=1 ; level shift
xbst boost shift vss vss sg13_hv_nmos w=0.5u l=6.5u ng=1
xpb pb vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xpf vss pd vbp vbp sg13_hv_pmos w=20u l=1u ng=4
xpu vbp vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1
.ends sc_biasgen"""
PBIAS = """.subckt sc_pbias out vbp vcp vdd
xmp drain vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2
xmpc out vcp drain vdd sg13_hv_pmos w=12u l=1u ng=2
.ends sc_pbias"""


def two_pole_margin(dc_gain, pole1, pole2):
    a, b = 1 / pole1**2, 1 / pole2**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain**2))) / (2 * a * b)
    unity = math.sqrt(square)
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


def ac_plot(probe, columns):
    names = ["frequency", f"v({probe}_x)", f"v({probe}_y)", f"i(v{probe})"]
    return Plot(title="lines test", name="AC Analysis", flags=("complex",), names=names,
                types=["frequency", "voltage", "voltage", "current"],
                data=np.column_stack(columns).astype(complex))


def injection_runs(probe, dc_gain, pole1, pole2):
    # A transconductance from x to y, rolling off at pole2, with resistive loads on both sides and all
    # of the capacitance on y: the loop gain is gm (Zx || Zy), a two-pole loop with pole1 from Zx || Zy.
    s = 2j * np.pi * FREQUENCY
    zx_dc, zy_dc = 50e3, 200e3
    joined_dc = zx_dc * zy_dc / (zx_dc + zy_dc)
    gm = dc_gain / joined_dc / (1 + s / (2 * np.pi * pole2))
    zx = np.full_like(s, zx_dc)
    zy = 1 / (1 / zy_dc + s / (2 * np.pi * pole1 * joined_dc))
    voltage_x = 1 / (zy * (gm + 1 / zy + 1 / zx))
    joined = 1 / (1 / zx + gm + 1 / zy)
    voltage_run = ac_plot(probe, [FREQUENCY, voltage_x, voltage_x - 1, np.zeros_like(s)])
    current_run = ac_plot(probe, [FREQUENCY, joined, joined, joined * (gm + 1 / zy)])
    return voltage_run, current_run


# NETLIST EDITS

def test_followers_in_their_own_well_are_broken():
    text, sensed = lines.broken_biasgen(BIASGEN)
    assert sensed == ["s1", "pd"]
    assert text.splitlines()[0] == ".subckt sc_biasgen_loop iref vbp vcp vcl vcn vb6 vdd vss s1 s1_f pd pd_f"
    assert "xpf vss pd_f vbp vbp" in text
    assert "xbls vss s1_f shift shift" in text


def test_reference_split_is_not_a_loop():
    text, _ = lines.broken_biasgen(BIASGEN)
    assert "xps1 vgn vgn iref iref" in text
    assert "xpu vbp vbp vdd vdd" in text


def test_generator_without_a_follower_is_refused():
    plain = "\n".join(line for line in BIASGEN.splitlines() if not line.startswith(("xpf", "xbls")))
    with pytest.raises(LoopError, match="no loop device"):
        lines.broken_biasgen(plain)


def test_two_followers_on_one_node_are_refused():
    doubled = BIASGEN.replace("xpu vbp", "xpf2 vss pd vbp vbp sg13_hv_pmos w=2u l=1u ng=1\nxpu vbp")
    with pytest.raises(LoopError, match="two loop devices sense pd"):
        lines.broken_biasgen(doubled)


def test_deck_breaks_each_loop_and_loads_the_lines(tmp_path):
    deck, probes = lines.lines_deck(tmp_path / "header.spice", {"sc_biasgen": BIASGEN, "sc_pbias": PBIAS})
    text = "\n".join(deck)
    assert probes == ["bs1", "bpd"]
    assert "xbias iref vbp vcp vcl vcn vb6 vdd 0 s1 s1_f pd pd_f sc_biasgen_loop" in text
    assert "vbpd pd_f pd dc 0 ac 0" in text
    assert "ibpd 0 pd_f dc 0 ac 0" in text
    assert "xsrc1 bus1 vbp vcp vdd sc_pbias" in text and "xsrc2 bus2 vbp vcp vdd sc_pbias" in text
    assert "xlines vbp vcp vcl vcn vb6 vdd line_loads" in text


def test_garbled_ports_are_refused(tmp_path):
    garbled = BIASGEN.replace(".subckt sc_biasgen iref", ".subckt sc_biasgen ref")
    with pytest.raises(LoopError, match="ports"):
        lines.lines_deck(tmp_path / "header.spice", {"sc_biasgen": garbled, "sc_pbias": PBIAS})


def test_netlist_without_the_generator_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PBIAS + "\n")
    with pytest.raises(LoopError, match="sc_biasgen"):
        lines.netlist_blocks(netlist)


# MARGINS

def test_known_loops_give_their_margins():
    runs = {"bpd": injection_runs("bpd", 3000, 5e3, 3e7), "bs1": injection_runs("bs1", 100, 2e5, 2e8)}
    results = {sensed: (margin, unity) for sensed, margin, unity in lines.margins(runs)}
    for sensed, case in (("pd", (3000, 5e3, 3e7)), ("s1", (100, 2e5, 2e8))):
        expected_margin, expected_unity = two_pole_margin(*case)
        assert results[sensed][0] == pytest.approx(expected_margin, abs=0.2)
        assert results[sensed][1] == pytest.approx(expected_unity, rel=0.02)
    assert 60 < results["pd"][0] < 70
    assert results["s1"][0] > 80


def test_reversed_break_is_refused():
    runs = {"bpd": injection_runs("bpd", -3000, 5e3, 3e7)}
    with pytest.raises(Exception, match="negative feedback"):
        lines.margins(runs)


def test_run_without_the_probe_current_is_refused():
    voltage_run, current_run = injection_runs("bpd", 3000, 5e3, 3e7)
    current_run.names[3] = "i(vother)"
    with pytest.raises(MissingVectorError):
        lines.margins({"bpd": (voltage_run, current_run)})


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises((OSError, RawFileError)):
        lines.read_runs(tmp_path, ["bpd"])


def test_truncated_raw_file_fails(tmp_path):
    (tmp_path / "lines_bpd_v.raw").write_text("Title: lines\nPlotname: AC Analysis\nFlags: complex\n")
    (tmp_path / "lines_bpd_i.raw").write_text("")
    with pytest.raises(RawFileError):
        lines.read_runs(tmp_path, ["bpd"])


# WORST OF THE LOOPS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_loop_in_either_order(order):
    results = [("s1", 77.5, 2e7), ("pd", 54.9, 1.7e7)][::order]
    assert lines.figures(results) == {"pm_s1_deg": 77.5, "pm_pd_deg": 54.9, "pm_lines_deg": 54.9}


def test_no_loop_is_refused():
    with pytest.raises(LoopError, match="no line loop"):
        lines.figures([])

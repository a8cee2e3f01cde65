import pytest

from slimcopy import loop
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


# BAD INPUT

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

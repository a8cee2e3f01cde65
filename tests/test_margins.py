import pytest

from slimcopy import loop, margins
from slimcopy.errors import SignalError

LEAF = """.subckt leaf out gate phi vdd vss
xn1 mid gate vss vss sg13_hv_nmos w=1u l=1u ng=1   ; storage, saturated
xn2 out vb mid vss sg13_hv_nmos w=1u l=1u ng=1     ; cascode, keeps xn1 out of triode
xp1 ref ref vdd vdd sg13_hv_pmos w=1u l=4u ng=1    ; triode, sets the reference
xs out phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends leaf
"""
MILLER = """.subckt sc_miller gate phi vdd
xm4 a g4 vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xm5 a phi g4 vdd sg13_hv_nmos w=1u l=1u ng=1
.ends sc_miller
"""
TOP = """.subckt slimcopy vdd vss iin phi1 phi2
xa iin g phi1d vdd vss leaf
xma g phi1 vdd sc_miller
xmb h phi2 vdd sc_miller
xmt iin phi2d bus2 vss sg13_hv_nmos w=4u l=0.45u ng=2
.ends slimcopy
"""


@pytest.fixture
def cells():
    found = {}
    for text in (LEAF, MILLER, TOP):
        found.update(loop.subcircuits(text))
    return found


def test_roles(cells):
    devices = margins.stage_devices(cells, margins.triode_devices(cells))
    roles = {device.label: device.role for device in devices}
    assert roles == {
        "xa.xn1": "saturated", "xa.xn2": "saturated", "xa.xp1": "triode", "xa.xs": "switch",
        "xma.xm4": "saturated", "xma.xm5": "switch", "xmb.xm4": "saturated", "xmb.xm5": "switch",
        "xmt": "switch",
    }
    assert [device.label for device in margins.t5_devices(devices, cells)] == ["xma.xm5", "xmb.xm5"]
    assert devices[0].path == "n.xdut.xa.xn1.nsg13_hv_nmos"


def test_extracted_fingers_take_schematic_names(cells):
    extracted = dict(cells)
    extracted["leaf"] = LEAF.replace("xn1 mid gate vss vss", "X4 vss gate mid vss").replace(
        "xp1 ref ref vdd vdd", "X7 ref ref vdd vdd")
    devices = margins.stage_devices(extracted, margins.triode_devices(cells), cells)
    found = {device.label: (device.alias, device.role) for device in devices}
    assert found["xa.x4"] == ("xn1", "saturated")
    assert found["xa.x7"] == ("xp1", "triode")


def test_no_top(cells):
    del cells["slimcopy"]
    with pytest.raises(margins.MarginError):
        margins.stage_devices(cells, set())


def log_for(devices, table):
    lines = []
    for signal in margins.SIGNALS_UA:
        for device in devices:
            lines.append(f"margin {margins.case_name(signal)} {device.label} " + " ".join(map(str, table[(signal, device.label)])))
    return "\n".join(lines) + "\n"


@pytest.fixture
def devices(cells):
    return margins.stage_devices(cells, margins.triode_devices(cells))


def plain_table(devices):
    # 0.5 V of overdrive and 0.4 V of saturation margin everywhere
    return {(signal, device.label): (0.5, 0.9, 0.5) for signal in margins.SIGNALS_UA for device in devices}


def test_pmos_sign(devices, cells):
    table = plain_table(devices)
    table[(20, "xma.xm4")] = (0.5, -0.62, -0.5)  # pMOS voltages are negative
    values = margins.parse_log(log_for(devices, table), devices)
    (margin, signal, label), _ = margins.figures(values, devices, margins.t5_devices(devices, cells))
    assert margin == pytest.approx(0.12)
    assert (signal, label) == (20, "xma.xm4")


@pytest.mark.parametrize("order", [(-20, 20), (20, -20)])
def test_worst_in_either_order(devices, cells, order):
    table = plain_table(devices)
    table[(order[0], "xa.xn1")] = (0.5, 0.55, 0.5)
    table[(order[1], "xa.xn1")] = (0.5, 0.65, 0.5)
    table[(order[0], "xmb.xm5")] = (0.21, 0.0, 0.0)
    table[(order[1], "xmb.xm5")] = (0.42, 0.0, 0.0)
    values = margins.parse_log(log_for(devices, table), devices)
    (margin, signal, label), (drive, drive_signal, drive_label) = margins.figures(
        values, devices, margins.t5_devices(devices, cells))
    assert margin == pytest.approx(0.05) and (signal, label) == (order[0], "xa.xn1")
    assert drive == pytest.approx(0.21) and (drive_signal, drive_label) == (order[0], "xmb.xm5")


def test_triode_reference_not_judged(devices, cells):
    table = plain_table(devices)
    table[(-20, "xa.xp1")] = (0.5, 0.1, 0.6)
    values = margins.parse_log(log_for(devices, table), devices)
    (margin, _, _), _ = margins.figures(values, devices, margins.t5_devices(devices, cells))
    assert margin == pytest.approx(0.4)


def test_missing_device(devices):
    text = log_for(devices, plain_table(devices))
    text = "\n".join(line for line in text.splitlines() if " xa.xn2 " not in line)
    with pytest.raises(SignalError, match="xa.xn2"):
        margins.parse_log(text, devices)


def test_garbled_value(devices):
    text = log_for(devices, plain_table(devices)).replace("margin 20 xa.xn1 0.5 0.9 0.5", "margin 20 xa.xn1 0.5 nan(x) 0.5")
    with pytest.raises(SignalError):
        margins.parse_log(text, devices)


# MILLER LOAD

def test_load_window_and_slew_in_either_order():
    for first, second in ((("xampm", 0.30), ("xamps", 0.12)), (("xampm", 0.12), ("xamps", 0.30))):
        track = {}
        for instance, window in (first, second):
            for signal in margins.SIGNALS_UA:
                # g4, D3, Y, VDSsat of T6, slew current
                track[(signal, instance)] = (1.0 + window + 0.2, 1.0, 2.2, 0.2, 1e-9)
        track[(20, "xamps")] = track[(20, "xamps")][:4] + (3e-6,)
        hold = {(signal, "xamps"): (2.1, 1.3, 1.3, 2e-12) for signal in margins.SIGNALS_UA}
        found = margins.load_figures(track, hold)
        assert found["t6_window_mv"][0] == pytest.approx(120)
        assert found["t6_window_mv"][2] == (first if first[1] == 0.12 else second)[0]
        assert found["slew_track_ua"][:3] == (pytest.approx(3.0), 20, "xamps")
        assert found["slew_hold_ua"][0] == pytest.approx(2e-6)


def test_load_prints_parsed_and_checked():
    log = "load m20 xampm 2.3 1.0 2.2 0.2 1e-12\nhold 20 xamps 2.1 1.3 1.3 4e-12\n"
    assert margins.parse_loads(log, [], "load", 5) == {(-20, "xampm"): (2.3, 1.0, 2.2, 0.2, 1e-12)}
    assert margins.parse_loads(log, [], "hold", 4) == {(20, "xamps"): (2.1, 1.3, 1.3, 4e-12)}
    with pytest.raises(SignalError):
        margins.parse_loads(log, [], "load", 4)
    with pytest.raises(SignalError):
        margins.parse_loads("load 20 xampm 2.3 nan(x) 2.2 0.2 1e-12\n", [], "load", 5)


def test_no_load_prints():
    with pytest.raises(SignalError):
        margins.load_figures({}, {(20, "xamps"): (2.1, 1.3, 1.3, 0.0)})


def test_transmission_gate_counts_its_better_half(cells):
    cells = dict(cells)
    cells["sc_miller"] = MILLER.replace(
        "xm5 a phi g4 vdd sg13_hv_nmos w=1u l=1u ng=1",
        "xm5n a phi g4 vss sg13_hv_nmos w=1u l=1u ng=1\nxm5p a phib g4 vdd sg13_hv_pmos w=1u l=1u ng=1")
    devices = margins.stage_devices(cells, margins.triode_devices(cells))
    t5 = margins.t5_devices(devices, cells)
    assert sorted(device.label for device in t5) == ["xma.xm5n", "xma.xm5p", "xmb.xm5n", "xmb.xm5p"]
    table = plain_table(devices)
    table[(20, "xma.xm5n")] = (-0.1, 0.0, 0.0)  # off at the high end, its pMOS half carries
    table[(20, "xma.xm5p")] = (0.3, 0.0, 0.0)
    table[(-20, "xmb.xm5p")] = (-0.2, 0.0, 0.0)
    table[(-20, "xmb.xm5n")] = (0.25, 0.0, 0.0)
    values = margins.parse_log(log_for(devices, table), devices)
    _, (drive, signal, label) = margins.figures(values, devices, t5)
    assert drive == pytest.approx(0.25) and (signal, label) == (-20, "xmb.xm5n")

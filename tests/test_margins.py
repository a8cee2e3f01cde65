import pytest

from slimcopy import bench, margins
from slimcopy.errors import SignalError

MEMCELL = """.subckt sc_memcell bus gate amp phi vss
xm1 bus gate vss vss sg13_hv_nmos w=4u l=2u ng=1
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1
xcm amp gate cap_cmim w=11.5u l=11.5u
.ends sc_memcell
"""
MILLER = """.subckt sc_miller gate amp phi phid vb6 vbp vcp vcn vcl vdd vss
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3
xm3c amp vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=2
xm4c amp vcl drain4 vdd sg13_hv_pmos w=24u l=0.5u ng=4
xc4 g4 vdd cap_cmim w=31.6u l=31.6u
xm6 y vb6 amp vss sg13_hv_nmos w=4u l=1u ng=2
xmib drainib vbp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
xmibc y vcp drainib vdd sg13_hv_pmos w=2u l=1u ng=1
xm5n g4 phi y vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm5p g4 phib y vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xinvn phib phi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xinvp phib phi vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xsb1 y phi sbmid vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xsb2 sbmid phid amp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xabs abd vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1      ; 5 uA trip current, in triode while the path is off
xabn abd amp abe vss sg13_hv_nmos w=0.8u l=2u ng=1
xabe abe phi vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xabp y abd vdd vdd sg13_hv_pmos w=5u l=0.5u ng=2
xabc amp abg vss vss sg13_hv_nmos w=2.5u l=0.5u ng=1
xwg4 g4 vss cparasitic c=0.2f
xwy y vss cparasitic c=1f
xwamp amp vss cparasitic c=3f
.ends sc_miller
"""
BIASGEN = """.subckt sc_biasgen iref vbp vcp vcl vcn vb6 vdd vss
xps1 vgn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1
xps2 vgn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1
xn3 s3 vgn vss vss sg13_hv_nmos w=7.2u l=8u ng=1
xn3c vcl vbc s3 vss sg13_hv_nmos w=2.2u l=2u ng=1
xnb1 nb vbc vss vss sg13_hv_nmos w=0.5u l=10u ng=1    ; triode, sets the sinks' VDS
.ends sc_biasgen
"""
TOP = """.subckt slimcopy vdd vss iin iout iref phi1 phi2
xbias iref vbp vcp vcl vcn vb6 vdd vss sc_biasgen
xcellm iin gatem ampm phi1d vss sc_memcell
xampm gatem ampm phi1 phi1d vb6 vbp vcp vcn vcl vdd vss sc_miller
xcells bus2 gates amps phi2d vss sc_memcell
xamps gates amps phi2 phi2d vb6 vbp vcp vcn vcl vdd vss sc_miller
xmt iin phi2d bus2 vss sg13_hv_nmos w=4u l=0.45u ng=2
xwbus2 bus2 vss cparasitic c=10f
.ends slimcopy
"""
CASES = (30, 70)


def parsed(*texts):
    found = {}
    for text in texts:
        found.update(bench.subcircuits(text))
    return found


@pytest.fixture
def cells():
    return parsed(MEMCELL, MILLER, BIASGEN, TOP)


@pytest.fixture
def stage(cells):
    devices = margins.stage_devices(cells, margins.triode_devices(cells), cells)
    loads = margins.miller_loads(cells, devices)
    return cells, devices, loads, margins.stage_capacitors(cells)


def labels(group):
    return sorted(device.label for device in group)


# NETLIST

def test_roles(stage):
    _, devices, _, _ = stage
    roles = {device.label: device.role for device in devices}
    assert roles["xampm.xm4"] == "saturated"
    assert roles["xampm.xm5n"] == roles["xampm.xm5p"] == roles["xamps.xsb2"] == roles["xmt"] == "switch"
    assert roles["xampm.xabs"] == roles["xampm.xabc"] == "slew"
    assert roles["xbias.xnb1"] == "triode"
    assert roles["xbias.xn3c"] == "saturated"
    device = next(device for device in devices if device.label == "xamps.xm6")
    assert device.path == "n.xdut.xamps.xm6.nsg13_hv_nmos"
    assert device.pins == ("xamps.y", "vb6", "amps", "vss")


def test_load_found_by_nets(stage):
    _, _, loads, _ = stage
    master, slave = loads
    assert (master.instance, master.phase, slave.phase) == ("xampm", "phi1", "phi2")
    assert (slave.amp, slave.y, slave.g4) == ("amps", "xamps.y", "xamps.g4")
    assert labels(slave.t4) == ["xamps.xm4"]
    assert labels(slave.t4_cascode) == ["xamps.xm4c"]
    assert labels(slave.t6) == ["xamps.xm6"]
    assert labels(slave.ib) == ["xamps.xmib"]
    assert labels(slave.ib_cascode) == ["xamps.xmibc"]
    assert labels(slave.t5) == ["xamps.xm5n", "xamps.xm5p"]
    assert labels(slave.sb) == ["xamps.xsb1", "xamps.xsb2"]
    assert labels(slave.slew_out) == ["xamps.xabc", "xamps.xabp"]
    assert slave.held_node == {"amps", "xamps.y", "xamps.sbmid"}


def test_load_found_whatever_the_sizes(cells):
    resized = dict(cells)
    resized["sc_miller"] = bench.subcircuits(MILLER.replace("w=31.6u l=31.6u", "w=40u l=40u").replace(
        "xm4c amp vcl drain4 vdd sg13_hv_pmos w=24u", "xm4c drain4 vcl amp vdd sg13_hv_pmos w=30u"))["sc_miller"]
    devices = margins.stage_devices(resized, margins.triode_devices(resized))
    loads = margins.miller_loads(resized, devices)
    assert labels(loads[1].t4_cascode) == ["xamps.xm4c"]
    assert labels(margins.t5_devices(devices, resized)) == ["xampm.xm5n", "xampm.xm5p", "xamps.xm5n", "xamps.xm5p"]


def test_load_without_t6_is_refused(cells):
    broken = dict(cells)
    broken["sc_miller"] = bench.subcircuits(MILLER.replace("xm6 y vb6 amp", "xm6 y vdd amp"))["sc_miller"]
    devices = margins.stage_devices(broken, margins.triode_devices(broken))
    with pytest.raises(margins.MarginError, match="T6"):
        margins.miller_loads(broken, devices)


def test_extracted_fingers_take_schematic_names(cells):
    extracted = dict(cells)
    extracted["sc_biasgen"] = BIASGEN.replace("xn3c vcl vbc s3 vss", "X4 s3 vbc vcl vss").replace(
        "xnb1 nb vbc vss vss", "X7 vss vbc nb vss")
    devices = margins.stage_devices(extracted, margins.triode_devices(cells), cells)
    found = {device.label: (device.alias, device.role) for device in devices}
    assert found["xbias.x4"] == ("xn3c", "saturated")
    assert found["xbias.x7"] == ("xnb1", "triode")


def test_twin_schematic_devices_keep_their_names(stage):
    _, devices, _, _ = stage
    names = [device.name for device in devices if device.instance == "xbias"]
    assert names.count("xps1") == 1 and names.count("xps2") == 1


def test_capacitors(stage):
    _, _, _, capacitors = stage
    found = {capacitor.label: (capacitor.path, capacitor.nets) for capacitor in capacitors}
    assert found["xamps.xwy"] == ("c.xdut.xamps.xwy.c1", ("xamps.y", "vss"))
    assert found["xwbus2"] == ("c.xdut.xwbus2.c1", ("bus2", "vss"))
    assert not any("xcm" in label or "xc4" in label for label in found)


def test_extracted_capacitor(cells):
    extracted = dict(cells)
    extracted["sc_memcell"] = MEMCELL.replace(".ends", "Cw7 amp vss 1.5e-15\n.ends")
    found = {capacitor.label: capacitor for capacitor in margins.stage_capacitors(extracted)}
    assert found["xcells.cw7"].path == "c.xdut.xcells.cw7"
    assert found["xcells.cw7"].nets == ("amps", "vss")


def test_no_top(cells):
    del cells["slimcopy"]
    with pytest.raises(margins.MarginError):
        margins.stage_devices(cells, set())


# DECKS

def test_hold_deck_reads_scalars_after_each_transient(stage):
    _, devices, loads, capacitors = stage
    text = margins.hold_deck("header.spice", "", devices, loads, capacitors)
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert "@" not in save  # an indexed device vector stopped the deck before
    assert text.count("tran 2n 700n") == 2 * len(margins.SIGNALS_UA)
    assert "echo device 70 xamps.xm4 " in text
    assert "echo device 70 xampm.xm4 " not in text
    assert "echo wire 30 xamps.xwamp $&p0" in text


def test_track_deck_steps_the_supply(stage):
    _, devices, loads, capacitors = stage
    text = margins.track_deck("header.spice", "", devices, loads, capacitors)
    assert text.count("\nop\n") == 2 * len(margins.SIGNALS_UA)
    assert "alterparam supplystep=0.01" in text
    assert "vdd vdd 0 {vdd + supplystep}" in text
    assert "echo step 30 xampm.y " in text


# PRINTS

def full_prints(devices, loads, capacitors, held=False):
    chosen = [load for load in loads if load.phase == "phi2"] if held else loads
    targets = set().union(*(margins.node_targets(load, held) for load in chosen))
    shown = [device for device in devices if not held or device.instance == "xamps" or set(device.pins) & targets]
    prints = {kind: {} for kind in margins.COUNTS}
    for case in CASES:
        for device in shown:
            prints["device"][(case, device.label)] = (0.5, 0.9, 0.5, 1e-6)
            if set(device.pins) & targets:
                prints["cap"][(case, device.label)] = (0.0,) * len(margins.CAPACITANCES)
        for load in chosen:
            prints["node"][(case, load.instance)] = (2.2, 1.0, 2.2)
        for capacitor in capacitors:
            if set(capacitor.nets) & targets:
                prints["wire"][(case, capacitor.label)] = (0.0,)
        for net in margins.nets_around(targets, shown, capacitors):
            prints["level"][(case, net)] = (1.0,)
            prints["step"][(case, net)] = (1.0,)
    return prints


def log_of(prints):
    lines = []
    for kind, entries in prints.items():
        for (case, label), numbers in entries.items():
            lines.append(f"{kind} {case} {label} " + " ".join(map(str, numbers)))
    return "\n".join(lines) + "\n"


def test_prints_round_trip(stage):
    _, devices, loads, capacitors = stage
    prints = full_prints(devices, loads, capacitors)
    assert margins.parse_prints(log_of(prints)) == prints


def test_garbled_print():
    with pytest.raises(SignalError):
        margins.parse_prints("device 30 xampm.xm4 0.5 nan(x) 0.5 1e-6\n")


def test_short_print():
    with pytest.raises(SignalError, match="expected 4"):
        margins.parse_prints("device 30 xampm.xm4 0.5 0.9 0.5\n")


def test_missing_device_print(stage):
    _, devices, loads, capacitors = stage
    log = "\n".join(line for line in log_of(full_prints(devices, loads, capacitors)).splitlines()
                    if not line.startswith("device 70 xbias.xn3c "))
    with pytest.raises(SignalError, match="xbias.xn3c at 70"):
        margins.require_prints(margins.parse_prints(log), "device", [device.label for device in devices], "track")


# FIGURES

def results(stage, track=None, hold=None):
    cells, devices, loads, capacitors = stage
    track = track or full_prints(devices, loads, capacitors)
    hold = hold or full_prints(devices, loads, capacitors, held=True)
    return margins.figures(track, hold, devices, loads, capacitors, cells)[0]


def test_plain_figures(stage):
    values = results(stage)
    assert values["saturation_mv"] == pytest.approx(400)
    assert values["t6_window_30_mv"] == pytest.approx(700)
    assert values["t5_overdrive_mv"] == pytest.approx(500)
    assert values["biasgen_xn3c_mv"] == pytest.approx(400)
    assert "biasgen_xnb1_mv" not in values
    assert values["slew_track_70_ua"] == pytest.approx(2.0)  # both output devices at 1 uA
    assert values["y_quiet_30_ff"] == 0 and values["d3_supply_70_ff"] == 0


def test_pmos_sign(stage):
    _, devices, loads, capacitors = stage
    track = full_prints(devices, loads, capacitors)
    track["device"][(70, "xamps.xm4")] = (0.5, -0.62, -0.5, -80e-6)  # a pMOS drawn with its pins swapped
    values = results(stage, track=track)
    assert values["t4_70_mv"] == pytest.approx(120)
    assert values["saturation_mv"] == pytest.approx(120)


@pytest.mark.parametrize("order", [("xampm", "xamps"), ("xamps", "xampm")])
def test_worst_in_either_order(stage, order):
    _, devices, loads, capacitors = stage
    track = full_prints(devices, loads, capacitors)
    track["node"][(30, f"{order[0]}")] = (1.62, 1.0, 1.62)
    track["node"][(30, f"{order[1]}")] = (1.90, 1.0, 1.90)
    track["device"][(70, f"{order[0]}.xmibc")] = (0.5, 0.55, 0.5, 10e-6)
    track["device"][(70, f"{order[1]}.xmibc")] = (0.5, 0.65, 0.5, 10e-6)
    values = results(stage, track=track)
    assert values["t6_window_30_mv"] == pytest.approx(120)
    assert values["t6_window_mv"] == pytest.approx(120)
    assert values["ib_cascode_70_mv"] == pytest.approx(50)


def test_transmission_gate_counts_its_better_half(stage):
    _, devices, loads, capacitors = stage
    track = full_prints(devices, loads, capacitors)
    track["device"][(70, "xampm.xm5n")] = (-0.1, 0.0, 0.0, 0.0)  # off at the high end, its pMOS half carries
    track["device"][(70, "xampm.xm5p")] = (0.3, 0.0, 0.0, 0.0)
    track["device"][(30, "xamps.xm5p")] = (-0.2, 0.0, 0.0, 0.0)
    track["device"][(30, "xamps.xm5n")] = (0.25, 0.0, 0.0, 0.0)
    values = results(stage, track=track)
    assert values["t5_overdrive_mv"] == pytest.approx(250)
    assert values["t5n_overdrive_70_mv"] == pytest.approx(-100)
    assert values["t5p_overdrive_30_mv"] == pytest.approx(-200)


def test_idle_slew_path_and_triode_not_judged(stage):
    _, devices, loads, capacitors = stage
    track = full_prints(devices, loads, capacitors)
    for case in CASES:
        track["device"][(case, "xampm.xabs")] = (0.5, 0.1, 0.6, 2e-6)
        track["device"][(case, "xbias.xnb1")] = (0.5, 0.1, 0.6, 2e-6)
    assert results(stage, track=track)["saturation_mv"] == pytest.approx(400)


def test_slew_current_in_hold(stage):
    _, devices, loads, capacitors = stage
    hold = full_prints(devices, loads, capacitors, held=True)
    hold["device"][(30, "xamps.xabp")] = (0.5, 0.9, 0.5, -3e-6)
    values = results(stage, hold=hold)
    assert values["slew_hold_30_ua"] == pytest.approx(4.0)
    assert values["slew_hold_ua"] == pytest.approx(4.0)


# STRAYS

def capacitances(**values):
    return tuple(values.get(name, 0.0) for name in margins.CAPACITANCES)


def test_stray_classes_of_y(stage):
    _, devices, loads, capacitors = stage
    track = full_prints(devices, loads, capacitors)
    for case in CASES:
        # T6: drain junction to the substrate and overlap to vb6. Ib's cascode: drain junction to its well.
        track["cap"][(case, "xamps.xm6")] = capacitances(cjd=1.5e-15, cgdol=0.5e-15)
        track["cap"][(case, "xamps.xmibc")] = capacitances(cjd=0.8e-15)
        track["wire"][(case, "xamps.xwy")] = (1e-15,)
        # Y follows vdd, vb6 and vss do not, the wells are on vdd
        track["level"][(case, "xamps.y")] = (2.2,)
        track["step"][(case, "xamps.y")] = (2.21,)
        track["step"][(case, "vdd")] = (1.01,)
    values = results(stage, track=track)
    assert values["y_ground_30_ff"] == pytest.approx(2.5)
    assert values["y_wells_30_ff"] == pytest.approx(0.8)
    assert values["y_quiet_30_ff"] == pytest.approx(3.0)


def test_biased_device_intrinsic_part_counts_only_by_its_motion(stage):
    _, devices, loads, capacitors = stage
    hold = full_prints(devices, loads, capacitors, held=True)
    for case in CASES:
        # T4's cascode in saturation: its gate (vcl) and source move with vdd, so their
        # transcapacitances into D3 nearly cancel, and its overlap to vcl stays.
        hold["cap"][(case, "xamps.xm4c")] = capacitances(cdg=4e-15, cds=-3.5e-15, cgdol=1e-15, cjd=2e-15)
        for net in ("vcl", "xamps.drain4", "vdd"):
            hold["step"][(case, net)] = (1.01,)
    values = results(stage, hold=hold)
    assert values["d3_vcl_30_ff"] == pytest.approx(1.0)
    assert values["d3_wells_30_ff"] == pytest.approx(2.0)
    assert values["d3_supply_30_ff"] == pytest.approx(4 - 3.5 + 1 + 2)


def test_missing_capacitance_print(stage):
    _, devices, loads, capacitors = stage
    hold = full_prints(devices, loads, capacitors, held=True)
    del hold["cap"][(70, "xamps.xm6")]
    with pytest.raises(SignalError, match="xamps.xm6 at 70"):
        results(stage, hold=hold)


def test_command_line_without_netlist(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert margins.main([]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err

import math

import pytest

from slimcopy import noise
from slimcopy.errors import SignalError

LOG = """Circuit: * sampled noise of the tracking cell
transfer 10000
No. of Data Rows : 221
total 1.6e-07
ngspice-45 done
"""


# KNOWN ANSWERS

def test_held_noise_from_gate_noise():
    # 0.4 mV rms on T4's gate through 10 kOhm is 40 nA rms.
    assert noise.held_noise(1.6e-7, 1e4) == pytest.approx(40e-9, rel=1e-9)


def test_log_read():
    total, transfer = noise.parse_log(LOG, "noise_phi1_p0.sp")
    assert noise.held_noise(total, transfer) == pytest.approx(40e-9, rel=1e-9)


def test_stage_adds_master_and_slave_in_power():
    master = {-20: 30e-9, 0: 20e-9, 20: 10e-9}
    slave = {-20: 40e-9, 0: 20e-9, 20: 10e-9}
    assert noise.stage_figures(master, slave)["sampled_na"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_level_in_either_order(swap):
    master = {-20: 30e-9, 0: 9e-9, 20: 12e-9}
    slave = {-20: 40e-9, 0: 12e-9, 20: 16e-9}
    if swap:
        master, slave = slave, master
    assert noise.stage_figures(master, slave)["sampled_na"] == pytest.approx(50.0, abs=1e-6)
    master = dict(reversed(list(master.items())))
    assert noise.stage_figures(master, slave)["sampled_na"] == pytest.approx(50.0, abs=1e-6)


# BAD INPUT

def test_missing_total():
    with pytest.raises(SignalError, match="total"):
        noise.parse_log(LOG.replace("total 1.6e-07\n", ""), "noise_phi1_p0.sp")


def test_garbled_value():
    with pytest.raises(SignalError, match="transfer"):
        noise.parse_log(LOG.replace("transfer 10000", "transfer 1x0"), "noise_phi1_p0.sp")


def test_repeated_value():
    with pytest.raises(SignalError, match="twice"):
        noise.parse_log(LOG + "total 2e-07\n", "noise_phi1_p0.sp")


@pytest.mark.parametrize("total, transfer", [(-1e-7, 1e4), (1e-7, 0.0), (math.nan, 1e4)])
def test_impossible_values(total, transfer):
    with pytest.raises(SignalError):
        noise.held_noise(total, transfer)


def test_levels_must_match():
    with pytest.raises(SignalError, match="levels"):
        noise.stage_figures({0: 1e-9, 20: 1e-9}, {0: 1e-9})


def test_command_line_without_netlist(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main([]) == 2
    assert capsys.readouterr().out == ""

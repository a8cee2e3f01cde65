import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from slimcopy import model
from slimcopy.errors import SignalError

LEVELS = [level * 1e-6 for level in range(-20, 21, 5)]


def parameters(feedthrough=lambda x: 0.0, conductance=0.0, slope_ohm=5e3, noise=(0.0, 0.0),
               supply=(0.0, 0.0)):
    count = len(LEVELS)
    return model.CellParameters(
        corner="tt",
        levels_a=list(LEVELS),
        track_v=[1.1 + slope_ohm * x for x in LEVELS],
        feedthrough_a=[feedthrough(x) for x in LEVELS],
        t5_a=[0.0] * count,
        switch_a=[0.0] * count,
        conductance_s=[conductance] * count,
        source_s=[0.0] * count,
        coupling_s=[0.0] * count,
        noise_master_a=[noise[0]] * count,
        noise_slave_a=[noise[1]] * count,
        supply_cos=[supply[0]] * count,
        supply_sin=[supply[1]] * count,
        ripple_hz=1e6,
        clock_s=500e-9,
    )


# KNOWN ANSWERS

def test_charge_slope_doubles_and_offset_cancels():
    # e = e0 + k x in each cell gives out - in = e_m - e_s = (2k + k^2) x + k e0.
    e0, k = 50e-9, 1e-3
    stage = model.StageModel(parameters(feedthrough=lambda x: e0 + k * x))
    inputs = np.array([-20e-6, 0.0, 20e-6])
    errors = stage.run(inputs) - inputs
    expected = (2 * k + k * k) * inputs + k * e0
    assert errors == pytest.approx(expected, abs=1e-12)
    assert model.signal_errors(inputs, stage.run(inputs))[2] == pytest.approx(40.02e-9, abs=1e-11)


def test_output_conductance_against_hand_result():
    # With V_t = V0 + r x, each cell sees its neighbour's bus, so e = g r (y - x) and
    # y = -(x + e), which gives e = -2 g r x / (1 + g r) for the master.
    g, r = 25e-9, 5e3
    stage = model.StageModel(parameters(conductance=g, slope_ohm=r))
    x = 20e-6
    master = -2 * g * r * x / (1 + g * r)
    slave_x = -(x + master)
    slave = -2 * g * r * slave_x / (1 + g * r)
    expected = master - slave
    assert stage.run(np.array([x]))[0] - x == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(-10e-9, rel=1e-3)


def test_supply_sine_at_half_the_clock():
    # The slave's track edge is a quarter ripple period later, so a pure cosine term
    # reaches the output as A c (cos(n pi) - cos(n pi + pi/2)) = (-1)^n A c.
    c = 1e-6
    stage = model.StageModel(parameters(supply=(c, 0.0)))
    inputs = np.zeros(6)
    errors = stage.run(inputs, ripple_v=0.1) - stage.run(inputs)
    assert errors == pytest.approx([0.1 * c * (-1) ** n for n in range(6)], abs=1e-13)
    assert model.stage_figures(stage)["ripple_na"] == pytest.approx(0.1 * c * math.sqrt(2) * 1e9, rel=1e-3)


def test_noise_adds_in_power_and_repeats_with_the_seed():
    stage = model.StageModel(parameters(noise=(30e-9, 40e-9)))
    inputs = np.zeros(20000)
    first = stage.run(inputs, seed=7)
    assert np.array_equal(first, stage.run(inputs, seed=7))
    assert np.std(first) == pytest.approx(50e-9, rel=0.03)
    assert model.stage_figures(stage)["noise_na"] == pytest.approx(50.0, rel=1e-6)


def test_figures_of_a_known_cell():
    # 0.2 % from the charge slopes, less 2 g r = 0.025 % in each cell from the bus swing
    stage = model.StageModel(parameters(feedthrough=lambda x: 1e-3 * x, conductance=25e-9))
    values = model.stage_figures(stage)
    assert values["gain_error_pct"] == pytest.approx(0.15, abs=0.001)
    assert values["sine_error_na"] == pytest.approx(30.0, rel=0.01)
    assert values["copy_error_na"] == pytest.approx(30.0, rel=0.01)
    assert values["vout_na_per_mv"] == pytest.approx(0.025, rel=1e-6)


# WORST VALUE IN EITHER ORDER

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_agreement_picks_the_same_worst(order):
    inputs = np.array([0.0, 10e-6, -10e-6, 20e-6])
    transistors = inputs + np.array([1e-9, 5e-9, -3e-9, 9e-9])
    predicted = inputs + np.array([1e-9, -2e-9, 4e-9, 9e-9])
    order = np.array(order)
    assert model.agreement(inputs[order], transistors[order], predicted[order]) == pytest.approx(7e-9, abs=1e-15)


# MISSING OR GARBLED INPUT

def test_no_zero_input_fails():
    with pytest.raises(SignalError, match="zero-input"):
        model.signal_errors([10e-6, 20e-6], [10e-6, 20e-6])


def test_lengths_must_match():
    with pytest.raises(SignalError):
        model.agreement([0.0, 1e-6], [0.0], [0.0, 1e-6])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.save_parameters(parameters(conductance=1e-8), path)
    assert model.load_parameters(path) == parameters(conductance=1e-8)


def test_parameter_file_missing_key(tmp_path):
    path = tmp_path / "model.json"
    values = asdict(parameters())
    del values["t5_a"]
    path.write_text(json.dumps(values))
    with pytest.raises(SignalError, match="t5_a"):
        model.load_parameters(path)


def test_parameter_file_garbled(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "levels_a": [0.0, ')
    with pytest.raises(SignalError, match="not a parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [
    {"feedthrough_a": [0.0] * 8},
    {"conductance_s": [float("nan")] * 9},
    {"levels_a": LEVELS[::-1]},
    {"noise_slave_a": [-1e-9] * 9},
    {"clock_s": 0.0},
])
def test_bad_parameters_fail(change):
    with pytest.raises(SignalError):
        model.StageModel(replace(parameters(), **change))

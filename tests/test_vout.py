import numpy as np
import pytest

import bench_raw
from slimcopy import vout
from slimcopy.errors import ExtractError, MissingVectorError, RawFileError, SignalError

VBR = 1.1
STEPS = np.round(np.arange(-6, 7) * 0.05, 6)  # V from VBR
LEVELS = (-20e-6, 0.0, 20e-6)
START = 3
TOLERANCE = 1e-3  # nA/mV


def sweep_windows(steps=STEPS, levels=LEVELS):
    # One settling window on the first pin value, then one window a pin step, up, down and up.
    inputs, pins = [0.0] * START, [steps[0]] * START
    for index, level in enumerate(levels):
        order = steps if index % 2 == 0 else steps[::-1]
        inputs += [level] * (len(order) + 1)
        pins += [order[0]] + list(order)
    inputs.append(levels[-1])

    # Output window n holds the input of window n-1.
    pins = [pins[0]] + pins
    return np.array(inputs), VBR + np.array(pins)


def write_sweep(path, response, steps=STEPS, levels=LEVELS, drop=()):
    # response(level, pin, window) gives the deviation of the held output in A
    inputs, pins = sweep_windows(steps, levels)
    outputs = np.zeros_like(inputs)
    for window in range(1, len(inputs)):
        outputs[window] = inputs[window - 1] + 3e-9 + response(inputs[window - 1], pins[window], window)

    columns = bench_raw.stage_columns(inputs, outputs)
    time = columns["time"]
    changes = [bench_raw.window_start(window) - bench_raw.make_raw.PERIOD / 4 for window in range(1, len(pins))]
    columns["v(iout)"] = bench_raw.staircase(time, pins, changes)
    return bench_raw.write_columns(path / "vout.raw", columns, drop=drop)


def linear(slopes):
    # slopes in nA/mV, keyed by level
    return lambda level, pin, window: slopes[round(level * 1e6)] * 1e-6 * (pin - VBR)


def kinked(kinks):
    # kinks: (level in uA, pin step above VBR in V, jump in A) added from that pin upwards
    def response(level, pin, window):
        total = 0.0
        for kink_level, step, jump in kinks:
            if round(level * 1e6) == kink_level and pin > VBR + step - 1e-6:
                total += jump
        return total

    return response


def figures(path):
    return vout.extract_vout(path)


# KNOWN ANSWERS

def test_linear_known_slope(tmp_path):
    result = figures(write_sweep(tmp_path, linear({-20: 0.02, 0: -0.05, 20: 0.08})))
    assert result["sensitivity_na_per_mv"] == pytest.approx(0.08, abs=TOLERANCE)
    assert result["worst_slope_na_per_mv"] == pytest.approx(0.08, abs=TOLERANCE)
    assert result["worst_level_ua"] == pytest.approx(20.0, abs=0.01)
    assert result["fit_na_per_mv"] == pytest.approx(0.08, abs=TOLERANCE)


def test_negative_slope_reported_as_magnitude(tmp_path):
    result = figures(write_sweep(tmp_path, linear({-20: 0.02, 0: -0.09, 20: 0.05})))
    assert result["sensitivity_na_per_mv"] == pytest.approx(0.09, abs=TOLERANCE)
    assert result["worst_slope_na_per_mv"] == pytest.approx(-0.09, abs=TOLERANCE)
    assert result["worst_level_ua"] == pytest.approx(0.0, abs=0.01)


def test_flat_output(tmp_path):
    result = figures(write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0})))
    assert result["sensitivity_na_per_mv"] < TOLERANCE


def test_local_kink_in_one_step(tmp_path):
    # A 10 nA jump in the lowest 50 mV step is 0.2 nA/mV there, while a fitted slope stays small.
    result = figures(write_sweep(tmp_path, kinked([(20, -0.25, 10e-9)])))
    assert result["sensitivity_na_per_mv"] == pytest.approx(0.2, abs=TOLERANCE)
    assert result["fit_na_per_mv"] < 0.05
    assert result["worst_pin_v"] == pytest.approx(VBR - 0.275, abs=1e-6)


def test_settling_window_left_out(tmp_path):
    # The first window after each level change is 50 nA off and must not count.
    starts = set()
    inputs, _ = sweep_windows()
    for window in range(2, len(inputs)):
        if inputs[window - 1] != inputs[window - 2]:
            starts.add(window)

    def response(level, pin, window):
        return 50e-9 if window in starts else 0.0

    result = figures(write_sweep(tmp_path, response))
    assert result["sensitivity_na_per_mv"] < TOLERANCE


# WORST OF UNEQUAL STEPS

@pytest.mark.parametrize(
    "kinks",
    [
        [(-20, 0.1, 7.5e-9), (20, -0.1, 6e-9)],
        [(-20, 0.1, 6e-9), (20, -0.1, 7.5e-9)],
        [(0, 0.3, -7.5e-9), (0, -0.25, 6e-9)],
        [(0, 0.3, 6e-9), (0, -0.25, -7.5e-9)],
    ],
)
def test_worst_in_either_order(tmp_path, kinks):
    result = figures(write_sweep(tmp_path, kinked(kinks)))
    assert result["sensitivity_na_per_mv"] == pytest.approx(0.15, abs=TOLERANCE)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        figures(tmp_path / "vout.raw")


def test_truncated_file(tmp_path):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}))
    path.write_bytes(path.read_bytes()[:-5000])
    with pytest.raises(RawFileError, match="truncated"):
        figures(path)


def test_garbled_header(tmp_path):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}))
    content = path.read_bytes().replace(b"No. Points:", b"No. Pts?", 1)
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        figures(path)


def test_missing_pin_vector(tmp_path):
    with pytest.raises(MissingVectorError, match="v\\(iout\\)"):
        figures(write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}), drop=("v(iout)",)))


def test_missing_level(tmp_path):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}), levels=(-20e-6, 20e-6))
    with pytest.raises(SignalError, match="holds 0 uA"):
        figures(path)


def test_short_pin_range(tmp_path):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}), steps=STEPS[1:-1])
    with pytest.raises(SignalError, match="covers"):
        figures(path)


def test_wide_pin_step(tmp_path):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}), steps=STEPS[::2])
    with pytest.raises(SignalError, match="pin step"):
        figures(path)


def test_command_line(tmp_path, capsys):
    path = write_sweep(tmp_path, linear({-20: 0.02, 0: -0.05, 20: 0.08}))
    assert vout.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert [line.split(" = ")[0] for line in lines].count("sensitivity_na_per_mv") == 1
    assert float(values["sensitivity_na_per_mv"]) == pytest.approx(0.08, abs=TOLERANCE)


def test_command_line_failure_prints_no_figure(tmp_path, capsys):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}), drop=("v(iout)",))
    assert vout.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "slimcopy.vout: error" in captured.err


def test_negative_settle_rejected(tmp_path, capsys):
    path = write_sweep(tmp_path, linear({-20: 0.0, 0: 0.0, 20: 0.0}))
    assert vout.main([str(path), "--settle", "-1"]) == 2
    assert capsys.readouterr().out == ""

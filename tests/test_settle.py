import numpy as np
import pytest

import bench_raw
from slimcopy import settle
from slimcopy.errors import ClockError, MissingVectorError, RawFileError, SignalError

FULL = 244e-9  # s, the synthetic rig's phi2 at half swing
TRIED = np.arange(60, 231, 10)  # ns
TOLERANCE_NS = 0.5


def schedule(tried=TRIED, leading=5, trailing=2):
    widths = [FULL] * leading
    for width in tried:
        widths += [width * 1e-9] * 2
    return widths + [FULL] * trailing


def write_steps(path, up=None, down=None, widths=None, amplitude=20e-6, stuck=False, drop=()):
    # up and down map a track length in ns to the held-current residue in A after that step
    up, down = up or {}, down or {}
    widths = schedule() if widths is None else widths
    periods = len(widths) + 1
    inputs = np.where(np.arange(periods) % 2 == 0, amplitude, -amplitude)

    outputs = np.zeros(periods)
    for window in range(1, periods):
        track = widths[window - 1]
        rising = window >= 2 and inputs[window - 1] > inputs[window - 2]
        residues = up if rising else down
        outputs[window] = inputs[window - 1] + 4e-9 + residues.get(round(track * 1e9), 0.0)

    columns = bench_raw.stage_columns(inputs, outputs)
    columns["v(track2)"] = bench_raw.track_wave(columns["time"], widths)
    if stuck:
        columns["v(track2)"] = np.zeros_like(columns["time"])
    return bench_raw.write_columns(path / "settle.raw", columns, drop=drop)


def decaying(start_ns, first, ratio=0.2):
    # first residue at start_ns, falling by ratio every 10 ns
    return {int(width): first * ratio ** ((width - start_ns) / 10) for width in TRIED if width >= start_ns}


def figures(path):
    return settle.extract_settle(path)


# KNOWN ANSWERS

def test_known_settling(tmp_path):
    # Up: 8.8 nA at 80 ns and 1.76 nA at 90 ns. Down: 40 nA at 90 ns, 8 nA at 100 ns sits on the bound.
    up = {60: 220e-9, 70: 44e-9, 80: 8.8e-9, 90: 1.76e-9}
    down = {60: 5e-6, 70: 1e-6, 80: 200e-9, 90: 40e-9, 100: 8.0e-9, 110: 1.6e-9}
    result = figures(write_steps(tmp_path, up, down))
    assert result["settle_up_ns"] == pytest.approx(90, abs=TOLERANCE_NS)
    assert result["settle_down_ns"] == pytest.approx(100, abs=TOLERANCE_NS)
    assert result["settle_ns"] == pytest.approx(100, abs=TOLERANCE_NS)
    assert result["full_track_ns"] == pytest.approx(244, abs=TOLERANCE_NS)
    assert result["shortest_track_ns"] == pytest.approx(60, abs=TOLERANCE_NS)


def test_bound_is_eight_nanoamps(tmp_path):
    # 7.5 nA passes and 9 nA misses, so a bound of 4 or 16 nA would give another answer.
    result = figures(write_steps(tmp_path, {100: 9e-9, 110: 7.5e-9}, {100: 7.5e-9}))
    assert result["settle_up_ns"] == pytest.approx(110, abs=TOLERANCE_NS)
    assert result["settle_down_ns"] == pytest.approx(60, abs=TOLERANCE_NS)


def test_negative_residue_misses(tmp_path):
    result = figures(write_steps(tmp_path, down={150: -9e-9}))
    assert result["settle_down_ns"] == pytest.approx(160, abs=TOLERANCE_NS)
    assert result["settle_up_ns"] == pytest.approx(60, abs=TOLERANCE_NS)


def test_late_excursion_moves_figure(tmp_path):
    # Settled from 90 ns, but 180 ns misses once, so only 190 ns and longer count.
    down = decaying(60, 500e-9)
    down[180] = 8.5e-9
    result = figures(write_steps(tmp_path, decaying(60, 100e-9), down))
    assert result["settle_down_ns"] == pytest.approx(190, abs=TOLERANCE_NS)
    assert result["settle_ns"] == pytest.approx(190, abs=TOLERANCE_NS)


def test_longest_track_misses(tmp_path):
    result = figures(write_steps(tmp_path, up={230: 12e-9}))
    assert result["settle_ns"] == pytest.approx(244, abs=TOLERANCE_NS)


def test_common_offset_cancels(tmp_path):
    # Every track, full-length ones included, carries the same 50 nA.
    offset = {int(width): 50e-9 for width in TRIED}
    offset[244] = 50e-9
    result = figures(write_steps(tmp_path, offset, offset))
    assert result["settle_ns"] == pytest.approx(60, abs=TOLERANCE_NS)


def test_reference_spread(tmp_path):
    widths = schedule()
    widths[-1] = FULL
    result = figures(write_steps(tmp_path, {244: 0.0}, {244: 0.0}, widths=widths))
    assert result["reference_spread_na"] < 0.01


# WORST OF UNEQUAL DIRECTIONS

@pytest.mark.parametrize("up_start, down_start", [(70, 120), (120, 70)])
def test_worse_direction_in_either_order(tmp_path, up_start, down_start):
    up = {width: 20e-9 for width in range(60, up_start, 10)}
    down = {width: -20e-9 for width in range(60, down_start, 10)}
    result = figures(write_steps(tmp_path, up, down))
    assert result["settle_ns"] == pytest.approx(120, abs=TOLERANCE_NS)
    assert result["settle_up_ns"] == pytest.approx(up_start, abs=TOLERANCE_NS)
    assert result["settle_down_ns"] == pytest.approx(down_start, abs=TOLERANCE_NS)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        figures(tmp_path / "settle.raw")


def test_truncated_file(tmp_path):
    path = write_steps(tmp_path)
    path.write_bytes(path.read_bytes()[:-3000])
    with pytest.raises(RawFileError, match="truncated"):
        figures(path)


def test_missing_track_vector(tmp_path):
    with pytest.raises(MissingVectorError, match="track2"):
        figures(write_steps(tmp_path, drop=("v(track2)",)))


def test_track_clock_stuck_low(tmp_path):
    path = write_steps(tmp_path, stuck=True)
    with pytest.raises(ClockError, match="track2"):
        figures(path)


def test_no_full_length_track(tmp_path):
    widths = [240e-9] * 4 + schedule(leading=0, trailing=0)
    with pytest.raises(SignalError, match="full-length"):
        figures(write_steps(tmp_path, widths=widths))


def test_gap_in_track_lengths(tmp_path):
    tried = [width for width in TRIED if width != 150]
    with pytest.raises(SignalError, match="jump"):
        figures(write_steps(tmp_path, widths=schedule(tried)))


def test_step_not_full_scale(tmp_path):
    with pytest.raises(SignalError, match="full-scale"):
        figures(write_steps(tmp_path, amplitude=10e-6))


def test_command_line(tmp_path, capsys):
    path = write_steps(tmp_path, {60: 20e-9}, {60: 20e-9, 70: 20e-9})
    assert settle.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert [line.split(" = ")[0] for line in lines].count("settle_ns") == 1
    assert float(values["settle_ns"]) == pytest.approx(80, abs=TOLERANCE_NS)


def test_command_line_failure_prints_no_figure(tmp_path, capsys):
    path = write_steps(tmp_path, drop=("v(track2)",))
    assert settle.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "slimcopy.settle: error" in captured.err

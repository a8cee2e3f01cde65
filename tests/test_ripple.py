import numpy as np
import pytest

import make_raw
from slimcopy import ripple
from slimcopy.errors import ExtractError, MissingVectorError, RawFileError, SignalError

PERIODS = 12
SKIP = 4
TOLERANCE_NA = 0.05


def held_outputs():
    inputs = np.tile([-20e-6, 0.0, 20e-6], PERIODS // 3)
    outputs = np.zeros(PERIODS)
    outputs[1:] = inputs[:-1] + 4e-9
    return inputs, outputs


def write_runs(folder, deviations0, deviations90, **options):
    inputs, outputs = held_outputs()
    runs = {"clean": {}, "phase0": deviations0, "phase90": deviations90}
    for name, deviations in runs.items():
        held = outputs.copy()
        for window, deviation in deviations.items():
            held[window] += deviation
        record = make_raw.stage_record(inputs, held)
        make_raw.write_raw(folder / ripple.RUNS[name], record, **options)
    return folder


def figures(folder):
    runs = ripple.load_runs(folder)
    return ripple.ripple_figures(runs["clean"], runs["phase0"], runs["phase90"], SKIP)


# KNOWN ANSWERS

def test_known_rss(tmp_path):
    result = figures(write_runs(tmp_path, {6: 30e-9}, {6: 40e-9}))
    assert result["ripple_na"] == pytest.approx(50.0, abs=TOLERANCE_NA)
    assert result["ripple_0_na"] == pytest.approx(30.0, abs=TOLERANCE_NA)
    assert result["ripple_90_na"] == pytest.approx(40.0, abs=TOLERANCE_NA)


def test_opposite_signs_are_not_cancelled(tmp_path):
    # A sum or difference of the two phases would give 10 or 70 nA.
    result = figures(write_runs(tmp_path, {7: 30e-9}, {7: -40e-9}))
    assert result["ripple_na"] == pytest.approx(50.0, abs=TOLERANCE_NA)


def test_one_phase_near_zero(tmp_path):
    result = figures(write_runs(tmp_path, {8: 0.5e-9}, {8: 35e-9}))
    assert result["ripple_0_na"] < 1.0
    assert result["ripple_na"] == pytest.approx(np.hypot(0.5, 35.0), abs=TOLERANCE_NA)


def test_phases_paired_by_sample(tmp_path):
    # Pairing the worst of each phase regardless of sample would give 50 nA.
    result = figures(write_runs(tmp_path, {6: 30e-9}, {9: 40e-9}))
    assert result["ripple_na"] == pytest.approx(40.0, abs=TOLERANCE_NA)


def test_start_up_windows_skipped(tmp_path):
    result = figures(write_runs(tmp_path, {2: 500e-9, 6: 3e-9}, {2: 500e-9, 6: 4e-9}))
    assert result["ripple_na"] == pytest.approx(5.0, abs=TOLERANCE_NA)


# WORST OF UNEQUAL SAMPLES

@pytest.mark.parametrize(
    "deviations0, deviations90",
    [
        ({5: 30e-9, 9: 18e-9}, {5: 40e-9, 9: 24e-9}),
        ({5: 18e-9, 9: 30e-9}, {5: 24e-9, 9: 40e-9}),
        ({5: 40e-9, 9: 24e-9}, {5: 30e-9, 9: 18e-9}),
        ({5: -24e-9, 9: -40e-9}, {5: 18e-9, 9: 30e-9}),
    ],
)
def test_worst_in_either_order(tmp_path, deviations0, deviations90):
    result = figures(write_runs(tmp_path, deviations0, deviations90))
    assert result["ripple_na"] == pytest.approx(50.0, abs=TOLERANCE_NA)


# BAD INPUT

def test_missing_run(tmp_path):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    (tmp_path / ripple.RUNS["phase90"]).unlink()
    with pytest.raises(RawFileError, match="no such file"):
        figures(tmp_path)


def test_truncated_run(tmp_path):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    path = tmp_path / ripple.RUNS["phase0"]
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(ExtractError):
        figures(tmp_path)


def test_missing_output_vector(tmp_path):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9}, drop=("i(viout)",))
    with pytest.raises(MissingVectorError):
        figures(tmp_path)


def test_runs_of_different_length(tmp_path):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    inputs, outputs = held_outputs()
    make_raw.write_raw(tmp_path / ripple.RUNS["phase0"], make_raw.stage_record(inputs[:-2], outputs[:-2]))
    with pytest.raises(SignalError, match="phi1 windows"):
        figures(tmp_path)


def test_runs_of_another_input(tmp_path):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    inputs, outputs = held_outputs()
    make_raw.write_raw(tmp_path / ripple.RUNS["phase90"], make_raw.stage_record(-inputs, outputs))
    with pytest.raises(SignalError, match="input"):
        figures(tmp_path)


def test_command_line(tmp_path, capsys):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    assert ripple.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines].count("ripple_na") == 1
    assert float(dict(line.split(" = ") for line in lines)["ripple_na"]) == pytest.approx(50.0, abs=TOLERANCE_NA)


def test_command_line_failure_prints_no_figure(tmp_path, capsys):
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    (tmp_path / ripple.RUNS["clean"]).write_bytes(b"Title: cut\nPlotname: Transient Analysis\n")
    assert ripple.main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "slimcopy.ripple: error" in captured.err


def test_command_line_missing_folder(tmp_path, capsys):
    assert ripple.main([str(tmp_path / "absent")]) == 2
    assert capsys.readouterr().out == ""


def test_every_level_and_polarity_must_be_scored(tmp_path):
    # Twelve windows leave only five after seven skipped, so one pairing of level and ripple
    # polarity would go unread.
    write_runs(tmp_path, {6: 30e-9}, {6: 40e-9})
    runs = ripple.load_runs(tmp_path)
    with pytest.raises(SignalError, match="6 scored"):
        ripple.ripple_figures(runs["clean"], runs["phase0"], runs["phase90"], skip=7)

import math

import numpy as np
import pytest

from slimcopy import loop, modelbench
from slimcopy.errors import ExtractError

LEVELS = np.array(modelbench.LEVELS_UA) * 1e-6


def reading(held, line_step=0.0, gate_step=0.0, source_step=0.0, bus_step=0.0):
    count = len(LEVELS)
    return modelbench.Reading(
        x=LEVELS.copy(),
        held=np.full(count, held) if np.isscalar(held) else np.asarray(held),
        source_step=np.full(count, source_step),
        bus_t=1.1 + 5e3 * LEVELS,
        bus_h=1.1 + 5e3 * LEVELS + bus_step,
        gate_t=0.9 + LEVELS / 200e-6,  # gm1 200 uS
        gate_h=0.9 + LEVELS / 200e-6 + gate_step,
        line_t=2.0 - LEVELS / 100e-6,  # 100 uS from T4's gate line, falling with current
        line_h=2.0 - LEVELS / 100e-6 + line_step,
    )


def runs(**changes):
    clean = reading(50e-9, line_step=-0.5e-3)
    found = {
        "clean": clean,
        "up": reading(50e-9 + 0.2e-9, gate_step=0.1e-6, source_step=-0.1e-9, line_step=-0.5e-3),
        "down": reading(50e-9 - 0.2e-9, gate_step=-0.1e-6, source_step=0.1e-9, line_step=-0.5e-3),
        "ripple0": clean,
        "ripple90": clean,
    }
    found.update(changes)
    return found


NOISE = {-20: 30e-9, 0: 30e-9, 20: 30e-9}


# KNOWN ANSWERS

def test_parts_of_the_held_error():
    parameters = modelbench.cell_parameters("tt", runs(), NOISE, NOISE)
    # 0.5 mV down on T4's gate line at 100 uS is 50 nA more held current
    assert parameters.t5_a == pytest.approx([50e-9] * 9, rel=1e-6)
    # 0.2 nA for 0.1 V is 2 nS, of which the source gives 1 nS and the gate coupling 0.2 nS
    assert parameters.conductance_s == pytest.approx([2e-9] * 9, rel=1e-6)
    assert parameters.source_s == pytest.approx([1e-9] * 9, rel=1e-6)
    assert parameters.coupling_s == pytest.approx([0.2e-9] * 9, rel=1e-3)
    assert parameters.switch_a == pytest.approx([0.0] * 9, abs=1e-15)


def test_supply_transfer_from_the_two_phases():
    # Periods 5, 7, ... 21 are read, so the sine's phase is 0 or 180 degrees there and
    # e = c cos(psi) + s sin(psi) gives -c and -s at odd periods.
    cosine, sine = 2e-7, -1e-7
    sign = np.array([(-1) ** period for period in modelbench.schedule()[1]])
    clean = runs()["clean"]
    ripple0 = reading(clean.held + modelbench.RIPPLE_V * cosine * sign, line_step=-0.5e-3)
    ripple90 = reading(clean.held + modelbench.RIPPLE_V * sine * sign, line_step=-0.5e-3)
    parameters = modelbench.cell_parameters("tt", runs(ripple0=ripple0, ripple90=ripple90), NOISE, NOISE)
    assert parameters.supply_cos == pytest.approx([cosine] * 9, rel=1e-9)
    assert parameters.supply_sin == pytest.approx([sine] * 9, rel=1e-9)


def test_noise_levels_by_role():
    master = {-20: 40e-9, 0: 30e-9, 20: 20e-9}
    parameters = modelbench.cell_parameters("tt", runs(), master, master)
    # The slave of the noise bench tracks 50 - s uA, so its levels run the other way
    assert parameters.noise_master_a[0] == pytest.approx(40e-9, rel=1e-6)
    assert parameters.noise_slave_a[0] == pytest.approx(20e-9, rel=1e-6)


def test_schedule_reads_the_last_period_of_each_level():
    levels, read = modelbench.schedule()
    assert len(read) == len(modelbench.LEVELS_UA)
    for index, period in enumerate(read):
        assert levels[period] == pytest.approx(modelbench.LEVELS_UA[index] * 1e-6)
        assert levels[period - 1] == levels[period]


def test_pwl_changes_between_periods():
    text = modelbench.pwl([1.0, 2.0, 3.0], 100e-9)
    assert text == "pwl(0 1 1e-07 1 1.01e-07 2 6e-07 2 6.01e-07 3)"


def test_copy_deck_takes_the_signoff_models(tmp_path):
    text = modelbench.copy_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* copy")
    assert not any(line.lower().startswith((".lib", ".param vdd=", ".include ../")) for line in lines)
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert sum("rig_source.spice" in line for line in lines) == 1


# ORDER AND GARBLED INPUT

def test_levels_must_rise():
    clean = runs()["clean"]
    clean.x = clean.x[::-1].copy()
    with pytest.raises(ExtractError, match="do not rise"):
        modelbench.cell_parameters("tt", runs(clean=clean), NOISE, NOISE)


def test_missing_block_output_fails(tmp_path):
    levels, read = modelbench.schedule()
    with pytest.raises(ExtractError):
        modelbench.read_block(tmp_path / "block_clean.raw", len(levels), read)


def test_garbled_block_output_fails(tmp_path):
    path = tmp_path / "block_clean.raw"
    path.write_text("Title: cell block\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: x\n")
    levels, read = modelbench.schedule()
    with pytest.raises(ExtractError):
        modelbench.read_block(path, len(levels), read)


def test_agreement_is_not_nan():
    parameters = modelbench.cell_parameters("tt", runs(), NOISE, NOISE)
    inputs = np.array([0.0, 20e-6, -20e-6])
    values, predicted = modelbench.figures(parameters, inputs, inputs + 1e-9)
    assert math.isfinite(values["agreement_na"])


def test_copy_deck_takes_the_precision(tmp_path):
    lines = modelbench.copy_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 2e-7).splitlines()
    assert [line for line in lines if line.startswith(".param precision=")] == [".param precision=2e-07"]


def test_block_deck_takes_the_precision(tmp_path):
    levels, _ = modelbench.schedule()
    text = modelbench.block_deck("block_clean", "h", "n", levels, [1.1] * len(levels), 1.1, reltol=2e-7)
    assert "reltol=2e-07 " in text


def test_unusable_precision_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PRECISION", "0.1")
    assert modelbench.main(["--header", "h", "--netlist", "n", "--folder", str(tmp_path)]) == 2


def test_missing_netlists_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_PRECISION", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert modelbench.main(["--folder", str(tmp_path)]) == 2


def test_failed_simulation_fails_the_bench(monkeypatch, tmp_path):
    def refuse(folder, deck, text):
        raise loop.LoopError(f"ngspice failed on {deck}")

    monkeypatch.delenv("SIGNOFF_PRECISION", raising=False)
    monkeypatch.setattr(loop, "run_ngspice", refuse)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    arguments = ["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                 "--folder", str(tmp_path)]
    assert modelbench.main(arguments) == 2

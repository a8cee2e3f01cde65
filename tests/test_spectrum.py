import math

import numpy as np
import pytest

from slimcopy import spectrum
from slimcopy.errors import SignalError

COUNT, CYCLES, AMPLITUDE = 4096, 61, 20e-6


def tone(cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT)


# KNOWN ANSWERS

def test_clean_sine():
    record = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)
    figures = spectrum.spectrum_figures(record, CYCLES)
    assert figures["signal_rms"] == pytest.approx(AMPLITUDE / math.sqrt(2), rel=1e-9)
    assert figures["sndr_db"] > 250


def test_harmonic_sets_sfdr_and_sndr():
    # A third harmonic at 1e-3 of the fundamental is -60 dBc
    record = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE) + tone(3 * CYCLES, AMPLITUDE * 1e-3)
    figures = spectrum.spectrum_figures(record, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=1e-6)


def test_white_noise_sets_sndr():
    generator = np.random.default_rng(3)
    sigma = 60e-9
    record = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE) + sigma * generator.standard_normal(COUNT)
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / sigma)
    assert spectrum.spectrum_figures(record, CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_offset_is_left_out():
    record = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE) + 1e-6
    assert spectrum.spectrum_figures(record, CYCLES)["sndr_db"] > 250


# WORST SPUR IN EITHER ORDER

@pytest.mark.parametrize("levels", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_largest_spur_whichever_harmonic(levels):
    second, third = levels
    record = (spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)
              + tone(2 * CYCLES, AMPLITUDE * second) + tone(3 * CYCLES, AMPLITUDE * third))
    assert spectrum.spectrum_figures(record, CYCLES)["sfdr_db"] == pytest.approx(60.0, abs=1e-6)


# GARBLED INPUT

@pytest.mark.parametrize("count, cycles", [(4096, 64), (4096, 0), (4096, 2048), (8, 3)])
def test_record_that_is_not_coherent_fails(count, cycles):
    with pytest.raises(SignalError):
        spectrum.coherent_sine(count, cycles, AMPLITUDE)


def test_non_finite_sample_fails():
    record = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)
    record[100] = np.nan
    with pytest.raises(SignalError, match="finite"):
        spectrum.spectrum_figures(record, CYCLES)


def test_no_signal_fails():
    with pytest.raises(SignalError, match="no signal"):
        spectrum.spectrum_figures(np.zeros(COUNT), CYCLES)

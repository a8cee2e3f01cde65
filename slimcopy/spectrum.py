import math

import numpy as np

from slimcopy.errors import SignalError


def coherent_sine(count, cycles, amplitude, phase=0.0):
    check_record(count, cycles)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def check_record(count, cycles):
    if count < 16 or not 0 < cycles < count / 2:
        raise SignalError(f"{cycles} cycles in {count} samples is no record")
    if math.gcd(count, cycles) != 1:
        raise SignalError(f"{cycles} cycles and {count} samples share a factor, so the record repeats a shorter one")


def power_spectrum(samples):
    # One-sided power per bin, rectangular window, because the record is coherent
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise SignalError("the record must be one row of finite samples")
    bins = np.fft.rfft(samples) / len(samples)
    power = np.abs(bins) ** 2
    power[1:] *= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_figures(samples, cycles):
    check_record(len(samples), cycles)
    power = power_spectrum(samples)
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if signal <= 0:
        raise SignalError("the record holds no signal at its own frequency")
    spur = float(np.max(rest))
    noise_distortion = float(math.fsum(rest))
    sndr = 10 * math.log10(signal / noise_distortion) if noise_distortion > 0 else math.inf
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "enob": (sndr - 1.76) / 6.02,
        "signal_rms": math.sqrt(signal),
    }

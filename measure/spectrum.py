"""Spectrum of a coherent record of held samples."""

import math

import numpy as np

# a coherent tone lands in one bin, so anything beside it is leakage
LEAKAGE_LIMIT_DBC = -60.0


class RecordError(ValueError):
    """A record that can't give a spectrum."""


def tone_metrics(values, cycles, count=None):
    """SFDR and SNDR in dB of a record holding `cycles` periods of one tone."""
    samples = np.asarray(values, dtype=float)
    if samples.ndim != 1:
        raise RecordError("the record must be one list of samples")
    length = samples.size
    if count is not None and length != count:
        raise RecordError(f"the record holds {length} samples, not {count}")
    if length < 8:
        raise RecordError(f"a record of {length} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not a number")
    if not 0 < cycles < length / 2 or math.gcd(cycles, length) != 1:
        raise RecordError(f"{cycles} cycles in {length} samples is not a coherent record")

    # power per bin, DC to Nyquist
    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0 or int(np.argmax(power)) != cycles:
        raise RecordError(f"the largest tone is not in bin {cycles}")

    # reject leakage beside the fundamental
    neighbours = [power[bin] for bin in (cycles - 1, cycles + 1) if 0 < bin < power.size]
    leakage_dbc = 10 * math.log10(max(max(neighbours), 1e-300) / signal)
    if leakage_dbc > LEAKAGE_LIMIT_DBC:
        raise RecordError(f"leakage of {leakage_dbc:.1f} dBc beside the tone: the record is not coherent")

    # rank spurs and noise
    others = power.copy()
    others[cycles] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    noise = others.sum()
    return {
        "sfdr_db": 10 * math.log10(signal / spur) if spur > 0 else math.inf,
        "sndr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
        "spur_bin": spur_bin,
        "amplitude": 2 * math.sqrt(signal) / length,
    }


def harmonic_bin(order, cycles, length):
    """Bin that the harmonic of this order folds into."""
    place = (order * cycles) % length
    return min(place, length - place)

"""SFDR and SNDR of synthetic records."""

import math

import numpy as np
import pytest

from measure.spectrum import RecordError, harmonic_bin, tone_metrics

LENGTH = 128
CYCLES = 61


def tone(cycles=CYCLES, length=LENGTH, amplitude=0.6, phase=0.3):
    index = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * index / length + phase)


def test_third_harmonic_at_minus_50_dbc_gives_50_db():
    record = tone() + tone(3 * CYCLES, amplitude=0.6 * 10 ** (-50 / 20), phase=1.1)
    metrics = tone_metrics(record, CYCLES, LENGTH)
    print(f"sfdr {metrics['sfdr_db']:.4f} dB, spur in bin {metrics['spur_bin']}")
    assert metrics["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert metrics["sndr_db"] == pytest.approx(50.0, abs=0.01)
    assert metrics["spur_bin"] == harmonic_bin(3, CYCLES, LENGTH) == 55
    assert metrics["amplitude"] == pytest.approx(0.6, rel=1e-9)


def test_spur_of_half_the_amplitude_is_6_db_lower():
    record = tone() + tone(3 * CYCLES, amplitude=0.3 * 10 ** (-50 / 20))
    assert tone_metrics(record, CYCLES)["sfdr_db"] == pytest.approx(50 + 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("larger, smaller", [(2, 3), (3, 2)])
def test_larger_of_two_spurs_sets_sfdr_in_either_order(larger, smaller):
    record = (tone() + tone(larger * CYCLES, amplitude=0.6e-3, phase=0.2)
              + tone(smaller * CYCLES, amplitude=0.6e-4, phase=0.7))
    metrics = tone_metrics(record, CYCLES)
    assert metrics["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert metrics["spur_bin"] == harmonic_bin(larger, CYCLES, LENGTH)
    assert metrics["sndr_db"] == pytest.approx(-10 * math.log10(1e-6 + 1e-8), abs=0.01)


def test_sndr_sums_every_spur():
    record = tone() + tone(2 * CYCLES, amplitude=0.6e-3) + tone(3 * CYCLES, amplitude=0.6e-3)
    metrics = tone_metrics(record, CYCLES)
    assert metrics["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert metrics["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="127 samples"):
        tone_metrics(tone()[:-1], CYCLES, LENGTH)


@pytest.mark.parametrize("cycles", [61.25, 61.02])
def test_non_coherent_record_fails(cycles):
    with pytest.raises(RecordError, match="not coherent"):
        tone_metrics(tone(cycles), CYCLES, LENGTH)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(RecordError, match="not a coherent record"):
        tone_metrics(tone(62), 62, LENGTH)


def test_tone_in_another_bin_fails():
    with pytest.raises(RecordError, match="not in bin 61"):
        tone_metrics(tone(59), CYCLES, LENGTH)


def test_value_that_is_not_a_number_fails():
    record = tone()
    record[17] = np.nan
    with pytest.raises(RecordError, match="not a number"):
        tone_metrics(record, CYCLES, LENGTH)

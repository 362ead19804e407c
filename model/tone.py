"""Held-sample spectrum of the model"""

import numpy as np

from measure.spectrum import tone_metrics
from model.network import PERIOD, held, sine

COMMON_MODE = 0.45
WARM_UP = 8


def held_tone(sides, frequency, amplitude, count):
    """Differential held samples of a tone, read as the tb reads them."""
    periods = (WARM_UP + np.arange(count)) * PERIOD
    source_p = sine(COMMON_MODE, amplitude, frequency)
    source_n = sine(COMMON_MODE, -amplitude, frequency)
    positive = held(sides["p"], source_p, source_n, periods)
    negative = held(sides["n"], source_n, source_p, periods)
    return positive - negative


def tone(sides, cycles, count, amplitude=0.3):
    """SFDR and SNDR of a coherent tone of `cycles` periods in `count` samples."""
    frequency = cycles / (count * PERIOD)
    return tone_metrics(held_tone(sides, frequency, amplitude, count), cycles, count)

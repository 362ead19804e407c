"""Model fitted to the block decks"""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy.interpolate import RegularGridInterpolator

from model.network import CLOCK_FALL, READ, Side, hold, track
from model.parameters import SIDES

COMMON_MODE = 0.45
HALF_RANGE = 0.3
SOURCE_RESISTANCE_OHM = 50.0

# Fit each function with the lowest degree that follows the block runs to within
# 1 uV of held voltage. The harmonics that set the SFDR are tens of microvolts, and a
# fourth-degree fit left 8 uV of smooth pedestal structure out.
RESOLUTION_V = 1e-6
FASTEST_SLOPE = 2 * np.pi * 100e6 * HALF_RANGE  # full-scale tone at Nyquist, V/s

# Ramps of the level deck, whose source lines these mirror: (time, offset from the
# level) of the P side, which rises in the sixth period and falls in the seventh.
# The N side takes the opposite offsets.
RAMP_POINTS = [(30.0e-9, 0.0), (30.1e-9, -0.15), (31.2e-9, -0.15), (32.6e-9, 0.06),
               (35.0e-9, 0.06), (35.1e-9, 0.15), (36.2e-9, 0.15), (37.6e-9, -0.06)]
RAMP_PERIODS = {("p", "rising"): 30e-9, ("p", "falling"): 35e-9, ("n", "rising"): 35e-9, ("n", "falling"): 30e-9}
RAMP_TRACK = 1.05e-9      # into the period, when the switch has settled on the flat start
RAMP_OPENINGS = np.arange(0.0, 1.4e-9, 0.5e-12)  # after the clock edge, searched for the opening

# bottom plates of one side: units of the group that the leak deck drives, of all
UNITS_GROUP6 = 32
UNITS = 64


class FitError(ValueError):
    """Block parameters that the model can't be fitted to."""


@dataclass
class Fit:
    """Both sides of the model and the per-level delays that they were fitted to."""

    sides: dict
    delays: dict          # side -> {"level": [...], "rising": [...], "falling": [...]}


class Bounded:
    """A fitted polynomial, held at its end values outside the levels that it was fitted to."""

    def __init__(self, polynomial, low, high):
        self.polynomial, self.low, self.high = polynomial, low, high

    def __call__(self, level):
        return self.polynomial(np.clip(level, self.low, self.high))

    def degree(self):
        return self.polynomial.degree()


def smooth(levels, values, tolerance):
    """Lowest-degree polynomial through the values within the tolerance."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    for degree in range(1, levels.size - 2):
        polynomial = Polynomial.fit(levels, values, degree)
        if np.max(np.abs(polynomial(levels) - values)) <= tolerance:
            break

    # Hold the ends, because the level deck's ramps run 0.15 V past the fitted levels and a
    # steep fit of high degree swings there (a negative on-resistance below 0.15 V).
    return Bounded(polynomial, levels.min(), levels.max())


def other_side(side):
    return "n" if side == "p" else "p"


def ramp_source(levels, side):
    """Ramp sources of one side, one column a level."""
    sign = 1 if side == "p" else -1
    times, offsets = (np.array(column) for column in zip(*RAMP_POINTS))
    return lambda time: np.asarray(levels) + sign * np.interp(time, times, offsets)


def openings_from_ramps(side_model, levels, side, period_start, measured):
    """Opening, after the clock edge, at which the model holds what each ramp held."""
    begin = np.full(len(levels), period_start + RAMP_TRACK)
    step, tops, bottoms = track(side_model, ramp_source(levels, side), begin,
                                CLOCK_FALL - RAMP_TRACK + RAMP_OPENINGS[-1] + 1e-12)
    openings = period_start + CLOCK_FALL + RAMP_OPENINGS
    reads = np.full(openings.size, period_start + READ)

    found = []
    for column, (level, value) in enumerate(zip(levels, measured)):
        grid = np.arange(tops.shape[0]) * step
        top = np.interp(openings - begin[column], grid, tops[:, column])
        bottom = np.interp(openings - begin[column], grid, bottoms[:, column])
        error = hold(side_model, ramp_source(level, side), ramp_source(2 * COMMON_MODE - level, other_side(side)),
                     top, bottom, openings, reads) - value

        # take the one crossing, interpolated between the grid points
        crossings = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if crossings.size != 1:
            raise FitError(f"side {side} at {level:.2f} V: {crossings.size} openings match the ramp's held value")
        first = crossings[0]
        fraction = error[first] / (error[first] - error[first + 1])
        found.append(RAMP_OPENINGS[first] + fraction * (RAMP_OPENINGS[first + 1] - RAMP_OPENINGS[first]))
    return found


def fit(parameters):
    """Side models from the block parameters of one corner."""
    r_return = parameters.r_group6_ohm * UNITS_GROUP6 / UNITS
    sides, delays = {}, {}
    for side in SIDES:
        table = parameters.sides[side]
        levels = np.array(table["level_v"])
        c_total = np.array(table["c_total_f"])
        share = np.array(table["share"])
        c_array = float(np.mean(share * c_total))
        leak = RegularGridInterpolator((parameters.leak_held_v, parameters.leak_input_v),
                                       np.array(parameters.leak_a[side]), bounds_error=False, fill_value=None)

        # tolerances that move the held voltage by the resolution at the fastest slope
        ron = np.array(table["ron_ohm"])
        charge_slope = np.mean(c_total) * FASTEST_SLOPE
        capacitance_tolerance = RESOLUTION_V / ((SOURCE_RESISTANCE_OHM + np.mean(ron)) * FASTEST_SLOPE)
        model = Side(
            ron=smooth(levels, ron, RESOLUTION_V / charge_slope),
            c_other=smooth(levels, c_total - c_array, capacitance_tolerance),
            c_array=c_array,
            r_return=r_return,
            share=smooth(levels, share, RESOLUTION_V / (r_return * c_array * FASTEST_SLOPE)),
            pedestal=smooth(levels, table["pedestal_v"], RESOLUTION_V),
            coupling=smooth(levels, table["coupling"], RESOLUTION_V / (2 * HALF_RANGE)),
            cross=smooth(levels, table["cross_coupling"], RESOLUTION_V / (2 * HALF_RANGE)),
            c_total=smooth(levels, c_total, capacitance_tolerance),
            delay=Polynomial([0.0]),
            mean_delay=0.0,
            leak=lambda held, given, grid=leak: grid(np.stack(np.broadcast_arrays(held, given), axis=-1)),
            span=(float(levels.min()), float(levels.max())),
        )
        if np.any(model.c_other(levels) <= 0):
            raise FitError(f"side {side}: the held node's capacitance beside the array is not positive")

        # find each ramp's opening with the delay-free model
        found = {"level": levels.tolist()}
        for direction in ("rising", "falling"):
            found[direction] = openings_from_ramps(model, levels, side, RAMP_PERIODS[(side, direction)],
                                                   table[f"ramp_{direction}_v"])
        delay = (np.array(found["rising"]) + np.array(found["falling"])) / 2
        model.delay = smooth(levels, delay, RESOLUTION_V / FASTEST_SLOPE)
        model.mean_delay = float(np.mean(delay))
        sides[side], delays[side] = model, found
    return Fit(sides=sides, delays=delays)


def quadratic_part(levels, values):
    """Excursion of the quadratic term of a fit at the ends of the full-scale range."""
    coefficients = Polynomial.fit(np.asarray(levels) - COMMON_MODE, np.asarray(values), 2,
                                  domain=[-1, 1], window=[-1, 1]).coef
    return abs(coefficients[2]) * HALF_RANGE ** 2


def worst(values):
    """Largest of a side's values, with its side."""
    side = max(values, key=lambda key: values[key])
    return values[side], side

"""Track and hold of one side"""

from dataclasses import dataclass
from typing import Callable

import numpy as np

SOURCE_RESISTANCE = 50.0
PERIOD = 5e-9
CLOCK_FALL = 1.55e-9  # middle of the clock pin's falling edge in each period
READ = 4.8e-9         # each held value is read 0.2 ns before the next track
SETTLE = 1.0e-9       # tracking before the opening, about 20 time constants
WINDOW = 0.3e-9       # tracking after the nominal opening, beyond the largest shift
LARGEST_STEP = 0.5e-12


@dataclass
class Side:
    """Fitted functions of one side, each of the held level in volts."""

    ron: Callable          # on-resistance, ohm
    c_other: Callable      # held-node capacitance beside the array, F
    c_array: float         # array, top plate to bottom plates, F
    r_return: float        # DAC driver stand-ins, all groups together, ohm
    share: Callable        # held-node step for a bottom-plate step
    pedestal: Callable     # charge injection and clock feedthrough together, V
    coupling: Callable     # held-node step for a step of its own input in hold
    cross: Callable        # held-node step for a step of the other side's input in hold
    c_total: Callable      # held-node capacitance in hold, F
    delay: Callable        # opening after the clock pin's falling edge, s
    mean_delay: float
    leak: Callable         # current into the held node in hold, of held level and input, A
    span: tuple = (0.15, 0.75)  # held levels that the functions were fitted over, V

    def step(self):
        """Integration step, a quarter of the fastest time constant or less."""
        levels = np.linspace(*self.span, 25)
        c_other = float(np.min(self.c_other(levels)))
        r_total = SOURCE_RESISTANCE + float(np.min(self.ron(levels)))
        fastest = min(r_total * c_other, self.r_return * self.c_array * c_other / (self.c_array + c_other))
        return min(LARGEST_STEP, fastest / 4)


def track(side, source, start, duration):
    """Top-plate and bottom-plate voltages while the switch tracks the source.

    From a settled start, integrate with a fourth-order Runge-Kutta method
        i = (v_source - v_top) / (R_source + r_on(v_top))
        C_other(v_top) dv_top/dt = i - v_bottom / R_return
        dv_bottom/dt = dv_top/dt - v_bottom / (R_return C_array)
    Returns the step and both voltages at every step, one column a start time.
    """
    start = np.atleast_1d(np.asarray(start, dtype=float))
    step = side.step()
    count = int(np.ceil(duration / step))

    def slopes(time, top, bottom):
        current = (source(time) - top) / (SOURCE_RESISTANCE + side.ron(top))
        returned = bottom / side.r_return
        top_slope = (current - returned) / side.c_other(top)
        return top_slope, top_slope - returned / side.c_array

    top = np.asarray(source(start), dtype=float).copy()
    bottom = np.zeros_like(top)
    tops = np.empty((count + 1, start.size))
    bottoms = np.empty_like(tops)
    tops[0], bottoms[0] = top, bottom
    for index in range(count):
        time = start + index * step
        k1 = slopes(time, top, bottom)
        k2 = slopes(time + step / 2, top + step / 2 * k1[0], bottom + step / 2 * k1[1])
        k3 = slopes(time + step / 2, top + step / 2 * k2[0], bottom + step / 2 * k2[1])
        k4 = slopes(time + step, top + step * k3[0], bottom + step * k3[1])
        top = top + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        bottom = bottom + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        tops[index + 1], bottoms[index + 1] = top, bottom
    return step, tops, bottoms


def at(step, waves, offsets):
    """Each column of waves at its own offset from the start, linearly interpolated."""
    position = np.asarray(offsets) / step
    index = np.clip(np.floor(position).astype(int), 0, waves.shape[0] - 2)
    fraction = position - index
    columns = np.arange(waves.shape[1])
    return waves[index, columns] * (1 - fraction) + waves[index + 1, columns] * fraction


def held(side, source, other, period_starts, openings=None):
    """Held value of each period, read at READ, with the other side's source in other.

    The opening defaults to the clock's falling edge plus the fitted delay at the
    input's level there.
    """
    period_starts = np.atleast_1d(np.asarray(period_starts, dtype=float))
    nominal = period_starts + CLOCK_FALL + side.mean_delay
    if openings is None:
        openings = period_starts + CLOCK_FALL + side.delay(source(nominal))
    openings = np.atleast_1d(np.asarray(openings, dtype=float))
    shift = openings - nominal
    if np.any(np.abs(shift) > WINDOW):
        raise ValueError(f"an opening {np.max(np.abs(shift)) * 1e12:.0f} ps from the nominal one is outside the model")

    begin = nominal - SETTLE
    step, tops, bottoms = track(side, source, begin, SETTLE + WINDOW)
    top = at(step, tops, openings - begin)
    bottom = at(step, bottoms, openings - begin)
    return hold(side, source, other, top, bottom, openings, period_starts + READ)


def hold(side, source, other, top, bottom, openings, reads):
    """Held value at each read from the plates' voltages at each opening.

    Once open, the held node keeps its charge, so
        v_held = v_top - share(v) v_bottom + pedestal(v)
                 + coupling(v) (v_source(read) - v_source(open))
                 + cross(v) (v_other(read) - v_other(open))
                 + leak(v, v_source) (t_read - t_open) / C_total(v)
    with every function taken at the top-plate voltage v at the opening.
    """
    hold_input = (source(openings) + source(reads)) / 2
    return (top
            - side.share(top) * bottom
            + side.pedestal(top)
            + side.coupling(top) * (source(reads) - source(openings))
            + side.cross(top) * (other(reads) - other(openings))
            + side.leak(top, hold_input) * (reads - openings) / side.c_total(top))


def sine(common_mode, amplitude, frequency):
    """Source of one side, as the tb's sine sources are written."""
    return lambda time: common_mode + amplitude * np.sin(2 * np.pi * frequency * time)


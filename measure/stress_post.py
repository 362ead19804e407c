"""Phase order and sampling edge of the stress bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, read_wrdata

COLUMNS = ["supply", "clock", "phase_off", "phase_on", "phase_follow", "phase_late",
           "gate_p", "gate_n", "input_p", "input_n", "top_p", "top_n", "bottom_p", "bottom_n",
           "track_enable", "zero_input", "short_gate"]

# The sampling device conducts until its gate is a threshold above the input.
THRESHOLD_V = 0.45


def crossing(time, wave, level, rising, start, stop):
    """First instant in [start, stop) at which the wave passes the level in the given sense."""
    inside = np.flatnonzero((time >= start) & (time < stop))
    if inside.size < 2:
        return None
    values = wave[inside] - level
    before, after = values[:-1], values[1:]
    passes = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    found = np.flatnonzero(passes)
    if not found.size:
        return None
    index = found[0]
    t0, t1 = time[inside[index]], time[inside[index + 1]]
    v0, v1 = before[index], after[index]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def clock_edges(time, clock, half):
    """Rising and falling instants of the clock pin through half the supply."""
    above = clock > half
    changes = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in changes:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clock[index] - half, clock[index + 1] - half
        instant = t0 + (t1 - t0) * v0 / (v0 - v1)
        (rising if above[index + 1] else falling).append(instant)
    return rising, falling


def find(time, what, wave, level, rising, start, stop):
    """A crossing that must exist, or an error that names it."""
    instant = crossing(time, wave, level, rising, start, stop)
    if instant is None:
        sense = "rise" if rising else "fall"
        raise WaveError(f"{what} does not {sense} through {level:.3f} V between "
                        f"{start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return instant


def still_period(time, wave, vdd, start, fall, stop):
    """Check that a period with track_en low holds still, and tell whether it is a zero-input period."""
    # A runt track here would escape the timing figures, so it is an error.
    for name, level in (("phase_off", vdd / 2), ("gate_p", 0.1 * vdd), ("gate_n", 0.1 * vdd)):
        if crossing(time, wave[name], level, True, start, stop) is not None:
            raise WaveError(f"{name} rises in the period at {start * 1e9:.3f} ns, where track_en is low")

    # the short conducts while the clock is high
    if float(np.interp(start, time, wave["zero_input"])) < vdd / 2:
        return False
    find(time, "short", wave["short_gate"], vdd / 2, True, start, fall)
    find(time, "short", wave["short_gate"], vdd / 2, False, fall, stop)
    return True


def figures(time, waves):
    """Every figure of the bench, from the written waves."""
    wave = dict(zip(COLUMNS, waves))
    vdd = float(np.median(wave["supply"]))
    half = vdd / 2
    rising, falling = clock_edges(time, wave["clock"], half)
    if not rising or not falling:
        raise WaveError("the clock pin has no rising or no falling edge")
    sides = [("p", wave["gate_p"], wave["input_p"], wave["top_p"]),
             ("n", wave["gate_n"], wave["input_n"], wave["top_n"])]

    found = {name: [] for name in ("on_fall", "late_rise", "on_rise", "follow_rise", "late_fall",
                                   "gate_fall", "aperture", "off")}
    tracks, zeros, stills = 0, 0, 0
    for index, start in enumerate(rising):
        stop = rising[index + 1] if index + 1 < len(rising) else time[-1]
        fall = next((t for t in falling if start < t < stop), None)
        if fall is None:
            raise WaveError(f"the clock pin does not fall between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")

        # skip a period with track_en low, once it is known to hold still
        if float(np.interp(start, time, wave["track_enable"])) < half:
            zeros += still_period(time, wave, vdd, start, fall, stop)
            stills += 1
            continue
        if crossing(time, wave["short_gate"], half, True, start, stop) is not None:
            raise WaveError(f"short rises in the period at {start * 1e9:.3f} ns, which has a track")
        tracks += 1

        # start of track: on with off, follow and late ahead of the gates
        off_rise = find(time, "off", wave["phase_off"], half, True, start, fall)
        on_rise = find(time, "on", wave["phase_on"], half, True, start, fall)
        follow_rise = find(time, "follow", wave["phase_follow"], half, True, start, fall)
        late_fall = find(time, "late", wave["phase_late"], half, False, start, fall)
        found["on_rise"].append(on_rise - off_rise)
        for side, gate, _, _ in sides:
            gate_rise = find(time, f"gate_{side}", gate, 0.1 * vdd, True, start, fall)
            found["follow_rise"].append(gate_rise - follow_rise)
            found["late_fall"].append(gate_rise - late_fall)

        # sampling edge: on ahead of the gates, late after them
        on_fall = find(time, "on", wave["phase_on"], half, False, fall, stop)
        late_rise = find(time, "late", wave["phase_late"], half, True, fall, stop)
        for side, gate, source, top in sides:
            level = float(np.interp(fall, time, gate))
            fall_start = find(time, f"gate_{side}", gate, 0.9 * level, False, fall, stop)
            fall_end = find(time, f"gate_{side}", gate, 0.1 * level, False, fall, stop)
            found["on_fall"].append(fall_start - on_fall)
            found["late_rise"].append(late_rise - fall_end)
            found["gate_fall"].append(fall_end - fall_start)
            found["aperture"].append(
                find(time, f"gate_{side} less the input", gate - source - THRESHOLD_V, 0.0, False, fall, stop) - fall)
            found["off"].append(find(time, f"gate_{side} less the top plate", gate - top, 0.0, False, fall, stop) - fall)

    if not tracks:
        raise WaveError("no period has a track")
    print(f"stress_post: {len(rising)} periods at vdd {vdd:.3f} V, {tracks} with a track and "
          f"{stills} with track_en low, of which {zeros} zero-input")
    return {
        "boost_bottom_min_mv": min(wave["bottom_p"].min(), wave["bottom_n"].min()) * 1e3,
        "on_fall_margin_ps": min(found["on_fall"]) * 1e12,
        "on_rise_margin_ps": min(found["on_rise"]) * 1e12,
        "follow_rise_margin_ps": min(found["follow_rise"]) * 1e12,
        "late_fall_margin_ps": min(found["late_fall"]) * 1e12,
        "late_rise_margin_ps": min(found["late_rise"]) * 1e12,
        "gate_fall_ps": max(found["gate_fall"]) * 1e12,
        "aperture_delay_ps": max(found["aperture"]) * 1e12,
        "off_delay_ps": max(found["off"]) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="stress_wave.txt", help="file written by the deck, in the run folder")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_wrdata(folder / args.wave, COLUMNS)
        result = figures(time, waves)
    except WaveError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

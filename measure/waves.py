"""Waveforms written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that can't be read as written."""


def read_wrdata(path, names):
    """Time and the named columns of a file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")

    # find the columns by name
    header = lines[0].split()
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    columns = [header.index(name) for name in wanted]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(fields[column]) for column in columns])
        except ValueError:
            raise WaveError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two points")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    return data[:, 0], [data[:, index] for index in range(1, len(wanted))]


def sample_at(time, wave, instants):
    """Values of a waveform at given instants, each inside the run."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not {instants.min():.4g} s to {instants.max():.4g} s")
    return np.interp(instants, time, wave)

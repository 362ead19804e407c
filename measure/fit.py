"""Two-point fit of test-pin reads."""

import numpy as np


def two_point_residual(levels, reads):
    """Worst residual of the reads from the line through the lowest and highest level.

    Returns (residual magnitude, gain, offset), in the units of the inputs.
    """
    held = np.asarray(levels, dtype=float)
    read = np.asarray(reads, dtype=float)
    if held.ndim != 1 or held.shape != read.shape:
        raise ValueError(f"{held.size} levels against {read.size} reads")
    if held.size < 3:
        raise ValueError("a two-point fit needs at least three levels to leave a residual")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(read))):
        raise ValueError("a level or read is not a number")

    # line through the end points
    low, high = int(np.argmin(held)), int(np.argmax(held))
    if held[high] == held[low]:
        raise ValueError("the levels span no range")
    gain = (read[high] - read[low]) / (held[high] - held[low])
    offset = read[low] - gain * held[low]

    residual = read - (gain * held + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)

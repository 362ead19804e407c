"""Two-point fit of test-pin reads."""

import numpy as np
import pytest

from measure.fit import two_point_residual

LEVELS = [0.15, 0.30, 0.45, 0.60, 0.75]


def test_straight_line_leaves_no_residual():
    reads = [1.62 - 0.98 * level for level in LEVELS]
    residual, gain, offset = two_point_residual(LEVELS, reads)
    assert residual == pytest.approx(0, abs=1e-12)
    assert gain == pytest.approx(-0.98)
    assert offset == pytest.approx(1.62)


def test_bow_of_known_height():
    # a parabola through both end points that peaks 2 mV above the chord at mid-scale
    reads = [0.7 + level + 0.002 * (1 - ((level - 0.45) / 0.3) ** 2) for level in LEVELS]
    residual, gain, _ = two_point_residual(LEVELS, reads)
    print(f"residual {residual * 1e3:.4f} mV")
    assert residual == pytest.approx(0.002, rel=1e-9)
    assert gain == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_either_order(order):
    errors = np.array([0.0, 0.001, -0.003, 0.002, 0.0])[::order]
    reads = np.array(LEVELS) + 0.65 + errors
    residual, _, _ = two_point_residual(LEVELS, reads)
    assert residual == pytest.approx(0.003, rel=1e-9)


def test_levels_in_any_order():
    reads = [level + 0.001 * (level == 0.45) for level in LEVELS]
    forward = two_point_residual(LEVELS, reads)
    backward = two_point_residual(LEVELS[::-1], reads[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.001)


@pytest.mark.parametrize("levels, reads", [
    (LEVELS, LEVELS[:-1]),
    (LEVELS[:2], LEVELS[:2]),
    (LEVELS, [0.1, 0.2, float("nan"), 0.4, 0.5]),
    ([0.45] * 5, LEVELS),
])
def test_missing_or_garbled_reads_fail(levels, reads):
    with pytest.raises(ValueError):
        two_point_residual(levels, reads)

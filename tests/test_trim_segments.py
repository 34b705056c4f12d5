import math

import pytest

from benches import trim_segments
from chows import trim

TOLERANCE = trim.RESOLUTION_MV


def test_binary_segments_show_no_compression():
    zero, flips = trim_segments.shifts(trim.StandIn(1.5, step_mv=1.1))
    figures = trim_segments.figures(zero, flips)
    for sign in (0, 1):
        assert figures[f"segment0_trim5_{sign}_mv_per_unit"] == pytest.approx(1.1, abs=2 * TOLERANCE)
        assert figures[f"segment4_trim5_{sign}_mv_per_unit"] == pytest.approx(1.1, abs=2 * TOLERANCE / 16)
        assert figures[f"compression_trim5_{sign}_pct"] == pytest.approx(0.0, abs=0.5)


def test_a_shared_tail_that_compresses_the_large_codes():
    # each further unit adds 1 % less than the one before, as a tail shared by all segments does
    steps = [1.0 * 0.99**m for m in range(31)]
    zero, flips = trim_segments.shifts(trim.StandIn(0.0, step_mv=1.0, steps=steps))
    figures = trim_segments.figures(zero, flips)
    alone = sum(sum(steps[:1 << k]) for k in range(5))
    expected = (1 - sum(steps) / alone) * 100
    assert expected > 5
    for sign in (0, 1):
        assert figures[f"compression_trim5_{sign}_pct"] == pytest.approx(expected, abs=0.5)
        assert figures[f"segment4_trim5_{sign}_mv_per_unit"] == pytest.approx(sum(steps[:16]) / 16, abs=TOLERANCE)


def test_a_missing_or_garbled_flip_point_fails():
    zero, flips = trim_segments.shifts(trim.StandIn(0.0, step_mv=1.0))
    del flips[1, 8]
    with pytest.raises(ValueError):
        trim_segments.figures(zero, flips)
    zero, flips = trim_segments.shifts(trim.StandIn(0.0, step_mv=1.0))
    flips[0, 31] = math.nan
    with pytest.raises(ValueError):
        trim_segments.figures(zero, flips)

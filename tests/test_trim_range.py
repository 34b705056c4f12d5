import math

import pytest

from benches import trim_range
from chows import trim

TOLERANCE = trim.RESOLUTION_MV


def uniform(zero, step, sign):
    direction = 1 if sign == trim.RAISING_SIGN else -1
    return {m: zero + direction * step * m for m in trim_range.MAGNITUDES}


def ends(zero, step):
    return {0: zero, 31: zero - 31 * step, 63: zero + 31 * step}


def measurement(step=1.0, production_step=1.0, low_step=1.0, zero=0.0, production_zero=0.0, low_zero=0.0,
                polarity_step=1.0):
    flips = {sign: uniform(zero, step, sign) for sign in (0, 1)}
    return trim_range.Measurement(
        flips, ends(low_zero, low_step), ends(production_zero, production_step), ends(zero, polarity_step)
    )


def test_a_known_comparator_at_a_hot_corner():
    steps = [1.0] * 31
    steps[7] = 1.6
    comparator = trim.StandIn(2.0, step_mv=1.0, steps=steps, offset_mv_per_c=0.01, step_pct_per_c=-0.1, drift_mv_per_v=20.0)
    figures = trim_range.figures(trim_range.measure(comparator, 1.32, 85.0))

    hot = 1 - 0.001 * 58
    span = sum(steps)
    assert figures["range_mv"] == pytest.approx(span * hot, abs=2 * TOLERANCE)
    assert figures["largest_step_mv"] == pytest.approx(1.6 * hot, abs=2 * TOLERANCE)
    # The offset moves 0.58 mV and full trim of TRIM5 high 5.8 % of its span the same way. The
    # low common mode moves every flip point up by 0.54 mV, which makes that end no worse.
    drift = 0.58 + span * 0.058
    assert figures["held_drift_mv"] == pytest.approx(drift, abs=2 * TOLERANCE)
    # production's trim is the stronger, so the corner's step is scaled up to it
    assert figures["worst_residual_mv"] == pytest.approx(1.6 / 2 + drift, abs=2 * TOLERANCE)


def test_no_drift_where_the_corner_is_production():
    comparator = trim.StandIn(-3.0, step_mv=1.1, offset_mv_per_c=0.02)
    figures = trim_range.figures(trim_range.measure(comparator, trim.PRODUCTION_VDD, trim.PRODUCTION_TEMP))
    assert figures["held_drift_mv"] == pytest.approx(0.0, abs=TOLERANCE)
    assert figures["worst_residual_mv"] == pytest.approx(0.55, abs=TOLERANCE)


def test_the_largest_carry_in_either_sign():
    for carry_sign in (0, 1):
        m = measurement()
        direction = 1 if carry_sign == trim.RAISING_SIGN else -1
        for magnitude in trim_range.MAGNITUDES:
            if magnitude >= 8:
                m.flips[carry_sign][magnitude] += direction * 1.5
        m.low[31 if carry_sign == 0 else 63] += direction * 1.5
        m.production[31 if carry_sign == 0 else 63] += direction * 1.5
        figures = trim_range.figures(m)
        assert figures["largest_step_mv"] == pytest.approx(2.5)
        assert figures["range_mv"] == pytest.approx(31.0)
        assert figures["worst_residual_mv"] == pytest.approx(1.25)


def test_the_worst_drift_in_either_order():
    for code, other in ((31, 63), (63, 31)):
        m = measurement()
        m.production[code] += 0.4
        m.production[other] -= 0.1
        figures = trim_range.figures(m)
        assert figures["held_drift_mv"] == pytest.approx(0.4)
        # production's trim is stronger only where its upper end moved out
        expected = 0.5 * 31.4 / 31 + 0.4 if code == 63 else 0.5 + 0.4
        assert figures["worst_residual_mv"] == pytest.approx(expected)


def test_the_common_mode_counts_in_the_drift_and_the_shift():
    figures = trim_range.figures(measurement(low_step=1.02, low_zero=0.3))
    assert figures["full_shift_change_mv"] == pytest.approx(0.62)
    assert figures["held_drift_mv"] == pytest.approx(0.3 + 0.62)
    assert figures["full_shift_573_mv"] == pytest.approx(31.62)


def test_a_weaker_polarity_decision_of_a_known_comparator():
    comparator = trim.StandIn(-1.5, step_mv=1.0, polarity_ratio=0.9)
    figures = trim_range.figures(trim_range.measure(comparator, 1.08, 85.0))
    assert figures["polarity_range_mv"] == pytest.approx(27.9, abs=2 * TOLERANCE)
    assert figures["later_range_mv"] == pytest.approx(31.0, abs=2 * TOLERANCE)
    assert figures["range_mv"] == pytest.approx(27.9, abs=2 * TOLERANCE)
    assert figures["polarity_apart_mv"] == pytest.approx(3.1, abs=2 * TOLERANCE)
    # the steps and the drift are read at the later decisions alone
    assert figures["largest_step_mv"] == pytest.approx(1.0, abs=2 * TOLERANCE)


def test_the_range_is_the_smaller_of_the_two_places_in_either_order():
    weaker = trim_range.figures(measurement(polarity_step=0.95))
    assert weaker["range_mv"] == pytest.approx(29.45)
    assert weaker["polarity_range_mv"] == pytest.approx(29.45)
    assert weaker["later_range_mv"] == pytest.approx(31.0)
    stronger = trim_range.figures(measurement(polarity_step=1.05))
    assert stronger["range_mv"] == pytest.approx(31.0)
    assert stronger["polarity_range_mv"] == pytest.approx(32.55)
    assert stronger["polarity_apart_mv"] == pytest.approx(1.55)


def test_the_smaller_polarity_span_of_either_sign():
    for code, other in ((31, 63), (63, 31)):
        m = measurement()
        m.polarity[code] *= 0.9
        m.polarity[other] *= 1.02
        figures = trim_range.figures(m)
        assert figures["polarity_range_mv"] == pytest.approx(27.9)
        assert figures["polarity_apart_mv"] == pytest.approx(3.1)


def test_a_missing_or_garbled_flip_point_fails():
    m = measurement()
    del m.flips[1][8]
    with pytest.raises(ValueError):
        trim_range.figures(m)
    m = measurement()
    del m.production[63]
    with pytest.raises(ValueError):
        trim_range.figures(m)
    m = measurement()
    m.low[31] = math.nan
    with pytest.raises(ValueError):
        trim_range.figures(m)
    m = measurement()
    del m.polarity[0]
    with pytest.raises(ValueError):
        trim_range.figures(m)
    m = measurement()
    m.polarity[63] = math.inf
    with pytest.raises(ValueError):
        trim_range.figures(m)


def test_a_code_that_never_flips_fails():
    class Stuck(trim.StandIn):
        def ones(self, code, differential_mv, common_mode, count):
            if code % 32 == 16:
                return count
            return super().ones(code, differential_mv, common_mode, count)

    with pytest.raises(RuntimeError):
        trim_range.measure(Stuck(0.0, step_mv=1.0), 1.08, 0.0)

"""Span of the trim from zero to full trim of either sign, its largest single step and its shift at both common modes."""

import dataclasses
import math
import resource

from benches import decks
from chows import spice, trim

# Codes on each side of every binary carry, where the largest step of a binary-weighted array
# lies. Each carry switches its own set of segments, and each segment has a tail of its own, so
# one instance of each carry stands for the same carry further up the range.
MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31)
SEARCH_MV = 40.0
STEP_MV = 1.2
HELD_HALF_WIDTH_MV = 1.5
# Production trims on the polarity decision, the first of each conversion, which DOUT9 carries.
# The ends of the span are read at it alone and again at the nine decisions after it, and the
# rest at those nine.
POLARITY = (0,)
LATER = tuple(range(1, 10))
POLARITY_HALF_WIDTH_MV = 1.5


@dataclasses.dataclass
class Measurement:
    """Flip points in mV.

    flips holds the chain of each TRIM5 value at the corner and 0.600 V, by magnitude.
    low holds zero and full trim of each sign at the corner and 0.573 V, and production
    the same three codes at 1.2 V and 27 C, 0.600 V. polarity holds the three codes at the
    corner and 0.600 V read at the polarity decision, the rest being read at the later
    decisions. Codes are 0, 31 and 63.
    """

    flips: dict
    low: dict
    production: dict
    polarity: dict


def steps(flips):
    """Steps between adjacent magnitudes of the measured list, in mV."""
    pairs = zip(MAGNITUDES, MAGNITUDES[1:])
    return [abs(flips[b] - flips[a]) for a, b in pairs if b == a + 1]


def chain(comparator, sign, zero, common_mode):
    """Flip points along the listed magnitudes of one sign, each sought beside the last."""
    flips = {0: zero}
    previous, previous_magnitude = zero, 0
    for magnitude in MAGNITUDES[1:]:
        # the next flip point lies about a step a magnitude further, on the side the sign sets
        direction = 1 if sign == trim.RAISING_SIGN else -1
        guess = previous + direction * STEP_MV * (magnitude - previous_magnitude)
        half = 1.0 + 0.1 * STEP_MV * (magnitude - previous_magnitude)
        flips[magnitude] = trim.flip_point(comparator, sign * 32 + magnitude, common_mode, guess, half)
        previous, previous_magnitude = flips[magnitude], magnitude
    return flips


def ends(flips):
    """Zero and full trim of each sign, by code, from the two chains."""
    return {0: flips[0][0], 31: flips[0][31], 63: flips[1][31]}


def measure(comparator, vdd, temp):
    """Every flip point that the figures need, at the corner and then at production conditions.

    The production flip points are sought about the corner's, which temperature and supply
    move by a few percent of the span.
    """
    high, low = trim.COMMON_MODES
    comparator.conditions(vdd, temp)
    comparator.places = LATER
    zero = trim.flip_point(comparator, 0, high, 0.0, SEARCH_MV / 4)
    flips = {sign: chain(comparator, sign, zero, high) for sign in (0, 1)}
    at_corner = ends(flips)

    comparator.places = POLARITY
    at_polarity = {
        code: trim.flip_point(comparator, code, high, flip, POLARITY_HALF_WIDTH_MV)
        for code, flip in at_corner.items()
    }
    comparator.places = LATER

    at_low = {code: trim.flip_point(comparator, code, low, flip, 1.0) for code, flip in at_corner.items()}

    production = (trim.PRODUCTION_VDD, trim.PRODUCTION_TEMP)
    if (vdd, temp) == production:
        at_production = at_corner
    else:
        comparator.conditions(*production)
        at_production = {
            code: trim.flip_point(comparator, code, high, flip, HELD_HALF_WIDTH_MV)
            for code, flip in at_corner.items()
        }
    return Measurement(flips, at_low, at_production, at_polarity)


def figures(measurement):
    """Printed figures of a measurement; a missing or non-finite flip point fails."""
    flips, low, production = measurement.flips, measurement.low, measurement.production
    polarity = measurement.polarity
    for sign in (0, 1):
        missing = [m for m in MAGNITUDES if m not in flips.get(sign, {})]
        if missing:
            raise ValueError(f"no flip point of TRIM5 at {sign} for magnitudes {missing}")
    for name, table in (("0.573 V", low), ("production", production), ("polarity", polarity)):
        if sorted(table) != [0, 31, 63]:
            raise ValueError(f"the {name} flip points must be those of codes 0, 31 and 63")
    values = [
        *low.values(), *production.values(), *polarity.values(),
        *(f for sign in (0, 1) for f in flips[sign].values()),
    ]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a flip point is not a finite number")

    corner = ends(flips)
    spans = [abs(corner[code] - corner[0]) for code in (31, 63)]
    spans_polarity = [abs(polarity[code] - polarity[0]) for code in (31, 63)]
    spans_low = [abs(low[code] - low[0]) for code in (31, 63)]
    spans_production = [abs(production[code] - production[0]) for code in (31, 63)]
    largest = max(max(steps(flips[sign])) for sign in (0, 1))

    # The production code is the nearer of two adjacent codes at 1.2 V and 27 C, so it leaves
    # at most half a production step there. The steps are measured at the corner and scaled by
    # the spans' ratio where production's trim is the stronger.
    scale = max(1.0, *(p / c for p, c in zip(spans_production, spans)))
    # a held code drifts by an amount that runs from that of code 0 to that of full trim
    drift = max(abs(table[code] - production[code]) for table in (corner, low) for code in (0, 31, 63))
    return {
        "range_mv": min(*spans, *spans_polarity),
        "polarity_range_mv": min(spans_polarity),
        "later_range_mv": min(spans),
        "polarity_apart_mv": max(abs(polarity[code] - corner[code]) for code in (0, 31, 63)),
        "largest_step_mv": largest,
        "mean_step_mv": sum(spans) / 62,
        "full_shift_600_mv": min(spans),
        "full_shift_573_mv": min(spans_low),
        "full_shift_change_mv": max(abs(a - b) for a, b in zip(spans, spans_low)),
        "held_drift_mv": drift,
        "worst_residual_mv": largest * scale / 2 + drift,
    }


def main():
    env = decks.environment()
    comparator = spice.Ngspice(env["folder"] / "trim", env["header"], env["netlist"], env["vdd"], env["temp"])
    try:
        measurement = measure(comparator, env["vdd"], env["temp"])
    finally:
        comparator.close()

    high, low = trim.COMMON_MODES
    flips = measurement.flips
    print(f"  flip point at zero trim {flips[0][0]:+.3f} mV at {high:.3f} V and {measurement.low[0]:+.3f} mV at {low:.3f} V")
    for sign, code in ((0, 31), (1, 63)):
        print(f"  full trim with TRIM5 at {sign} moves the flip point to {flips[sign][31]:+.3f} mV at {high:.3f} V"
              f" and {measurement.low[code]:+.3f} mV at {low:.3f} V")
        listed = ", ".join(f"{m}: {flips[sign][m]:+.3f}" for m in MAGNITUDES)
        print(f"  flip points of TRIM5 at {sign} by magnitude: {listed}")
    production = ", ".join(f"{code}: {flip:+.3f}" for code, flip in measurement.production.items())
    print(f"  flip points at {trim.PRODUCTION_VDD} V, {trim.PRODUCTION_TEMP:.0f} C and {high:.3f} V by code: {production}")
    polarity = ", ".join(f"{code}: {flip:+.3f}" for code, flip in measurement.polarity.items())
    print(f"  flip points at the polarity decision and {high:.3f} V by code: {polarity}")
    for name, value in figures(measurement).items():
        print(f"{name} = {value:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"  {comparator.transient_ns:.0f} ns of transient after {comparator.resets} resets, {cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()

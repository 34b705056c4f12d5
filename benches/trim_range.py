"""Span of the trim from zero to full trim of either sign, and its largest single step."""

from benches import decks
from chows import spice, trim

# Codes on each side of every binary carry and of both ends, where the largest step of a
# binary-weighted array lies.
MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 30, 31)
SEARCH_MV = 40.0


def steps(flips):
    """Steps between adjacent magnitudes of the measured list, in mV."""
    pairs = zip(MAGNITUDES, MAGNITUDES[1:])
    return [abs(flips[b] - flips[a]) for a, b in pairs if b == a + 1]


def main():
    env = decks.environment()
    comparator = spice.Ngspice(env["folder"] / "trim", env["header"], env["netlist"], env["vdd"])
    common_mode = trim.COMMON_MODES[0]
    flips = {0: {}, 1: {}}
    try:
        zero = trim.flip_point(comparator, 0, common_mode, SEARCH_MV)
        for sign in (0, 1):
            flips[sign][0] = zero
            previous = zero
            for magnitude in MAGNITUDES[1:]:
                # each flip point is sought from the last one, a few steps wide
                code = sign * 32 + magnitude
                offset = trim.flip_point(_Shifted(comparator, previous), code, common_mode, 2.0)
                flips[sign][magnitude] = previous + offset
                previous = flips[sign][magnitude]
    finally:
        comparator.close()

    spans = [abs(flips[sign][31] - zero) for sign in (0, 1)]
    largest = max(max(steps(flips[sign])) for sign in (0, 1))
    print(f"  flip point at zero trim {zero:+.3f} mV")
    for sign in (0, 1):
        print(f"  full trim with TRIM5 at {sign} moves the flip point to {flips[sign][31]:+.3f} mV")
    print(f"range_mv = {min(spans):.3f}")
    print(f"largest_step_mv = {largest:.3f}")
    print(f"mean_step_mv = {min(spans) / 31:.3f}")
    print(f"  {comparator.transient_ns:.0f} ns of transient in one ngspice process")


class _Shifted(trim.Comparator):
    """The same comparator with its input measured from a given point."""

    def __init__(self, comparator, origin_mv):
        self.comparator = comparator
        self.origin_mv = origin_mv

    def ones(self, code, differential_mv, common_mode, count):
        return self.comparator.ones(code, differential_mv + self.origin_mv, common_mode, count)


if __name__ == "__main__":
    main()

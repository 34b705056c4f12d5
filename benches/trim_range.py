"""Span of the trim from zero to full trim of either sign, its largest single step and its shift at both common modes."""

import resource

from benches import decks
from chows import spice, trim

# Codes on each side of every binary carry and of both ends, where the largest step of a
# binary-weighted array lies.
MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 30, 31)
SEARCH_MV = 40.0
STEP_MV = 1.2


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


def main():
    env = decks.environment()
    comparator = spice.Ngspice(env["folder"] / "trim", env["header"], env["netlist"], env["vdd"], env["temp"])
    high, low = trim.COMMON_MODES
    try:
        zero = trim.flip_point(comparator, 0, high, 0.0, SEARCH_MV / 4)
        flips = {sign: chain(comparator, sign, zero, high) for sign in (0, 1)}
        zero_low = trim.flip_point(comparator, 0, low, zero, 1.0)
        full_low = {
            sign: trim.flip_point(comparator, sign * 32 + 31, low, flips[sign][31], 1.0) for sign in (0, 1)
        }
    finally:
        comparator.close()

    spans = [abs(flips[sign][31] - zero) for sign in (0, 1)]
    shifts_low = [abs(full_low[sign] - zero_low) for sign in (0, 1)]
    largest = max(max(steps(flips[sign])) for sign in (0, 1))
    print(f"  flip point at zero trim {zero:+.3f} mV at {high:.3f} V and {zero_low:+.3f} mV at {low:.3f} V")
    for sign in (0, 1):
        print(f"  full trim with TRIM5 at {sign} moves the flip point to {flips[sign][31]:+.3f} mV at {high:.3f} V"
              f" and {full_low[sign]:+.3f} mV at {low:.3f} V")
        listed = ", ".join(f"{m}: {flips[sign][m]:+.3f}" for m in MAGNITUDES)
        print(f"  flip points of TRIM5 at {sign} by magnitude: {listed}")
    print(f"range_mv = {min(spans):.3f}")
    print(f"largest_step_mv = {largest:.3f}")
    print(f"mean_step_mv = {sum(spans) / 62:.3f}")
    print(f"full_shift_600_mv = {min(spans):.3f}")
    print(f"full_shift_573_mv = {min(shifts_low):.3f}")
    print(f"full_shift_change_mv = {max(abs(a - b) for a, b in zip(spans, shifts_low)):.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"  {comparator.transient_ns:.0f} ns of transient after {comparator.resets} resets, {cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()

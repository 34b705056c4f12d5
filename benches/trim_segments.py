"""Shift of each trim segment set alone, against full trim, to show where the steps stop being binary."""

import math
import resource

from benches import decks
from chows import spice, trim

COMMON_MODE = trim.COMMON_MODES[0]
STEP_MV = 1.2


def shifts(comparator):
    """Flip points of zero trim, of each segment alone and of full trim, for both signs."""
    zero = trim.flip_point(comparator, 0, COMMON_MODE, 0.0, 5.0)
    flips = {}
    for sign in (0, 1):
        direction = 1 if sign == trim.RAISING_SIGN else -1
        for magnitude in (*(1 << k for k in range(trim.MAGNITUDE_BITS)), trim.FULL_MAGNITUDE):
            guess = zero + direction * STEP_MV * magnitude
            half = 1.0 + 0.1 * STEP_MV * magnitude
            flips[sign, magnitude] = trim.flip_point(comparator, sign * 32 + magnitude, COMMON_MODE, guess, half)
    return zero, flips


def figures(zero, flips):
    """Each segment's shift a unit and how far full trim falls short of the segments' sum."""
    wanted = [(sign, 1 << k) for sign in (0, 1) for k in range(trim.MAGNITUDE_BITS)]
    wanted += [(sign, trim.FULL_MAGNITUDE) for sign in (0, 1)]
    missing = [key for key in wanted if key not in flips]
    if missing:
        raise ValueError(f"no flip point of TRIM5 and magnitude {missing}")
    result = {}
    for sign in (0, 1):
        alone = 0.0
        for k in range(trim.MAGNITUDE_BITS):
            shift = abs(flips[sign, 1 << k] - zero)
            result[f"segment{k}_trim5_{sign}_mv_per_unit"] = shift / (1 << k)
            alone += shift
        full = abs(flips[sign, trim.FULL_MAGNITUDE] - zero)
        result[f"compression_trim5_{sign}_pct"] = (1 - full / alone) * 100
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError("a flip point is not a finite number")
    return result


def main():
    env = decks.environment()
    comparator = spice.Ngspice(env["folder"] / "segments", env["header"], env["netlist"], env["vdd"], env["temp"])
    try:
        zero, flips = shifts(comparator)
    finally:
        comparator.close()
    for name, value in figures(zero, flips).items():
        print(f"{name} = {value:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"  {comparator.transient_ns:.0f} ns of transient, {cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()

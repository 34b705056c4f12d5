"""Codes of the power-up bench, from the second conversion after each ramp on."""

import os
import sys
from pathlib import Path

import numpy as np

from chows import measure

INPUT_VOLTS = 0.84
HALVES = (("positive", INPUT_VOLTS, 0.0, 405e-9), ("negative", -INPUT_VOLTS, 430e-9, np.inf))
GAIN_BAND = 0.06


def timed_codes(path, threshold):
    """Time of each DRDY rise and the code read 0.5 ns after it."""
    return measure.read_timed_codes(path, threshold)


def code_error(volts, codes):
    """Largest distance of the codes from the second on to the last one, in LSB.

    The last code must lie within the gain band about the ideal code, or the converter did not
    settle into conversion at all and the figure would mean nothing.
    """
    if len(codes) < 3:
        raise ValueError(f"{len(codes)} conversions were read where at least 3 must follow a ramp")
    settled = codes[-1]
    ideal = measure.ideal_code(volts)
    allowed = GAIN_BAND * abs(ideal - 511.5) + 2
    if abs(settled - ideal) > allowed:
        raise ValueError(f"the last code {settled} at {volts:+.3f} V is {settled - ideal:+d} LSB from the ideal {ideal}")
    return max(abs(code - settled) for code in codes[1:])


def report(read, out=sys.stdout):
    worst = 0
    for name, volts, start, stop in HALVES:
        codes = [code for time, code in read if start <= time < stop]
        error = code_error(volts, codes)
        print(f"  {name} half, {volts:+.3f} V: codes {' '.join(str(code) for code in codes)}, ideal {measure.ideal_code(volts)}", file=out)
        print(f"{name}_error_lsb = {error}", file=out)
        worst = max(worst, error)
    print(f"power_up_lsb = {worst}", file=out)
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(timed_codes(folder / "codes.txt", vdd / 2))


if __name__ == "__main__":
    main()

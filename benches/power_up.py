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
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read the conversion record {path}: {error}") from None
    if table.shape[1] != 22 or table.shape[0] < 2:
        raise ValueError(f"{path} must hold 11 time and value pairs (drdy, dout9 to dout0)")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    values = table[:, 1::2]
    high = values[:, 0] > threshold
    read = []
    for index in np.nonzero(~high[:-1] & high[1:])[0] + 1:
        at = time[index] + 0.5e-9
        if at > time[-1]:
            break
        code = 0
        for column in range(1, 11):
            code = code * 2 + (1 if np.interp(at, time, values[:, column]) > threshold else 0)
        read.append((time[index], code))
    return read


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

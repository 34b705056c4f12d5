"""Static linearity of the sixteen-input conversion."""

import math

import numpy as np

VREF = 0.9
LSB_VOLTS = VREF / 512
DC_INPUTS = tuple(round(-0.84 + 0.112 * k, 3) for k in range(16))


def ideal_code(volts):
    return min(1023, max(0, 512 + math.floor(volts / LSB_VOLTS)))


def _checked(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError("inputs and codes must be two lists of one length")
    if len(inputs) < 3:
        raise ValueError("a straight-line fit needs at least three codes")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite numbers")
    if np.ptp(inputs) == 0:
        raise ValueError("inputs must not all be equal")
    return inputs, codes


def best_fit(inputs, codes):
    """Least-squares line through the codes: (codes per volt, code at 0 V)."""
    inputs, codes = _checked(inputs, codes)
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(slope), float(intercept)


def inl_lsb(inputs, codes):
    """Worst distance of a code from the best-fit line, in LSB."""
    slope, intercept = best_fit(inputs, codes)
    inputs, codes = _checked(inputs, codes)
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def gain_error_pct(inputs, codes, lsb_volts=LSB_VOLTS):
    """Slope of the fit against the ideal 1/LSB, in percent."""
    slope, _ = best_fit(inputs, codes)
    return (slope * lsb_volts - 1.0) * 100.0


def channel_offset_mv(inputs, codes):
    """Input in mV at which the best-fit line crosses code 511.5, the midscale transition."""
    slope, intercept = best_fit(inputs, codes)
    if slope <= 0:
        raise ValueError("the codes must rise with the input")
    return (511.5 - intercept) / slope * 1e3


def read_timed_codes(path, threshold):
    """Time of each DRDY rise and the code read 0.5 ns after it, from a wrdata file.

    The file holds time and value pairs for drdy then dout9 down to dout0, as ngspice's
    wrdata writes them. DOUT is stable from the DRDY rise on, so it is read 0.5 ns after it.
    """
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


def read_codes(path, threshold):
    """Codes at each DRDY rise from a wrdata file."""
    return [code for _, code in read_timed_codes(path, threshold)]

"""Measurements on block simulations: sine fits, settling and unit statistics."""

import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values printed as "name = number" in a simulator log, for exactly the names asked.

    A name printed twice must give the same value, since a log that disagrees with itself
    cannot be trusted.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()}")
        if name in found and found[name] != value:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log has no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite")
    return array


def unit_statistics(capacitances):
    """Mean of a set of unit capacitances and the relative standard deviation of one unit."""
    values = _finite(capacitances, "capacitances")
    if values.size < 2:
        raise ValueError("a standard deviation needs at least two units")
    mean = float(np.mean(values))
    if mean <= 0 or np.any(values <= 0):
        raise ValueError("capacitances must be positive")
    return mean, float(np.std(values, ddof=1) / mean)


def coherent_period(frequency, nominal, count):
    """Sample period nearest nominal at which count samples of a sine fall at evenly spaced phases.

    The sine advances by a whole number of cycles plus j/count of a cycle a sample, with j and
    count coprime, so that the count samples visit every phase k/count of one cycle once.
    """
    if not (frequency > 0 and nominal > 0) or count < 2 or int(count) != count:
        raise ValueError("frequency and period must be positive and count a whole number above 1")
    count = int(count)
    cycles = frequency * nominal * count
    best = None
    for steps in range(max(1, math.floor(cycles) - count), math.ceil(cycles) + count + 1):
        if math.gcd(steps, count) != 1:
            continue
        period = steps / (frequency * count)
        if best is None or abs(period - nominal) < abs(best - nominal):
            best = period
    return best


def fit_harmonics(phases, values, highest=5):
    """Least-squares fit of values = c0 + sum of a_k sin(k phase + p_k) for k = 1 to highest.

    Returns the offset c0, the amplitudes and phases by order, and the residual left after
    the fit, one value a sample.
    """
    phases = _finite(phases, "phases")
    values = _finite(values, "values")
    if phases.shape != values.shape:
        raise ValueError("phases and values must be two lists of one length")
    if int(highest) != highest or highest < 1:
        raise ValueError("the highest order must be a whole number from 1")
    columns = [np.ones_like(phases)]
    for k in range(1, highest + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    basis = np.column_stack(columns)
    if values.size <= basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError(f"the phases cannot separate {highest} harmonics: spread more samples over the cycle")
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitudes = {}
    angles = {}
    for k in range(1, highest + 1):
        # a cos(x) + b sin(x) = r sin(x + atan2(a, b))
        a, b = solution[2 * k - 1], solution[2 * k]
        amplitudes[k] = float(math.hypot(a, b))
        angles[k] = float(math.atan2(a, b))
    return float(solution[0]), amplitudes, angles, values - basis @ solution


def wrap(angle):
    """An angle brought into (-pi, pi]."""
    wrapped = math.remainder(angle, 2 * math.pi)
    return math.pi if wrapped == -math.pi else wrapped


def distortion(phases, values, highest=5):
    """Harmonics against the fundamental, and the SNDR, of samples of a distorted sine.

    Each harmonic k of 2 to highest is given as (amplitude over the fundamental's, phase in rad),
    the phase taken against k times the fundamental's, so that the samples are about
    a1 (sin u + sum of r_k sin(k u + p_k)) with u = phase + p_1. A memoryless square law of
    positive sign gives p_2 = -pi/2, and a compressive cubic gives p_3 = 0. The SNDR counts the harmonics and whatever the fit leaves as noise and
    distortion, against the fundamental.
    """
    _, amplitudes, angles, residual = fit_harmonics(phases, values, highest)
    fundamental = amplitudes[1]
    if fundamental <= 1e-9 * float(np.max(np.abs(values))):
        raise ValueError("the samples hold no fundamental")
    harmonics = {k: (amplitudes[k] / fundamental, wrap(angles[k] - k * angles[1])) for k in range(2, highest + 1)}
    error = sum(amplitudes[k] ** 2 / 2 for k in range(2, highest + 1)) + float(np.mean(residual**2))
    signal = fundamental**2 / 2
    if error <= 0:
        raise ValueError("the samples hold neither distortion nor noise, so no SNDR can be given")
    return harmonics, 10 * math.log10(signal / error)


def settling(time, wave, edge, decision, upper=0.1, lower=0.002):
    """Share of a step not yet settled at the decision time, and the time constant of its tail.

    The step starts at edge, from the value there, and ends at the last value of the wave.
    The time constant is fitted to the logarithm of the error from its last fall below the upper
    share of the step to its first fall below the lower share.
    """
    time = _finite(time, "time")
    wave = _finite(wave, "wave")
    if time.shape != wave.shape or time.size < 3:
        raise ValueError("time and wave must be two lists of one length, at least three points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not (time[0] <= edge < decision < time[-1]):
        raise ValueError("the edge and the decision must lie in order inside the wave")
    if not (0 < lower < upper < 1):
        raise ValueError("the fitted error shares must lie in order between 0 and 1")
    before = float(np.interp(edge, time, wave))
    final = float(wave[-1])
    step = final - before
    if step == 0:
        raise ValueError("the wave does not step")
    share = np.abs(wave - final) / abs(step)
    fraction = abs(float(np.interp(decision, time, wave)) - final) / abs(step)

    above = np.nonzero((time >= edge) & (share > upper))[0]
    if above.size == 0:
        raise ValueError("the error never exceeds the upper share after the edge")
    start = above[-1] + 1
    below = np.nonzero(share[start:] <= lower)[0]
    stop = start + below[0] if below.size else time.size
    fitted = np.zeros(time.size, dtype=bool)
    fitted[start:stop] = True
    if np.count_nonzero(fitted) < 3:
        raise ValueError("too few points between the error shares to fit a time constant")
    slope, _ = np.polyfit(time[fitted], np.log(share[fitted]), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    return fraction, float(-1 / slope)

"""Block simulations at one corner and one mismatch sample that give the error-and-noise model its parameters."""

import math
from pathlib import Path

import numpy as np

from benches import decks, sampling
from chows import model

BENCHES = Path(__file__).resolve().parent
MATCHING_UNITS = 256
SAMPLER_COUNT = 32
# The sampler bench stretches or shortens the 100 ns conversion around its 25 ns track phase,
# so that its samples fall at evenly spaced phases of the sine.
CONVERSION_S = 100e-9
FIRST_FALL_S = 25e-9
BIT_PERIOD_S = 6.25e-9
# The comparator clock rises half a bit period after the falling CLKB edge, and the driver
# inputs move about 0.4 ns after that edge, the controller's clock-to-output.
DECISION_AFTER_INPUT_S = BIT_PERIOD_S / 2 - 0.4e-9


_step_runs = {}


def _simulate(env, deck, name, settings=(), instances=()):
    """A bench deck written into the run folder with the sign-off header and netlist, run once."""
    folder = Path(env["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".param {key}={value}" for key, value in settings] + list(instances) + decks.body(BENCHES / deck)
    path = decks.write(folder / f"{name}.sp", f"{name}: {Path(deck).stem}", env, lines)
    return decks.run(path, folder)


def _figures(text, names, deck):
    try:
        return sampling.read_figures(text, names)
    except ValueError as error:
        raise SystemExit(f"{deck}: {error}") from None


def cdac_array(env):
    """The cdac's units and their size, from the sign-off netlist or the schematic it lacks."""
    try:
        return model.read_array(decks.netlist_text(env["netlist"]))
    except ValueError as error:
        raise SystemExit(f"cdac: {error}") from None


def matching(env):
    """Mean unit capacitance in fF and the relative standard deviation of one unit."""
    array = cdac_array(env)
    units = [
        line
        for k in range(1, MATCHING_UNITS + 1)
        for line in (f"vunit_{k} drive unit_{k} 0", f"xunit_{k} unit_{k} vss cap_cmim w={array.width} l={array.length}")
    ]
    text = _simulate(env, "model_matching.sp", "matching", [("units", MATCHING_UNITS)], units)
    names = [f"unit_{k}" for k in range(1, MATCHING_UNITS + 1)]
    values = _figures(text, names, "model_matching.sp")
    try:
        mean, sigma = sampling.unit_statistics(list(values.values()))
    except ValueError as error:
        raise SystemExit(f"model_matching.sp: {error}") from None
    return {"unit_ff": mean, "unit_sigma": sigma}


def _dac_step(env):
    """The window step run that both parasitic and settling read, made once for each run folder."""
    key = str(env["folder"])
    if key not in _step_runs:
        text = _simulate(env, "model_dac_step.sp", "dac_step")
        names = [
            "bottom_ff", "edge_time", "top_before", "top_final",
            "plate_a_before", "plate_a_final", "plate_b_before", "plate_b_final",
        ]
        figures = _figures(text, names, "model_dac_step.sp")
        wave = Path(env["folder"]) / "step.txt"
        try:
            table = np.loadtxt(wave, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"model_dac_step.sp: cannot read {wave}: {error}") from None
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3:
            raise SystemExit(f"model_dac_step.sp: {wave} must hold time and top-plate columns")
        _step_runs[key] = (figures, table[:, 0], table[:, 1])
    return _step_runs[key]


def parasitic(env):
    """Top-plate parasitic capacitance of one side and the array's own capacitance, in fF.

    The settled differential step of the 256 window capacitors is VREF times their units over
    the units on the top plate plus Cp, on each side, with the plate swings measured.
    """
    counts = cdac_array(env).units
    for plate in ("a256", "b256"):
        if counts[plate] == 0:
            raise SystemExit(f"the cdac has no units on {plate}")
    figures, _, _ = _dac_step(env)
    top_units = sum(counts.values())
    bottom_units = top_units - counts["dummy"]
    if figures["bottom_ff"] <= 0:
        raise SystemExit(f"model_dac_step.sp: the reference array measured {figures['bottom_ff']} fF")
    total = figures["bottom_ff"] * top_units / bottom_units
    unit = total / top_units
    swing_a = figures["plate_a_before"] - figures["plate_a_final"]
    swing_b = figures["plate_b_final"] - figures["plate_b_before"]
    step = figures["top_before"] - figures["top_final"]
    if min(swing_a, swing_b, step) <= 0:
        raise SystemExit(
            f"model_dac_step.sp: the window step went the wrong way (plates {swing_a:.4f} and {swing_b:.4f} V,"
            f" top plates {step:.4f} V)"
        )
    loaded = unit * (counts["a256"] * swing_a + counts["b256"] * swing_b) / step
    return {"cp_ff": loaded - total, "total_ff": total}


def settling(env):
    """Share of the 256 window step not settled when the comparator next decides, and its time constant in ns."""
    figures, time, wave = _dac_step(env)
    edge = figures["edge_time"]
    try:
        fraction, tau = sampling.settling(time, wave, edge, edge + DECISION_AFTER_INPUT_S)
    except ValueError as error:
        raise SystemExit(f"model_dac_step.sp: {error}") from None
    return {"settle_fraction": fraction, "tau_ns": tau * 1e9}


def sampler(env, frequency_hz, amplitude_v):
    """Harmonics 2 to 5 and SNDR of both samplers' held differential top plate on a sine.

    amplitude_v is the differential peak. Each harmonic is (amplitude over the fundamental's,
    phase in rad against k times the fundamental's), in the sine form of sampling.distortion.
    """
    if not (frequency_hz > 0 and amplitude_v > 0):
        raise SystemExit(f"the sampler bench needs a positive frequency and amplitude, not {frequency_hz} and {amplitude_v}")
    period = sampling.coherent_period(frequency_hz, CONVERSION_S, SAMPLER_COUNT)
    settings = [
        ("frequency", repr(frequency_hz)),
        ("amplitude", repr(amplitude_v)),
        ("period", repr(period)),
        ("count", SAMPLER_COUNT),
    ]
    text = _simulate(env, "model_sampler.sp", "sampler", settings)
    names = [f"held_{k}" for k in range(1, SAMPLER_COUNT + 1)]
    held = _figures(text, names, "model_sampler.sp")
    instants = [FIRST_FALL_S + k * period for k in range(1, SAMPLER_COUNT + 1)]
    phases = [2 * math.pi * frequency_hz * t for t in instants]
    try:
        harmonics, sndr = sampling.distortion(phases, [held[name] for name in names])
    except ValueError as error:
        raise SystemExit(f"model_sampler.sp: {error}") from None
    return {"harmonics": harmonics, "sndr_db": sndr}


def regeneration(env):
    """Regeneration time constant and the input below which a decision is left unresolved."""
    text = _simulate(env, "regeneration.sp", "regeneration")
    return _figures(text, ["tau_ps", "unresolved_uv"], "regeneration.sp")

import math

import numpy as np
import pytest

from benches import model_blocks
from benches import sampling


def coherent_phases(count=32, frequency=4.9e6, nominal=100e-9):
    period = sampling.coherent_period(frequency, nominal, count)
    return np.array([2 * math.pi * frequency * (25e-9 + k * period) for k in range(1, count + 1)])


# log figures

def test_figures_are_read_by_name():
    text = "Circuit: bench\nbottom_ff = 3542.35\n  edge_time           =  1.178760e-08\nheld_1 = -0.418193\n"
    figures = sampling.read_figures(text, ["edge_time", "bottom_ff"])
    assert figures == {"edge_time": pytest.approx(1.17876e-8), "bottom_ff": pytest.approx(3542.35)}


@pytest.mark.parametrize(
    "text",
    [
        "bottom_ff = 3542.35\n",
        "bottom_ff = 3542.35\nedge_time = \n",
        "bottom_ff = 3542.35\nedge_time = 1.1e-08x\n",
        "bottom_ff = 3542.35\nedge_time = nan\n",
        "bottom_ff = 3542.35\nedge_time = 1e-8\nbottom_ff = 3542.36\n",
        "",
    ],
)
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        sampling.read_figures(text, ["bottom_ff", "edge_time"])


def test_a_figure_printed_twice_alike_is_kept():
    figures = sampling.read_figures("unit_1 = 6.5\nunit_1 = 6.5\n", ["unit_1"])
    assert figures["unit_1"] == 6.5


# unit statistics

def test_unit_statistics_of_a_known_set():
    values = np.array([6.3, 6.3 * 1.01] * 128)
    mean, sigma = sampling.unit_statistics(values)
    assert mean == pytest.approx(6.3 * 1.005)
    assert sigma == pytest.approx(np.std(values, ddof=1) / mean)
    assert sigma == pytest.approx(0.005 / 1.005 * math.sqrt(256 / 255), rel=1e-9)


def test_unit_statistics_scale_with_spread():
    narrow = sampling.unit_statistics([6.0, 6.1, 5.9, 6.0])[1]
    wide = sampling.unit_statistics([6.0, 6.2, 5.8, 6.0])[1]
    assert wide == pytest.approx(2 * narrow)


@pytest.mark.parametrize("values", [[], [6.3], [6.3, math.nan], [6.3, -6.3, 6.3], [[6.3, 6.4]], ["6.3", "x"]])
def test_unit_statistics_refuse_garbled_sets(values):
    with pytest.raises(ValueError):
        sampling.unit_statistics(values)


# coherent sampling

def test_coherent_period_visits_every_phase_once():
    period = sampling.coherent_period(4.9e6, 100e-9, 32)
    assert period == pytest.approx(15 / (32 * 4.9e6))
    steps = np.array([4.9e6 * k * period for k in range(32)]) % 1
    assert np.allclose(np.sort(steps), np.arange(32) / 32, atol=1e-9)


def test_coherent_period_takes_the_nearer_candidate_on_either_side():
    # at 1 MHz and 8 samples the candidates are odd eighths of a microsecond
    below = sampling.coherent_period(1e6, 5.9e-6, 8)
    above = sampling.coherent_period(1e6, 6.1e-6, 8)
    assert below == pytest.approx(5.875e-6)
    assert above == pytest.approx(6.125e-6)


@pytest.mark.parametrize("frequency, nominal, count", [(0, 100e-9, 32), (4.9e6, -1e-9, 32), (4.9e6, 100e-9, 1), (4.9e6, 100e-9, 2.5)])
def test_coherent_period_refuses_bad_settings(frequency, nominal, count):
    with pytest.raises(ValueError):
        sampling.coherent_period(frequency, nominal, count)


# harmonics

def test_known_harmonics_come_back_with_their_phases():
    phases = coherent_phases()
    u = phases + 0.7
    amplitude = 0.8
    values = 0.01 + amplitude * (np.sin(u) + 3e-4 * np.sin(2 * u + 1.1) + 1e-4 * np.sin(3 * u - 2.5))
    harmonics, sndr = sampling.distortion(phases, values)
    assert harmonics[2] == pytest.approx((3e-4, 1.1), rel=1e-6)
    assert harmonics[3] == pytest.approx((1e-4, -2.5), rel=1e-6)
    assert harmonics[4][0] < 1e-12 and harmonics[5][0] < 1e-12
    assert sndr == pytest.approx(-10 * math.log10(3e-4**2 + 1e-4**2), abs=1e-6)


def test_memoryless_distortion_gives_its_known_phases():
    phases = coherent_phases()
    x = 0.4 * np.cos(phases + 0.3)
    for sign in (1, -1):
        harmonics, _ = sampling.distortion(phases, x + sign * 0.01 * x**2 - sign * 0.02 * x**3)
        # with x = A sin u: x^2 = A^2 (1 - cos 2u)/2 = A^2 (1 + sin(2u - pi/2))/2
        # and -x^3 = -A^3 (3 sin u - sin 3u)/4, a compression with sin 3u in phase
        fundamental = 0.4 - sign * 0.02 * 3 * 0.4**3 / 4
        assert harmonics[2][0] == pytest.approx(0.01 * 0.4**2 / 2 / fundamental, rel=1e-6)
        assert harmonics[3][0] == pytest.approx(0.02 * 0.4**3 / 4 / fundamental, rel=1e-6)
        assert abs(sampling.wrap(harmonics[2][1] + sign * math.pi / 2)) < 1e-6
        assert abs(sampling.wrap(harmonics[3][1] - (0.0 if sign > 0 else math.pi))) < 1e-6


def test_a_time_shift_leaves_the_relative_phases():
    phases = coherent_phases()
    for shift in (0.0, 1.3):
        u = phases + shift
        harmonics, _ = sampling.distortion(phases, np.sin(u) + 1e-3 * np.sin(2 * u + 0.4))
        assert harmonics[2][1] == pytest.approx(0.4, abs=1e-9)


def test_what_the_fit_leaves_counts_as_noise():
    phases = coherent_phases()
    values = np.cos(phases) + 1e-3 * np.cos(2 * phases) + 2e-3 * np.cos(7 * phases + 0.3)
    harmonics, sndr = sampling.distortion(phases, values)
    assert harmonics[2][0] == pytest.approx(1e-3, rel=1e-6)
    assert sndr == pytest.approx(-10 * math.log10(1e-6 + 4e-6), abs=1e-6)


@pytest.mark.parametrize(
    "phases, values",
    [
        ([], []),
        (np.linspace(0, 6, 32), np.ones(31)),
        (np.linspace(0, 6, 32), np.r_[np.ones(31), math.nan]),
        (np.linspace(0, 2 * math.pi, 8, endpoint=False), np.cos(np.linspace(0, 2 * math.pi, 8, endpoint=False))),
        (np.zeros(32), np.ones(32)),
        (np.linspace(0, 2 * math.pi, 32, endpoint=False), np.ones(32)),
    ],
)
def test_distortion_refuses_garbled_samples(phases, values):
    with pytest.raises(ValueError):
        sampling.distortion(phases, values)


# settling

def step_wave(before, final, edge, tau, dead=0.0):
    time = np.arange(0, 20e-9, 5e-12)
    started = np.clip(time - edge - dead, 0, None)
    wave = final + (before - final) * np.exp(-started / tau)
    return time, wave


@pytest.mark.parametrize("before, final", [(0.45, 0.0), (0.0, 0.45), (0.3, -0.2)])
def test_known_exponential_gives_its_fraction_and_time_constant(before, final):
    time, wave = step_wave(before, final, 2e-9, 0.2e-9)
    fraction, tau = sampling.settling(time, wave, 2e-9, 3e-9)
    assert fraction == pytest.approx(math.exp(-5), rel=1e-3)
    assert tau == pytest.approx(0.2e-9, rel=1e-3)


def test_dead_time_delays_the_fraction_but_keeps_the_time_constant():
    time, wave = step_wave(0.45, 0.0, 2e-9, 0.3e-9, dead=0.5e-9)
    fraction, tau = sampling.settling(time, wave, 2e-9, 4.5e-9)
    assert fraction == pytest.approx(math.exp(-2.0 / 0.3), rel=1e-3)
    assert tau == pytest.approx(0.3e-9, rel=1e-3)


def test_the_fit_starts_after_the_last_rise_above_the_upper_share():
    time, wave = step_wave(0.45, 0.0, 2e-9, 0.2e-9)
    # a kick at 3 ns throws the error back to a half, as a late disturbance would
    late = time >= 3e-9
    wave[late] = 0.225 * np.exp(-(time[late] - 3e-9) / 0.2e-9)
    fraction, tau = sampling.settling(time, wave, 2e-9, 3.5e-9)
    assert fraction == pytest.approx(0.5 * math.exp(-2.5), rel=1e-3)
    assert tau == pytest.approx(0.2e-9, rel=1e-3)


@pytest.mark.parametrize(
    "edge, decision",
    [(3e-9, 2e-9), (-1e-9, 3e-9), (2e-9, 25e-9)],
)
def test_settling_refuses_times_out_of_order(edge, decision):
    time, wave = step_wave(0.45, 0.0, 2e-9, 0.2e-9)
    with pytest.raises(ValueError):
        sampling.settling(time, wave, edge, decision)


def test_settling_refuses_garbled_waves():
    time, wave = step_wave(0.45, 0.0, 2e-9, 0.2e-9)
    with pytest.raises(ValueError):
        sampling.settling(time[:-1], wave, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        sampling.settling([], [], 2e-9, 3e-9)
    broken = wave.copy()
    broken[100] = math.nan
    with pytest.raises(ValueError):
        sampling.settling(time, broken, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        sampling.settling(time, np.full_like(time, 0.45), 2e-9, 3e-9)
    with pytest.raises(ValueError):
        sampling.settling(time[::-1], wave, 2e-9, 3e-9)


# the cdac's units, as the command bench reads them

def test_cdac_units_are_counted_from_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    array = model_blocks.cdac_array({"netlist": netlist})
    counts = array.units
    assert (array.width, array.length) == ("2u", "2u")
    assert counts["a256"] == counts["b256"] == 128
    assert counts["l1"] == 1 and counts["dummy"] == 1
    assert sum(counts.values()) == 512


def test_cdac_with_mixed_units_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt cdac top a256 b256 vss\n"
        "xa top a256 cap_cmim w=2u l=2u\n"
        "xb top b256 cap_cmim w=2u\n+ l=3u\n"
        ".ends cdac\n"
    )
    with pytest.raises(SystemExit):
        model_blocks.cdac_array({"netlist": netlist})


def test_cdac_in_the_netlist_comes_before_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt cdac top a256 b256 vss\n"
        "xa1 top a256 cap_cmim w=3u l=3u\n"
        "xa2 top a256 cap_cmim w=3u l=3u\n"
        "xb1 top b256 cap_cmim w=3u l=3u\n"
        "xwire top vss cparasitic c=30f\n"
        ".ends cdac\n"
    )
    array = model_blocks.cdac_array({"netlist": netlist})
    assert (array.width, array.length) == ("3u", "3u")
    assert array.units["a256"] == 2 and array.units["b256"] == 1 and sum(array.units.values()) == 3

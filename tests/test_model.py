import dataclasses
import json
import math

import numpy as np
import pytest

from chows import model

LSB = model.LSB_VOLTS


def ideal(**changes):
    figures = dict(unit_ff=6.32, unit_sigma=0.0, cp_ff=0.0, noise_mv=0.0, offset_window_mv=0.0,
                   offset_monotonic_mv=0.0, settle_fraction=0.0, temp_c=27.0)
    figures.update(changes)
    return model.Blocks(**figures)


def codes(blocks, volts, rng=None):
    converter = model.Converter(blocks, np.random.default_rng(1))
    return converter.convert(np.asarray(volts, dtype=float), rng)[0].tolist()


# ideal array

def test_worked_examples():
    assert codes(ideal(), [0.300, -0.300, -0.001, 0.449]) == [682, 341, 511, 767]


def test_ideal_transfer_is_floor_of_input():
    inputs = (np.arange(1024) - 512 + 0.5) * LSB
    assert codes(ideal(), inputs) == list(range(1024))


def test_ideal_array_has_zero_dnl():
    linearity = model.linearity(model.transition_levels(model.Converter(ideal(), np.random.default_rng(1))))
    assert np.max(np.abs(linearity.dnl_lsb)) < 1e-9
    assert np.max(np.abs(linearity.inl_lsb)) < 1e-9
    assert linearity.missing_codes.tolist() == [0]


def test_ideal_array_gives_quantisation_sndr():
    # 6.02 N + 1.76 dB at full scale, 0.5 dB less for the tone
    expected = 6.02 * 10 + 1.76 - 0.5
    sndr = model.spectrum(ideal(temp_c=-273.15), 4.9e6, np.random.default_rng(3)).sndr_db[0]
    assert sndr == pytest.approx(expected, abs=0.3)


# top-plate parasitic

def test_known_cp_gives_its_gain():
    blocks = ideal(cp_ff=0.05 * 512 * 6.32)
    assert blocks.gain == pytest.approx(1.05)
    assert codes(blocks, [0.84]) == [512 + math.floor(0.84 * 1.05 / LSB)]
    assert codes(blocks, [-0.84]) == [512 + math.floor(-0.84 * 1.05 / LSB)]
    levels = model.transition_levels(model.Converter(blocks, np.random.default_rng(1)))
    step = (levels.edges_v[0, -1] - levels.edges_v[0, 0]) / 1022
    assert step == pytest.approx(LSB / 1.05, rel=1e-9)


# noise

def test_known_ktc_gives_its_sndr():
    # 0.5 fF a side gives 2kT/C of about 4 mV rms differential, far above the quantisation
    blocks = ideal(unit_ff=0.5 / 512)
    sigma_lsb = math.sqrt(2 * model.BOLTZMANN * 300.15 / 0.5e-15) / LSB
    signal = (10 ** (-0.5 / 20) * 512) ** 2 / 2
    expected = 10 * math.log10(signal / (sigma_lsb ** 2 + 1 / 12))
    sndr = model.spectrum(blocks, 4.9e6, np.random.default_rng(4)).sndr_db[0]
    assert sndr == pytest.approx(expected, abs=0.3)


def test_known_comparator_noise_gives_its_flip_probability():
    # One sigma above a transition the comparator answers high in 84 % of decisions, both at
    # the polarity decision and at the last one.
    sigma_lsb = 0.1
    blocks = ideal(noise_mv=sigma_lsb * LSB * 1e3)
    converter = model.Converter(blocks, np.random.default_rng(1))
    rng = np.random.default_rng(8)
    for edge, code in ((0.0, 512), (100.0, 612)):
        inputs = np.full(40000, (edge + sigma_lsb) * LSB)
        high = np.mean(converter.convert(inputs, rng)[0] >= code)
        assert high == pytest.approx(0.8413, abs=0.01)


def test_known_harmonic_gives_its_sndr():
    blocks = ideal(temp_c=-273.15, harmonics={3: (0.01, 0.7)})
    signal = (10 ** (-0.5 / 20) * 512) ** 2 / 2
    expected = 10 * math.log10(signal / (signal * 1e-4 + 1 / 12))
    sndr = model.spectrum(blocks, 4.9e6, np.random.default_rng(6)).sndr_db[0]
    assert sndr == pytest.approx(expected, abs=0.3)


# comparator offset

def test_offset_moves_every_transition_by_its_sign():
    blocks = ideal(offset_window_mv=0.5 * LSB * 1e3, offset_monotonic_mv=0.5 * LSB * 1e3)
    levels = model.transition_levels(model.Converter(blocks, np.random.default_rng(1)))
    reference = model.transition_levels(model.Converter(ideal(), np.random.default_rng(1)))
    assert np.allclose(levels.edges_v - reference.edges_v, 0.5 * LSB)


def test_offset_difference_between_common_modes_moves_window_boundaries():
    # The monotonic decisions sit a whole LSB higher, so at each 32-code boundary one code
    # grows and one shrinks.
    blocks = ideal(offset_monotonic_mv=2 * LSB * 1e3)
    linearity = model.linearity(model.transition_levels(model.Converter(blocks, np.random.default_rng(1))))
    assert 0.5 < np.max(np.abs(linearity.dnl_lsb)) < 2.5
    same = ideal(offset_window_mv=2 * LSB * 1e3, offset_monotonic_mv=2 * LSB * 1e3)
    flat = model.linearity(model.transition_levels(model.Converter(same, np.random.default_rng(1))))
    assert np.max(np.abs(flat.dnl_lsb)) < 1e-9


# window halves

def test_each_polarity_moves_its_own_half():
    # With half a of the p array empty, only positive inputs lose the 256 test: its step
    # is then 128 units, so +200 LSB keeps it and reads 768 or above.
    converter = model.Converter(ideal(), np.random.default_rng(1))
    converter.p.capacitors["a256"] = np.zeros(1)
    positive, negative = converter.convert(np.array([200.5, -199.5]) * LSB)[0]
    assert positive >= 768
    assert negative == 512 - 200

    converter = model.Converter(ideal(), np.random.default_rng(1))
    converter.p.capacitors["b256"] = np.zeros(1)
    positive, negative = converter.convert(np.array([200.5, -199.5]) * LSB)[0]
    assert positive == 512 + 200
    assert negative < 512 - 200


def test_missing_unit_of_a_window_half_moves_dnl():
    units = dict(model.NOMINAL_UNITS)
    units["a256"] -= 1
    linearity = model.linearity(model.transition_levels(model.Converter(ideal(units=units), np.random.default_rng(1))))
    assert np.max(np.abs(linearity.dnl_lsb)) > 0.8


# settling

def test_unsettled_window_step_is_kept_early():
    # A tenth of the 256 step is still missing at the next decision, so +240 LSB looks like
    # +14.4 LSB above the boundary and keeps the test.
    assert codes(ideal(), [240.5 * LSB]) == [752]
    assert codes(ideal(settle_fraction=0.1), [240.5 * LSB]) == [768]
    assert codes(ideal(settle_fraction=0.1), [225.5 * LSB]) == [737]


# mismatch

def test_unit_mismatch_spreads_dnl_as_its_sigma():
    rng = np.random.default_rng(7)
    worse = model.linearity(model.transition_levels(model.Converter(ideal(unit_sigma=0.02), rng, 50)))
    better = model.linearity(model.transition_levels(model.Converter(ideal(unit_sigma=0.005), rng, 50)))
    ratio = np.max(np.abs(worse.dnl_lsb)) / np.max(np.abs(better.dnl_lsb))
    assert 2.5 < ratio < 6


# worst over instances

def test_worst_dnl_in_either_order():
    first = model.Linearity(np.array([[0.1, -0.9], [0.5, 0.2]]), np.zeros((2, 2)), np.array([0, 2]))
    second = model.Linearity(np.array([[0.5, 0.2], [0.1, -0.9]]), np.zeros((2, 2)), np.array([2, 0]))
    assert model.worst_dnl_lsb(first) == model.worst_dnl_lsb(second) == 0.9
    assert model.missing_total(first) == model.missing_total(second) == 2


def test_worst_sndr_in_either_order():
    assert model.worst_sndr_db(np.array([58.0, 56.5])) == model.worst_sndr_db(np.array([56.5, 58.0])) == 56.5


# block figures

def test_blocks_round_trip(tmp_path):
    blocks = ideal(harmonics={2: (0.001, 0.5), 3: (0.0002, -1.0)})
    blocks.save(tmp_path / "blocks.json")
    assert model.load_blocks(tmp_path / "blocks.json") == blocks


def test_missing_block_figure_fails(tmp_path):
    fields = json.loads(json.dumps({"unit_ff": 6.3, "unit_sigma": 0.005}))
    (tmp_path / "blocks.json").write_text(json.dumps(fields))
    with pytest.raises(ValueError):
        model.load_blocks(tmp_path / "blocks.json")


def test_garbled_block_figures_fail(tmp_path):
    (tmp_path / "blocks.json").write_text("{ unit_ff = 6.3")
    with pytest.raises(ValueError):
        model.load_blocks(tmp_path / "blocks.json")
    with pytest.raises(ValueError):
        ideal(cp_ff=float("nan"))
    with pytest.raises(ValueError):
        ideal(noise_mv="0.3")
    with pytest.raises(ValueError):
        ideal(settle_fraction=1.5)
    with pytest.raises(ValueError):
        ideal(units={"a256": 128})


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        model.linearity(model.Levels(np.zeros((1, 10)), np.zeros((1, 9))))
    edges = np.linspace(-0.9, 0.9, 1023)[None, :]
    widths = np.full((1, 1022), np.nan)
    with pytest.raises(ValueError):
        model.linearity(model.Levels(edges, widths))


# array netlist

def cdac_text(lines):
    return ".subckt cdac top a256 b256 vss\n" + "\n".join(lines) + "\n.ends cdac\n"


def test_array_units_counts_each_plate():
    lines = [f"xa256_{k} top a256 cap_cmim w=2u l=2u" for k in range(3)]
    lines += ["xb256_1 top b256 cap_cmim w=2u l=2u", "xdummy top vss cap_cmim w=2u l=2u"]
    lines += ["xwire_top top vss cparasitic c=30f"]
    array = model.read_array("* other cells\n" + cdac_text(lines))
    units = array.units
    assert (array.width, array.length) == ("2u", "2u")
    assert units["a256"] == 3 and units["b256"] == 1 and units["dummy"] == 1
    assert units["l16"] == 0


def test_array_units_of_the_cell_are_nominal():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "cells" / "cdac.spice").read_text()
    assert model.read_array(text).units == model.NOMINAL_UNITS


def test_array_units_fail_on_a_garbled_array():
    with pytest.raises(ValueError):
        model.read_array(".subckt sampler vin top clks vdd vss\n.ends sampler\n")
    with pytest.raises(ValueError):
        model.read_array(cdac_text(["xa top a256 cap_cmim w=2u l=2u", "xb top b256 cap_cmim w=2u", "+ l=3u"]))
    with pytest.raises(ValueError):
        model.read_array(cdac_text(["xa top a256 cap_cmim l=2u"]))
    with pytest.raises(ValueError):
        model.read_array(cdac_text(["xa top a512 cap_cmim w=2u l=2u"]))
    with pytest.raises(ValueError):
        model.read_array(cdac_text(["* none"]))


def test_largest_difference_in_either_order():
    assert model.largest_difference([10, 500, 900], [11, 498, 900]) == 2
    assert model.largest_difference([11, 498, 900], [10, 500, 900]) == 2
    with pytest.raises(ValueError):
        model.largest_difference([10, 500], [10, 500, 900])
    with pytest.raises(ValueError):
        model.largest_difference([], [])


def test_spectrum_gives_one_sndr_an_instance():
    result = model.spectrum(ideal(unit_sigma=0.005), 4.9e6, np.random.default_rng(9), instances=3, samples=1024)
    assert result.sndr_db.shape == (3,)
    assert np.all(result.sndr_db > 55)


# late decisions

def test_unresolved_polarity_keeps_the_previous_conversions_last_decision():
    # +0.300 V ends on a 0 decision, so a polarity 0.5 uV above the flip point is held at 0
    assert codes(ideal(unresolved_uv=10.0), [0.300, 0.5e-6]) == [682, 511]
    assert codes(ideal(unresolved_uv=10.0), [-0.300, 0.5e-6]) == [341, 512]
    assert codes(ideal(unresolved_uv=0.1), [0.300, 0.5e-6]) == [682, 512]


def test_unresolved_bit_keeps_the_decision_before_it():
    # the last decision of 1 LSB + 0.5 uV sees 0.5 uV and keeps the 0 before it
    volts = LSB + 0.5e-6
    assert codes(ideal(), [volts]) == [513]
    converter = model.Converter(ideal(unresolved_uv=10.0), np.random.default_rng(1))
    assert converter.convert(np.array([volts]))[0].tolist() == [512]
    assert converter.held_share == pytest.approx(0.1)


def test_zero_level_gives_the_threshold_codes():
    rng = np.random.default_rng(5)
    inputs = rng.uniform(-0.85, 0.85, 2000)
    noisy = ideal(noise_mv=0.3, offset_window_mv=0.4, offset_monotonic_mv=-0.2)
    plain = model.Converter(noisy, np.random.default_rng(1))
    expected = plain.convert(inputs, np.random.default_rng(2))[0]
    again = model.Converter(dataclasses.replace(noisy, unresolved_uv=0.0), np.random.default_rng(1))
    assert again.convert(inputs, np.random.default_rng(2))[0].tolist() == expected.tolist()
    assert again.held_share == 0.0
    assert codes(ideal(unresolved_uv=0.0), [0.300, 0.5e-6]) == [682, 512]


def test_held_share_counts_every_decision():
    # Only the polarity of a zero input is within 0.5 mV of its flip point. Code 511 ends on a 1
    # and 512 on a 0, so each conversion takes the other polarity from the one before it.
    converter = model.Converter(ideal(unresolved_uv=500.0), np.random.default_rng(1))
    assert converter.convert(np.zeros(4))[0].tolist() == [511, 512, 511, 512]
    assert converter.held_share == pytest.approx(0.1)
    converter.convert(np.full(4, 0.3))
    assert converter.held_share == 0.0


@pytest.mark.parametrize("level", [float("nan"), float("inf"), -1.0, "12"])
def test_garbled_unresolved_level_fails(level):
    with pytest.raises(ValueError):
        ideal(unresolved_uv=level)


def test_regeneration_figures_missing_or_garbled_fail():
    from benches import model_blocks

    assert model_blocks._figures("tau_ps = 41.5\nunresolved_uv = 2.5\n", ["tau_ps", "unresolved_uv"], "regeneration.sp") == {
        "tau_ps": 41.5, "unresolved_uv": 2.5}
    with pytest.raises(SystemExit):
        model_blocks._figures("tau_ps = 41.5\n", ["tau_ps", "unresolved_uv"], "regeneration.sp")
    with pytest.raises(SystemExit):
        model_blocks._figures("tau_ps = 41.5\nunresolved_uv = nan\n", ["tau_ps", "unresolved_uv"], "regeneration.sp")

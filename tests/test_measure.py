import io
import math
import re

import numpy as np
import pytest

from benches import convert
from chows import measure


def test_ideal_transfer_has_no_error():
    codes = [measure.ideal_code(v + 0.5 * measure.LSB_VOLTS) for v in measure.DC_INPUTS]
    assert measure.inl_lsb(measure.DC_INPUTS, codes) < 1.0
    assert abs(measure.gain_error_pct(measure.DC_INPUTS, codes)) < 0.2


def test_worked_examples():
    assert measure.ideal_code(0.300) == 682
    assert measure.ideal_code(-0.300) == 341
    assert measure.ideal_code(-0.001) == 511
    assert measure.ideal_code(0.449) == 767


def test_one_code_off_is_seen_in_either_place():
    inputs = np.linspace(-0.8, 0.8, 16)
    line = 500 + 600 * inputs
    for index in (3, 12):
        codes = line.copy()
        codes[index] += 4.0
        assert measure.inl_lsb(inputs, codes) == pytest.approx(4.0 * 15 / 16, abs=0.3)


def test_worst_error_is_the_larger_of_two_in_either_order():
    inputs = np.linspace(-0.8, 0.8, 16)
    first = 512 + 569 * inputs
    second = first.copy()
    first[4] += 3.0
    first[10] -= 1.0
    second[4] -= 1.0
    second[10] += 3.0
    for codes in (first, second):
        assert 2.5 < measure.inl_lsb(inputs, codes) < 3.0


def test_bow_gives_known_inl():
    inputs = np.linspace(-1.0, 1.0, 17)
    codes = 512 + 500 * inputs + 8 * inputs**2
    # a parabola a*x^2 over [-1, 1] sampled evenly leaves about a/2 from its best line
    assert measure.inl_lsb(inputs, codes) == pytest.approx(8 * 0.58, rel=0.1)


def test_gain_error_sign_and_size():
    inputs = np.array(measure.DC_INPUTS)
    high = 512 + inputs / measure.LSB_VOLTS * 1.03
    low = 512 + inputs / measure.LSB_VOLTS * 0.97
    assert measure.gain_error_pct(inputs, high) == pytest.approx(3.0, abs=1e-6)
    assert measure.gain_error_pct(inputs, low) == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize(
    "inputs, codes",
    [
        ([0.0, 0.1], [512, 569]),
        ([0.0, 0.1, 0.2], [512, 569]),
        ([0.0, 0.1, math.nan], [512, 569, 626]),
        ([0.1, 0.1, 0.1], [512, 512, 512]),
        ([0.0, 0.1, 0.2], ["512", "x", 626]),
    ],
)
def test_garbled_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        measure.inl_lsb(inputs, codes)


def write_record(path, codes, bit_order=range(9, -1, -1)):
    rows = []
    time = np.arange(0, 100e-9 * len(codes), 0.1e-9)
    drdy = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for n, code in enumerate(codes):
        start = n * 100e-9
        drdy[(time >= start + 70e-9) & (time < start + 76e-9)] = 1.2
        for column, bit in enumerate(bit_order):
            bits[column, time >= start + 60e-9] = 1.2 * ((code >> bit) & 1)
    for k, t in enumerate(time):
        row = [t, drdy[k]]
        for column in range(10):
            row += [t, bits[column, k]]
        rows.append(row)
    np.savetxt(path, rows)


def test_record_gives_codes(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [682, 341, 511, 767])
    assert measure.read_codes(path, 0.6) == [682, 341, 511, 767]


def test_record_with_swapped_bits_reads_otherwise(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [682, 341], bit_order=range(10))
    assert measure.read_codes(path, 0.6) != [682, 341]


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_codes(tmp_path / "none.txt", 0.6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n3 x 5\n")
    with pytest.raises(ValueError):
        measure.read_codes(garbled, 0.6)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(ValueError):
        measure.read_codes(short, 0.6)


# channel offset

@pytest.mark.parametrize("offset_mv", [2.1, -1.3])
def test_channel_offset_of_a_known_line(offset_mv):
    inputs = np.array(measure.DC_INPUTS)
    codes = 511.5 + (inputs - offset_mv * 1e-3) / measure.LSB_VOLTS * 0.98
    assert measure.channel_offset_mv(inputs, codes) == pytest.approx(offset_mv, abs=1e-6)


@pytest.mark.parametrize("offset_mv", [0.0, 1.2, -0.7])
def test_channel_offset_of_quantised_codes(offset_mv):
    # the sixteen inputs fall at unlike places within their codes, so the floor averages out
    codes = [measure.ideal_code(volts - offset_mv * 1e-3) for volts in measure.DC_INPUTS]
    assert measure.channel_offset_mv(measure.DC_INPUTS, codes) == pytest.approx(offset_mv, abs=0.2)


def test_channel_offset_is_printed_with_the_codes():
    codes = [measure.ideal_code(volts - 1.2e-3) for volts in measure.DC_INPUTS]
    printed = io.StringIO()
    convert.report("dc16", codes, out=printed)
    value = float(re.search(r"^channel_offset_mv = (\S+)$", printed.getvalue(), re.MULTILINE).group(1))
    assert value == pytest.approx(1.2, abs=0.2)


@pytest.mark.parametrize(
    "codes",
    [
        [1023 - measure.ideal_code(volts) for volts in measure.DC_INPUTS],
        [512] * 16,
        [measure.ideal_code(volts) for volts in measure.DC_INPUTS[:-1]] + [math.nan],
    ],
)
def test_channel_offset_of_garbled_codes_fails(codes):
    with pytest.raises(ValueError):
        measure.channel_offset_mv(measure.DC_INPUTS, codes)


def test_channel_offset_of_a_garbled_record_fails(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("0 0.0 0 1.2\n1e-9 x 1e-9 1.2\n")
    with pytest.raises(ValueError):
        convert.report("dc16", convert.settled(measure.read_codes(record, 0.6)))

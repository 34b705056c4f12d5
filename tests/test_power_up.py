import io

import numpy as np
import pytest

from benches import power_up
from chows import measure

POSITIVE = measure.ideal_code(0.84)
NEGATIVE = measure.ideal_code(-0.84)


def write_record(path, times_ns, codes, bit_order=range(9, -1, -1)):
    time = np.arange(0, 800e-9, 0.1e-9)
    drdy = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for start_ns, code in zip(times_ns, codes):
        start = start_ns * 1e-9
        drdy[(time >= start) & (time < start + 6e-9)] = 1.08
        for column, bit in enumerate(bit_order):
            bits[column, time >= start - 3e-9] = 1.08 * ((code >> bit) & 1)
    table = np.empty((len(time), 22))
    table[:, 0::2] = time[:, None]
    table[:, 1] = drdy
    table[:, 3::2] = bits.T
    np.savetxt(path, table)


def halves(positive, negative):
    times = [97 + 100 * k for k in range(len(positive))] + [497 + 100 * k for k in range(len(negative))]
    return times, list(positive) + list(negative)


def test_record_gives_timed_codes(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, *halves([POSITIVE - 40, POSITIVE, POSITIVE], [NEGATIVE, NEGATIVE, NEGATIVE]))
    read = power_up.timed_codes(path, 0.54)
    assert [code for _, code in read] == [POSITIVE - 40, POSITIVE, POSITIVE, NEGATIVE, NEGATIVE, NEGATIVE]
    assert read[3][0] == pytest.approx(497e-9, abs=0.2e-9)


def test_swapped_bits_read_otherwise(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, *halves([POSITIVE] * 3, [NEGATIVE] * 3), bit_order=range(10))
    assert [code for _, code in power_up.timed_codes(path, 0.54)] != [POSITIVE] * 3 + [NEGATIVE] * 3


def test_first_conversion_is_not_counted():
    assert power_up.code_error(0.84, [0, POSITIVE, POSITIVE]) == 0


def test_error_is_the_worst_of_either_half_in_either_order(tmp_path):
    for positive, negative, worst in (([POSITIVE, POSITIVE + 3, POSITIVE], [NEGATIVE] * 3, 3),
                                      ([POSITIVE] * 3, [NEGATIVE, NEGATIVE - 5, NEGATIVE], 5),
                                      ([POSITIVE, POSITIVE + 5, POSITIVE], [NEGATIVE, NEGATIVE - 3, NEGATIVE], 5)):
        out = io.StringIO()
        times, codes = halves(positive, negative)
        assert power_up.report(list(zip(np.array(times) * 1e-9, codes)), out) == worst
        assert f"power_up_lsb = {worst}" in out.getvalue()


def test_unsettled_or_wrong_side_fails():
    with pytest.raises(ValueError):
        power_up.code_error(0.84, [POSITIVE, POSITIVE])
    with pytest.raises(ValueError):
        power_up.code_error(0.84, [NEGATIVE, NEGATIVE, NEGATIVE])
    with pytest.raises(ValueError):
        power_up.code_error(-0.84, [POSITIVE, POSITIVE, POSITIVE])


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        power_up.timed_codes(tmp_path / "none.txt", 0.54)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n3 x 5\n")
    with pytest.raises(ValueError):
        power_up.timed_codes(garbled, 0.54)
    with pytest.raises(ValueError):
        power_up.report([(97e-9, POSITIVE), (197e-9, POSITIVE)], io.StringIO())

import io

import pytest

from benches import start
from chows import measure
from tests.test_power_up import write_record

TOP = measure.ideal_code(0.9)
BOTTOM = measure.ideal_code(-0.9)
TIMES_NS = (95, 195, 295)

DIRECT = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 18426\n"
FOUND_BY_FALLBACK = ("Warning: source stepping failed\nNote: Transient op started\n"
                     "Note: Transient op finished successfully\nNo. of Data Rows : 18426\n")
NOT_FOUND = ("Warning: source stepping failed\nNote: Transient op started\n"
             "Error: Transient op failed, timestep too small\n"
             "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"clkb\"\n"
             "tran simulation(s) aborted\nNo. of Data Rows : 0\n")


def reads(positive, negative):
    return {"positive": [(time * 1e-9, code) for time, code in zip(TIMES_NS, positive)],
            "negative": [(time * 1e-9, code) for time, code in zip(TIMES_NS, negative)]}


def test_full_scale_codes():
    assert (TOP, BOTTOM) == (1023, 0)


def test_records_of_both_starts_are_read(tmp_path):
    write_record(tmp_path / "positive.txt", TIMES_NS, [TOP - 4, TOP, TOP])
    write_record(tmp_path / "negative.txt", TIMES_NS, [BOTTOM, BOTTOM + 2, BOTTOM])
    out = io.StringIO()
    read = {name: measure.read_timed_codes(tmp_path / f"{name}.txt", 0.54) for name, _ in start.STARTS}
    assert start.report(read, out) == 1
    assert "positive_error_lsb = 4" in out.getvalue()
    assert "negative_error_lsb = 2" in out.getvalue()
    assert "failed_starts = 1" in out.getvalue()


def test_first_conversion_counts():
    assert start.start_error(0.9, [TOP - 7, TOP, TOP]) == 7
    assert start.start_error(-0.9, [BOTTOM + 7, BOTTOM, BOTTOM]) == 7


def test_code_errors_fail_a_start_on_either_side_in_either_order():
    for positive, negative, failed in (([TOP, TOP - 3, TOP], [BOTTOM] * 3, 1),
                                       ([TOP] * 3, [BOTTOM, BOTTOM + 3, BOTTOM], 1),
                                       ([TOP, TOP - 2, TOP], [BOTTOM, BOTTOM + 2, BOTTOM], 0),
                                       ([TOP, TOP - 5, TOP], [BOTTOM, BOTTOM + 3, BOTTOM], 2)):
        out = io.StringIO()
        assert start.report(reads(positive, negative), out) == failed
        assert f"failed_starts = {failed}" in out.getvalue()


def test_unsettled_or_wrong_side_fails_a_start():
    with pytest.raises(ValueError):
        start.start_error(0.9, [TOP, TOP])
    with pytest.raises(ValueError):
        start.start_error(0.9, [BOTTOM] * 3)
    with pytest.raises(ValueError):
        start.start_error(-0.9, [TOP] * 3)
    assert start.report(reads([TOP] * 3, [BOTTOM] * 2), io.StringIO()) == 1
    assert start.report(reads([BOTTOM] * 3, [TOP] * 3), io.StringIO()) == 2


def test_operating_point_of_each_log():
    assert start.operating_point(DIRECT, 0) is None
    assert "fallback" in start.operating_point(FOUND_BY_FALLBACK, 0)
    assert "no operating point" in start.operating_point(NOT_FOUND, 1)
    assert "no operating point" in start.operating_point(NOT_FOUND, 0)


def test_failed_start_is_counted_and_named():
    out = io.StringIO()
    results = reads([TOP] * 3, [BOTTOM] * 3)
    results["negative"] = start.operating_point(NOT_FOUND, 1)
    assert start.report(results, out) == 1
    assert "negative start, -0.900 V: failed, it found no operating point" in out.getvalue()
    assert "positive_error_lsb = 0" in out.getvalue()


def test_other_ngspice_failures_raise():
    with pytest.raises(ValueError):
        start.operating_point("Error: unknown subckt: chows_core\nNo. of Data Rows : 0\n", 1)
    with pytest.raises(ValueError):
        start.operating_point(DIRECT, 1)
    with pytest.raises(ValueError):
        start.operating_point("", 0)


def test_missing_start_raises():
    with pytest.raises(KeyError):
        start.report({"positive": reads([TOP] * 3, [BOTTOM] * 3)["positive"]}, io.StringIO())


def test_deck_of_each_end(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt comparator inp inn\n.ends comparator\n")
    env = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": netlist}
    for name, side in start.STARTS:
        text = start.start_deck(env, name, side).read_text()
        assert f".param side={side}\n" in text
        assert f"wrdata {name}.txt v(drdy)" in text
        assert "wrdata codes.txt" not in text
        assert text.count(".param side=") == 1


def test_deck_without_its_lines_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "start.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.param side=1\n.control\ntran 50p 330n\n.endc\n.end\n")
    monkeypatch.setattr(start.decks, "ROOT", tmp_path)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    with pytest.raises(ValueError):
        start.start_deck({"folder": tmp_path, "header": netlist, "netlist": netlist}, "positive", 1)

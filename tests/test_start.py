import io

import pytest

from benches import start
from chows import measure
from tests.test_power_up import write_record

TOP = measure.ideal_code(0.9)
BOTTOM = measure.ideal_code(-0.9)
TIMES_NS = (95, 195, 295)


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
    assert start.report(read, out) == 4
    assert "positive_error_lsb = 4" in out.getvalue()
    assert "negative_error_lsb = 2" in out.getvalue()


def test_first_conversion_counts():
    assert start.start_error(0.9, [TOP - 7, TOP, TOP]) == 7
    assert start.start_error(-0.9, [BOTTOM + 7, BOTTOM, BOTTOM]) == 7


def test_worst_of_either_start_in_either_order():
    for positive, negative, worst in (([TOP, TOP - 3, TOP], [BOTTOM] * 3, 3),
                                      ([TOP] * 3, [BOTTOM, BOTTOM + 5, BOTTOM], 5),
                                      ([TOP, TOP - 5, TOP], [BOTTOM, BOTTOM + 3, BOTTOM], 5)):
        out = io.StringIO()
        assert start.report(reads(positive, negative), out) == worst
        assert f"start_lsb = {worst}" in out.getvalue()


def test_too_few_or_wrong_side_fails():
    with pytest.raises(ValueError):
        start.start_error(0.9, [TOP, TOP])
    with pytest.raises(ValueError):
        start.start_error(0.9, [BOTTOM] * 3)
    with pytest.raises(ValueError):
        start.start_error(-0.9, [TOP] * 3)
    with pytest.raises(ValueError):
        start.report(reads([TOP] * 3, [BOTTOM] * 2), io.StringIO())


def test_missing_start_fails():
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


def test_log_must_show_a_settled_start():
    start.settled_start("Initial Transient Solution\nNo. of Data Rows : 18426\n")
    with pytest.raises(ValueError):
        start.settled_start("Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 18426\n")
    with pytest.raises(ValueError):
        start.settled_start("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ValueError):
        start.settled_start("")

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402

KNOWN = Path(__file__).resolve().parent / "cases" / "wiring" / "known.spice"


def write_gds(path, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def rows(totals, width=30.0, height=20.0):
    return {name: (value, met) for name, value, _, _, met in wiring.report(totals, width, height)}


def test_known_netlist():
    totals = wiring.wiring(KNOWN.read_text().splitlines())
    assert totals["dip"] == pytest.approx(6.5)
    assert totals["din"] == pytest.approx(6.0)
    assert totals["tail"] == pytest.approx(2.0)
    assert totals["outn"] == pytest.approx(1.2)
    # the device's own junctions are not wiring
    assert "inp" not in totals


def test_balance_either_way():
    base = {"dip": 6.0, "din": 6.0, "outp": 1.0, "outn": 1.0, "tail": 2.0}
    assert rows({**base, "dip": 6.7})["dip_din_difference"] == (pytest.approx(0.7), False)
    assert rows({**base, "din": 6.7})["dip_din_difference"] == (pytest.approx(0.7), False)
    assert rows({**base, "din": 6.3})["dip_din_difference"][1]


def test_limits():
    totals = {"dip": 10.5, "din": 10.4, "outp": 4.9, "outn": 5.2, "tail": 15.0}
    table = rows(totals, 60.0, 40.0)
    assert not table["dip_wiring"][1] and not table["outn_wiring"][1]
    assert table["outp_wiring"][1] and table["tail_wiring"][1]
    assert table["area"] == (pytest.approx(2400.0), True)
    assert table["aspect_ratio"] == (pytest.approx(1.5), True)
    tall = rows(totals, 20.0, 70.0)
    assert tall["aspect_ratio"] == (pytest.approx(3.5), False)
    assert not rows(totals, 80.0, 40.0)["area"][1]


def test_main_prints_figures(tmp_path, capsys):
    gds = write_gds(tmp_path / "block.gds", 40.0, 25.0)
    assert wiring.main([str(KNOWN), str(gds)]) == 0
    out = capsys.readouterr().out
    assert "dip_wiring 6.50 fF" in out
    assert "area 1000.00 um2" in out
    assert "dip_wiring = 6.500" in out.splitlines()
    assert "dip_din_difference = 0.500" in out.splitlines()
    assert "aspect_ratio = 1.600" in out.splitlines()


def test_missing_net_fails():
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("C4")]
    with pytest.raises(wiring.WiringError):
        wiring.report(wiring.wiring(lines), 30.0, 20.0)


def test_garbled_value_fails():
    lines = KNOWN.read_text().replace("C0 dip vss 3f", "C0 dip vss 3q").splitlines()
    with pytest.raises(wiring.WiringError):
        wiring.wiring(lines)


def test_missing_or_broken_inputs_fail(tmp_path):
    gds = write_gds(tmp_path / "block.gds", 40.0, 25.0)
    assert wiring.main([str(tmp_path / "none.spice"), str(gds)]) == 1
    assert wiring.main([str(KNOWN), str(tmp_path / "none.gds")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert wiring.main([str(empty), str(gds)]) == 1
    short = tmp_path / "short.spice"
    short.write_text(".subckt comparator dip\nC0 dip\n.ends\n")
    assert wiring.main([str(short), str(gds)]) == 1

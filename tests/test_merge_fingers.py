import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

HEADER = [".subckt cell d s g vss"]
FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad} pd=1u as={as_} ps=2u w=0.15u l=0.3u pre_layout=0"


def test_fingers_in_either_orientation_add_up():
    lines = HEADER + [
        FINGER.format(n=0, d="d", s="s", ad="50f", as_="80f"),
        FINGER.format(n=1, d="s", s="d", ad="30f", as_="10f"),
        "C0 d vss 2.5e-15",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if line.startswith("Xmerged")]
    assert len(devices) == 1
    fields = dict(item.split("=") for item in devices[0].split()[6:])
    assert devices[0].split()[1:4] == ["d", "g", "s"]
    assert float(fields["w"]) == pytest.approx(0.3e-6)
    assert int(fields["ng"]) == 2
    # the second finger's source is the first one's drain
    assert float(fields["ad"]) == pytest.approx(60e-15)
    assert float(fields["as"]) == pytest.approx(110e-15)
    assert float(fields["pd"]) == pytest.approx(3e-6)
    assert "C0 d vss 2.5e-15" in merged


def test_other_gate_or_length_stays_apart():
    lines = HEADER + [
        FINGER.format(n=0, d="d", s="s", ad="50f", as_="80f"),
        FINGER.format(n=1, d="d", s="s", ad="50f", as_="80f").replace(" g ", " h "),
        FINGER.format(n=2, d="d", s="s", ad="50f", as_="80f").replace("l=0.3u", "l=0.6u"),
    ]
    assert sum(line.startswith("Xmerged") for line in merge_fingers.merge(lines)) == 3


def test_dummy_is_left_out():
    lines = HEADER + ["X5 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=0.3u l=0.6u"]
    assert not any(line.startswith("X") for line in merge_fingers.merge(lines))


def test_resistor_is_kept():
    line = "X6 a b vss rppd l=18.15u w=0.5u"
    assert line in merge_fingers.merge(HEADER + [line])


@pytest.mark.parametrize("bad", ["w=0.15q", "w=", "w=abc"])
def test_garbled_value_fails(bad):
    line = FINGER.format(n=0, d="d", s="s", ad="50f", as_="80f").replace("w=0.15u", bad)
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + [line])


def test_missing_width_fails():
    line = FINGER.format(n=0, d="d", s="s", ad="50f", as_="80f").replace(" w=0.15u", "")
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + [line])


def test_schematic_name_is_taken_where_one_device_matches():
    schematic = HEADER + [
        "xtail d g s vss sg13_lv_nmos w=0.3u l=0.3u ng=2",
        "xleft d h s vss sg13_lv_nmos w=0.3u l=0.6u ng=2",
        "xright d h s vss sg13_lv_nmos w=0.3u l=0.6u ng=2",
    ]
    lines = HEADER + [
        FINGER.format(n=0, d="d", s="s", ad="50f", as_="80f"),
        FINGER.format(n=1, d="s", s="d", ad="30f", as_="10f"),
        FINGER.format(n=2, d="d", s="s", ad="50f", as_="80f").replace(" g ", " h ").replace("l=0.3u", "l=0.6u"),
        FINGER.format(n=3, d="d", s="s", ad="50f", as_="80f").replace(" g ", " k "),
    ]
    names = [line.split()[0] for line in merge_fingers.merge(lines, merge_fingers.schematic_names(schematic))[1:]]
    # the l=0.6u pair is two schematic devices, and gate k is none
    assert names == ["xtail", "Xmerged2", "Xmerged3"]


def test_missing_or_empty_file_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("\n".join(HEADER + [".ends"]) + "\n")
    with pytest.raises(FileNotFoundError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(schematic), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(empty), str(schematic), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merge_fingers.main([str(schematic), str(empty), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merge_fingers.main([str(schematic), str(tmp_path / "out.spice")])


def test_schematic_device_without_length_fails():
    with pytest.raises(ValueError):
        merge_fingers.schematic_names(HEADER + ["xbad d g s vss sg13_lv_nmos w=1u ng=1"])

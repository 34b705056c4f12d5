import os
from pathlib import Path

import pytest

from benches import dc16, decks, draws
from chows import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
SEED = 3
CODE = 45
SCHEMATIC = ROOT / "cells" / "comparator.spice"
CAPACITOR = "xearly early 0 cap_cmim w=10u l=10u\n"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("one_die")
    # the kit's compiled models, as the sign-off command loads them
    (place / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi")))
    )
    header = place / "header.spice"
    header.write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n"
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch\n"
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch\n"
        f".option seed={SEED}\n.temp 27\n.param vdd=1.2\n.param vref=0.9\n.param vcm=0.6\n"
    )
    return place


@pytest.fixture(scope="module")
def environment(folder):
    return {"folder": folder, "header": folder / "header.spice", "netlist": SCHEMATIC, "vdd": 1.2, "temp": 27.0}


@pytest.fixture(scope="module")
def devices():
    return draws.kit_devices(SCHEMATIC.read_text())


def trim_deck(environment):
    return spice.bench_text(environment["header"], environment["netlist"])


def conversion_deck(environment):
    return dc16.conversion_deck(environment, environment["folder"] / "dc16.sp", CODE).read_text()


def reading(environment, devices, text, instance, name):
    os.environ["SPICE_USERINIT_DIR"] = str(environment["folder"])
    return draws.draws(text, instance, devices, environment["folder"] / name)


def test_comparator_holds_every_kind_of_drawn_device(devices):
    kinds = {model for _, model in devices}
    assert kinds == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    assert len(devices) > 60


def test_trim_and_conversion_decks_draw_one_comparator(environment, devices):
    trimmed = reading(environment, devices, trim_deck(environment), "xdut", "trim")
    converted = reading(environment, devices, conversion_deck(environment), "xcore.xcomparator", "dc16")
    for name in sorted(trimmed):
        print(name, " ".join(f"{key}={value:.6g}" for key, value in trimmed[name].items()))
    assert draws.differences(trimmed, converted) == []

    # the draws are mismatch, not the drawn sizes
    offsets = [values["delvto"] for values in trimmed.values() if "delvto" in values]
    assert len({round(value, 9) for value in offsets}) > len(offsets) // 2
    assert max(abs(value) for value in offsets) > 1e-4


def test_one_capacitor_read_first_draws_another_comparator(environment, devices):
    text = trim_deck(environment)
    moved = text.replace("xdut ", CAPACITOR + "xdut ", 1)
    assert moved != text
    trimmed = reading(environment, devices, text, "xdut", "trim_alone")
    other = reading(environment, devices, moved, "xdut", "trim_moved")
    assert len(draws.differences(trimmed, other)) > len(devices) // 2


def test_a_missing_device_fails(environment, devices):
    with pytest.raises(ValueError, match="showed no"):
        reading(environment, devices + [("xabsent", "sg13_lv_nmos")], trim_deck(environment), "xdut", "absent")


def test_show_output_is_read():
    text = (
        "drawn n.xdut.xm.nsg13_lv_nmos\n"
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "     device    n.xdut.xm.nsg13_lv_n\n"
        "      model xm:sg13g2_lv_nmos_psp\n"
        "          w           1.08044e-05\n"
        "     delvto            0.00115492\n"
        " Capacitor: Fixed capacitor\n"
        "drawn c.xdut.xc.c1\n"
        "     device               c.xdut.xc.c1\n"
        "      scale               0.99886\n"
    )
    shown = draws.read_shown(text)
    assert shown["n.xdut.xm.nsg13_lv_nmos"] == {"w": 1.08044e-05, "delvto": 0.00115492}
    assert shown["c.xdut.xc.c1"] == {"scale": 0.99886}


def test_garbled_show_output_fails():
    with pytest.raises(ValueError, match="delvto"):
        draws.read_shown("drawn n.x.nsg13_lv_nmos\n     delvto  0.00x15\n")
    with pytest.raises(ValueError, match="twice"):
        draws.read_shown("drawn n.x.c1\n  w 1\ndrawn n.x.c1\n")


def test_differences_name_the_device_in_either_order():
    first = {"xa": {"delvto": 1e-3}, "xb": {"delvto": 2e-3}}
    second = {"xa": {"delvto": 1e-3}, "xb": {"delvto": -2e-3}}
    assert len(draws.differences(first, second)) == 1
    assert "xb" in draws.differences(second, first)[0]
    assert draws.differences(first, {"xa": first["xa"]}) == ["xb is in one reading only"]


def test_a_deck_without_end_fails():
    with pytest.raises(ValueError, match=".end"):
        draws.with_commands("title\nr1 a 0 1k\n", ["show all"])

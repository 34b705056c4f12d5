"""Merge the fingers that Magic extracts one by one back into multi-finger transistors.

Magic's extraction lists every finger of a generator device as a transistor of its own, five
times as many as the schematic holds, and ngspice's time goes into evaluating them. Fingers with
the same model, length, gate, bulk and pair of source and drain nets are one device: their widths,
junction areas and perimeters add up and their count becomes ng. Transistors whose terminals are
all one net (the dummies) carry nothing and are left out. Every capacitor and resistor is kept.
A merged device whose nets match one schematic device alone takes that device's name, so that a
bench can probe it in either netlist.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnum]?)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale letter; anything else fails."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() == "meg":
        raise ValueError(f"not a number this script reads: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def transistor(fields):
    """Nets, model and parameters of an extracted MOS line, or None for any other line."""
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = fields[1:6]
    parameters = {}
    for item in fields[6:]:
        name, _, text = item.partition("=")
        if not text:
            raise ValueError(f"a parameter without a value: {item!r}")
        parameters[name.lower()] = text
    for name in (*SUMMED, "l"):
        if name not in parameters:
            raise ValueError(f"{fields[0]} has no {name}")
    return drain, gate, source, bulk, model, parameters


def device_key(found):
    drain, gate, source, bulk, model, parameters = found
    return (model, value(parameters["l"]), gate, bulk, frozenset((drain, source)))


def schematic_names(lines):
    """Schematic device names by their key, for the keys that one device alone holds.

    A schematic device needs only its nets, model and length here, since its junctions are not
    summed.
    """
    names = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            continue
        parameters = dict(item.lower().partition("=")[::2] for item in fields[6:])
        if not parameters.get("l"):
            raise ValueError(f"{fields[0]} has no l")
        drain, gate, source, bulk, model = fields[1:6]
        names.setdefault(device_key((drain, gate, source, bulk, model, parameters)), []).append(fields[0])
    return {device: found[0] for device, found in names.items() if len(found) == 1}


def merge(lines, names=None):
    """The netlist lines with parallel fingers merged, in the order each device first appears."""
    names = names or {}
    devices = {}
    kept = []
    for line in lines:
        fields = line.split()
        found = transistor(fields)
        if found is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = found
        if drain == gate == source:
            continue
        key = device_key(found)
        if key not in devices:
            devices[key] = {"nets": (drain, gate, source, bulk), "model": model, "l": parameters["l"],
                            "ng": 0, **{name: 0.0 for name in SUMMED}}
            kept.append(key)
        device = devices[key]
        swapped = drain != device["nets"][0]
        for name in SUMMED:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            device[target] += value(parameters[name])
        device["ng"] += int(value(parameters.get("ng", "1")))

    text = []
    for index, item in enumerate(kept):
        if isinstance(item, tuple):
            device = devices[item]
            drain, gate, source, bulk = device["nets"]
            name = names.get(item, f"Xmerged{index}")
            text.append(
                f"{name} {drain} {gate} {source} {bulk} {device['model']} w={device['w']:.6g} l={device['l']}"
                f" ng={device['ng']} ad={device['ad']:.6g} as={device['as']:.6g}"
                f" pd={device['pd']:.6g} ps={device['ps']:.6g}"
            )
        else:
            text.append(item.rstrip("\n"))
    return text


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED")
    source, schematic, target = map(Path, arguments)
    lines = source.read_text().splitlines()
    reference = schematic.read_text().splitlines()
    for path, text in ((source, lines), (schematic, reference)):
        if not any(line.lower().startswith(".subckt") for line in text):
            raise SystemExit(f"{path} holds no subcircuit")
    merged = merge(lines, schematic_names(reference))
    Path(target).write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if transistor(line.split()))
    after = sum(1 for line in merged if transistor(line.split()))
    print(f"merge_fingers: {before} extracted transistors into {after} in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Wiring budgets of the drawn comparator, from its extracted netlist and its GDS.

Magic writes a device's own junction and gate capacitance into the device line (ad, as, pd, ps and
the model), and everything the wires add as C elements: area and fringe capacitance to the
substrate and coupling between nets. The wiring of a net is therefore the sum of every C element
that has the net at either end. A coupling capacitor counts on both of its nets, since each net
has to charge it.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)(f|farad)?$", re.IGNORECASE)

# net or figure, limit, unit
BUDGETS = (
    ("dip", 10.0, "fF"),
    ("din", 10.0, "fF"),
    ("outp", 5.0, "fF"),
    ("outn", 5.0, "fF"),
    ("tail", 15.0, "fF"),
)
BALANCE_FF = 0.5
AREA_UM2 = 3000.0
ASPECT = 3.0


class WiringError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"not a capacitance this script reads: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(lines):
    """Wiring capacitance in fF of every net that a C element touches."""
    totals = {}
    inside = False
    seen_subcircuit = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = True
            seen_subcircuit = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(fields) < 4:
            raise WiringError(f"line {number}: a capacitor without two nets and a value: {line.strip()!r}")
        value = farads(fields[3].split("=")[-1]) * 1e15
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not seen_subcircuit:
        raise WiringError("no subcircuit in the netlist")
    return totals


def outline(gds):
    """Width and height in um of the GDS's single top cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise WiringError(f"cannot read {gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise WiringError(f"{gds} is empty")
    return box.width(), box.height()


def report(totals, width, height):
    """Rows of (figure, value, limit, unit, met) for every budget."""
    rows = []
    for net, limit, unit in BUDGETS:
        if net not in totals:
            raise WiringError(f"net {net} has no wiring capacitance in the netlist")
        rows.append((f"{net}_wiring", totals[net], limit, unit, totals[net] <= limit))
    imbalance = abs(totals["dip"] - totals["din"])
    rows.append(("dip_din_difference", imbalance, BALANCE_FF, "fF", imbalance <= BALANCE_FF))
    area = width * height
    aspect = max(width, height) / min(width, height)
    rows.append(("area", area, AREA_UM2, "um2", area <= AREA_UM2))
    rows.append(("aspect_ratio", aspect, ASPECT, "", aspect <= ASPECT))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="wiring budgets of the extracted comparator")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("gds", type=Path)
    options = parser.parse_args(arguments)
    try:
        totals = wiring(options.netlist.read_text().splitlines())
        width, height = outline(options.gds)
        rows = report(totals, width, height)
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring: block {width:.2f} x {height:.2f} um")
    for name, value, limit, unit, met in rows:
        figure = f"{value:.2f} {unit}" if unit else f"{value:.2f}"
        print(f"wiring: {name} {figure} (at most {limit:g}) {'met' if met else 'MISSED'}")
    # the same figures as name = value lines, for the sign-off rows
    for name, value, _, _, _ in rows:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Trim the comparator as in production, then convert the sixteen DC inputs at the corner with that code."""

from benches import convert, decks
from chows import measure, spice, trim


def trim_lines(code):
    sign, magnitude = divmod(code, 32)
    bits = [(magnitude >> k) & 1 for k in range(5)] + [sign]
    return [".param " + " ".join(f"t{k}={{{bit}*vdd}}" for k, bit in enumerate(bits))]


def main():
    env = decks.environment()
    folder = env["folder"]

    comparator = spice.Ngspice(
        folder / "trim", env["header"], env["netlist"], trim.PRODUCTION_VDD, trim.PRODUCTION_TEMP
    )
    try:
        found = trim.production(comparator)
    finally:
        comparator.close()
    code = found.code
    print(f"trim_code = {code}")
    print(f"  found at {trim.PRODUCTION_VDD} V and {trim.PRODUCTION_TEMP:.0f} C, held at {env['vdd']} V and {env['temp']:.0f} C")
    if found.saturated:
        print("  the search ended at full trim, so the offset lies at or beyond the trim range")

    deck = decks.write(
        folder / "dc16.sp",
        "Chows conversion of sixteen DC inputs after trim",
        env,
        decks.body(decks.ROOT / "benches" / "convert.sp") + trim_lines(code),
    )
    decks.run(deck, folder)
    codes = measure.read_codes(folder / "codes.txt", env["vdd"] / 2)
    convert.report("dc16", convert.settled(codes))


if __name__ == "__main__":
    main()

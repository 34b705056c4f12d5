"""The converter started at time zero at either end of the input range, and its codes."""

import sys

from benches import decks, power_up
from chows import measure

INPUT_VOLTS = 0.9
STARTS = (("positive", 1), ("negative", -1))
FALLBACK = "Transient op started"


def start_deck(env, name, side):
    """The start deck at one end of the range, writing its codes to NAME.txt."""
    lines = decks.body(decks.ROOT / "benches" / "start.sp")
    for old, new in ((".param side=1", f".param side={side}"), ("wrdata codes.txt", f"wrdata {name}.txt")):
        hits = [index for index, line in enumerate(lines) if line.startswith(old)]
        if len(hits) != 1:
            raise ValueError(f"benches/start.sp must hold one line starting {old!r}")
        lines[hits[0]] = new + lines[hits[0]][len(old):]
    return decks.write(env["folder"] / f"start_{name}.sp", f"Chows started at time zero, {name} end", env, lines)


def settled_start(log):
    """A run's log must show a finished transient from an operating point found without ngspice's
    transient fallback."""
    if "No. of Data Rows" not in log:
        raise ValueError("the log holds no finished transient")
    if FALLBACK in log:
        raise ValueError("the operating point came only from ngspice's transient fallback")


def start_error(volts, codes):
    """Largest distance of the codes, the first one included, from the last one, in LSB.

    The operating point at time zero stands for a reset long enough to charge the boost
    capacitors, so the first conversion counts. The last code must lie within the gain band
    about the ideal code, as in the power-up bench.
    """
    if len(codes) < 3:
        raise ValueError(f"{len(codes)} conversions were read where at least 3 must follow the start")
    settled = codes[-1]
    ideal = measure.ideal_code(volts)
    allowed = power_up.GAIN_BAND * abs(ideal - 511.5) + 2
    if abs(settled - ideal) > allowed:
        raise ValueError(f"the last code {settled} at {volts:+.3f} V is {settled - ideal:+d} LSB from the ideal {ideal}")
    return max(abs(code - settled) for code in codes)


def report(reads, out=sys.stdout):
    """reads maps each start's name to its timed codes."""
    worst = 0
    for name, side in STARTS:
        volts = side * INPUT_VOLTS
        codes = [code for _, code in reads[name]]
        error = start_error(volts, codes)
        print(f"  {name} start, {volts:+.3f} V: codes {' '.join(str(code) for code in codes)}, ideal {measure.ideal_code(volts)}", file=out)
        print(f"{name}_error_lsb = {error}", file=out)
        worst = max(worst, error)
    print(f"start_lsb = {worst}", file=out)
    return worst


def main():
    env = decks.environment()
    folder = env["folder"]
    reads = {}
    for name, side in STARTS:
        log = decks.run(start_deck(env, name, side), folder)
        settled_start(log)
        reads[name] = measure.read_timed_codes(folder / f"{name}.txt", env["vdd"] / 2)
    report(reads)


if __name__ == "__main__":
    main()

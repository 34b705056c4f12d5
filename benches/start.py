"""The converter started at time zero at either end of the input range, and its codes."""

import re
import subprocess
import sys

from benches import decks, power_up
from chows import measure

INPUT_VOLTS = 0.9
STARTS = (("positive", 1), ("negative", -1))
CODE_ERROR_LSB = 2
FALLBACK = "Transient op started"
FOUND_BY_FALLBACK = "Transient op finished successfully"
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|Transient solution failed", re.MULTILINE)


def start_deck(env, name, side):
    """The start deck at one end of the range, writing its codes to NAME.txt."""
    lines = decks.body(decks.ROOT / "benches" / "start.sp")
    for old, new in ((".param side=1", f".param side={side}"), ("wrdata codes.txt", f"wrdata {name}.txt")):
        hits = [index for index, line in enumerate(lines) if line.startswith(old)]
        if len(hits) != 1:
            raise ValueError(f"benches/start.sp must hold one line starting {old!r}")
        lines[hits[0]] = new + lines[hits[0]][len(old):]
    return decks.write(env["folder"] / f"start_{name}.sp", f"Chows started at time zero, {name} end", env, lines)


def operating_point(log, status):
    """How a run found its operating point: None when directly, else why the start failed.

    A run that never reached ngspice's transient fallback and still failed, or that holds no
    finished transient, is no measurement, and raises.
    """
    if FALLBACK in log:
        if FOUND_BY_FALLBACK in log:
            return "its operating point came only from ngspice's transient fallback"
        return "it found no operating point"
    if status != 0 or FAILED.search(log) or "No. of Data Rows" not in log:
        raise ValueError("ngspice failed for another reason than the operating point")
    return None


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


def report(results, out=sys.stdout):
    """results maps each start's name to why it failed to start, or to its timed codes.

    A start fails when it finds no operating point directly, when its codes do not settle near
    the ideal code, or when a code lies more than CODE_ERROR_LSB from the settled one.
    """
    failed = 0
    for name, side in STARTS:
        volts = side * INPUT_VOLTS
        result = results[name]
        if isinstance(result, str):
            print(f"  {name} start, {volts:+.3f} V: failed, {result}", file=out)
            failed += 1
            continue
        codes = [code for _, code in result]
        try:
            error = start_error(volts, codes)
        except ValueError as why:
            print(f"  {name} start, {volts:+.3f} V: failed, {why}", file=out)
            failed += 1
            continue
        print(f"  {name} start, {volts:+.3f} V: codes {' '.join(str(code) for code in codes)}, ideal {measure.ideal_code(volts)}", file=out)
        print(f"{name}_error_lsb = {error}", file=out)
        if error > CODE_ERROR_LSB:
            failed += 1
    print(f"failed_starts = {failed}", file=out)
    return failed


def main():
    env = decks.environment()
    folder = env["folder"]
    results = {}
    for name, side in STARTS:
        deck = start_deck(env, name, side)
        log = folder / f"start_{name}.log"
        with open(log, "w") as record:
            status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=record, stderr=subprocess.STDOUT)
        why = operating_point(log.read_text(), status.returncode)
        results[name] = why or measure.read_timed_codes(folder / f"{name}.txt", env["vdd"] / 2)
    report(results)


if __name__ == "__main__":
    main()

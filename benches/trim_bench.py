"""The production trim on the transistor comparator, one sample at one corner."""

from benches import decks
from chows import spice, trim

# the largest step that the residual limit allows, where the residual bisection starts
STEP_MV = 1.3


def main():
    env = decks.environment()
    comparator = spice.Ngspice(env["folder"] / "trim", env["header"], env["netlist"], env["vdd"])
    try:
        result = trim.trim(comparator, STEP_MV)
    finally:
        comparator.close()

    print(f"offset_mv = {result.offset_mv:.3f}")
    print(f"code = {result.code}")
    print(f"residual_mv = {result.residual_mv:.3f}")
    for common_mode, flip in zip(trim.COMMON_MODES, result.flip_points_mv):
        print(f"  flip point at {common_mode:.3f} V common mode: {flip:+.3f} mV")
    if result.saturated:
        print("  the search ended at full trim, so the offset lies at or beyond the trim range")
    print(f"  {comparator.transient_ns:.0f} ns of transient in one ngspice process")


if __name__ == "__main__":
    main()

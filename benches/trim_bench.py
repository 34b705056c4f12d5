"""The production trim at 1.2 V and 27 C, then that code held at the corner's supply and temperature."""

import resource

from benches import decks
from chows import spice, trim


def trim_and_hold(env):
    """The production code found at 1.2 V and 27 C, and what it leaves at the corner."""
    comparator = spice.Ngspice(
        env["folder"] / "trim", env["header"], env["netlist"], trim.PRODUCTION_VDD, trim.PRODUCTION_TEMP
    )
    try:
        found = trim.production(comparator)
        held = trim.hold(comparator, found, env["vdd"], env["temp"])
    finally:
        comparator.close()
    return comparator, found, held


def main():
    env = decks.environment()
    comparator, found, held = trim_and_hold(env)

    print(f"  production at {env['corner']} process, {trim.PRODUCTION_VDD} V and {trim.PRODUCTION_TEMP:.0f} C")
    for code, flip in sorted(found.flip_points_mv.items()):
        print(f"  code {code} flips at {flip:+.3f} mV in production")
    print(f"code = {found.code}")
    print(f"  production took {found.decisions} decisions")
    if found.saturated:
        print("  the search ended at full trim, so the offset lies at or beyond the trim range")
    print(f"  held at {env['vdd']} V and {env['temp']:.0f} C")
    print(f"offset_mv = {held.offset_mv:.3f}")
    for common_mode, flip in zip(trim.COMMON_MODES, held.flip_points_mv):
        print(f"  flip point at {common_mode:.3f} V common mode: {flip:+.3f} mV")
    print(f"residual_mv = {held.residual_mv:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"  {comparator.transient_ns:.0f} ns of transient after {comparator.resets} resets, {cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()

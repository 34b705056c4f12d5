"""Trim the comparator as in production, then convert the sixteen DC inputs at the corner with that code."""

import numpy as np

from benches import convert, decks, model_blocks, trim_bench
from chows import measure, model, trim


def trim_lines(code):
    sign, magnitude = divmod(code, 32)
    bits = [(magnitude >> k) & 1 for k in range(5)] + [sign]
    return [".param " + " ".join(f"t{k}={{{bit}*vdd}}" for k, bit in enumerate(bits))]


def conversion_deck(env, path, code):
    """The sixteen conversions with the trim pins at a code, on the netlist of the run."""
    return decks.write(
        path,
        "Chows conversion of sixteen DC inputs after trim",
        env,
        decks.body(decks.ROOT / "benches" / "convert.sp") + trim_lines(code),
    )


def main():
    env = decks.environment()
    folder = env["folder"]

    _, found, held = trim_bench.trim_and_hold(env)
    code = found.code
    print(f"trim_code = {code}")
    print(f"  found at {trim.PRODUCTION_VDD} V and {trim.PRODUCTION_TEMP:.0f} C in {found.decisions} decisions, held at {env['vdd']} V and {env['temp']:.0f} C")
    if found.saturated:
        print("  the search ended at full trim, so the offset lies at or beyond the trim range")

    deck = conversion_deck(env, folder / "dc16.sp", code)
    decks.run(deck, folder)
    codes = convert.settled(measure.read_codes(folder / "codes.txt", env["vdd"] / 2))
    convert.report("dc16", codes)

    # the model on the same inputs
    # The transistor benches are noise-free and have no mismatch, so the model runs without
    # noise, with the nominal array and the comparator's flip points at this code and corner.
    units = model.read_array(decks.netlist_text(env["netlist"])).units
    parasitic = model_blocks.parasitic(env)
    settling = model_blocks.settling(env)
    blocks = model.Blocks(
        unit_ff=parasitic["total_ff"] / sum(units.values()),
        unit_sigma=0.0,
        cp_ff=parasitic["cp_ff"],
        noise_mv=0.0,
        offset_window_mv=held.flip_points_mv[0],
        offset_monotonic_mv=held.flip_points_mv[1],
        settle_fraction=settling["settle_fraction"],
        temp_c=env["temp"],
        units=units,
        trim_code=code,
    )
    blocks.save(folder / "blocks.json")
    predicted = model.Converter(blocks, np.random.default_rng(1)).convert(np.array(measure.DC_INPUTS))[0]
    print(f"  model: Cp {blocks.cp_ff:.1f} fF, gain {blocks.gain:.4f}, flip points {held.flip_points_mv[0]:+.3f} and {held.flip_points_mv[1]:+.3f} mV")
    for volts, transistor, predicted_code in zip(measure.DC_INPUTS, codes, predicted):
        print(f"  input {volts:+.3f} V: transistors {transistor}, model {predicted_code}")
    print(f"model_lsb = {model.largest_difference(codes, predicted)}")


if __name__ == "__main__":
    main()

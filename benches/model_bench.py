"""Block runs at the corner, then the error-and-noise model over 200 DAC instances."""

import os
import resource

import numpy as np

from benches import decks, model_blocks, sampling, trim_bench
from chows import model

INSTANCES = 200
DEFAULT_FREQUENCY_HZ = 4.9e6


def comparator_noise(env):
    deck = decks.write(
        env["folder"] / "noise.sp",
        "input-referred noise of the comparator, from .noise",
        env,
        decks.body(decks.ROOT / "benches" / "comparator_noise.sp"),
    )
    try:
        return sampling.read_figures(decks.run(deck, env["folder"]), ["noise_mv"])["noise_mv"]
    except ValueError as error:
        raise SystemExit(f"comparator_noise.sp: {error}") from None


def report(blocks, frequency, seed):
    """The model over INSTANCES pairs of arrays: worst SNDR, worst DNL and missing codes."""
    rng = np.random.default_rng(seed)
    converter = model.Converter(blocks, rng, INSTANCES)
    linearity = model.linearity(model.transition_levels(converter))
    tone = model.spectrum(blocks, frequency, rng, converter=converter)

    print(f"sndr_db = {model.worst_sndr_db(tone.sndr_db):.2f}")
    print(f"  median SNDR {np.median(tone.sndr_db):.2f} dB over {INSTANCES} instances at {tone.frequency_hz / 1e6:.4f} MHz")
    print(f"dnl_lsb = {model.worst_dnl_lsb(linearity):.3f}")
    print(f"  worst INL {np.max(np.abs(linearity.inl_lsb)):.3f} LSB")
    print(f"missing_codes = {model.missing_total(linearity)}")
    print(f"held_decision_share = {tone.held_share:.3e}")
    print(f"  of {INSTANCES * tone.samples * model.DECISIONS} decisions, those within {blocks.unresolved_uv:.3g} uV of the flip point keep the last one")


def main():
    env = decks.environment()
    frequency = float(os.environ.get("FIN", DEFAULT_FREQUENCY_HZ))
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))

    units = model.read_array(decks.netlist_text(env["netlist"])).units
    matching = model_blocks.matching(env)
    parasitic = model_blocks.parasitic(env)
    settling = model_blocks.settling(env)
    _, found, held = trim_bench.trim_and_hold(env)
    code = found.code
    noise_mv = comparator_noise(env)
    regeneration = model_blocks.regeneration(env)

    # the sampler's tone is set against the actual full scale, which Cp shrinks
    gain = (parasitic["total_ff"] + parasitic["cp_ff"]) / parasitic["total_ff"]
    amplitude = 10 ** (model.TONE_DBFS / 20) * model.VREF / gain
    sampler = model_blocks.sampler(env, frequency, amplitude)

    blocks = model.Blocks(
        unit_ff=parasitic["total_ff"] / sum(units.values()),
        unit_sigma=matching["unit_sigma"],
        cp_ff=parasitic["cp_ff"],
        noise_mv=noise_mv,
        offset_window_mv=held.flip_points_mv[0],
        offset_monotonic_mv=held.flip_points_mv[1],
        settle_fraction=settling["settle_fraction"],
        temp_c=env["temp"],
        harmonics=sampler["harmonics"],
        units=units,
        common_mode=float(os.environ.get("SIGNOFF_VCM", "0.6")),
        trim_code=code,
        unresolved_uv=regeneration["unresolved_uv"],
    )
    blocks.save(env["folder"] / "blocks.json")

    print(f"  units {sum(units.values())}, window half a256 {units['a256']}, b256 {units['b256']}")
    print(f"  unit {matching['unit_ff']:.3f} fF in the matching bench, sigma {100 * matching['unit_sigma']:.3f} %")
    print(f"  array {parasitic['total_ff']:.1f} fF, Cp {parasitic['cp_ff']:.1f} fF, gain {blocks.gain:.4f}")
    print(f"  settling: {settling['settle_fraction']:.2e} of a step left at the decision, tau {settling['tau_ns']:.3f} ns")
    print(f"  trim code {code}, flip points {held.flip_points_mv[0]:+.3f} mV at 0.600 V and {held.flip_points_mv[1]:+.3f} mV at 0.573 V")
    print(f"  comparator noise {noise_mv:.3f} mV rms, an estimate from .noise")
    print(f"  regeneration tau {regeneration['tau_ps']:.1f} ps, unresolved below {regeneration['unresolved_uv']:.3g} uV")
    for order, (relative, phase) in sorted(sampler["harmonics"].items()):
        print(f"  sampler harmonic {order}: {20 * np.log10(max(relative, 1e-12)):.1f} dBc, {phase:+.2f} rad")
    print(f"  sampler alone {sampler['sndr_db']:.1f} dB at {frequency / 1e6:.2f} MHz")

    report(blocks, frequency, seed)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"  {cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()

"""Error-and-noise model of the converter, decision by decision, with its block figures."""

import dataclasses
import json
import math
import re
import typing
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
VREF = 0.9
SAMPLE_RATE = 10e6
CODES = 1024
DECISIONS = 10
LSB_VOLTS = VREF / 512

# a window capacitor is split into halves a and b, each of half its weight
WINDOW_WEIGHTS = (256, 128, 64, 32)
MONOTONIC_WEIGHTS = (16, 8, 4, 2, 1)
NOMINAL_UNITS = {
    **{f"a{weight}": weight // 2 for weight in WINDOW_WEIGHTS},
    **{f"b{weight}": weight // 2 for weight in WINDOW_WEIGHTS},
    **{f"l{weight}": weight for weight in MONOTONIC_WEIGHTS},
    "dummy": 1,
}

# common modes at which the comparator's flip point is measured
WINDOW_COMMON_MODE = 0.600
MONOTONIC_COMMON_MODE = 0.573

TONE_DBFS = -0.5


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Figures of the blocks at one corner, as the model bench measured them."""

    unit_ff: float
    unit_sigma: float
    cp_ff: float
    noise_mv: float
    offset_window_mv: float
    offset_monotonic_mv: float
    settle_fraction: float
    temp_c: float
    harmonics: dict = dataclasses.field(default_factory=dict)
    units: dict = dataclasses.field(default_factory=lambda: dict(NOMINAL_UNITS))
    common_mode: float = 0.6
    vref: float = VREF
    trim_code: int = 0
    unresolved_uv: float = 0.0

    def __post_init__(self):
        for name in ("unit_ff", "unit_sigma", "cp_ff", "noise_mv", "offset_window_mv",
                     "offset_monotonic_mv", "settle_fraction", "temp_c", "common_mode", "vref",
                     "unresolved_uv"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"block figure {name} is {value!r}, not a finite number")
        if self.unit_ff <= 0 or self.vref <= 0:
            raise ValueError("the unit capacitance and VREF must be positive")
        if self.unit_sigma < 0 or self.cp_ff < 0 or self.noise_mv < 0 or self.unresolved_uv < 0:
            raise ValueError("unit sigma, Cp, noise and the unresolved level cannot be negative")
        if not 0 <= self.settle_fraction < 1:
            raise ValueError(f"settle_fraction {self.settle_fraction} must lie in [0, 1)")
        if set(self.units) != set(NOMINAL_UNITS):
            raise ValueError(f"the array must list {sorted(NOMINAL_UNITS)}, not {sorted(self.units)}")
        if any(not isinstance(count, int) or count < 0 for count in self.units.values()):
            raise ValueError("unit counts must be whole numbers")
        for order, (amplitude, phase) in self.harmonics.items():
            if int(order) < 2 or not (math.isfinite(amplitude) and math.isfinite(phase)):
                raise ValueError(f"harmonic {order} must be of order 2 or more with a finite amplitude and phase")

    @property
    def array_ff(self):
        return self.unit_ff * sum(self.units.values())

    @property
    def gain(self):
        """Gain from input to code that the top-plate parasitic sets, (Ctot + Cp)/Ctot."""
        return (self.array_ff + self.cp_ff) / self.array_ff

    @property
    def full_scale_v(self):
        """Differential peak input that reaches the ends of the code range."""
        return self.vref / self.gain

    def ideal(self):
        """The same corner with nothing but the array's own gain: no mismatch, noise or offset."""
        return dataclasses.replace(self, unit_sigma=0.0, noise_mv=0.0, offset_window_mv=0.0,
                                   offset_monotonic_mv=0.0, settle_fraction=0.0, harmonics={},
                                   unresolved_uv=0.0)

    def save(self, path):
        fields = dataclasses.asdict(self)
        fields["harmonics"] = {str(order): list(value) for order, value in self.harmonics.items()}
        Path(path).write_text(json.dumps(fields, indent=1) + "\n")


def load_blocks(path):
    try:
        fields = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read block figures from {path}: {error}") from None
    fields["harmonics"] = {int(order): tuple(value) for order, value in fields.get("harmonics", {}).items()}
    try:
        return Blocks(**fields)
    except TypeError as error:
        raise ValueError(f"{path}: {error}") from None


CDAC = re.compile(r"^\s*\.subckt\s+cdac\s+(.*?)^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
UNIT = re.compile(r"^\s*x\S+\s+top\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SETTING = re.compile(r"(\w+)\s*=\s*(\S+)")


class Array(typing.NamedTuple):
    units: dict
    width: str
    length: str


def read_array(netlist_text):
    """Unit capacitors of each capacitor of the cdac cell, counted in its netlist, and their size.

    The dummy is the unit whose bottom plate is on vss. Every unit must be of one size.
    """
    match = CDAC.search(netlist_text)
    if not match:
        raise ValueError("the netlist has no cdac subcircuit")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    units = dict.fromkeys(NOMINAL_UNITS, 0)
    sizes = set()
    for line in lines:
        found = UNIT.match(line)
        if not found:
            continue
        plate, settings = found.groups()
        name = "dummy" if plate.lower() == "vss" else plate.lower()
        if name not in units:
            raise ValueError(f"a unit of the cdac has its bottom plate on {plate}")
        size = {key.lower(): value.lower() for key, value in SETTING.findall(settings)}
        if "w" not in size or "l" not in size:
            raise ValueError(f"a unit of the cdac has no w and l: {line.strip()}")
        units[name] += 1
        sizes.add((size["w"], size["l"]))
    if sum(units.values()) == 0:
        raise ValueError("the cdac has no unit capacitors")
    if len(sizes) != 1:
        raise ValueError(f"the cdac's units are not of one size: {sorted(sizes)}")
    width, length = sizes.pop()
    return Array(units, width, length)


class Side:
    """One capacitor array: each capacitor a sum of drawn units, and the top-plate parasitic."""

    def __init__(self, blocks, rng, instances):
        self.capacitors = {}
        for name, count in blocks.units.items():
            spread = blocks.unit_sigma * math.sqrt(count) * rng.standard_normal((instances, 1))
            self.capacitors[name] = blocks.unit_ff * (count + spread)
        self.top_ff = sum(self.capacitors.values()) + blocks.cp_ff

    def shift(self, name, step_v):
        """Top-plate move when the bottom plate of one capacitor moves by step_v."""
        return self.capacitors[name] * step_v / self.top_ff


class Converter:
    """A set of converter instances, each with its own pair of drawn arrays."""

    def __init__(self, blocks, rng, instances=1):
        self.blocks = blocks
        self.instances = instances
        self.p = Side(blocks, rng, instances)
        self.n = Side(blocks, rng, instances)
        self.held_share = 0.0

    def flip_point_v(self, common_mode):
        """Comparator threshold, interpolated in common mode between its two measured points."""
        blocks = self.blocks
        share = (WINDOW_COMMON_MODE - common_mode) / (WINDOW_COMMON_MODE - MONOTONIC_COMMON_MODE)
        offset_mv = blocks.offset_window_mv + share * (blocks.offset_monotonic_mv - blocks.offset_window_mv)
        return offset_mv * 1e-3

    def decide(self, residue, previous, common_mode, noise):
        """One decision: the residue short of its last step's unsettled share, against the threshold.

        Returns the decision and whether the input beyond the flip point is too small to resolve.
        """
        seen = residue - self.blocks.settle_fraction * (residue - previous)
        margin = seen + noise - self.flip_point_v(common_mode)
        return margin > 0, np.abs(margin) < self.blocks.unresolved_uv * 1e-6

    def convert(self, differential_v, rng=None, forced=None):
        """Codes for sampled differential inputs, shaped (instances, inputs), in time order.

        The top plates start at the sampled inputs about the common mode. With forced, an
        array of codes, every decision is forced to that code's bit and the threshold each
        one faced is returned instead, as the input above which the decision would be 1.
        A decision too small to resolve keeps the set-reset latch's last one, so a conversion's
        polarity can take the previous input's last decision. held_share is then the share of
        decisions held in the record.
        """
        inputs = np.asarray(differential_v, dtype=float)
        sampled = np.broadcast_to(inputs, (self.instances, inputs.shape[-1]))
        shape = sampled.shape
        noise_v = self.blocks.noise_mv * 1e-3
        if rng is None or noise_v == 0:
            noise = np.zeros((DECISIONS,) + shape)
        else:
            noise = noise_v * rng.standard_normal((DECISIONS,) + shape)

        latched = np.zeros(shape, dtype=bool)
        result = self._conversions(sampled, noise, latched, forced)
        if forced is not None:
            return result
        decisions, held = result

        # polarity held from the previous conversion
        # Only a column whose polarity was held depends on the one before it, so those are
        # converted again in time order with the last decision that they follow.
        for column in np.nonzero(held[0].any(axis=0))[0]:
            if column == 0:
                continue
            span = slice(column, column + 1)
            latched[:, span] = decisions[-1][:, column - 1:column]
            again, again_held = self._conversions(sampled[:, span], noise[:, :, span], latched[:, span], None)
            decisions[:, :, span] = again
            held[:, :, span] = again_held

        self.held_share = float(held.mean())
        code = np.zeros(shape, dtype=int)
        for decided in decisions:
            code = 2 * code + decided.astype(int)
        return code

    def _conversions(self, sampled, noise, latched, forced):
        blocks = self.blocks
        vref = blocks.vref
        shape = sampled.shape
        p_shift = np.zeros(shape)
        n_shift = np.zeros(shape)
        previous = np.zeros(shape)
        decisions = []
        holds = []
        thresholds = []

        def decision(index):
            residue = sampled + p_shift - n_shift
            common_mode = blocks.common_mode + (p_shift + n_shift) / 2
            if forced is not None:
                bit = ((np.asarray(forced) >> (9 - index)) & 1).astype(bool)
                unsettled = blocks.settle_fraction * ((p_shift - n_shift) - previous)
                thresholds.append(self.flip_point_v(common_mode) - (p_shift - n_shift) + unsettled)
                decided = np.broadcast_to(bit, shape)
            else:
                decided, unresolved = self.decide(residue, sampled + previous, common_mode, noise[index])
                last = decisions[-1] if decisions else latched
                decided = np.where(unresolved, last, decided)
                holds.append(unresolved)
            decisions.append(decided)
            return decided

        def low_phase(p_step, n_step):
            nonlocal p_shift, n_shift, previous
            previous = p_shift - n_shift
            p_shift = p_shift + p_step
            n_shift = n_shift + n_step

        # polarity
        polarity = decision(0)

        # window cycles
        # The array that polarity picks steps its half a down and the other array steps its
        # half b up. A decision that the residue has crossed zero restores both in the next
        # low phase, together with the next test.
        restore_p = restore_n = 0.0
        for index, weight in enumerate(WINDOW_WEIGHTS, start=1):
            p_test = np.where(polarity, -self.p.shift(f"a{weight}", vref), self.p.shift(f"b{weight}", vref))
            n_test = np.where(polarity, self.n.shift(f"b{weight}", vref), -self.n.shift(f"a{weight}", vref))
            low_phase(p_test + restore_p, n_test + restore_n)
            kept = decision(index) == polarity
            restore_p = np.where(kept, 0.0, -p_test)
            restore_n = np.where(kept, 0.0, -n_test)

        # monotonic cycles
        # The 16 steps down on the polarity side with no decision, because the residue is known
        # to lie between 0 and 32 units of the polarity's sign. Each later step goes to the side
        # that the last decision calls higher.
        higher = polarity
        for index, weight in enumerate(MONOTONIC_WEIGHTS, start=5):
            if index > 5:
                higher = decisions[-1]
                restore_p = restore_n = 0.0
            step_p = np.where(higher, -self.p.shift(f"l{weight}", vref), 0.0)
            step_n = np.where(higher, 0.0, -self.n.shift(f"l{weight}", vref))
            low_phase(step_p + restore_p, step_n + restore_n)
            decision(index)

        if forced is not None:
            return np.stack(thresholds, axis=-1)
        return np.stack(decisions), np.stack(holds)


class Levels(typing.NamedTuple):
    edges_v: np.ndarray
    widths_v: np.ndarray


def transition_levels(converter):
    """Lower edge of each code's input range, codes 1 to 1023, shaped (instances, 1023).

    Every decision compares the input with a threshold set by the decisions before it, so the
    range of a code is the span between the highest threshold it must exceed and the lowest it
    must not. A code whose range is empty is missing, and its edge is its upper end.
    """
    codes = np.arange(CODES)
    thresholds = converter.convert(np.zeros(CODES), forced=codes)
    bits = ((codes[:, None] >> (9 - np.arange(10))) & 1).astype(bool)
    lower = np.where(bits, thresholds, -np.inf).max(axis=-1)
    upper = np.where(bits, np.inf, thresholds).min(axis=-1)
    width = upper - lower
    return Levels(np.where(width > 0, lower, upper)[:, 1:], width[:, 1:-1])


@dataclasses.dataclass
class Linearity:
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    missing_codes: np.ndarray


def linearity(levels):
    """DNL and INL of codes 1 to 1022 from transition levels, against the end-point line."""
    edges, widths = levels
    edges = np.atleast_2d(np.asarray(edges, dtype=float))
    widths = np.atleast_2d(np.asarray(widths, dtype=float))
    if edges.shape[-1] != CODES - 1 or widths.shape[-1] != CODES - 2:
        raise ValueError("transition levels must cover codes 1 to 1023")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(widths))):
        raise ValueError("transition levels must be finite")
    lsb = (edges[:, -1] - edges[:, 0]) / (CODES - 2)
    if np.any(lsb <= 0):
        raise ValueError("the transition levels do not rise over the code range")
    dnl = np.maximum(widths, 0.0) / lsb[:, None] - 1.0
    inl = (edges - edges[:, :1]) / lsb[:, None] - np.arange(CODES - 1)
    missing = np.sum(widths <= 0, axis=-1)
    return Linearity(dnl, inl, missing)


def coherent_bin(frequency_hz, samples):
    """The odd bin nearest the frequency, so that a record of samples holds whole periods."""
    cycles = int(round(frequency_hz * samples / SAMPLE_RATE))
    if cycles % 2 == 0:
        cycles += 1 if frequency_hz * samples / SAMPLE_RATE >= cycles else -1
    if not 0 < cycles < samples // 2:
        raise ValueError(f"{frequency_hz} Hz does not fit a record of {samples} samples at {SAMPLE_RATE} Hz")
    return cycles


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.atleast_2d(np.asarray(codes, dtype=float))
    if codes.shape[-1] < 16 or not np.all(np.isfinite(codes)):
        raise ValueError("a spectrum needs a record of finite codes")
    power = np.abs(np.fft.rfft(codes - codes.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    if not 0 < signal_bin < power.shape[-1] - 1:
        raise ValueError(f"signal bin {signal_bin} lies outside the spectrum")
    signal = power[:, signal_bin]
    rest = power[:, 1:].sum(axis=-1) - signal
    return 10 * np.log10(signal / rest)


@dataclasses.dataclass
class Spectrum:
    frequencies_hz: np.ndarray
    power_dbfs: np.ndarray
    sndr_db: np.ndarray
    frequency_hz: float
    held_share: float = 0.0
    samples: int = 0


def sampled_tone(blocks, frequency_hz, samples, rng, instances):
    """A -0.5 dBFS tone of the actual full scale as the samplers hold it: distortion and kT/C."""
    signal_bin = coherent_bin(frequency_hz, samples)
    amplitude = 10 ** (TONE_DBFS / 20) * blocks.full_scale_v
    phase = 2 * np.pi * signal_bin * np.arange(samples) / samples + 0.3
    tone = amplitude * np.sin(phase)
    for order, (relative, offset) in blocks.harmonics.items():
        tone = tone + amplitude * relative * np.sin(int(order) * phase + offset)

    # kT/C on each top plate, the array and Cp together
    top_ff = blocks.array_ff + blocks.cp_ff
    sigma = math.sqrt(2 * BOLTZMANN * (blocks.temp_c + 273.15) / (top_ff * 1e-15))
    return tone + sigma * rng.standard_normal((instances, samples)), signal_bin


def spectrum(blocks, frequency_hz, rng, instances=1, samples=4096, converter=None):
    """Spectrum of a coherent tone, each instance's own; converter gives instances already drawn."""
    if converter is None:
        converter = Converter(blocks, rng, instances)
    instances = converter.instances
    held, signal_bin = sampled_tone(blocks, frequency_hz, samples, rng, instances)
    codes = converter.convert(held, rng)
    power = np.abs(np.fft.rfft(codes - codes.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    full_scale = (CODES / 2) ** 2 * samples ** 2 / 4
    frequencies = np.arange(power.shape[-1]) * SAMPLE_RATE / samples
    return Spectrum(frequencies, 10 * np.log10(np.maximum(power, 1e-30) / full_scale),
                    sndr_db(codes, signal_bin), signal_bin * SAMPLE_RATE / samples, converter.held_share, samples)


def worst_dnl_lsb(linearity):
    return float(np.max(np.abs(linearity.dnl_lsb)))


def missing_total(linearity):
    return int(np.sum(linearity.missing_codes))


def worst_sndr_db(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no SNDR to pick from")
    return float(np.min(values))


def largest_difference(transistor_codes, model_codes):
    """Largest code difference between the transistors and the model on the same inputs."""
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    if transistor_codes.shape != model_codes.shape or transistor_codes.size == 0:
        raise ValueError("the model and the transistors must give one code for each input")
    return int(np.max(np.abs(transistor_codes - model_codes)))

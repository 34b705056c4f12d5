"""Production trim of the comparator offset, and the flip-point measurements around it."""

import dataclasses
import random

DECISIONS = 16
MAGNITUDE_BITS = 5
FULL_MAGNITUDE = (1 << MAGNITUDE_BITS) - 1
COMMON_MODES = (0.600, 0.573)
RESOLUTION_MV = 0.05
PRODUCTION_VDD = 1.2
PRODUCTION_TEMP = 27.0
# the largest step that the residual limit allows, where the flip-point searches start
LARGEST_STEP_MV = 1.3

# With TRIM5 high the trim raises the comparator's threshold, so it answers 1 less often.
RAISING_SIGN = 1


class Comparator:
    """One decision source, transistors or a stand-in.

    places, where set, limits the decisions read to those places of a conversion, 0 being
    the polarity decision.
    """

    places = None

    def conditions(self, vdd, temp):
        """Supply and temperature of the decisions that follow."""

    def ones(self, code, differential_mv, common_mode, count):
        """Decisions of 1 (inp above inn) out of count, at a trim code and an input."""
        raise NotImplementedError


class StandIn(Comparator):
    """A comparator of known offset, trim step and input noise, with a seeded generator.

    A positive offset makes it answer 1 at zero input. Each magnitude step moves the
    threshold by step_mv, raised for TRIM5 low and lowered for TRIM5 high, and the
    threshold moves by drift_mv_per_v for each volt the common mode falls below 0.6 V.
    The offset moves by offset_mv_per_c and the step by step_pct_per_c for each degree
    away from 27 C, and steps lists per-magnitude step sizes where they are unequal. Where
    only the polarity decision is read, the trim's shift is polarity_ratio of the others'.
    """

    def __init__(self, offset_mv, step_mv, noise_mv=0.0, seed=1, drift_mv_per_v=0.0,
                 sign_raises=RAISING_SIGN, offset_mv_per_c=0.0, step_pct_per_c=0.0, steps=None,
                 polarity_ratio=1.0):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.noise_mv = noise_mv
        self.drift_mv_per_v = drift_mv_per_v
        self.sign_raises = sign_raises
        self.offset_mv_per_c = offset_mv_per_c
        self.step_pct_per_c = step_pct_per_c
        self.steps = steps
        self.polarity_ratio = polarity_ratio
        self.temp = PRODUCTION_TEMP
        self.random = random.Random(seed)

    def conditions(self, vdd, temp):
        self.temp = temp

    def shift_mv(self, magnitude):
        if self.steps is None:
            shift = magnitude * self.step_mv
        else:
            shift = sum(self.steps[:magnitude])
        if self.places == (0,):
            shift *= self.polarity_ratio
        return shift * (1 + self.step_pct_per_c / 100 * (self.temp - PRODUCTION_TEMP))

    def threshold_mv(self, code, common_mode):
        sign, magnitude = divmod(code, 32)
        shift = self.shift_mv(magnitude) * (1 if sign == self.sign_raises else -1)
        offset = self.offset_mv + self.offset_mv_per_c * (self.temp - PRODUCTION_TEMP)
        return -offset + shift + (0.6 - common_mode) * self.drift_mv_per_v

    def ones(self, code, differential_mv, common_mode, count):
        threshold = self.threshold_mv(code, common_mode)
        return sum(
            differential_mv + self.random.gauss(0.0, self.noise_mv) > threshold for _ in range(count)
        )


class Tally(Comparator):
    """A comparator that counts the decisions asked of it."""

    def __init__(self, comparator):
        self.comparator = comparator
        self.decisions = 0

    def conditions(self, vdd, temp):
        self.comparator.conditions(vdd, temp)

    def ones(self, code, differential_mv, common_mode, count):
        self.decisions += count
        return self.comparator.ones(code, differential_mv, common_mode, count)


@dataclasses.dataclass
class TrimResult:
    code: int
    searched_code: int
    flip_points_mv: dict
    saturated: bool
    decisions: int


@dataclasses.dataclass
class HeldResult:
    offset_mv: float
    residual_mv: float
    flip_points_mv: tuple


def majority(comparator, code, common_mode, answer):
    """Whether most of DECISIONS decisions at zero input give answer, with a tie counted against it.

    Decisions are asked one at a time. Nine that give the answer, or eight that do not, settle
    the majority of sixteen, so the rest are not asked.
    """
    needed = DECISIONS // 2 + 1
    given = refused = 0
    while given < needed and refused < DECISIONS - needed + 1:
        if comparator.ones(code, 0.0, common_mode, 1) == answer:
            given += 1
        else:
            refused += 1
    return given == needed


def search(comparator, common_mode=COMMON_MODES[0]):
    """The production search: sign by majority at zero trim, then magnitude bits from the top.

    A tie of 8 to 8 counts as a flip, so the bit is cleared. Returns the code and whether
    every magnitude bit was kept, which means the offset lies at or beyond full trim.
    """
    answers_high = majority(comparator, 0, common_mode, 1)
    sign = RAISING_SIGN if answers_high else 1 - RAISING_SIGN

    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if majority(comparator, sign * 32 + trial, common_mode, 1 if answers_high else 0):
            magnitude = trial
    return sign * 32 + magnitude, magnitude == FULL_MAGNITUDE


def flip_point(comparator, code, common_mode, centre_mv, half_width_mv, count=1, widenings=8):
    """Input at which the decisions turn from 0 to 1, by bisection to RESOLUTION_MV.

    The bracket starts at centre_mv +/- half_width_mv and doubles about its centre, at most
    widenings times, until the comparator answers 0 at its low end and 1 at its high end.
    """
    def high_at(differential_mv):
        return 2 * comparator.ones(code, differential_mv, common_mode, count) > count

    half = half_width_mv
    for _ in range(widenings):
        low, high = centre_mv - half, centre_mv + half
        if not high_at(low) and high_at(high):
            break
        half *= 2
    else:
        raise RuntimeError(f"no flip point of code {code} within {centre_mv:+.1f} +/- {half:.1f} mV")

    while high - low > RESOLUTION_MV:
        middle = (low + high) / 2
        if high_at(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def production(comparator, step_mv=LARGEST_STEP_MV, common_mode=COMMON_MODES[0]):
    """The search, then the nearer of the code found and the next one up.

    The sign-only search stops at the largest code that does not flip the comparator, which
    can leave a whole step. Zero input lies between the flip points of that code and the
    next, so each is sought on its own side of zero and the one nearer zero is kept.
    """
    tally = Tally(comparator)
    searched, saturated = search(tally, common_mode)
    sign, magnitude = divmod(searched, 32)
    flips = {searched: flip_point(tally, searched, common_mode, 0.0, 1.5 * step_mv)}
    if magnitude < FULL_MAGNITUDE:
        following = searched + 1
        flips[following] = flip_point(tally, following, common_mode, 0.0, 1.5 * step_mv)
    code = min(flips, key=lambda candidate: abs(flips[candidate]))
    return TrimResult(code, searched, flips, saturated, tally.decisions)


def offset_estimate_mv(result):
    """Offset at zero trim as the production flip points imply, for the bracket of its search."""
    sign, magnitude = divmod(result.searched_code, 32)
    searched = result.flip_points_mv[result.searched_code]
    following = result.flip_points_mv.get(result.searched_code + 1)
    if following is None:
        return -searched
    return -(searched - magnitude * (following - searched))


def hold(comparator, result, vdd, temp, step_mv=LARGEST_STEP_MV):
    """The production code held at a supply and temperature: offset before trim and residual.

    The residual is the worse flip point at the two common modes of the conversion. Both
    searches start from what production learnt, since temperature moves them little.
    """
    comparator.conditions(vdd, temp)
    production_flip = result.flip_points_mv[result.code]
    flips = tuple(flip_point(comparator, result.code, cm, production_flip, step_mv) for cm in COMMON_MODES)
    estimate = offset_estimate_mv(result)
    offset = -flip_point(comparator, 0, COMMON_MODES[0], -estimate, 1.0 + 0.1 * abs(estimate))
    return HeldResult(offset, max(abs(flip) for flip in flips), flips)

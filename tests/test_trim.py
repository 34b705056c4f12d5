import pytest

from chows import spice, trim


def expected_code(offset_mv, step_mv):
    """Largest magnitude whose shift stays below the offset, on the side that opposes it."""
    magnitude = min(trim.FULL_MAGNITUDE, int(abs(offset_mv) / step_mv - 1e-9))
    sign = trim.RAISING_SIGN if offset_mv > 0 else 1 - trim.RAISING_SIGN
    return sign * 32 + magnitude


@pytest.mark.parametrize("offset_mv", [11.57, -11.57, 4.2, -0.6, 25.0, -29.3])
def test_search_picks_the_code_of_a_known_comparator(offset_mv):
    comparator = trim.StandIn(offset_mv, step_mv=0.968, noise_mv=0.05, seed=3)
    code, saturated = trim.search(comparator)
    assert code == expected_code(offset_mv, 0.968)
    assert not saturated


def test_step_twice_as_large_is_caught():
    comparator = trim.StandIn(11.57, step_mv=2 * 0.968, seed=3)
    code, _ = trim.search(comparator)
    assert code != expected_code(11.57, 0.968)


def test_tie_counts_as_a_flip():
    # code 16 answers 1 and 0 in turn, eight of each in sixteen
    class Tied(trim.Comparator):
        def __init__(self):
            self.asked = 0

        def ones(self, code, differential_mv, common_mode, count):
            if code % 32 != 16:
                return count
            answers = [(self.asked + k) % 2 for k in range(count)]
            self.asked += count
            return sum(answers)

    code, _ = trim.search(Tied())
    assert code % 32 == 15


# majority by nine

class Replayed(trim.Comparator):
    """Sixteen noisy decisions drawn in advance for each code and input, served in order."""

    def __init__(self, offset_mv, step_mv, noise_mv, seed):
        self.stand_in = trim.StandIn(offset_mv, step_mv, noise_mv=noise_mv, seed=seed)
        self.drawn = {}
        self.served = {}

    def sixteen(self, code, differential_mv, common_mode):
        key = (code, differential_mv, common_mode)
        if key not in self.drawn:
            self.drawn[key] = [self.stand_in.ones(code, differential_mv, common_mode, 1) for _ in range(trim.DECISIONS)]
        return self.drawn[key]

    def ones(self, code, differential_mv, common_mode, count):
        key = (code, differential_mv, common_mode)
        start = self.served.get(key, 0)
        self.served[key] = start + count
        return sum(self.sixteen(code, differential_mv, common_mode)[start:start + count])


def search_of_sixteen(comparator, common_mode=0.6):
    """The search that reads all sixteen decisions of every step."""
    answers_high = sum(comparator.sixteen(0, 0.0, common_mode)) > trim.DECISIONS // 2
    sign = trim.RAISING_SIGN if answers_high else 1 - trim.RAISING_SIGN
    magnitude = 0
    for bit in reversed(range(trim.MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        ones = sum(comparator.sixteen(sign * 32 + trial, 0.0, common_mode))
        if (ones > trim.DECISIONS // 2) if answers_high else (ones < trim.DECISIONS // 2):
            magnitude = trial
    return sign * 32 + magnitude


def test_majority_by_nine_finds_the_code_of_sixteen_decisions():
    # offsets near a step's edge, where the noise splits the sixteen decisions
    for seed in range(40):
        offset_mv = (-1) ** seed * (1.0 + seed % 20 + 0.5 * ((seed * 0.618) % 1.0))
        by_nine = Replayed(offset_mv, 1.0, noise_mv=0.3, seed=seed)
        code, _ = trim.search(by_nine)
        assert code == search_of_sixteen(Replayed(offset_mv, 1.0, noise_mv=0.3, seed=seed))
        assert all(served <= trim.DECISIONS for served in by_nine.served.values())


def test_majority_by_nine_with_the_noisy_stand_in():
    # 0.13 mV rms, the comparator's .noise estimate at ss_1v08_0c
    for offset_mv in (11.57, -11.57, 4.2, -0.6, 25.0, -29.3):
        found = trim.production(trim.StandIn(offset_mv, step_mv=0.968, noise_mv=0.13, seed=3))
        assert found.searched_code == expected_code(offset_mv, 0.968)


def test_majority_stops_at_nine_or_eight():
    class Fixed(trim.Comparator):
        def __init__(self, answer):
            self.answer = answer
            self.asked = 0

        def ones(self, code, differential_mv, common_mode, count):
            self.asked += count
            return count * self.answer

    high = Fixed(1)
    assert trim.majority(high, 0, 0.6, 1)
    assert high.asked == 9
    low = Fixed(0)
    assert not trim.majority(low, 0, 0.6, 1)
    assert low.asked == 8
    assert trim.majority(Fixed(0), 0, 0.6, 0)
    assert not trim.majority(Fixed(1), 0, 0.6, 0)


def test_decisions_of_production_away_from_the_flip_points():
    # At zero trim nine ones or eight zeros settle the sign, since a tie counts as low. Magnitude
    # 11 keeps bits 3, 1 and 0 at nine decisions each and clears 4 and 2 at eight each. The two
    # bisections then take their two bracket ends and seven halvings from 3.9 to 0.05 mV.
    for offset_mv, sign_decisions in ((11.5, 9), (-11.5, 8)):
        found = trim.production(trim.StandIn(offset_mv, step_mv=1.0, seed=3))
        assert found.searched_code % 32 == 11
        assert found.decisions == sign_decisions + 3 * 9 + 2 * 8 + 2 * (2 + 7)
    # all five bits kept, so no next code is sought
    found = trim.production(trim.StandIn(31.5, step_mv=1.0, seed=3))
    assert found.saturated
    assert found.decisions == 6 * 9 + 2 + 7


def test_noisy_search_is_repeatable_with_its_seed():
    first = trim.search(trim.StandIn(6.3, step_mv=1.0, noise_mv=0.4, seed=9))
    second = trim.search(trim.StandIn(6.3, step_mv=1.0, noise_mv=0.4, seed=9))
    assert first == second


def test_flip_point_of_a_known_threshold():
    comparator = trim.StandIn(3.0, step_mv=1.0)
    assert trim.flip_point(comparator, 0, 0.6, 0.0, 1.0) == pytest.approx(-3.0, abs=trim.RESOLUTION_MV)
    assert trim.flip_point(comparator, 32 + 5, 0.6, 0.0, 1.0) == pytest.approx(2.0, abs=trim.RESOLUTION_MV)


def test_no_flip_point_fails():
    class Stuck(trim.Comparator):
        def ones(self, code, differential_mv, common_mode, count):
            return count

    with pytest.raises(RuntimeError):
        trim.flip_point(Stuck(), 0, 0.6, 0.0, 1.0)


# nearer of the code found and the next one up

def test_next_code_is_kept_where_it_is_nearer():
    # 6.9 mV with 1 mV steps: code 6 leaves 0.9 mV and code 7 overshoots by 0.1 mV
    comparator = trim.StandIn(6.9, step_mv=1.0, seed=2)
    found = trim.production(comparator)
    assert found.searched_code == trim.RAISING_SIGN * 32 + 6
    assert found.code == trim.RAISING_SIGN * 32 + 7
    assert found.flip_points_mv[found.code] == pytest.approx(0.1, abs=trim.RESOLUTION_MV)


def test_code_found_is_kept_where_it_is_nearer():
    comparator = trim.StandIn(-6.2, step_mv=1.0, seed=2)
    found = trim.production(comparator)
    assert found.code == found.searched_code == (1 - trim.RAISING_SIGN) * 32 + 6
    assert abs(found.flip_points_mv[found.code]) == pytest.approx(0.2, abs=trim.RESOLUTION_MV)


@pytest.mark.parametrize("offset_mv", [0.35, 0.65, 9.45, 9.55, -17.3, -17.7, 0.0])
def test_production_leaves_at_most_half_a_step(offset_mv):
    found = trim.production(trim.StandIn(offset_mv, step_mv=1.2, seed=5))
    assert abs(found.flip_points_mv[found.code]) <= 0.6 + trim.RESOLUTION_MV


def test_full_trim_has_no_next_code():
    found = trim.production(trim.StandIn(45.0, step_mv=1.0, seed=2))
    assert found.code == trim.RAISING_SIGN * 32 + 31
    assert found.saturated
    assert list(found.flip_points_mv) == [found.code]


def test_swapped_sign_is_caught():
    comparator = trim.StandIn(11.57, step_mv=0.968, seed=3, sign_raises=1 - trim.RAISING_SIGN)
    found = trim.production(comparator)
    held = trim.hold(comparator, found, 1.2, 27.0)
    assert found.saturated
    assert held.residual_mv > 30


# the production code held at another supply and temperature

def test_held_code_at_the_production_conditions_keeps_its_residual():
    comparator = trim.StandIn(7.35, step_mv=1.1, seed=4)
    found = trim.production(comparator)
    held = trim.hold(comparator, found, 1.2, 27.0)
    assert held.offset_mv == pytest.approx(7.35, abs=trim.RESOLUTION_MV)
    assert held.residual_mv == pytest.approx(abs(found.flip_points_mv[found.code]), abs=trim.RESOLUTION_MV)


def test_held_code_drifts_with_temperature():
    # the offset grows 0.02 mV a degree: 1.16 mV more at 85 C, which the code set at 27 C keeps
    comparator = trim.StandIn(7.0, step_mv=1.0, seed=4, offset_mv_per_c=0.02)
    found = trim.production(comparator)
    assert found.code % 32 == 7
    held = trim.hold(comparator, found, 1.32, 85.0)
    assert held.offset_mv == pytest.approx(8.16, abs=trim.RESOLUTION_MV)
    assert held.residual_mv == pytest.approx(1.16, abs=trim.RESOLUTION_MV)
    cold = trim.hold(comparator, found, 1.08, 0.0)
    assert cold.residual_mv == pytest.approx(0.54, abs=trim.RESOLUTION_MV)


def test_held_step_that_shrinks_with_temperature():
    # a step 10 % weaker at 85 C leaves a tenth of the 9 mV it cancels
    comparator = trim.StandIn(9.0, step_mv=1.0, seed=4, step_pct_per_c=-10 / 58)
    found = trim.production(comparator)
    held = trim.hold(comparator, found, 1.32, 85.0)
    assert held.residual_mv == pytest.approx(0.9, abs=trim.RESOLUTION_MV)


def test_residual_takes_the_worse_common_mode():
    comparator = trim.StandIn(5.1, step_mv=1.0, seed=4, drift_mv_per_v=-40.0)
    found = trim.production(comparator)
    held = trim.hold(comparator, found, 1.2, 27.0)
    at_600, at_573 = held.flip_points_mv
    assert abs(at_573) > abs(at_600)
    assert held.residual_mv == pytest.approx(abs(at_573), abs=1e-9)


def test_residual_takes_the_worse_common_mode_either_way():
    comparator = trim.StandIn(5.1, step_mv=1.0, seed=4, drift_mv_per_v=40.0)
    found = trim.production(comparator)
    held = trim.hold(comparator, found, 1.2, 27.0)
    assert held.residual_mv == pytest.approx(max(abs(flip) for flip in held.flip_points_mv), abs=1e-9)
    assert held.residual_mv == pytest.approx(abs(held.flip_points_mv[1]), abs=1e-9)


# the bisection under noise
# 0.13 mV rms is the comparator's .noise estimate at ss_1v08_0c.

NOISE_MV = 0.13


def test_bisection_of_single_decisions_under_noise():
    errors = []
    for seed in range(50):
        comparator = trim.StandIn(3.0, step_mv=1.0, noise_mv=NOISE_MV, seed=seed)
        errors.append(trim.flip_point(comparator, 0, 0.6, 0.0, 1.95) + 3.0)
    assert max(abs(error) for error in errors) < 3 * NOISE_MV
    assert abs(sum(errors) / len(errors)) < 0.05


def test_bisection_by_majority_narrows_the_noise():
    errors = []
    for seed in range(50):
        comparator = trim.StandIn(-4.4, step_mv=1.0, noise_mv=NOISE_MV, seed=seed)
        errors.append(trim.flip_point(comparator, 32, 0.6, 0.0, 1.95, count=trim.DECISIONS) - 4.4)
    assert max(abs(error) for error in errors) < NOISE_MV
    assert abs(sum(errors) / len(errors)) < 0.03


def test_production_under_noise_keeps_about_half_a_step():
    # noise can make the procedure keep the farther code where both are near half a step
    worst = 0.0
    for seed in range(50):
        offset_mv = -12.0 + 24.0 * ((seed * 0.618) % 1.0)
        comparator = trim.StandIn(offset_mv, step_mv=1.2, noise_mv=NOISE_MV, seed=seed)
        found = trim.production(comparator)
        worst = max(worst, abs(comparator.threshold_mv(found.code, 0.6)))
        assert found.flip_points_mv[found.code] == pytest.approx(comparator.threshold_mv(found.code, 0.6), abs=3 * NOISE_MV)
    assert 0.5 < worst < 0.6 + 2 * NOISE_MV


def test_uneven_carry_step_is_seen():
    # a 2.2 mV step from 15 to 16 leaves up to 1.1 mV even with the nearer code
    steps = [1.0] * 15 + [2.2] + [1.0] * 15
    comparator = trim.StandIn(16.1, step_mv=1.0, seed=4, steps=steps)
    found = trim.production(comparator)
    assert found.code % 32 == 15
    assert abs(found.flip_points_mv[found.code]) == pytest.approx(1.1, abs=trim.RESOLUTION_MV)


# the ngspice answer

@pytest.mark.parametrize(
    "lines",
    [
        [],
        ["v(dec)[last] = 1.2.3\n"],
        ["other = 1.2\n"],
        ["Error: no such vector\n", "v(dec)[last] = 1.2\n"],
        ["doAnalyses: TRAN:  Timestep too small\n", "v(dec)[last] = 1.2\n"],
    ],
)
def test_missing_or_garbled_ngspice_answer_fails(lines):
    with pytest.raises(RuntimeError):
        spice.parse_value(lines, "v(dec)[last]")


def test_ngspice_answer_is_read():
    lines = ["ngspice 4 -> print v(dec)[last]\n", "v(dec)[last] = 1.080000e+00\n"]
    assert spice.parse_value(lines, "v(dec)[last]") == 1.08


def test_mended_operating_point_is_no_failure():
    lines = ["Warning: Dynamic gmin stepping failed\n", "Note: Source stepping completed\n", "v(dec)[last] = 2.1e-05\n"]
    assert spice.parse_value(lines, "v(dec)[last]") == 2.1e-05


def test_decisions_are_read_after_each_falling_edge():
    assert spice.read_time(0) == pytest.approx(6.45)
    assert spice.read_time(3) - spice.read_time(2) == pytest.approx(spice.BIT_PERIOD_NS)


def test_six_cycles_of_each_conversion_have_no_decision():
    assert spice.read_time(10) - spice.read_time(9) == pytest.approx(7 * spice.BIT_PERIOD_NS)
    assert spice.read_time(10) == pytest.approx(100.0 + 6.45)
    assert spice.read_time(19) - spice.read_time(10) == pytest.approx(9 * spice.BIT_PERIOD_NS)


def test_settling_counts_whole_decisions_of_the_gated_clock():
    # ten decisions take one 100 ns conversion
    assert spice.decisions_within(100.0) == 10
    assert spice.decisions_within(200.0) == 20
    assert spice.decisions_within(140.0) == 14
    assert spice.decisions_within(141.0) == 15
    assert spice.read_time(spice.decisions_within(spice.SETTLE_AFTER_RESET_NS)) >= spice.SETTLE_AFTER_RESET_NS


def counted(places, decision):
    """An ngspice back end whose transient only counts the decisions it runs to."""
    comparator = spice.Ngspice.__new__(spice.Ngspice)
    comparator.places = places
    comparator.decision = decision
    comparator.settling_decisions = 0

    def advance():
        comparator.decision += 1
        return comparator.decision

    comparator._advance = advance
    return comparator


def test_polarity_decisions_are_the_first_of_each_conversion():
    comparator = counted((0,), 3)
    assert [comparator._read() for _ in range(3)] == [10, 20, 30]
    assert comparator.settling_decisions == 6 + 9 + 9


def test_later_decisions_pass_over_the_polarity_decision():
    comparator = counted(tuple(range(1, 10)), 8)
    assert [comparator._read() for _ in range(3)] == [9, 11, 12]
    assert comparator.settling_decisions == 1


def test_every_place_is_read_without_places():
    comparator = counted(None, 8)
    assert [comparator._read() for _ in range(3)] == [9, 10, 11]
    assert comparator.settling_decisions == 0


def test_dead_ngspice_fails_clearly(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice ended"):
        spice.Ngspice(tmp_path, "header.spice", "cells.spice", 1.2, 27.0, command=("false",))

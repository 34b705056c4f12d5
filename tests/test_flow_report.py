import pytest

from benches import flow_report

CASES = flow_report.Path(__file__).parent / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"
FAST = CASES / "timing_fast.rpt"


def test_corner_report_is_read_exactly():
    report = flow_report.read_corner(SLOW)
    assert report == {
        "corner": "slow",
        "setup_slack_ns": pytest.approx(-0.12),
        "hold_slack_ns": pytest.approx(0.21),
        "max_slew_violations": 2,
        "max_capacitance_violations": 0,
        "max_fanout_violations": 1,
        "antenna_violations": 0,
    }


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_slack_of_either_corner_in_either_order(order):
    figures = flow_report.summary(CASES / "drc_clean.rpt", order)
    # setup is worse at the slow corner and hold at the fast one
    assert figures["setup_slack_ns"] == pytest.approx(-0.12)
    assert figures["hold_slack_ns"] == pytest.approx(-0.045)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.85)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.21)


def test_positive_slacks_stay_positive():
    figures = flow_report.summary(CASES / "drc_clean.rpt", [CASES / "timing_fast_met.rpt", SLOW])
    assert figures["hold_slack_ns"] == pytest.approx(0.04)
    assert figures["setup_slack_ns"] == pytest.approx(-0.12)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_violations_add_markers_and_the_worse_corner_of_each_kind(order):
    figures = flow_report.summary(CASES / "drc_two.rpt", order)
    assert figures["drc_markers"] == 2
    assert figures["max_slew_violations"] == 2
    assert figures["max_capacitance_violations"] == 3
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 2 + 2 + 3 + 1


def test_clean_routing_has_no_marker():
    assert flow_report.drc_markers(CASES / "drc_clean.rpt") == 0


def test_marker_without_a_box_is_garbled():
    with pytest.raises(ValueError):
        flow_report.drc_markers(CASES / "drc_garbled.rpt")


def test_text_without_markers_is_garbled():
    with pytest.raises(ValueError):
        flow_report.drc_markers(SLOW)


@pytest.mark.parametrize(
    "name",
    [
        "timing_slow_garbled.rpt",
        "timing_slow_number.rpt",
        "timing_slow_truncated.rpt",
        "timing_slow_unconstrained.rpt",
        "timing_typical.rpt",
        "timing_fast_lost_gate.rpt",
    ],
)
def test_bad_corner_report_fails(name):
    with pytest.raises(ValueError):
        flow_report.read_corner(CASES / name)


def test_missing_reports_fail():
    with pytest.raises(OSError):
        flow_report.read_corner(CASES / "timing_absent.rpt")
    with pytest.raises(OSError):
        flow_report.summary(CASES / "drc_absent.rpt", [SLOW, FAST])


def test_one_corner_twice_fails():
    with pytest.raises(ValueError):
        flow_report.summary(CASES / "drc_clean.rpt", [SLOW, SLOW])


def test_one_corner_alone_fails():
    with pytest.raises(ValueError):
        flow_report.summary(CASES / "drc_clean.rpt", [FAST])

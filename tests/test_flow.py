"""Tests of the flow bench's report reading."""

import pytest

from umbrack.benches import flow


@pytest.fixture
def reports(cases):
    return cases / "flow"


# Timing log

def test_slacks_read_from_timing_log(reports):
    setup, hold = flow.worst_slacks(flow.read_report(reports / "timing_met.log"))
    assert setup == pytest.approx(0.8215, abs=1e-6)
    assert hold == pytest.approx(0.0651, abs=1e-6)


def test_negative_setup_slack_keeps_its_sign(reports):
    setup, hold = flow.worst_slacks(flow.read_report(reports / "timing_setup_missed.log"))
    assert setup == pytest.approx(-1.071, abs=1e-6)
    assert hold == pytest.approx(0.0651, abs=1e-6)


def test_negative_hold_slack_is_not_taken_for_setup(reports):
    setup, hold = flow.worst_slacks(flow.read_report(reports / "timing_hold_missed.log"))
    assert setup == pytest.approx(2.4, abs=1e-6)
    assert hold == pytest.approx(-0.3125, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("timing_picoseconds.log", "time unit"),
    ("timing_unfinished.log", "did not finish"),
    ("timing_garbled.log", "unreadable slack line"),
    ("timing_untimed_hold.log", "no path was timed"),
    ("timing_no_hold.log", "no worst slack min"),
    ("timing_unconstrained.log", "untimed"),
])
def test_bad_timing_log_fails(reports, name, message):
    with pytest.raises(ValueError, match=message):
        flow.worst_slacks(flow.read_report(reports / name))


def test_missing_timing_log_fails(reports):
    with pytest.raises(ValueError, match="missing report"):
        flow.read_report(reports / "timing_absent.log")


def test_empty_timing_log_fails(reports):
    with pytest.raises(ValueError, match="empty report"):
        flow.read_report(reports / "timing_empty.log")


# Router report

def test_route_violations_counted(reports):
    report = flow.drc_report(reports / "drc_two.rpt")
    assert flow.route_violations(report, flow.read_report(reports / "route_two.log")) == 2


def test_clean_route_reads_zero(reports):
    report = flow.drc_report(reports / "drc_clean.rpt")
    assert flow.route_violations(report, flow.read_report(reports / "route_clean.log")) == 0


@pytest.mark.parametrize("report, log, message", [
    ("drc_two.rpt", "route_clean.log", "ends with 0 violations but the DRC report lists 2"),
    ("drc_clean.rpt", "route_two.log", "ends with 2 violations but the DRC report lists 0"),
    ("drc_garbled.rpt", "route_clean.log", "no violation entries"),
    ("drc_two.rpt", "route_no_count.log", "no violation count"),
])
def test_inconsistent_route_reports_fail(reports, report, log, message):
    with pytest.raises(ValueError, match=message):
        flow.route_violations(flow.drc_report(reports / report), flow.read_report(reports / log))


def test_missing_drc_report_fails(reports):
    with pytest.raises(ValueError, match="missing report"):
        flow.drc_report(reports / "drc_absent.rpt")

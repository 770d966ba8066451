"""Tests of the flow bench's report reading."""

import re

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


# Clock crossings

def test_crossings_read_from_timing_log(reports):
    found = flow.crossings(flow.read_report(reports / "timing_met.log"))
    assert found == {("ref_clk", "fb"): (24, pytest.approx(0.573, abs=1e-6)),
                     ("fb", "ref_clk"): (11, pytest.approx(3.7312, abs=1e-6))}
    assert flow.worst_crossing(found) == pytest.approx(0.573, abs=1e-6)


def test_least_crossing_slack_taken_from_either_direction(reports):
    found = flow.crossings(flow.read_report(reports / "timing_crossing_fb_least.log"))
    assert flow.worst_crossing(found) == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("timing_crossing_grouped.log", "no path from ref_clk to fb is timed"),
    ("timing_crossing_edge_timed.log", "1 of 11 paths from fb to ref_clk have no path delay bound"),
    ("timing_crossing_garbled.log", "unreadable crossing line"),
    ("timing_crossing_one_way.log", "no crossing line for fb to ref_clk"),
    ("timing_crossing_twice.log", "two crossing lines for ref_clk to fb"),
    ("timing_setup_missed.log", "no crossing line for ref_clk to fb"),
])
def test_bad_crossing_report_fails(reports, name, message):
    with pytest.raises(ValueError, match=message):
        flow.crossings(flow.read_report(reports / name))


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


# Constraints

def test_synthesis_period_is_the_fb_period():
    sdc = (flow.FLOW / "constraint.sdc").read_text()
    config = flow.CONFIG.read_text()
    period = re.search(r"^set fb_period (\S+)$", sdc, re.MULTILINE)
    target = re.search(r"^export ABC_CLOCK_PERIOD_IN_PS = (\d+)$", config, re.MULTILINE)
    assert period and target
    assert int(target.group(1)) == round(1000 * float(period.group(1)))


def test_constraints_keep_the_clocks_in_one_group():
    commands = [line.split("#")[0] for line in (flow.FLOW / "constraint.sdc").read_text().splitlines()]
    assert not [line for line in commands if "set_clock_groups" in line]


# Slow cold view

def test_cold_library_found_under_the_pdk_root(reports):
    path = flow.cold_library(reports / "pdk_cold")
    assert path.name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert path.is_file()


@pytest.mark.parametrize("root, message", [
    ("pdk_without_cold", "missing Liberty file .*ss_n40C_1v60"),
    ("pdk_absent", "missing Liberty file"),
    ("", "no PDK root"),
])
def test_missing_cold_library_fails(reports, root, message):
    with pytest.raises(ValueError, match=message):
        flow.cold_library(reports / root if root else root)


def test_cold_setup_miss_read_from_timing_log(reports):
    text = flow.read_report(reports / "timing_cold_missed.log")
    setup, hold = flow.worst_slacks(text)
    assert setup == pytest.approx(-2.8765, abs=1e-6)
    assert hold == pytest.approx(0.5233, abs=1e-6)
    assert flow.worst_crossing(flow.crossings(text)) == pytest.approx(1.8681, abs=1e-6)


def test_cold_figures_follow_the_flow_corners(reports):
    met = flow.crossings(flow.read_report(reports / "timing_met.log"))
    cold = flow.crossings(flow.read_report(reports / "timing_cold_missed.log"))
    slacks = {"slow": (0.5, 0.25, met), "fast": (3.0, 0.125, met), "cold": (-2.0, 0.75, cold)}
    rows = flow.figures(slacks, 0)
    assert [name for name, _ in rows][-4:] == [
        "route_violations", "setup_slack_cold_ns", "hold_slack_cold_ns", "crossing_slack_cold_ns"]
    values = dict(rows)
    assert values["setup_slack_cold_ns"] == -2.0 and values["setup_slack_slow_ns"] == 0.5
    assert values["hold_slack_cold_ns"] == 0.75 and values["hold_slack_fast_ns"] == 0.125
    assert values["crossing_slack_cold_ns"] == pytest.approx(1.8681, abs=1e-6)
    assert values["crossing_slack_slow_ns"] == pytest.approx(0.573, abs=1e-6)


def test_figures_without_cold_timing_fail(reports):
    met = flow.crossings(flow.read_report(reports / "timing_met.log"))
    with pytest.raises(ValueError, match="no timing at the cold corner"):
        flow.figures({"slow": (0.5, 0.25, met), "fast": (3.0, 0.125, met)}, 0)

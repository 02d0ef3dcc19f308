"""Tests of the flow's report parsing."""

from pathlib import Path

import pytest

from flow import run_flow
from flow.run_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_corner_slack_reads_setup_and_hold():
    assert run_flow.corner_slack(CASES / "sta_slow.log") == (0.139, 0.338)
    assert run_flow.corner_slack(CASES / "sta_fast.log") == (0.376, 0.095)


def test_worst_slack_takes_the_hold_of_the_fast_corner_in_either_order():
    slow, fast = CASES / "sta_slow.log", CASES / "sta_fast.log"
    assert run_flow.worst_slack([slow, fast]) == 0.095
    assert run_flow.worst_slack([fast, slow]) == 0.095


def test_worst_slack_takes_the_setup_of_the_slow_corner_in_either_order():
    slow, fast = CASES / "sta_slow.log", CASES / "sta_fast_wide.log"
    assert run_flow.worst_slack([slow, fast]) == 0.139
    assert run_flow.worst_slack([fast, slow]) == 0.139


def test_negative_slack_keeps_its_sign():
    assert run_flow.corner_slack(CASES / "sta_negative.log") == (-0.052, 0.211)
    assert run_flow.worst_slack([CASES / "sta_slow.log", CASES / "sta_negative.log"]) == -0.052


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_no_hold.log", "sta_twice.log", "missing.log"])
def test_unreadable_slack_report_raises(name):
    with pytest.raises(FlowError):
        run_flow.corner_slack(CASES / name)


def test_no_corner_report_raises():
    with pytest.raises(FlowError):
        run_flow.worst_slack([])


def test_route_drc_counts_records():
    assert run_flow.route_drc_count(CASES / "route_drc_clean.rpt") == 0
    assert run_flow.route_drc_count(CASES / "route_drc_two.rpt") == 2


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "missing.rpt"])
def test_unreadable_route_drc_report_raises(name):
    with pytest.raises(FlowError):
        run_flow.route_drc_count(CASES / name)


def test_antenna_count_takes_the_last_check():
    assert run_flow.antenna_count(CASES / "route_antenna.log") == 2


@pytest.mark.parametrize("name", ["route_no_antenna.log", "missing.log"])
def test_route_log_without_antenna_check_raises(name):
    with pytest.raises(FlowError):
        run_flow.antenna_count(CASES / name)


def test_klayout_markers_are_counted():
    assert run_flow.klayout_count(CASES / "klayout_clean.lyrdb") == 0
    assert run_flow.klayout_count(CASES / "klayout_three.lyrdb") == 3


@pytest.mark.parametrize("name", ["klayout_garbled.lyrdb", "sta_slow.log", "missing.lyrdb"])
def test_unreadable_klayout_report_raises(name):
    with pytest.raises(FlowError):
        run_flow.klayout_count(CASES / name)

"""Flow report parsing"""

import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from flow import FlowError, route_drc, worst_slacks  # noqa: E402


def sta_log() -> str:
    return (CASES / "flow_sta.log").read_text()


def swap(text: str, first: str, second: str) -> str:
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


# Routing violations
def test_route_drc_takes_the_last_iteration():
    log = (CASES / "flow_route_clean.log").read_text()
    assert route_drc(log, (CASES / "flow_route_drc_clean.rpt").read_text()) == 0


def test_route_drc_counts_the_report():
    log = (CASES / "flow_route_two.log").read_text()
    assert route_drc(log, (CASES / "flow_route_drc_two.rpt").read_text()) == 2


def test_route_drc_report_that_disagrees_fails():
    log = (CASES / "flow_route_clean.log").read_text()
    with pytest.raises(FlowError, match="counts 0 violations and its DRC report lists 2"):
        route_drc(log, (CASES / "flow_route_drc_two.rpt").read_text())


def test_route_log_without_a_count_fails():
    log = "\n".join(line for line in (CASES / "flow_route_clean.log").read_text().splitlines()
                    if "Number of violations" not in line)
    with pytest.raises(FlowError, match="no 'Number of violations' line"):
        route_drc(log, "")


# Final STA
def test_worst_slacks_known_answer():
    slacks = worst_slacks(sta_log())
    assert slacks["setup"] == pytest.approx(30.1511, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.1543, abs=1e-6)


def test_worst_slacks_with_the_corners_swapped():
    slacks = worst_slacks(swap(sta_log(), "corner slow", "corner fast"))
    assert slacks["setup"] == pytest.approx(30.1511, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.1543, abs=1e-6)


def test_worst_slacks_with_the_groups_swapped():
    slacks = worst_slacks(swap(sta_log(), "asynchronous", "clk     "))
    assert slacks["setup"] == pytest.approx(30.1511, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.1543, abs=1e-6)


def test_negative_slack_is_kept():
    slacks = worst_slacks(sta_log().replace("0.1543", "-0.2100"))
    assert slacks["hold"] == pytest.approx(-0.21, abs=1e-6)


def test_missing_corner_fails():
    text = sta_log().replace("== corner fast hold", "== corner typical hold")
    with pytest.raises(FlowError, match="no hold section at fast"):
        worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        worst_slacks(sta_log().replace("30.1511", "30.15x1"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="not constrained"):
        worst_slacks(sta_log().replace("0.1543", "INF"))


def test_empty_report_fails():
    text = sta_log().replace("clk                                     0.4442\n", "")
    text = text.replace("asynchronous                            0.9826\n", "")
    with pytest.raises(FlowError, match="no hold slack at slow"):
        worst_slacks(text)


def test_unconstrained_endpoints_fail():
    text = sta_log().replace("== check_setup\n", "== check_setup\nWarning: There are 6 unconstrained endpoints.\n")
    with pytest.raises(FlowError, match="6 unconstrained endpoints"):
        worst_slacks(text)


def test_truncated_log_fails():
    text = sta_log().split("== corner fast setup")[0]
    with pytest.raises(FlowError, match="stops before its end"):
        worst_slacks(text)

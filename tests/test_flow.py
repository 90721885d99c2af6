# Control logic flow report tests
import pytest

from conftest import CASES
from sisterpairdriver.command import BenchError
from sisterpairdriver.flow import routing_violations, rule_violations, worst_slack


def test_known_report():
    text = (CASES / "flow_report.txt").read_text()
    assert worst_slack(text, "max") == pytest.approx(9.907)
    assert worst_slack(text, "min") == pytest.approx(1.2089)
    counts = rule_violations(text)
    assert counts == {"max slew": 4, "max capacitance": 4, "max fanout": 0, "antenna": 0}


def test_routing_report():
    assert routing_violations((CASES / "flow_drc.rpt").read_text()) == 2
    assert routing_violations("") == 0


def test_missing_slack_fails():
    text = (CASES / "flow_report.txt").read_text().replace("worst slack min", "worst slack")
    with pytest.raises(BenchError):
        worst_slack(text, "min")


def test_garbled_slack_fails():
    text = (CASES / "flow_report.txt").read_text().replace("worst slack max 9.9070", "worst slack max INF?")
    with pytest.raises(BenchError):
        worst_slack(text, "max")


def test_missing_antenna_summary_fails():
    text = (CASES / "flow_report.txt").read_text().replace("net violations", "nets")
    with pytest.raises(BenchError):
        rule_violations(text)

"""Flow report parsing"""

import json
import re
from pathlib import Path

import pytest

import flow
from bench_clock import period as bench_period

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return flow.read(CASES / name)


def test_corner_reports_give_their_slack():
    assert flow.parse_worst_slack(report("flow_slow.rpt"), "slow") == (1.7553, 0.7496)
    assert flow.parse_worst_slack(report("flow_fast.rpt"), "fast") == (2.3556, 0.1692)


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(report("flow_slow.rpt"), "fast")


def test_negative_slack_keeps_its_sign():
    text = report("flow_slow.rpt").replace("worst slack max 1.7553", "worst slack max -1.7553")
    assert flow.parse_worst_slack(text, "slow") == (-1.7553, 0.7496)


def test_worst_is_taken_per_check_in_both_orders():
    slow, fast = (1.7553, 0.7496), (2.3556, 0.1692)
    assert flow.worst_slack({"slow": slow, "fast": fast}) == (1.7553, 0.1692)
    assert flow.worst_slack({"slow": fast, "fast": slow}) == (1.7553, 0.1692)
    assert flow.worst_slack({"slow": (0.5, 0.2), "fast": (3.0, 0.9)}) == (0.5, 0.2)
    assert flow.worst_slack({"slow": (3.0, 0.9), "fast": (0.5, 0.2)}) == (0.5, 0.2)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": (1.7553, 0.7496)})


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(report("flow_garbled.rpt"), "slow")


def test_repeated_slack_line_fails():
    text = report("flow_fast.rpt") + "worst slack min 0.9000\n"
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(text, "fast")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        report("flow_none.rpt")


def test_route_violations_add_drc_errors_and_antenna_nets():
    text = report("flow_route.json")
    assert flow.parse_route_violations(text) == 0
    metrics = json.loads(text)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    assert flow.parse_route_violations(json.dumps(metrics)) == 4


def test_route_metrics_without_a_count_fail():
    metrics = json.loads(report("flow_route.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(report("flow_route.json")[:200])


def test_timed_constraints_carry_the_derate():
    text = report("flow_timed.sdc")
    assert flow.parse_derates(text) == (0.95, 1.05)
    with pytest.raises(flow.FlowError):
        flow.parse_derates(text.replace("set_timing_derate -late 1.0500\n", ""))


def test_constraint_period_is_the_bench_clock():
    sdc = (Path(__file__).resolve().parents[1] / "flow" / "controller.sdc").read_text()
    periods = re.findall(r"^set period (\S+)$", sdc, re.MULTILINE)
    assert len(periods) == 1
    assert float(periods[0]) * 1e-9 == pytest.approx(bench_period(), rel=1e-5)

# ---------------------------------------------------------------------------
# test_flow.py  reading the OpenROAD flow's reports
# ---------------------------------------------------------------------------

import pytest

from maepix import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 30.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 7 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

FINISH = """\
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 1

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 2

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.41e-06   5.17e-09   7.18e-08   1.48e-06  67.4%
----------------------------------------------------------------
Total                  1.73e-06   2.59e-07   2.09e-07   2.20e-06 100.0%
                          78.7%      11.8%       9.5%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.12e-06   7.79e-09   3.70e-08   2.17e-06  68.3%
----------------------------------------------------------------
Total                  2.66e-06   3.87e-07   1.29e-07   3.17e-06 100.0%
                          83.7%      12.2%       4.1%
"""

SLACK = """\
corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                          799.1000
clk                                   598.4417

corner slow hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.5389
clk                                     0.3142

corner fast setup
Group                                    Slack
----------------------------------------------
asynchronous                          799.2577
clk                                   599.2360

corner fast hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.0880
clk                                     0.1012

"""


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG) == 4


def test_antenna_violations_take_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 2


def test_electrical_violations_add_up():
    assert flow.electrical_violations(FINISH) == 3


def test_missing_route_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("Number of violations", "violations"))


def test_missing_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("kind", ["slew", "fanout", "cap"])
def test_missing_electrical_count_fails(kind):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(FINISH.replace(f"max {kind} violation count", "count"))


def test_garbled_electrical_count_fails():
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(FINISH.replace("max cap violation count 2", "max cap violation count two"))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(SLACK)
    assert slacks == {"slow": {"setup": 598.4417, "hold": 0.3142},
                      "fast": {"setup": 599.2360, "hold": 0.0880}}
    assert flow.worst_slack(slacks, "slow") == 0.3142
    assert flow.worst_slack(slacks, "fast") == 0.0880


def test_worst_slack_in_both_orders():
    swapped = SLACK.replace("asynchronous                            0.0880",
                            "asynchronous                            0.1012") \
                   .replace("clk                                     0.1012",
                            "clk                                     0.0880")
    assert flow.corner_slacks(swapped)["fast"]["hold"] == 0.0880
    negative = SLACK.replace("598.4417", "-2.5000")
    slacks = flow.corner_slacks(negative)
    assert flow.worst_slack(slacks, "slow") == -2.5
    assert flow.worst_slack({"slow": {"setup": 0.2, "hold": 0.7}}, "slow") == 0.2
    assert flow.worst_slack({"slow": {"setup": 0.7, "hold": 0.2}}, "slow") == 0.2


def test_missing_slack_section_fails():
    head, _ = SLACK.split("corner fast hold")
    with pytest.raises(flow.FlowError, match="hold slack at the fast corner"):
        flow.corner_slacks(head)


def test_empty_slack_section_fails():
    text = SLACK.replace("asynchronous                          799.2577\n"
                         "clk                                   599.2360\n", "")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("0.3142", "0.31x2"),
    ("clk                                     0.1012", "No paths found."),
    ("corner slow hold", "corner slow"),
])
def test_garbled_slack_line_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(SLACK.replace(old, new))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_corner_power_known_answer():
    assert flow.corner_power(FINISH) == {"slow": 2.20e-06, "fast": 3.17e-06}


def test_highest_power_in_both_orders():
    assert flow.highest_power({"slow": 2e-6, "fast": 3e-6}) == ("fast", 3e-6)
    assert flow.highest_power({"slow": 3e-6, "fast": 2e-6}) == ("slow", 3e-6)


def test_missing_power_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_power(FINISH.split("Corner: fast")[0])


def test_garbled_power_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_power(FINISH.replace("1.29e-07   3.17e-06", "1.29e-07   n/a"))


# ---------------------------------------------------------------------------
# Figures from a report tree
# ---------------------------------------------------------------------------

def report_tree(tmp_path):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (reports / "6_finish.rpt").write_text(FINISH)
    (reports / "6_corner_slack.rpt").write_text(SLACK)
    return logs, reports


def test_figures_known_answer(tmp_path):
    found = flow.figures(*report_tree(tmp_path))
    assert found["violations"] == 4 + 2 + 3
    assert found["slack_slow_ns"] == 0.3142
    assert found["slack_fast_ns"] == 0.0880
    assert found["power_uw"] == pytest.approx(3.17)


@pytest.mark.parametrize("name", ["5_2_route.log", "6_finish.rpt", "6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    logs, reports = report_tree(tmp_path)
    (logs / name if name.endswith(".log") else reports / name).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(logs, reports)


def test_bench_without_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["maepix.flow"]) == 1

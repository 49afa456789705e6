from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"
SETUP = (CASES / "sta_setup_slow.rpt").read_text()
HOLD = (CASES / "sta_hold_slow.rpt").read_text()


def paths(text):
    header, *rest = text.split("Startpoint: ")
    return header, ["Startpoint: " + path for path in rest]


def test_setup_worst():
    # Recovery 2.2413, WL[15] 0.0154, and a latch reported at 0.0000 that may still borrow 2.6097 - 0.3982.
    assert flow.worst_slack(SETUP, "setup", "slow") == pytest.approx(0.0154, abs=1e-9)


def test_latch_slack_is_what_it_may_still_borrow():
    text = SETUP.replace("0.0154   slack (MET)", "3.0000   slack (MET)")
    assert flow.worst_slack(text, "setup", "slow") == pytest.approx(2.6097 - 0.3982, abs=1e-9)


def test_hold_worst():
    assert flow.worst_slack(HOLD, "hold", "slow") == pytest.approx(0.3824, abs=1e-9)


def test_worst_in_both_orders():
    header, blocks = paths(SETUP)
    assert flow.worst_slack(header + "".join(reversed(blocks)), "setup", "slow") == pytest.approx(0.0154, abs=1e-9)
    header, blocks = paths(HOLD)
    assert flow.worst_slack(header + "".join(reversed(blocks)), "hold", "slow") == pytest.approx(0.3824, abs=1e-9)


def test_negative_slack():
    text = SETUP.replace("0.0154   slack (MET)", "-0.2851   slack (VIOLATED)")
    assert flow.worst_slack(text, "setup", "slow") == pytest.approx(-0.2851, abs=1e-9)


def test_setup_and_hold_swapped_fail():
    with pytest.raises(flow.FlowError, match="not of type max"):
        flow.worst_slack(HOLD, "setup", "slow")
    with pytest.raises(flow.FlowError, match="not of type min"):
        flow.worst_slack(SETUP, "hold", "slow")


def test_slow_and_fast_swapped_fail():
    with pytest.raises(flow.FlowError, match="sg13g2_stdcell_slow"):
        flow.worst_slack(SETUP, "setup", "fast")


def test_report_without_library_fails():
    with pytest.raises(flow.FlowError, match="library"):
        flow.worst_slack(SETUP.split("\n", 1)[1], "setup", "slow")


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("library sg13g2_stdcell_slow_1p08V_125C\nNo paths found.\n", "setup", "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "setup", "slow")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="slack lines"):
        flow.worst_slack(SETUP.replace("0.0154   slack", "0.01x4   slack"), "setup", "slow")


def test_incomplete_borrow_table_fails():
    with pytest.raises(flow.FlowError, match="borrow"):
        flow.worst_slack(SETUP.replace("actual time borrow", "actual borrow"), "setup", "slow")


def test_route_violations():
    assert flow.route_violations((CASES / "route_small.log").read_text()) == 0


def test_route_violations_last_count():
    text = (CASES / "route_small.log").read_text().replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_violations(text) == 3


def test_unfinished_route_fails():
    text = (CASES / "route_small.log").read_text().replace("Complete detail routing", "")
    with pytest.raises(flow.FlowError, match="completed"):
        flow.route_violations(text)


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

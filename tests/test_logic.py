from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_summary():
    assert logic.read_summary(case("logic_tb_failures.log"), "nascam_logic_tb") == (361408, 545)


def test_reset_summary():
    assert logic.read_summary(case("logic_reset_unknown.log"), "nascam_logic_reset_tb") == (1, 71)


def test_bench_that_did_not_finish_fails():
    with pytest.raises(logic.LogicError, match="summary"):
        logic.read_summary(case("logic_tb_truncated.log"), "nascam_logic_tb")


def test_summary_of_the_other_bench_is_refused():
    with pytest.raises(logic.LogicError):
        logic.read_summary(case("logic_reset_unknown.log"), "nascam_logic_tb")


def test_failing_checks_counted_as_none_fail():
    text = case("logic_tb_failures.log").replace("545 failures", "0 failures")
    with pytest.raises(logic.LogicError, match="counts no failure"):
        logic.read_summary(text, "nascam_logic_tb")


def test_unknown_outputs_counted_as_none_fail():
    text = case("logic_reset_unknown.log").replace(": 1 unknown", ": 0 unknown")
    with pytest.raises(logic.LogicError, match="counts none"):
        logic.read_summary(text, "nascam_logic_reset_tb")


@pytest.mark.parametrize("line", ["nascam_logic_tb: 0 checks, 0 failures", "nascam_logic_tb: 10 checks, 11 failures",
                                  "nascam_logic_tb: 10 checks, x failures"])
def test_garbled_bench_summary_fails(line):
    with pytest.raises(logic.LogicError):
        logic.read_summary(line + "\n", "nascam_logic_tb")


def test_two_summaries_fail():
    text = case("logic_tb_failures.log")
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.read_summary(text + text, "nascam_logic_tb")

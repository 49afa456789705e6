from pathlib import Path

import pytest

import trim

CASES = Path(__file__).resolve().parent / "cases"


def fake(threshold, done_base=1.5, done_step=0.1, margin_base=200.0, margin_step=40.0):
    """A replica that decides from code `threshold` on, with DONE growing with the code."""
    calls = []

    def evaluate(code):
        calls.append(code)
        return {"errors": int(code < threshold), "margin_mv": margin_base + margin_step * code if code >= threshold else 50,
                "dist_full_mv": 150.0, "dist_miss_mv": 150.0, "edge_done_ns": done_base + done_step * code}
    return evaluate, calls


@pytest.mark.parametrize("threshold", range(8))
def test_bisection_finds_the_smallest_code_in_three_steps(threshold):
    evaluate, calls = fake(threshold, margin_step=100)
    smallest, seen = trim.bisect(evaluate)
    assert smallest == threshold
    assert len(calls) == 3


def test_margin_below_limit_is_rejected():
    # Decides at code 1 but reaches the 150 mV margin only at code 2 (100 + 25 * 2).
    evaluate, _ = fake(1, margin_base=100, margin_step=25)
    assert trim.bisect(evaluate)[0] == 2


def test_guard_and_cap():
    evaluate, _ = fake(3)
    code, smallest, _ = trim.choose(evaluate)
    assert (code, smallest) == (4, 3)
    evaluate, _ = fake(7)
    assert trim.choose(evaluate)[0] == 7


def test_window_lowers_the_guarded_code():
    # DONE passes the 2.6 ns window above code 5: the guarded code 6 falls back to 5.
    evaluate, _ = fake(5, done_base=1.65, done_step=0.16)
    code, smallest, seen = trim.choose(evaluate)
    assert (code, smallest) == (5, 5)
    assert seen[6]["edge_done_ns"] > trim.WINDOW_NS


def test_nominal_header():
    text = trim.nominal_header((CASES / "header_ss_sample.spice").read_text())
    assert "mos_ss_mismatch" not in text and "res_wcs_mismatch" not in text
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n" in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and ".option seed=3" in text


def test_garbled_header_fails():
    with pytest.raises(trim.TrimError):
        trim.nominal_header((CASES / "header_garbled.spice").read_text())


@pytest.mark.parametrize("near", ["dist_full_mv", "dist_miss_mv"])
def test_ref_too_near_either_line_is_rejected(near):
    # Decides with a wide margin from code 0, but REF sits 80 mV from one line below code 3.
    def evaluate(code):
        figures = {"errors": 0, "margin_mv": 400.0, "dist_full_mv": 150.0, "dist_miss_mv": 150.0, "edge_done_ns": 1.5}
        if code < 3:
            figures[near] = 80.0
        return figures
    assert trim.bisect(evaluate)[0] == 3


def test_guarded_code_below_a_seen_one_is_not_run_again():
    evaluate, calls = fake(1)
    code, smallest, _ = trim.choose(evaluate)
    assert (code, smallest) == (2, 1)
    assert len(calls) == 3

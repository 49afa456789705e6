from pathlib import Path

import pytest

import trim

CASES = Path(__file__).resolve().parent / "cases"


def replica(threshold, done_base=1.5, done_step=0.1, margin_base=200.0, margin_step=40.0):
    """Figures of every code of a replica that decides from code `threshold` on, with DONE growing with the code."""
    return {code: {"errors": int(code < threshold),
                   "margin_mv": margin_base + margin_step * code if code >= threshold else 50,
                   "dist_full_mv": 150.0, "dist_miss_mv": 150.0, "edge_done_ns": done_base + done_step * code}
            for code in trim.CODES}


@pytest.mark.parametrize("threshold", range(8))
def test_smallest_deciding_code(threshold):
    code, smallest = trim.choose(replica(threshold, margin_step=100))
    assert smallest == threshold
    assert code == min(threshold + 1, 7)


def test_margin_below_limit_is_rejected():
    # Decides at code 1 but reaches the 150 mV margin only at code 2 (100 + 25 * 2).
    assert trim.choose(replica(1, margin_base=100, margin_step=25))[1] == 2


def test_not_monotonic_takes_the_smallest():
    # Codes 1 and 2 decide, 3 fails, 4 and up decide: every code is read, so the smallest is found.
    seen = replica(4)
    seen[1], seen[2] = dict(seen[4]), dict(seen[5])
    assert trim.choose(seen) == (2, 1)


def test_guard_and_cap():
    assert trim.choose(replica(3)) == (4, 3)
    assert trim.choose(replica(7)) == (7, 7)


def test_window_lowers_the_guarded_code():
    # DONE passes the 2.6 ns window above code 5: the guarded code 6 falls back to 5.
    seen = replica(5, done_base=1.65, done_step=0.16)
    assert seen[6]["edge_done_ns"] > trim.WINDOW_NS
    assert trim.choose(seen) == (5, 5)


def test_no_code_decides():
    seen = replica(0)
    for figures in seen.values():
        figures["dist_miss_mv"] = 20.0
    assert trim.choose(seen) == (7, None)


def test_missing_code_fails():
    seen = replica(0)
    del seen[5]
    with pytest.raises(trim.TrimError):
        trim.choose(seen)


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
    seen = replica(0, margin_base=400)
    for code in range(3):
        seen[code][near] = 80.0
    assert trim.choose(seen)[1] == 3

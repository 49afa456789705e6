import math
from pathlib import Path

import numpy as np
import pytest

import measure
import pattern
import synthetic

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
VDD = 1.2


# WAVEFORM FILES
def test_ramp_known_answers():
    waves = measure.read_waveforms(CASES / "ramp.dat")
    time = waves["time"]
    assert measure.crossings(time, waves["up"], 0.6, "rise") == pytest.approx([0.6e-9])
    assert measure.crossings(time, waves["up"], 0.6, "fall") == []
    assert measure.crossings(time, waves["down"], 0.6, "fall") == pytest.approx([0.4e-9])
    assert measure.value_at(time, waves["up"], 0.25e-9) == pytest.approx(0.25)
    assert measure.integral(time, waves["supply"], 0.5e-9, 1.5e-9) == pytest.approx(-2e-12)


@pytest.mark.parametrize("name", ["short_row.dat", "not_a_number.dat", "no_header.dat", "backwards.dat", "absent.dat"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(CASES / name)


def test_window_outside_run_fails():
    waves = measure.read_waveforms(CASES / "ramp.dat")
    with pytest.raises(measure.WaveformError):
        measure.integral(waves["time"], waves["supply"], 1e-9, 3e-9)
    with pytest.raises(measure.WaveformError):
        measure.signal(waves, "absent")


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, min) == 1.0
    assert measure.worst(values, max) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.WaveformError):
        measure.worst([], min)


# ARRAY
@pytest.fixture(scope="module")
def array_pattern():
    return pattern.load(ROOT / "benches" / "array.pattern")


def test_array_known_answer(array_pattern):
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD), array_pattern, VDD)
    assert figures["errors"] == 0
    assert figures["margin_mv"] == pytest.approx(290, abs=1)
    assert figures["droop_mv"] == pytest.approx(10, abs=0.5)
    assert figures["dist_full_mv"] == pytest.approx(140, abs=1)
    assert figures["dist_miss_mv"] == pytest.approx(150, abs=1)
    assert figures["edge_done_ns"] == pytest.approx(1.8, abs=0.03)
    assert figures["energy_core_pj"] == pytest.approx(6.0, rel=0.01)


@pytest.mark.parametrize("low,high", [(0, 15), (15, 0), (3, 9), (9, 3)])
def test_array_takes_the_lowest_full_match(array_pattern, low, high):
    # Words 0, 3, 9 and 15 all full-match in the first measured search.
    levels = {low: 0.55, high: 0.62}
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, levels=levels), array_pattern, VDD)
    assert figures["margin_mv"] == pytest.approx(240, abs=1)
    assert figures["vpre_min_mv"] == pytest.approx(550, abs=1)
    assert figures["vpre_max_mv"] == pytest.approx(620, abs=1)


def test_array_counts_wrong_decisions(array_pattern):
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, wrong=(4, 11)), array_pattern, VDD)
    assert figures["errors"] == 2 * 3


def test_array_margin_sign(array_pattern):
    # A miss that stays above the full-match level gives a negative margin, never its absolute value.
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, full=0.5, miss=0.7, droop=0), array_pattern, VDD)
    assert figures["margin_mv"] == pytest.approx(-200, abs=1)


def test_array_missing_signal_fails(array_pattern):
    waves = synthetic.array_waves(array_pattern, VDD)
    del waves["ref7"]
    with pytest.raises(measure.WaveformError):
        measure.array_figures(waves, array_pattern, VDD)


# MACRO
@pytest.fixture(scope="module")
def macro_pattern():
    return pattern.load(ROOT / "benches" / "macro.pattern")


def test_macro_known_answer(macro_pattern):
    valid = [2.0, 2.0, 2.7, 2.0, 2.0]
    figures, lines = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD, valid_ns=valid), macro_pattern, VDD)
    assert figures["errors"] == 0, lines
    assert figures["t_search_ns"] == pytest.approx(2.7, abs=0.03)
    assert figures["energy_pj"] == pytest.approx(6.0, rel=0.01)
    assert figures["spacing_pre_slen_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["spacing_srst_slen_ns"] == pytest.approx(0.1, abs=0.02)
    assert figures["spacing_latlow_prehigh_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["spacing_key_slen_ns"] == pytest.approx(2.9, abs=0.02)
    assert figures["edge_lat_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("valid", [[3.1, 2.0, 2.0, 2.0, 2.0], [2.0, 2.0, 2.0, 3.1, 2.0]])
def test_macro_takes_the_slowest_search(macro_pattern, valid):
    figures, _ = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD, valid_ns=valid), macro_pattern, VDD)
    assert figures["t_search_ns"] == pytest.approx(3.1, abs=0.03)


def test_macro_late_output_is_an_error(macro_pattern):
    figures, _ = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD, valid_ns=[2.0, 4.5, 2.0, 2.0, 2.0]), macro_pattern, VDD)
    assert figures["errors"] == 1


def test_macro_wrong_address_and_stored_bit(macro_pattern):
    figures, lines = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD, wrong_search=2, stored_wrong=(4, 7)), macro_pattern, VDD)
    assert figures["errors"] == 2
    assert any("WRONG" in line for line in lines) and any("word 4 bit 7" in line for line in lines)


def test_macro_swapped_edges_give_negative_spacing(macro_pattern):
    figures, _ = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD, srst_late=True), macro_pattern, VDD)
    assert figures["spacing_srst_slen_ns"] == pytest.approx(-0.1, abs=0.02)


def test_write_figures_rejects_nan(capsys):
    with pytest.raises(measure.WaveformError):
        measure.write_figures({"margin_mv": math.nan}, None)

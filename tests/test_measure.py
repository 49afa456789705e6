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


# REPLICA
@pytest.fixture(scope="module")
def replica_pattern():
    return pattern.load(ROOT / "benches" / "replica.pattern")


def test_replica_known_answer(replica_pattern):
    # Code c decides at 1.075 + 0.05 c ns after the edge starts (1.05 + 0.05 c after CLK crosses half the
    # supply): the copy's crossing at 0.925 + 0.05 c plus the load's 0.15. Word 1 has then fallen for
    # 0.775 + 0.05 c ns since SLEN rose.
    seen = measure.replica_figures(synthetic.replica_waves(replica_pattern, VDD), replica_pattern, VDD)
    assert sorted(seen) == list(range(8))
    assert seen[0]["edge_lat_ns"] == pytest.approx(1.05, abs=0.005)
    assert seen[7]["edge_lat_ns"] == pytest.approx(1.40, abs=0.005)
    assert seen[0]["margin_mv"] == pytest.approx(387.5, abs=2)
    assert seen[4]["margin_mv"] == pytest.approx(487.5, abs=2)
    assert seen[0]["dist_full_mv"] == pytest.approx(193.75, abs=2)
    assert seen[0]["dist_miss_mv"] == pytest.approx(193.75, abs=2)
    assert seen[7]["edge_done_ns"] == pytest.approx(1.75, abs=0.005)
    assert seen[0]["edge_done_ns"] == pytest.approx(1.40, abs=0.005)
    assert all(figures["errors"] == 0 for figures in seen.values())
    assert seen[7]["latch_errors"] == 0


def test_replica_full_line_under_ref(replica_pattern):
    # A full-match line at 0.34 V stays under REF until 1.34 ns after the edge: codes 0 to 5 decide it wrong.
    waves = synthetic.replica_waves(replica_pattern, VDD)
    waves["ml0"] = np.full_like(waves["time"], 0.34)
    seen = measure.replica_figures(waves, replica_pattern, VDD)
    assert [seen[code]["errors"] for code in range(8)] == [1, 1, 1, 1, 1, 1, 0, 0]
    assert seen[0]["dist_full_mv"] < 0 < seen[7]["dist_full_mv"]


def test_replica_swapped_latch(replica_pattern):
    seen = measure.replica_figures(synthetic.replica_waves(replica_pattern, VDD, swapped_match=True), replica_pattern, VDD)
    assert seen[7]["latch_errors"] == 2


@pytest.mark.parametrize("missing", ["lat_code3", "ml1", "lat"])
def test_replica_missing_signal_fails(replica_pattern, missing):
    waves = synthetic.replica_waves(replica_pattern, VDD)
    del waves[missing]
    with pytest.raises(measure.WaveformError):
        measure.replica_figures(waves, replica_pattern, VDD)


def test_replica_needs_one_search(array_pattern):
    waves = synthetic.replica_waves(array_pattern, VDD)
    with pytest.raises(measure.WaveformError):
        measure.replica_figures(waves, array_pattern, VDD)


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
    assert figures["lat_rise_ns"] == pytest.approx(0.04, abs=0.002)
    assert figures["vpre_spread_mv"] == pytest.approx(0, abs=0.1)
    assert "energy_core_pj" not in figures


@pytest.mark.parametrize("low,high", [(0, 15), (15, 0), (3, 9), (9, 3)])
def test_array_takes_the_lowest_full_match(array_pattern, low, high):
    # Words 0, 3, 9 and 15 all full-match in the measured search.
    levels = {low: 0.55, high: 0.62}
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, levels=levels), array_pattern, VDD)
    assert figures["margin_mv"] == pytest.approx(240, abs=1)
    assert figures["vpre_min_mv"] == pytest.approx(550, abs=1)
    assert figures["vpre_max_mv"] == pytest.approx(620, abs=1)
    assert figures["vpre_spread_mv"] == pytest.approx(70, abs=1)


def test_array_counts_wrong_decisions(array_pattern):
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, wrong=(4, 11)), array_pattern, VDD)
    assert figures["errors"] == 2 * 2


@pytest.mark.parametrize("match_ns,errors", [(2.1, 0), (2.3, 6 + 5)])
def test_array_reads_match_once_the_latch_holds_it(array_pattern, match_ns, errors):
    # LAT falls at 1.9 ns; a full match latched 0.2 ns later counts, one 0.4 ns later is missed. The measured
    # search has six full matches and the set-up search five, whose MATCH would rise as late.
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, match_ns=match_ns), array_pattern, VDD)
    assert figures["errors"] == errors


def test_array_margin_sign(array_pattern):
    # A miss that stays above the full-match level gives a negative margin, never its absolute value.
    figures = measure.array_figures(synthetic.array_waves(array_pattern, VDD, full=0.5, miss=0.7, droop=0), array_pattern, VDD)
    assert figures["margin_mv"] == pytest.approx(-200, abs=1)


def test_wake_measures_its_first_search():
    # From the operating point the only search is measured: words 2 5 8 11 14 match, 0 3 6 9 12 15 miss once.
    run = pattern.load(ROOT / "benches" / "wake.pattern")
    figures = measure.array_figures(synthetic.array_waves(run, VDD, levels={5: 0.58}), run, VDD)
    assert figures["errors"] == 0
    assert figures["margin_mv"] == pytest.approx(270, abs=1)
    assert figures["dist_full_mv"] == pytest.approx(120, abs=1)
    assert figures["vpre_spread_mv"] == pytest.approx(20, abs=1)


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
    assert figures["idle_ua"] == pytest.approx(1000, rel=0.01)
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


def test_macro_energy_by_block(macro_pattern):
    # 0.25 mA and 0.75 mA over a 5 ns period at 1.2 V: 1.5 and 4.5 pJ, 6 pJ in all.
    waves = synthetic.macro_waves(macro_pattern, VDD, blocks={"logic": -0.25e-3, "word": -0.75e-3})
    figures, _ = measure.macro_figures(waves, macro_pattern, VDD)
    assert figures["energy_logic_pj"] == pytest.approx(1.5, rel=0.01)
    assert figures["energy_word_pj"] == pytest.approx(4.5, rel=0.01)
    assert figures["energy_pj"] == pytest.approx(6.0, rel=0.01)


@pytest.mark.parametrize("clear", [[0.3, 0.8, 0.8, 0.8, 0.8], [0.8, 0.8, 0.8, 0.8, 0.3]])
def test_macro_output_hold_is_the_earliest_change(macro_pattern, clear):
    # The first search starts from reset with every output low, so only later searches can clear one.
    waves = synthetic.macro_waves(macro_pattern, VDD, clear_ns=clear)
    figures, _ = measure.macro_figures(waves, macro_pattern, VDD)
    assert figures["t_hold_ns"] == pytest.approx(0.8 if clear[0] == 0.3 else 0.3, abs=0.03)


def test_macro_match_cleared_before_lat(macro_pattern):
    figures, _ = measure.macro_figures(synthetic.macro_waves(macro_pattern, VDD), macro_pattern, VDD)
    assert figures["clear_errors"] == 0
    assert figures["match_clear_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("held", [(4, 0), (1, 13)])
def test_macro_match_held_past_lat(macro_pattern, held):
    # A MATCH left at half the supply when LAT rises, in the last search or in an early one.
    waves = synthetic.macro_waves(macro_pattern, VDD, held_match=held)
    figures, _ = measure.macro_figures(waves, macro_pattern, VDD)
    assert figures["clear_errors"] == 1
    assert figures["match_clear_mv"] == pytest.approx(600, abs=5)


def test_macro_missing_match_fails(macro_pattern):
    waves = synthetic.macro_waves(macro_pattern, VDD)
    del waves["match7"]
    with pytest.raises(measure.WaveformError):
        measure.macro_figures(waves, macro_pattern, VDD)


def test_write_figures_rejects_nan(capsys):
    with pytest.raises(measure.WaveformError):
        measure.write_figures({"margin_mv": math.nan}, None)

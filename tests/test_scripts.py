import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def test_printed_figures_known_answer():
    figures = datasheet.read_figures(CASES / "figures_ok.log")
    assert figures == {"errors": 0.0, "t_search_ns": 2.89294, "energy_pj": 3.86, "spacing_key_slen_ns": -0.15}


@pytest.mark.parametrize("name", ["figures_garbled.log", "absent.log"])
def test_printed_figures_garbled_or_missing_fail(name):
    with pytest.raises(datasheet.FiguresError):
        datasheet.read_figures(CASES / name)


@pytest.mark.parametrize("name,words", [("bad_key.pattern", "hexadecimal"), ("absent.pattern", "no such pattern")])
def test_make_search_rejects_a_bad_pattern(name, words):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "search.py"), str(CASES / name)], capture_output=True, text=True)
    assert done.returncode == 1
    assert words in done.stderr


import results  # noqa: E402


@pytest.mark.parametrize("name", ["values_energy.csv", "values_energy_reversed.csv"])
def test_results_take_the_worst_corner_in_either_order(name):
    text = results.table(CASES / name, ["nascam:spec:energy"])
    energy = next(line for line in text.split("\n") if line.startswith("| energy |"))
    margin = next(line for line in text.split("\n") if line.startswith("| ml_margin |"))
    assert "5.15 pJ | tt" in energy and "missed, pending" in energy
    assert "459.6 mV | ss" in margin and "| met |" in margin


def test_results_reject_a_garbled_table():
    with pytest.raises(ValueError):
        results.table(CASES / "values_garbled.csv", [])


MODEL_RUNS = CASES / "model_runs"


def test_model_table_takes_each_corner_from_the_first_folder_holding_it():
    text = datasheet.model_table([MODEL_RUNS / "first", MODEL_RUNS / "second"])
    row = next(line for line in text.split("\n") if line.startswith("| model margin less"))
    assert row.endswith("| mV | 9.25 | 8.5 | 13 | 5.75 | 10.5 |")
    guard = next(line for line in text.split("\n") if line.startswith("| guard G"))
    assert guard.endswith("| 1.5 | 1.5 | none | 1.5 | 1.5 |")
    text = datasheet.model_table([MODEL_RUNS / "second", MODEL_RUNS / "first"])
    assert "| mV | 9.25 | 99 | 13 | 5.75 | 10.5 |" in text


def test_model_table_with_a_corner_missing_fails():
    with pytest.raises(datasheet.FiguresError):
        datasheet.model_table([MODEL_RUNS / "first"])


def test_model_table_with_a_figure_missing_fails(tmp_path):
    for corner in datasheet.CORNERS:
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text("margin_error_mv = 3\n")
    with pytest.raises(datasheet.FiguresError):
        datasheet.model_table([tmp_path])


def wake_runs(folder, runs):
    for name, text in runs.items():
        (folder / "wake" / name).mkdir(parents=True)
        (folder / "wake" / name / "post.log").write_text(text)


def test_wake_table_known_answer(tmp_path):
    figures = "errors = 0\ndist_full_mv = 190.4\ndist_miss_mv = 246.4\nvpre_max_mv = 605.8\n"
    wake_runs(tmp_path, {"ss_temp_-40.0": figures, "ff_temp_125": figures.replace("190.4", "186.4")})
    lines = datasheet.wake_table(tmp_path).split("\n")
    assert lines[2] == "| ff | 1.32 V, 125 C | 0 | 186.4 | 246.4 | 605.8 |"
    assert lines[3] == "| ss | 1.08 V, -40.0 C | 0 | 190.4 | 246.4 | 605.8 |"


def test_wake_table_with_no_run_or_a_figure_missing_fails(tmp_path):
    with pytest.raises(datasheet.FiguresError):
        datasheet.wake_table(tmp_path)
    wake_runs(tmp_path, {"ss_temp_125": "errors = 0\n"})
    with pytest.raises(KeyError):
        datasheet.wake_table(tmp_path)


import plots  # noqa: E402


def test_model_plot_with_a_corner_missing_fails(tmp_path):
    with pytest.raises(datasheet.FiguresError):
        plots.model([MODEL_RUNS / "first"], tmp_path / "model.png")

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ledger  # noqa: E402


def run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.cmd", folder / name
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_known_answer(tmp_path):
    config = tmp_path / "nascam"
    run(config / "spec" / "array" / "tt", "run.log", 1000, 120)
    run(config / "spec" / "array" / "ss", "run.log", 1000, 60)
    run(config / "spec" / "trim" / "ff_sample_1", "command.log", 1000, 30)
    run(config / "drc", "front.log", 1000, 6)
    table, total = ledger.ledger([config])
    assert total == pytest.approx(3.6)
    assert "| nascam array | 2 | 3.0 | 2.0 |" in table
    assert "| nascam trim | 1 | 0.5 | 0.5 |" in table
    assert "| nascam drc | 1 | 0.1 | 0.1 |" in table


def test_log_written_before_its_command_counts_zero(tmp_path):
    config = tmp_path / "cam_word"
    run(config / "lvs", "lvs.log", 1000, -50)
    assert ledger.ledger([config])[1] == 0


def test_missing_log_fails(tmp_path):
    config = tmp_path / "nascam"
    run(config / "spec" / "macro" / "tt", "run.log", 1000, 60)
    (config / "spec" / "macro" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        ledger.ledger([config])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ValueError):
        ledger.ledger([tmp_path / "absent"])


def test_fault_counts_its_inner_runs_once(tmp_path):
    config = tmp_path / "nascam"
    run(config / "faults" / "slip", "run.log", 1000, 600)
    run(config / "faults" / "slip" / "run" / "spec" / "array" / "ff", "run.log", 1100, 120)
    run(config / "faults" / "slip", "patch.log", 1000, 6)
    table, total = ledger.ledger([config])
    assert total == pytest.approx(2.1)
    assert "| nascam faults | 2 | 2.1 | 2.0 |" in table

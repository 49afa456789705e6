import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import coupling  # noqa: E402


def test_coupling_known_answer():
    assert coupling.coupling_ff(CASES / "coupling_small.spice", "ml", "ref") == pytest.approx(0.65)


def test_coupling_prints_the_figure():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(CASES / "coupling_small.spice"), "ml", "ref"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "coupling_ml_ref_ff = 0.650"


@pytest.mark.parametrize("name,words", [("coupling_garbled.spice", "needs two nets and a value"), ("absent.spice", "No such file")])
def test_coupling_garbled_or_missing_fails(name, words):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(CASES / name), "ml", "ref"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert words in done.stderr

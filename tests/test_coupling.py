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


def test_wiring_known_answer():
    assert coupling.wiring_ff(CASES / "coupling_small.spice", "ml") == pytest.approx(12.65)
    assert coupling.wiring_ff(CASES / "word_small.spice", "xsa_dm") == pytest.approx(1.8)


def test_word_figures_printed():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(CASES / "word_small.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n") == ["wiring_xsa_dm_ff = 1.800", "wiring_xsa_dr_ff = 1.600", "wiring_xsa_om_ff = 1.700",
                                       "wiring_xsa_orr_ff = 1.800", "wiring_ml_ff = 10.700", "wiring_xsa_ref_ff = 18.600",
                                       "coupling_ml_xsa_ref_ff = 0.600", ""]


@pytest.mark.parametrize("name,words", [("coupling_garbled.spice", "needs two nets and a value"),
                                        ("coupling_small.spice", "no capacitor touches xsa_dm"),
                                        ("absent.spice", "No such file")])
def test_word_figures_garbled_or_missing_fail(name, words):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(CASES / name)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert words in done.stderr
    assert done.stdout == ""

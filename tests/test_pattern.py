import subprocess
import sys
from pathlib import Path

import pytest

import pattern

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def test_macro_pattern_expected_results():
    run = pattern.load(ROOT / "benches" / "macro.pattern")
    assert [(key, address, hit) for _, key, address, hit in run.expected()] == [
        (0xFFFF, 13, 1), (0x0000, 1, 1), (0xA5C3, 15, 1), (0x25C3, 0, 1), (0x5A3C, 0, 0)]
    assert run.written_words() == [0, 3, 4, 15]
    assert run.stop_ns == 51


def test_macro_pattern_searches_written_words():
    # The multiple match is won by a written word, and the no-match key is a written word's old data.
    run = pattern.load(ROOT / "benches" / "macro.pattern")
    results = {key: (address, hit) for _, key, address, hit in run.expected()}
    assert results[0xA5C3] == (15, 1) and 15 in run.written_words()
    assert results[0x5A3C] == (0, 0) and run.presets[15] == 0x5A3C


def test_written_words_start_opposite():
    run = pattern.load(ROOT / "benches" / "macro.pattern")
    for operation in run.operations:
        if operation.kind == "write":
            assert run.presets[operation.word] == operation.data ^ 0xFFFF


def test_highest_index_wins_in_both_orders():
    text = "\n".join(f"preset {word} {0x100 + word:04X}" for word in range(16))
    low = pattern.parse(text.replace("preset 3 0103", "preset 3 0109") + "\nsearch 0109\n")
    high = pattern.parse(text.replace("preset 12 010C", "preset 12 0109") + "\nsearch 0109\n")
    assert low.expected()[0][2:] == (9, 1)
    assert high.expected()[0][2:] == (12, 1)


@pytest.mark.parametrize("name,words", [("bad_command.pattern", "unknown command"), ("bad_key.pattern", "hexadecimal"),
                                        ("bad_word.pattern", "address"), ("unknown_word.pattern", "neither preset"),
                                        ("late_preset.pattern", "before the first operation"), ("absent.pattern", "no such")])
def test_malformed_pattern_fails(name, words):
    with pytest.raises(pattern.PatternError, match=words):
        pattern.load(CASES / name)


@pytest.mark.parametrize("bench,flavour", [("macro", "macro"), ("array", "array"), ("replica", "replica"), ("wake", "array"),
                                           ("late_write", "macro")])
def test_committed_stimulus_is_current(bench, flavour, tmp_path):
    source = ROOT / "benches" / f"{bench}.pattern"
    out = tmp_path / "stimulus.inc"
    subprocess.run([sys.executable, "pattern.py", source.name, flavour, str(out)], check=True, cwd=ROOT / "benches")
    assert out.read_text() == (ROOT / "benches" / f"{bench}_stimulus.inc").read_text()


def test_start_from_the_operating_point():
    presets = "\n".join(f"preset {word} 0000" for word in range(16))
    from_op, from_reset = (pattern.parse(f"start {start}\n{presets}\nsearch 0000\n") for start in ("op", "reset"))
    assert from_op.start == "op" and from_reset.start == "reset"
    assert " uic" not in pattern.stimulus(from_op, "array")
    assert " uic" in pattern.stimulus(from_reset, "array")


@pytest.mark.parametrize("text,words", [("start idle", "neither 'reset' nor 'op'"), ("start", "takes 1"),
                                        ("search 0000\nstart op", "before the first operation")])
def test_malformed_start_fails(text, words):
    presets = "\n".join(f"preset {word} 0000" for word in range(16))
    with pytest.raises(pattern.PatternError, match=words):
        pattern.parse(f"{presets}\n{text}\nsearch 0000\n")


def test_pwl_edges():
    assert pattern._pwl([(5.0, 1), (7.5, 0)], 0) == "0.0000n 0 5.0000n 0 5.0500n {vdd} 7.5000n {vdd} 7.5500n 0"


def test_array_pattern_may_not_write():
    text = "\n".join(f"preset {word} 0000" for word in range(16)) + "\nwrite 0 0001\nsearch 0001\n"
    with pytest.raises(pattern.PatternError):
        pattern.stimulus(pattern.parse(text), "array")


def test_flat_names_follow_the_extracted_word():
    run = pattern.load(ROOT / "benches" / "array.pattern")
    flat, nested = pattern.stimulus(run, "array", flat=True), pattern.stimulus(run, "array")
    assert "v(xcore.xw0.xc0_q)=" in flat and "v(xcore.xw0.xsa_ref)" in flat
    assert "xc0.q" not in flat and "xsa.ref" not in flat
    assert "v(xcore.xw0.xc0.q)=" in nested and "v(xcore.xw0.xsa.ref)" in nested

from pathlib import Path

import pytest

import split

ROOT = Path(__file__).resolve().parent.parent


def test_committed_copy_is_current():
    assert (ROOT / "benches" / "macro_split.inc").read_text() == split.generate()


def test_every_block_gets_its_supply():
    text = split.generate()
    assert "xtimer CLK RST_N SEARCHQ WEQ lat pre srst slen start emp WLEN OPEN vdd_timer VSS search_timer" in text
    assert text.count(" vdd_sl VSS sl_driver") == 16
    assert text.count(" vdd_word VSS cam_word") == 16
    assert "nascam_core_split\n" in text or " nascam_core_split" in text
    assert " VDD VSS sl_driver" not in text and " VDD VSS cam_word" not in text


def test_instance_with_two_supplies_fails():
    text = ".subckt nascam_core A VDD VSS\nxtimer A VDD VDD VSS search_timer\n.ends\n"
    with pytest.raises(split.SplitError):
        split.split("nascam_core", text)


def test_missing_subcircuit_fails():
    with pytest.raises(split.SplitError):
        split.split("nascam_core", "* nothing here\n")


def test_missing_block_fails(monkeypatch, tmp_path):
    core = (ROOT / "cells" / "nascam_core.spice").read_text().replace("xdelay ", "* xdelay ")
    (tmp_path / "nascam_core.spice").write_text(core)
    monkeypatch.setitem(split.SOURCES, "nascam_core", tmp_path / "nascam_core.spice")
    with pytest.raises(split.SplitError):
        split.generate()

# Bench reruns

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rerun  # noqa: E402


def test_as_written_keeps_every_line():
    lines = ["tran 1u 3m", "meas tran x when v(a)=0.5"]
    assert rerun.with_max_step(lines, None) == lines


def test_rerun_caps_the_maximum_step_only():
    lines = ["tran 5u 36m", "  tran 1u $&tstop", "meas tran edge when v(clk)=0.6 rise=1"]
    changed = rerun.with_max_step(lines, 0.7)
    assert changed[0] == "tran 5u 36m 0 3.5e-06"
    assert changed[1] == "  tran 1u $&tstop 0 7e-07"
    assert changed[2] == lines[2]


def test_a_tran_with_its_own_maximum_step_is_refused():
    with pytest.raises(SystemExit):
        rerun.with_max_step(["tran 1u 111.3m 0 10u"], 0.9)


def test_includes_become_absolute(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("Title line\n.include ../spice/top.spice\n.include pace.inc\nr1 a 0 1k\n")
    lines = rerun.deck_lines(str(deck))
    assert lines[0] == f".include {tmp_path / 'spice' / 'top.spice'}"
    assert lines[1] == f".include {tmp_path / 'benches' / 'pace.inc'}"
    assert lines[2] == "r1 a 0 1k"


def test_kit_cells_are_copied_whole():
    text = rerun.kit_cells(["sg13g2_inv_1"])
    assert text.lower().startswith(".subckt sg13g2_inv_1 ")
    assert text.rstrip().lower().endswith(".ends") or ".ends" in text.splitlines()[-1].lower()


def test_an_unknown_kit_cell_is_refused():
    with pytest.raises(SystemExit):
        rerun.kit_cells(["nokit_inv_1"])

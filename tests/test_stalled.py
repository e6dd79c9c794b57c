# Stalled-supply search and its run

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import stalled  # noqa: E402

TEMPLATE = os.path.join(HERE, "cases", "stalled_synthetic.sp")


def search(tmp_path, pulse_end=None, **params):
    """Run the search include on the synthetic pass current with some parameters changed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = open(TEMPLATE).read()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.M)
        assert count == 1, name
    if pulse_end is not None:
        text, count = re.subn(r"^let pulse_end = \S+$", f"let pulse_end = {pulse_end}", text, flags=re.M)
        assert count == 1
    text = text.replace("../../benches/", os.path.abspath(os.path.join(HERE, "..", "benches")) + "/")
    deck = tmp_path / "synthetic.sp"
    deck.write_text(text)
    print(f"test_stalled: running the search with {params}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def test_on_time_worst_plateau_in_both_orders(tmp_path):
    rising = stalled.judge(search(tmp_path, slope="10u"))[0]
    assert rising["stalled_on_us"] == pytest.approx(9.0, abs=0.15)
    falling = stalled.judge(search(tmp_path, slope="-4u", delay="6u"))[0]
    assert falling["stalled_on_us"] == pytest.approx(6.0, abs=0.15)


def test_hand_over_levels_and_overlap(tmp_path):
    values = stalled.judge(search(tmp_path))[0]
    assert 0.6234 <= values["driver_level_v"] <= 0.6245
    assert 0.8106 <= values["detector_level_v"] <= 0.8117
    assert values["handover_overlap_mv"] == pytest.approx(188.3, abs=2.2)
    assert values["stalled_on_us"] == pytest.approx(4.0, abs=0.15)


def test_search_halts_exactly_the_transients_that_are_on(tmp_path):
    log = search(tmp_path)
    values, progress, reruns = stalled.judge(log)
    assert values["handover_overlap_mv"] == pytest.approx(188.3, abs=2.2)
    searches = [line for line in progress if " alone at " in line]
    assert len(searches) == 22
    on = [line for line in searches if line.endswith("off 0, halted 1")]
    off = [line for line in searches if line.endswith("off 1, halted 0")]
    assert len(on) + len(off) == len(searches)
    assert 5 <= len(on) <= 17
    for line in on:
        seconds = float(re.search(r"on for (\S+) s", line).group(1))
        assert 10e-6 < seconds < 11e-6
    summary = [line for line in progress if line.endswith("halted once on")]
    assert summary == [f"stalled_search: 33 transients, 0 of them reruns after a stop, {len(on)} halted once on"]


def test_current_that_returns_late_counts_as_on(tmp_path):
    values = stalled.judge(search(tmp_path, relapse_level=0.75))[0]
    assert 0.749 <= values["detector_level_v"] <= 0.7501
    assert 0.6234 <= values["driver_level_v"] <= 0.6245
    assert values["stalled_on_us"] == pytest.approx(4.0, abs=0.15)
    late = stalled.judge(search(tmp_path, relapse_level=0.75, relapse_time="2.2m"))[0]
    assert 0.749 <= late["detector_level_v"] <= 0.7501


def test_late_turn_off_counts_as_on(tmp_path):
    values = stalled.judge(search(tmp_path, delay="14u", slope="-20u"))[0]
    assert 0.699 <= values["driver_level_v"] <= 0.706
    assert values["detector_level_v"] == 0


def test_halt_before_pulse_falls_gives_no_figure(tmp_path):
    log = search(tmp_path, pulse_end="300.3u")
    assert "after pulse_end" in log
    with pytest.raises(SystemExit):
        stalled.judge(log)


def test_gap_leaves_the_switch_on_and_overlap_negative(tmp_path):
    values = stalled.judge(search(tmp_path, driver_level=0.712, detector_level=0.688))[0]
    assert values["handover_overlap_mv"] == pytest.approx(-24.0, abs=2.2)
    assert values["stalled_on_us"] == pytest.approx(2000.5, abs=1.0)


def test_no_pass_current_gives_no_figure(tmp_path):
    log = search(tmp_path, current_on="0")
    with pytest.raises(SystemExit):
        stalled.judge(log)


def test_judge_refuses_missing_garbled_and_unrerun_logs():
    good = "stalled_on_us = 4\nhandover_overlap_mv = 100\ndriver_level_v = 0.6\ndetector_level_v = 0.7\nlevelshift_stim_na = 0.1\n"
    assert stalled.judge(good)[0]["handover_overlap_mv"] == 100
    for log in (good.replace("handover_overlap_mv = 100\n", ""), good.replace("= 100", "= nan?x"),
                good + "doAnalyses: TRAN:  Timestep too small; time = 0.0003\n", good + "Error: something\n",
                good + "stalled_on_us = 5\n"):
        with pytest.raises(SystemExit):
            stalled.judge(log)

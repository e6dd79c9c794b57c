# Period model and production trim

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import period  # noqa: E402
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# period formula, worked by hand

def hand_blocks(**changes):
    values = dict(capacitance=3.2e-12, swing=0.1e-12, threshold=0.3, offset=0.002, start=0.0005, current=2e-9,
                  comparator=19e-6, reset=10e-6)
    values.update(changes)
    return period.Blocks(**values)


def test_period_of_a_hand_worked_case():
    # 3.3 pF * (0.3 + 0.002 - 0.0005) V / 2 nA = 497.475 us, plus 19 us and 10 us
    blocks = hand_blocks()
    assert period.ramp_time(blocks) == pytest.approx(497.475e-6, abs=1e-9)
    assert period.period(blocks) == pytest.approx(526.475e-6, abs=1e-9)


def test_offset_adds_and_start_subtracts():
    # with the offset's sign or the start's swapped the ramp would be 491.45 us or 498.125 us
    assert period.ramp_time(hand_blocks(offset=0.0)) == pytest.approx(3.3e-12 * 0.2995 / 2e-9, rel=1e-12)
    assert period.ramp_time(hand_blocks(start=0.0)) == pytest.approx(3.3e-12 * 0.302 / 2e-9, rel=1e-12)


def test_current_divides_and_delays_add_once():
    assert period.ramp_time(hand_blocks(current=4e-9)) == pytest.approx(248.7375e-6, abs=1e-9)
    assert period.period(hand_blocks(comparator=0.0, reset=0.0)) == pytest.approx(497.475e-6, abs=1e-9)


def test_capacitance_of_each_code():
    trimcap = period.Trimcap(code0=2.26e-12, unit=60e-15)
    assert trimcap.capacitance(0) == pytest.approx(2.26e-12, abs=1e-18)
    assert trimcap.capacitance(5) == pytest.approx(2.56e-12, abs=1e-18)
    assert trimcap.capacitance(16) == pytest.approx(3.22e-12, abs=1e-18)
    assert trimcap.capacitance(31) == pytest.approx(4.12e-12, abs=1e-18)
    for code in (-1, 32, 1.5, "16"):
        with pytest.raises(ValueError):
            trimcap.capacitance(code)


def test_terminal_count_zero_is_1023():
    assert period.effective_count(0) == 1023
    assert period.effective_count(1023) == 1023
    assert period.effective_count(670) == 670
    with pytest.raises(ValueError):
        period.effective_count(1024)


def test_interval_and_spacing():
    assert period.LATENCY == 4
    assert period.interval(500e-6, 670) == pytest.approx(0.335, abs=1e-12)
    assert period.spacing(500e-6, 670) == pytest.approx(0.337, abs=1e-12)
    assert period.interval(500e-6, 0) == pytest.approx(0.5115, abs=1e-12)


# production trim, worked by hand against the typical table

def test_target_leaves_equal_margins():
    # sqrt(0.300 * 0.390 / (1.0944 * 0.9232)) = 0.34030 s
    target = trim.target_interval()
    assert target == pytest.approx(0.34030, abs=1e-5)
    assert 0.390 / (target * 1.0944) == pytest.approx(target * 0.9232 / 0.300, rel=1e-12)
    with pytest.raises(trim.TrimError):
        trim.target_interval(cold=0.9, hot=1.1)


@pytest.mark.parametrize("test_us, code, count", [
    (509.59, 16, 668),   # the typical die: 340.296 / 0.50959 = 667.8
    (515.0, 15, 673),    # slow of nominal: 515 * 500.05 / 509.59 = 505.36 us at code 15, 340.296 / 0.50536 = 673.4
    (505.0, 17, 662),    # fast of nominal: 505 * 518.66 / 509.59 = 513.99 us at code 17, 340.296 / 0.51399 = 662.1
    (720.0, 0, 665),     # bottom of the range: 720 * 362.304 / 509.59 = 511.90 us at code 0, 664.8
    (380.0, 31, 705),    # top of the range: 380 * 647.05 / 509.59 = 482.50 us at code 31, 705.3
])
def test_trim_picks_code_and_count(test_us, code, count):
    print(f"TEST period {test_us} us: expecting code {code}, count {count}")
    assert trim.trim(test_us * 1e-6) == (code, count)


def test_trim_picks_nearest_in_both_orders():
    # 505.36 us at code 15 and 515.0 us at code 16 against 510 us: code 15 is 4.64 us off, code 16 5.0 us
    assert trim.pick_code(515.0e-6) == 15
    # 505.0 us at code 16 and 513.99 us at code 17: code 17 is 3.99 us off, code 16 5.0 us
    assert trim.pick_code(505.0e-6) == 17


def test_a_period_out_of_reach_fails():
    # 250 us gives 317.4 us at code 31, which needs 1072 counts
    with pytest.raises(trim.TrimError, match="cannot reach"):
        trim.trim(250e-6)
    # 10 ms gives 7.1 ms at code 0 and 48 counts, which end inside the balance phase
    with pytest.raises(trim.TrimError, match="balance"):
        trim.trim(10e-3)


def test_a_refusal_carries_the_nearest_settings():
    # 250 us at code 16 picks code 31 at 317.4 us, and 1072 counts clip to 1023
    with pytest.raises(trim.OutOfReach) as refusal:
        trim.trim(250e-6)
    assert (refusal.value.code, refusal.value.count) == (31, 1023)
    # 10 ms picks code 0, and 48 counts rise to the first count past the balance phase
    with pytest.raises(trim.OutOfReach) as refusal:
        trim.trim(10e-3)
    assert (refusal.value.code, refusal.value.count) == (0, 83)


@pytest.mark.parametrize("value", [None, "", "5o8.9e-6", float("nan"), float("inf"), -508.93e-6, 0.0, True, []])
def test_a_missing_or_garbled_measurement_fails(value):
    with pytest.raises(trim.TrimError):
        trim.trim(value)


# bench measurements

def test_ramp_current_is_the_time_weighted_mean():
    # 1 nA from 0 to 0.1 V and 3 nA from 0.1 to 0.2 V in steps small enough to be flat: 2 / (1/1 + 1/3) = 1.5 nA
    levels = [index * 0.001 for index in range(201)]
    rows = [(level, 1e-9 if level < 0.1 else 3e-9, 0.29) for level in levels]
    current, threshold, bottom = bench.ramp_current(rows)
    assert current == pytest.approx(1.5e-9, rel=0.01)
    assert threshold == 0.29
    assert bottom == 1e-9


def test_a_partly_started_first_point_is_dropped():
    # the first point holds the reference at 0.114 V and 0.93 nA, the rest at 0.250 V and 1.2 nA
    rows = [(0.0, 0.93e-9, 0.114)] + [(0.01 * index, 1.2e-9, 0.250) for index in range(1, 11)]
    current, threshold, bottom = bench.ramp_current(rows)
    assert current == pytest.approx(1.2e-9, rel=1e-9)
    assert threshold == 0.250
    assert bottom == 1.2e-9


def test_a_threshold_that_moves_fails():
    rows = [(0.01 * index, 1.2e-9, 0.250 if index < 6 else 0.245) for index in range(11)]
    with pytest.raises(SystemExit):
        bench.ramp_current(rows)


def test_offset_from_a_known_balance():
    rows = bench.read_rows(os.path.join(CASES, "model_offset_sweep.txt"), 3)
    # the imbalance falls from +10 pA at -1 mV to -30 pA at +3 mV, so it crosses zero a quarter of the way, at 0 mV
    assert bench.comparator_offset(rows) == pytest.approx(0.0, abs=1e-9)
    late = [(sweep, ramp + 0.002, vth, current) for sweep, ramp, vth, current in rows]
    assert bench.comparator_offset(late) == pytest.approx(0.002, abs=1e-9)


def test_offset_with_the_imbalance_rising():
    # -30 pA at -1 mV to +10 pA at +3 mV crosses zero three quarters of the way, at +2 mV
    rows = [(0.299, 0.299, 0.300, -3e-11), (0.303, 0.303, 0.300, 1e-11)]
    assert bench.comparator_offset(rows) == pytest.approx(0.002, abs=1e-9)


def test_no_balance_fails():
    rows = [(0.29, 0.29, 0.3, 2e-11), (0.30, 0.30, 0.3, 1e-11)]
    with pytest.raises(SystemExit):
        bench.comparator_offset(rows)


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.1 2e-9 0.1 0.29\n 0.2 2e-9 0.2\n")
    with pytest.raises(SystemExit):
        bench.read_rows(str(path), 2)
    path.write_text(" 0.1 2e-9 0.1 0.29\n 0.2 nope 0.2 0.29\n")
    with pytest.raises(SystemExit):
        bench.read_rows(str(path), 2)
    path.write_text("")
    with pytest.raises(SystemExit):
        bench.read_rows(str(path), 2)


def test_a_missing_or_unparsed_figure_fails():
    with pytest.raises(SystemExit):
        bench.number({}, "release")
    with pytest.raises(SystemExit):
        bench.number({"release": "1.2.3"}, "release")
    with pytest.raises(SystemExit):
        bench.number({"release": "nan"}, "release")
    assert bench.number({"release": "5.4709E-05"}, "release") == pytest.approx(5.4709e-5)
    assert math.isfinite(bench.number({"release": "1e-3"}, "release"))


# settled node voltages for the nodesets

def test_settled_nodes_are_the_last_point_of_the_free_nodes():
    # model_settled_ascii.txt: two points; vdd is a source's node, #i1 is a device's own node and i(vdd) a current, so
    # pbias, trim0 and kick remain, at their values of the second point
    nodes = bench.last_point(os.path.join(CASES, "model_settled_ascii.txt"))
    assert nodes == [("xcore.pbias", 0.9337), ("trim0", 0.0), ("xcore.xbias.kick", 1.19999)]


def test_a_cut_settling_run_gives_no_nodes(tmp_path):
    with open(os.path.join(CASES, "model_settled_ascii.txt")) as handle:
        text = handle.read()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("\t")])
    with pytest.raises(ValueError, match="whole points"):
        bench.last_point(str(cut))
    with pytest.raises(ValueError, match="not written"):
        bench.last_point(str(tmp_path / "absent.raw"))


@pytest.mark.parametrize("line, operating_point", [
    ('doAnalyses: AC:  Timestep too small; frequency = 10: trouble with node "x"', True),
    ('doAnalyses: DC:  Timestep too small;  vforce = 0.28889: trouble with node "x"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 0.0067246, timestep = 2.5e-18: trouble with node "x"', False),
])
def test_a_stop_in_an_operating_point_is_told_from_one_in_the_transient(line, operating_point):
    assert bool(bench.OPERATING_POINT_STOPPED.search(line)) == operating_point
    assert bench.STOPPED.search(line)


def test_nodesets_start_each_node_at_its_voltage():
    assert bench.nodesets([("x1.kick", 0.123456789123), ("ramp", -0.5)]) == [
        ".nodeset v(x1.kick)=0.123456789", ".nodeset v(ramp)=-0.5"]
    assert bench.nodesets([("x1.kick", 0.123456789123)], 12) == [".nodeset v(x1.kick)=0.123456789123"]

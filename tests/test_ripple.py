# Ripple bench figures

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ripple  # noqa: E402


def clock(edges, width=5e-6, rise=10e-9):
    """A clock waveform as samples, rising from 0 to 1.2 V at each edge time (mid-swing at the edge)."""
    samples = [(0.0, 0.0)]
    for edge in edges:
        samples += [(edge - rise, 0.0), (edge + rise, 1.2), (edge + width, 1.2), (edge + width + rise, 0.0)]
    return samples


def log(*lines):
    return "\n".join(["ngspice chatter", *lines, "more chatter"])


STEADY = "ripple_case steady_1v2 1.0e-3 2.0e-3"


def test_edges_interpolate_through_the_threshold():
    samples = [(0.0, 0.0), (1e-6, 0.2), (2e-6, 0.8), (3e-6, 1.2), (4e-6, 0.0), (5e-6, 1.0)]
    edges = ripple.rising_edges(samples)
    assert edges == pytest.approx([1.5e-6, 4.5e-6], abs=1e-12)


def test_falling_edges_are_not_counted():
    samples = [(0.0, 1.2), (1e-6, 0.0), (2e-6, 0.0)]
    assert ripple.rising_edges(samples) == []


def test_known_change_in_a_window():
    # steady 500 us, then a window whose second period is 490 us: 2 %
    edges = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3, 2.5e-3, 2.99e-3, 3.49e-3]
    cases = ripple.read_cases(log(STEADY, "ripple_case square_10khz 2.0e-3 3.5e-3"))
    period, changes = ripple.figures(ripple.rising_edges(clock(edges)), cases)
    assert period == pytest.approx(500e-6, rel=1e-6)
    assert changes["square_10khz"] == pytest.approx(2.0, abs=1e-3)


def test_longer_and_shorter_periods_count_alike_in_both_orders():
    # a period 3 % long and one 1 % short, then the same in the other order
    for first, second in ((515e-6, 495e-6), (495e-6, 515e-6), (485e-6, 505e-6), (505e-6, 485e-6)):
        edges = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3, 2.0e-3 + first, 2.0e-3 + first + second]
        cases = ripple.read_cases(log(STEADY, "ripple_case sine_30khz 2.0e-3 3.1e-3"))
        _, changes = ripple.figures(ripple.rising_edges(clock(edges)), cases)
        assert changes["sine_30khz"] == pytest.approx(3.0, abs=1e-3)


def test_worst_case_is_taken_in_both_orders():
    edges = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3, 2.505e-3, 3.0e-3, 3.515e-3, 4.0e-3]
    names = ("ripple_case square_10khz 2.0e-3 3.0e-3", "ripple_case square_1khz 3.0e-3 4.0e-3")
    for order in (names, names[::-1]):
        cases = ripple.read_cases(log(STEADY, *order))
        _, changes = ripple.figures(ripple.rising_edges(clock(edges)), cases)
        assert changes["square_10khz"] == pytest.approx(1.0, abs=1e-3)
        assert changes["square_1khz"] == pytest.approx(3.0, abs=1e-3)
        assert max(changes.values()) == pytest.approx(3.0, abs=1e-3)


def test_periods_belong_to_the_case_of_their_closing_edge():
    # the 520 us period closes at 2.52 ms, inside the step case and not the steady one
    edges = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3, 2.52e-3, 3.02e-3]
    line = "ripple_case step_up 2.0e-3 3.02e-3 5.0 4.8"
    cases = ripple.read_cases(log(STEADY, line))
    period, changes = ripple.figures(ripple.rising_edges(clock(edges)), cases)
    assert period == pytest.approx(500e-6, rel=1e-6)
    assert changes["step_up_5us"] == pytest.approx(4.0, abs=1e-3)
    assert cases[1]["placed"] == pytest.approx(4.8)


def test_step_names_carry_direction_and_offset():
    cases = ripple.read_cases(log(STEADY, "ripple_case step_down 1 2 1.5e+02 149.7"))
    assert cases[1]["name"] == "step_down_150us"


def test_a_run_without_the_steady_case_fails():
    with pytest.raises(ValueError):
        ripple.read_cases(log("ripple_case square_10khz 2.0e-3 3.5e-3"))


def test_a_garbled_case_line_fails():
    with pytest.raises(ValueError):
        ripple.read_cases(log(STEADY, "ripple_case square_10khz 2.0e-3"))
    with pytest.raises(ValueError):
        ripple.read_cases(log(STEADY, "ripple_case step_up 2.0e-3 3.0e-3 5.0"))
    with pytest.raises(ValueError):
        ripple.read_cases(log(STEADY, "ripple_case square_10khz 2.0e-3 late"))


def test_a_repeated_case_fails():
    with pytest.raises(ValueError):
        ripple.read_cases(log(STEADY, STEADY))


def test_a_case_without_periods_fails():
    edges = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3]
    cases = ripple.read_cases(log(STEADY, "ripple_case square_10khz 2.1e-3 2.4e-3"))
    with pytest.raises(ValueError):
        ripple.figures(ripple.rising_edges(clock(edges)), cases)


def test_a_steady_case_with_one_period_fails():
    edges = [0.5e-3, 1.0e-3, 1.5e-3]
    cases = ripple.read_cases(log("ripple_case steady_1v2 1.2e-3 1.6e-3", "ripple_case sine_30khz 1.0e-3 1.6e-3"))
    with pytest.raises(ValueError):
        ripple.figures(ripple.rising_edges(clock(edges)), cases)


def test_a_missing_or_garbled_clock_file_fails(tmp_path):
    with pytest.raises(OSError):
        ripple.read_clock(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0\n 1e-6 0.6 extra\n")
    with pytest.raises(ValueError):
        ripple.read_clock(str(garbled))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        ripple.read_clock(str(empty))


def test_the_clock_file_is_read_as_written(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text(" 0.000000e+00  0.000000e+00 \n 1.000000e-06  1.200000e+00 \n")
    assert ripple.read_clock(str(path)) == [(0.0, 0.0), (1e-6, 1.2)]

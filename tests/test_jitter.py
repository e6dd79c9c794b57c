# Jitter estimate arithmetic

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import jitter  # noqa: E402

PERIOD = 500e-6
COUNT = 670


def flat(low, high, density):
    return [low, high], [density, density]


# band integration

def test_white_band_is_density_times_width():
    # 1 uV/sqrt(Hz) from 0.1 Hz to 62.5 kHz holds 249.9998 uV rms
    frequencies, densities = flat(0.1, 62.5e3, 1e-6)
    variance = jitter.band_variance(frequencies, densities, 0.1, 62.5e3)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(62.5e3 - 0.1) * 1e-6, rel=1e-9)


def test_flicker_band_is_logarithmic():
    # a density of 10 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f) holds 1e-10 * ln(1e4) V^2 from 1 Hz to 10 kHz
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4]
    densities = [1e-5 / math.sqrt(f) for f in frequencies]
    variance = jitter.band_variance(frequencies, densities, 1.0, 1e4)
    assert variance == pytest.approx(1e-10 * math.log(1e4), rel=1e-3)


def test_band_outside_the_sweep_fails():
    frequencies, densities = flat(1.0, 1e3, 1e-6)
    with pytest.raises(ValueError):
        jitter.band_variance(frequencies, densities, 0.1, 1e3)


# accumulation over periods

def test_white_noise_adds_count_times():
    # independent periods: the interval's power is COUNT times one period's, within the dense grid and above it
    for high in (6 / PERIOD, 100 / PERIOD):
        frequencies, densities = flat(1e-3, high, 1e-6)
        single = jitter.band_variance(frequencies, densities, 1e-3, high)
        total = jitter.sum_variance(frequencies, densities, 1e-3, high, PERIOD, COUNT)
        print(f"white to {high:g} Hz: {total / single:.2f} times one period")
        assert total / single == pytest.approx(COUNT, rel=5e-3)


def test_slow_noise_adds_count_squared_times():
    # noise far below 1/(COUNT*PERIOD), 3 Hz here, is common to every period of the interval
    high = 0.02 / (COUNT * PERIOD)
    frequencies, densities = flat(1e-3, high, 1e-6)
    single = jitter.band_variance(frequencies, densities, 1e-3, high)
    total = jitter.sum_variance(frequencies, densities, 1e-3, high, PERIOD, COUNT)
    print(f"slow noise: {total / single:.0f} times one period")
    assert total / single == pytest.approx(COUNT ** 2, rel=5e-3)


def test_one_period_is_the_band():
    frequencies, densities = flat(0.1, 1e4, 1e-6)
    assert jitter.sum_variance(frequencies, densities, 0.1, 1e4, PERIOD, 1) == pytest.approx(
        jitter.band_variance(frequencies, densities, 0.1, 1e4), rel=1e-12)


# jitter from noise and slope

def test_jitter_is_noise_over_slope():
    # 250 uV at 625 V/s is 0.4 us a period, and white noise adds sqrt(670) times over the interval
    spectrum = flat(0.1, 62.5e3, 1e-6)
    result = jitter.estimate(spectrum, slope=625.0, period_s=PERIOD, count=COUNT, low=0.1, high=62.5e3)
    assert result["jitter"] == pytest.approx(0.4e-6, rel=1e-5)
    assert result["interval_jitter"] == pytest.approx(0.4e-6 * math.sqrt(COUNT), rel=5e-3)
    assert result["interval"] == pytest.approx(COUNT * PERIOD, rel=1e-12)


def test_independent_spectra_add_in_power():
    frequencies = [1.0, 10.0]
    combined = jitter.combine((frequencies, [3e-6, 3e-6]), (frequencies, [4e-6, 4e-6]))
    assert combined[1] == pytest.approx([5e-6, 5e-6], rel=1e-12)
    with pytest.raises(SystemExit):
        jitter.combine((frequencies, [3e-6, 3e-6]), ([1.0, 20.0], [4e-6, 4e-6]))


def test_sweep_short_of_the_band_fails():
    spectrum = flat(1.0, 62.5e3, 1e-6)
    with pytest.raises(SystemExit):
        jitter.estimate(spectrum, slope=625.0, period_s=PERIOD)
    with pytest.raises(SystemExit):
        jitter.estimate(flat(0.1, 1e5, 1e-6), slope=0.0, period_s=PERIOD)


# missing or garbled inputs

def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e-01 2.0e-06 \n 1.0e+00 1.5e-06 \n")
    assert jitter.read_spectrum(str(path)) == ([0.1, 1.0], [2e-6, 1.5e-6])


@pytest.mark.parametrize("text", [
    "",
    " 1.0e-01 2.0e-06 \n",
    " 1.0e-01 2.0e-06 \n 1.0e+00 garbled \n",
    " 1.0e-01 2.0e-06 \n 1.0e+00 nan \n",
    " 1.0e-01 2.0e-06 \n 1.0e+00 0.0 \n",
    " 1.0e-01 2.0e-06 \n 1.0e+00 1.5e-06 3.0 \n",
    " 1.0e+00 2.0e-06 \n 1.0e-01 1.5e-06 \n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        jitter.read_spectrum(str(path))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SystemExit):
        jitter.read_spectrum(str(tmp_path / "absent.txt"))


def test_missing_or_garbled_figure_fails():
    assert jitter.bench.number({"trip": "0.2976"}, "trip") == pytest.approx(0.2976)
    for figures in ({}, {"trip": "0.29x"}, {"trip": "nan"}):
        with pytest.raises(SystemExit):
            jitter.bench.number(figures, "trip")


def test_operating_point_keeps_free_plain_nodes(tmp_path):
    # The supply is set by a source, the gate prime is a device's internal node and i(vdd) is a current: only
    # the ramp node is a free node voltage to start the noise run from.
    path = tmp_path / "op.raw"
    path.write_text("Title: op\nPlotname: Operating Point\nNo. Variables: 4\nNo. Points: 1\nVariables:\n"
                    "\t0\tv(vdd)\tvoltage\n\t1\tv(ramp)\tvoltage\n\t2\tv(n.x1.nsg13_lv_nmos#gp)\tvoltage\n"
                    "\t3\ti(vdd)\tcurrent\nValues:\n 0\t1.2\n\t0.2976\n\t0.3\n\t-1e-9\n")
    assert jitter.read_operating_point(str(path)) == [("ramp", pytest.approx(0.2976))]
    path.write_text("Title: op\nPlotname: Operating Point\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                    "\t0\tv(vdd)\tvoltage\n\t1\ti(vdd)\tcurrent\nValues:\n 0\t1.2\n\t-1e-9\n")
    with pytest.raises(SystemExit):
        jitter.read_operating_point(str(path))
    path.write_text("Title: op\nNo. Variables: 3\nVariables:\n\t0\tv(vdd)\tvoltage\nValues:\n 0\t1.2\n")
    with pytest.raises(SystemExit):
        jitter.read_operating_point(str(path))
    with pytest.raises(SystemExit):
        jitter.read_operating_point(str(tmp_path / "absent.raw"))


def test_noise_deck_starts_from_each_node_as_a_voltage(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = jitter.noise_deck(37, 1.2, str(tmp_path), [("ramp", 0.2976), ("x1.kick", 0.5)], "spectrum.txt",
                             0, 0.2976, (1, 1, 0))
    assert ".nodeset v(ramp)=0.2976\n" in deck
    assert ".nodeset v(x1.kick)=0.5\n" in deck
    assert ".nodeset ramp=" not in deck

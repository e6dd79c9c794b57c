"""EKV equations and the device fit."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import ekv  # noqa: E402
import fit  # noqa: E402

UT = ekv.thermal_voltage(37)


def test_weak_inversion_limit():
    print("checking the exponential limit below threshold")
    current = ekv.drain_current(0.0, 0.6, 0.35, 1.3, 200e-9, UT)
    expected = 200e-9 * math.exp((0.0 - 0.35) / (1.3 * UT))
    assert current == pytest.approx(expected, rel=0.01)


def test_strong_inversion_limit():
    print("checking the square law far above threshold")
    current = ekv.drain_current(1.5, 2.0, 0.35, 1.3, 200e-9, UT)
    expected = 200e-9 * ((1.5 - 0.35) / (2 * 1.3 * UT)) ** 2
    assert current == pytest.approx(expected, rel=0.05)


def test_gm_over_id_limits():
    print("checking gm/ID in weak and strong inversion")
    assert ekv.gm_over_id(1e-4, 1.3, UT) == pytest.approx(1 / (1.3 * UT), rel=0.01)
    assert ekv.gm_over_id(100, 1.3, UT) == pytest.approx(1 / (1.3 * UT * math.sqrt(1 + 5 + 100)), rel=1e-9)
    assert ekv.gm_over_id(100, 1.3, UT) < ekv.gm_over_id(1, 1.3, UT) < ekv.gm_over_id(0.01, 1.3, UT)


def test_vgs_inverts_current():
    print("checking that vgs_for inverts the saturation current")
    for ic in (0.01, 0.3, 5.0):
        vgs = ekv.vgs_for(ic, 0.35, 1.3, UT)
        assert ekv.drain_current(vgs, 1.0, 0.35, 1.3, 1.0, UT) == pytest.approx(ic, rel=1e-3)


def write_sweep(path, volts, current):
    lines = [" v-sweep v(g) i(vd)"] + [f" {v:.8e} {v:.8e} {-i:.8e}" for v, i in zip(volts, current)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("vt, n, ispec", [(0.35, 1.30, 200e-9), (0.20, 1.10, 500e-9)])
def test_fit_recovers_known_device(tmp_path, vt, n, ispec):
    print(f"fitting a synthetic transfer curve: VT {vt}, n {n}, I_spec {ispec}")
    volts = np.arange(0, 1.2, 0.005)
    current = fit.model_current(volts, vt, n, ispec, UT)
    write_sweep(tmp_path / "transfer.csv", volts, current)
    gates, read = fit.read_sweep(tmp_path / "transfer.csv")
    found_vt, found_n, found_ispec, error = fit.fit_transfer(gates, read, UT)
    assert found_vt == pytest.approx(vt, abs=0.01)
    assert found_n == pytest.approx(n, rel=0.03)
    assert found_ispec == pytest.approx(ispec, rel=0.1)
    assert error < 0.01


def test_fit_recovers_lambda(tmp_path):
    print("fitting lambda from a synthetic output curve")
    drains = np.arange(0, 1.2, 0.01)
    current = np.array([ekv.drain_current(0.6, v, 0.35, 1.3, 200e-9, UT, lam=0.05) for v in drains])
    write_sweep(tmp_path / "output.csv", drains, current)
    found = fit.fit_lambda(*fit.read_sweep(tmp_path / "output.csv"))
    assert found == pytest.approx(0.05, rel=0.15)


def test_missing_sweep_fails(tmp_path):
    print("checking that a missing sweep file is refused")
    with pytest.raises(ValueError, match="missing"):
        fit.read_sweep(tmp_path / "absent.csv")


def test_garbled_sweep_fails(tmp_path):
    print("checking that a garbled sweep file is refused")
    path = tmp_path / "garbled.csv"
    path.write_text(" v-sweep v(g) i(vd)\n 0.0 0.0 1e-9\n 0.005 oops 2e-9\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        fit.read_sweep(path)
    path.write_text(" v-sweep v(g) i(vd)\n" + " 0.0 1e-9\n" * 20)
    with pytest.raises(ValueError, match="3 columns"):
        fit.read_sweep(path)

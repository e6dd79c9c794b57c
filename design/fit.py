#!/usr/bin/env python3
"""Fit threshold, slope factor, specific current and lambda of the swept devices to the EKV interpolation."""

import json
import math
import sys
from pathlib import Path

import numpy as np

import ekv
from sweep import CORNERS, DEVICES, LENGTH, VDS_SATURATION, WIDTH

CURRENT_RANGE = (3e-10, 2e-6)
SATURATION_RANGE = (0.4, 1.0)


def read_sweep(path):
    """Columns of an ngspice wrdata file: swept voltage and drain current, as magnitudes."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: sweep file missing; run design/sweep.py first")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, found {len(words)}")
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} rows")
    table = np.abs(np.array(rows))
    return table[:, 1], table[:, 2]


def model_current(vgs, vt, n, ispec, ut, vds=VDS_SATURATION):
    return np.array([ekv.drain_current(v, vds, vt, n, ispec, ut) for v in vgs])


def fit_transfer(vgs, current, ut):
    """Least squares on log current: (vt, n, ispec)."""
    keep = (current > CURRENT_RANGE[0]) & (current < CURRENT_RANGE[1])
    vgs, target = vgs[keep], np.log(current[keep])
    if len(vgs) < 10:
        raise ValueError("too few points inside the fitting range")

    def residual(params):
        vt, n, log_ispec = params
        return np.log(model_current(vgs, vt, n, math.exp(log_ispec), ut)) - target

    best = None
    for start in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6):
        found = _descend(residual, np.array([start, 1.3, math.log(1e-7)]))
        if best is None or found[1] < best[1]:
            best = found
    vt, n, log_ispec = best[0]
    error = float(np.sqrt(np.mean(residual(best[0]) ** 2)))
    return float(vt), float(n), float(math.exp(log_ispec)), error


def _descend(residual, params):
    """Levenberg-Marquardt from one starting point: (params, cost)."""
    damping = 1e-3
    cost = np.sum(residual(params) ** 2)
    for _ in range(200):
        base = residual(params)
        jacobian = np.empty((len(base), 3))
        for index, step in enumerate((1e-4, 1e-4, 1e-4)):
            moved = params.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - base) / step
        normal = jacobian.T @ jacobian
        trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ base)
        trial[1] = max(trial[1], 1.0)
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            settled = cost - trial_cost < 1e-12
            params, cost, damping = trial, trial_cost, damping / 3
            if settled:
                break
        else:
            damping *= 5
            if damping > 1e8:
                break
    return params, cost


def fit_lambda(vds, current):
    """Relative slope of ID over VDS in saturation."""
    keep = (vds >= SATURATION_RANGE[0]) & (vds <= SATURATION_RANGE[1])
    if keep.sum() < 5:
        raise ValueError("too few points in saturation")
    slope, intercept = np.polyfit(vds[keep], current[keep], 1)
    return float(slope / intercept)


def main(folder, out):
    folder = Path(folder)
    square = float(WIDTH.rstrip("u")) / float(LENGTH.rstrip("u"))
    table = {}
    for corner, (_, temp) in CORNERS.items():
        ut = ekv.thermal_voltage(temp)
        for device in DEVICES:
            vgs, current = read_sweep(folder / f"{device}_transfer_{corner}.csv")
            vt, n, ispec, error = fit_transfer(vgs, current / square, ut)
            vds, current_out = read_sweep(folder / f"{device}_output_{corner}.csv")
            lam = fit_lambda(vds, current_out)
            table[f"{device}_{corner}"] = {"vt": vt, "n": n, "ispec_square": ispec, "lambda": lam, "ut": ut,
                                           "temp": temp, "log_error": error}
            print(f"fit: {device} {corner}: VT {vt:.3f} V, n {n:.3f}, I_spec {ispec * 1e9:.1f} nA/square, "
                  f"lambda {lam:.3f} /V (L {LENGTH}), rms log error {error:.3f}", flush=True)
    Path(out).write_text(json.dumps(table, indent=2) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "../build/design", sys.argv[2] if len(sys.argv) > 2 else "../build/design/ekv_fit.json")

#!/usr/bin/env python3
"""Inversion coefficient, gm/ID and gate voltage of each reference and comparator device."""

import csv
import json
import sys
from pathlib import Path

import ekv

FIELDS = ["block", "device", "type", "current_na", "w_um", "l_um", "role"]


def read_devices(path):
    with open(path, newline="") as text:
        rows = list(csv.DictReader(line for line in text if not line.startswith("#")))
    if not rows or list(rows[0]) != FIELDS:
        raise ValueError(f"{path}: expected the columns {', '.join(FIELDS)}")
    for row in rows:
        for key in ("current_na", "w_um", "l_um"):
            row[key] = float(row[key])
    return rows


def table(devices, fits, corners=("typ", "slow_cold", "fast_hot")):
    lines = [f"{'block':14} {'device':8} {'type':6} {'I nA':>6} {'W/L um':>11} "
             + " ".join(f"{'IC ' + corner:>13}" for corner in corners) + f" {'gm/ID typ':>10} {'VGS typ':>8}  role"]
    for row in devices:
        ratio = row["w_um"] / row["l_um"]
        current = row["current_na"] * 1e-9
        coefficients = []
        for corner in corners:
            fit = fits[f"{row['type']}_{corner}"]
            coefficients.append(ekv.inversion_coefficient(current, fit["ispec_square"], ratio))
        typ = fits[f"{row['type']}_typ"]
        gm_id = ekv.gm_over_id(coefficients[0], typ["n"], typ["ut"])
        vgs = ekv.vgs_for(coefficients[0], typ["vt"], typ["n"], typ["ut"])
        lines.append(f"{row['block']:14} {row['device']:8} {row['type']:6} {row['current_na']:6.1f} "
                     f"{row['w_um']:5.2f}/{row['l_um']:<5.1f} " + " ".join(f"{ic:13.4f}" for ic in coefficients)
                     + f" {gm_id:10.1f} {vgs:8.3f}  {row['role']}")
    return lines


def main(fit_path, devices_path):
    fits = json.loads(Path(fit_path).read_text())
    print(f"sizing: EKV fit from {fit_path}, devices from {devices_path}")
    for line in table(read_devices(devices_path), fits):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sizing.py EKV_FIT.json DEVICES.csv")
    main(*sys.argv[1:])

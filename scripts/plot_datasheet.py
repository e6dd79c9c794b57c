# Datasheet plots

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = [("typ", "tt, 1.2 V, 37 C"), ("slow_cold", "ss, 1.08 V, 0 C, wcs"), ("fast_hot", "ff, 1.32 V, 70 C, bcs")]
PROCESSES = {"typ": "tt, typical R and C", "slow_cold": "ss, wcs R and C", "fast_hot": "ff, bcs R and C"}
SIZE = (5.0, 3.2)


def log_of(run, bench, corner):
    path = os.path.join(run, bench, corner, "command.log")
    if not os.path.exists(path):
        path = os.path.join(run, bench, corner, "run.log")
    if not os.path.exists(path):
        raise SystemExit(f"plot_datasheet: no log of {bench} at {corner} in {run}")
    with open(path) as handle:
        return handle.read()


def values(text, pattern):
    found = [(float(key), float(value)) for key, value in re.findall(pattern, text, re.MULTILINE)]
    if not found:
        raise SystemExit(f"plot_datasheet: no lines match {pattern}")
    return sorted(found)


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def period_against_temperature(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS:
        points = values(log_of(run, "drift", corner), r"^period_(-?[\d.]+) C = ([\d.]+) us")
        temperature, period = zip(*points)
        axes.plot(temperature, period, "o-", label=PROCESSES[corner])
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Period at code 16, 1.2 V (us)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "period_temperature.png")


def period_against_code(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS:
        points = values(log_of(run, "trim", corner), r"^period_code_(\d+) = ([\d.]+)")
        code, period = zip(*points)
        axes.plot(code, period, ".-", label=f"{corner} ({label})")
    axes.axhline(510, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Period (us)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "period_code.png")


def pulse_waveforms(run):
    path = os.path.join(run, "system", "typ", "system_waveforms.txt")
    if not os.path.exists(path):
        raise SystemExit(f"plot_datasheet: no {path}")
    data = np.loadtxt(path)
    time = data[:, 0]
    electrode, tissue, gate, enable = data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    # first pulse: the pass gate low after power-up, with a period before and the balance phase's start after
    on = (gate < 0.5 * gate.max()) & (time > 1e-3)
    if not on.any():
        raise SystemExit("plot_datasheet: the system run has no pulse")
    begin = np.argmax(on)
    end = begin + np.argmax(~on[begin:])
    start, stop = time[begin], time[end]
    window = (time > start - 1.0e-3) & (time < stop + 3.0e-3)
    milliseconds = (time[window] - start) * 1e3

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    upper.plot(milliseconds, electrode[window], label="ELECTRODE")
    upper.plot(milliseconds, tissue[window], label="tissue node")
    upper.set_ylabel("V")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    lower.plot(milliseconds, gate[window], label="pass gate (low is on)")
    lower.plot(milliseconds, enable[window], label="BAL_EN")
    lower.set_xlabel("Time from the pulse start (ms)")
    lower.set_ylabel("V")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    save(figure, "pulse.png")


def interval_over_samples(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, label) in enumerate(CORNERS):
        for offset, vdd in ((-0.12, "1.08"), (0.12, "1.32")):
            intervals = []
            for sample in range(1, 21):
                text = log_of(run, "model", f"{corner}_vdd_{vdd}_sample_{sample}")
                found = re.findall(r"^interval_ms = ([\d.]+)", text, re.MULTILINE)
                if len(found) != 1:
                    raise SystemExit(f"plot_datasheet: no interval_ms in the model run {corner} {vdd} V sample {sample}")
                intervals.append(float(found[0]))
            marker = "o" if vdd == "1.08" else "s"
            axes.plot([index + offset] * len(intervals), intervals, marker, markersize=3, alpha=0.7,
                      label=f"{vdd} V" if index == 0 else None, color="C0" if vdd == "1.08" else "C1")
    for limit in (300, 390):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([corner for corner, _ in CORNERS])
    axes.set_ylabel("Interval after trim (ms), model")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "interval_samples.png")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "paceguard", "spec")
    print(f"plot_datasheet: reading the sign-off run in {run}")
    period_against_temperature(run)
    period_against_code(run)
    pulse_waveforms(run)
    interval_over_samples(run)


if __name__ == "__main__":
    main()

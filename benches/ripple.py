"""Oscillator period under core supply ripple and steps"""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join("benches", "ripple.sp")
CLOCK = "ripple_clock.txt"
THRESHOLD = 0.5
REFERENCE = "steady_1v2"


def rising_edges(samples, threshold=THRESHOLD):
    """Times at which the clock rises through the threshold, interpolated between samples."""
    edges = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < threshold <= v1:
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def read_clock(path):
    """Time and voltage pairs from the deck's wrdata file."""
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected a time and a voltage, got {line.strip()!r}")
            samples.append((float(words[0]), float(words[1])))
    if len(samples) < 2:
        raise ValueError(f"{path}: no clock waveform")
    return samples


def read_cases(log):
    """Sections of the run, from the deck's ripple_case lines: name, start, end and, for a step, its offsets."""
    cases = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "ripple_case":
            continue
        if words[1] in ("step_up", "step_down"):
            if len(words) != 6:
                raise ValueError(f"a step case needs a start, an end and two offsets: {line.strip()!r}")
            start, end, offset, placed = (float(word) for word in words[2:])
            name = f"{words[1]}_{round(offset):d}us"
            cases.append({"name": name, "start": start, "end": end, "placed": placed})
        else:
            if len(words) != 4:
                raise ValueError(f"a case needs a start and an end: {line.strip()!r}")
            cases.append({"name": words[1], "start": float(words[2]), "end": float(words[3])})
    names = [case["name"] for case in cases]
    if REFERENCE not in names:
        raise ValueError("the run printed no steady 1.2 V case")
    if len(set(names)) != len(names):
        raise ValueError(f"case names repeat: {names}")
    return cases


def periods_in(edges, start, end):
    """Periods whose closing edge lies after start and no later than end."""
    return [edges[index] - edges[index - 1] for index in range(1, len(edges)) if start < edges[index] <= end]


def figures(edges, cases):
    """The steady period and each case's largest period change against it, in percent."""
    reference = next(case for case in cases if case["name"] == REFERENCE)
    steady = periods_in(edges, reference["start"], reference["end"])
    if len(steady) < 2:
        raise ValueError(f"the steady 1.2 V case holds {len(steady)} periods, not at least two")
    period = sum(steady) / len(steady)
    changes = {}
    for case in cases:
        if case["name"] == REFERENCE:
            continue
        periods = periods_in(edges, case["start"], case["end"])
        if not periods:
            raise ValueError(f"case {case['name']} holds no period")
        changes[case["name"]] = max(abs(value / period - 1) * 100 for value in periods)
    if not changes:
        raise ValueError("the run printed no ripple or step case")
    return period, changes


def main():
    folder = os.environ["SIGNOFF_DIR"]
    clock = os.path.join(folder, CLOCK)
    if os.path.exists(clock):
        os.remove(clock)
    print("ripple: running the deck through benches/rerun.py", file=sys.stderr, flush=True)
    result = subprocess.run([sys.executable, os.path.join(HERE, "rerun.py"), DECK], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ripple: the deck failed with {result.returncode}")

    print("ripple: reading the clock and the cases", file=sys.stderr, flush=True)
    cases = read_cases(result.stdout)
    edges = rising_edges(read_clock(clock))
    period, changes = figures(edges, cases)
    print(f"period_steady_us = {period * 1e6:.4f}")
    for case in cases:
        if "placed" in case:
            print(f"{case['name']}_placed_us = {case['placed']:.2f}")
    for name, change in changes.items():
        print(f"{name}_pct = {change:.4f}")
    print(f"period_change_pct = {max(changes.values()):.4f}")


if __name__ == "__main__":
    main()

"""Stalled-supply bench run"""

import os
import re
import subprocess
import sys

import rerun

FIGURES = ["stalled_on_us", "handover_overlap_mv", "driver_level_v", "detector_level_v", "levelshift_stim_na"]
STOP = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
RERUN = re.compile(r"^stalled_search: rerun: ")
ERROR = re.compile(r"^\s*(error\b|fatal\b)", re.IGNORECASE)
VALUE = re.compile(r"^([a-z_]+) = (\S+)\s*$")


def judge(log):
    """The figures and progress lines of one run's log, or SystemExit when the log gives no figure."""
    lines = log.splitlines()
    stops = sum(1 for line in lines if STOP.search(line) and "too small" in line.lower())
    reruns = sum(1 for line in lines if RERUN.match(line))
    errors = [line.strip() for line in lines if ERROR.match(line)]
    if errors:
        raise SystemExit(f"stalled: the run printed errors: {errors[:3]}")
    if stops != reruns:
        raise SystemExit(f"stalled: {stops} transients stopped but the search reran {reruns}")
    values = {}
    for line in lines:
        match = VALUE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise SystemExit(f"stalled: {match.group(1)} is printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"stalled: unreadable figure: {line.strip()}") from None
    absent = [name for name in FIGURES if name not in values]
    if absent:
        raise SystemExit(f"stalled: the run printed no {', '.join(absent)}")
    progress = [line.strip() for line in lines if line.startswith("stalled_search:")]
    return values, progress, reruns


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: stalled.py DECK")
    deck = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]

    # write the deck between the corner's header and netlist, with the kit cells that it uses
    head = [f"* {os.path.basename(deck)}, run through benches/stalled.py",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    body = rerun.deck_lines(deck)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    used = {words[-1] for words in (line.split() for line in body)
            if words and words[0][0].lower() == "x" and words[-1].startswith("sg13g2_")}
    missing = sorted(used - defined)
    if missing:
        path = os.path.join(folder, "stdcells.spice")
        with open(path, "w") as handle:
            handle.write(rerun.kit_cells(missing))
        head.append(f".include {path}")
    run = os.path.join(folder, "stalled.sp")
    with open(run, "w") as handle:
        handle.write("\n".join(head + body) + "\n")

    # run it, keep the whole log, and print the figures
    print(f"stalled: running {deck}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", run], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "stalled.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SystemExit(f"stalled: ngspice exited with {result.returncode}; see {folder}/stalled.log")
    values, progress, reruns = judge(log)
    for line in progress:
        print(line)
    print(f"reruns = {reruns}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()

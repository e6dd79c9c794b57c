"""Bench deck run with reruns after a simulator stop"""

import os
import re
import subprocess
import sys

# A stop on an all-NaN solution depends on where the time steps fall, so a rerun caps every transient's maximum
# step at a fraction of its output step and changes nothing else.
ATTEMPTS = [None, 0.9, 0.7]
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
REVERSAL = re.compile(r"time reversal .* in Icarus", re.IGNORECASE)
STOP_TIME = re.compile(r"timestep too small; time = (\S+)", re.IGNORECASE)
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRAN = re.compile(r"^(\s*tran\s+)(\S+)\s+(\S+)(.*)$", re.IGNORECASE)


def deck_lines(path):
    """The deck without its title line, with its includes made absolute."""
    folder = os.path.dirname(os.path.abspath(path))
    root = os.getcwd()
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {os.path.normpath(os.path.join(folder, words[1]))}"
        body.append(line.replace("$ROOT", root))
    return body


def kit_cells(names):
    """The .subckt blocks of the named cells from the kit's standard-cell netlist."""
    with open(STDCELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])) as handle:
        text = handle.read()
    blocks = {}
    for block in re.findall(r"^\.subckt\s.*?^\.ends.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL):
        blocks[block.split()[1]] = block
    absent = [name for name in names if name not in blocks]
    if absent:
        raise SystemExit(f"rerun: the kit has no cells {absent}")
    return "\n".join(blocks[name] for name in names) + "\n"


def with_max_step(lines, fraction):
    """Every tran line with its maximum step set to fraction times its output step."""
    if fraction is None:
        return lines
    changed = []
    for line in lines:
        match = TRAN.match(line)
        if match:
            start, step, stop, rest = match.groups()
            extra = rest.split()
            if extra:
                raise SystemExit(f"rerun: a tran line already names a start or a maximum step: {line.strip()}")
            value = float(step.lower().replace("u", "e-6").replace("n", "e-9").replace("m", "e-3"))
            line = f"{start}{step} {stop} 0 {value * fraction:.6g}"
        changed.append(line)
    return changed


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: rerun.py DECK")
    deck = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    head = [f"* {os.path.basename(deck)}, run through benches/rerun.py",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    body = deck_lines(deck)
    # copy the kit's cells that the deck uses and the netlist lacks, as signoff adds them to a deck's cells
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    used = {words[-1] for words in (line.split() for line in body)
            if words and words[0][0].lower() == "x" and words[-1].startswith("sg13g2_")}
    missing = sorted(used - defined)
    if missing:
        path = os.path.join(folder, "stdcells.spice")
        with open(path, "w") as handle:
            handle.write(kit_cells(missing))
        head.append(f".include {path}")
    if not any(TRAN.match(line) for line in body):
        raise SystemExit(f"rerun: {deck} has no tran line")

    for number, fraction in enumerate(ATTEMPTS):
        setting = "as written" if fraction is None else f"maximum step {fraction} of each transient's output step"
        print(f"rerun: attempt {number + 1} of {deck}, {setting}", file=sys.stderr, flush=True)
        run = os.path.join(folder, f"attempt{number + 1}.sp")
        with open(run, "w") as handle:
            handle.write("\n".join(head + with_max_step(body, fraction)) + "\n")
        result = subprocess.run(["ngspice", "-b", run], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, f"attempt{number + 1}.log"), "w") as handle:
            handle.write(log)
        if STOPPED.search(log):
            where = STOP_TIME.search(log)
            at = f" at {where.group(1).rstrip(',')} s" if where else ""
            print(f"rerun: attempt {number + 1} stopped on a NaN in the device models{at}", file=sys.stderr)
            continue
        # d_cosim cannot take Icarus back in time when ngspice rejects a step, so the logic's state is unsure
        if REVERSAL.search(log):
            print(f"rerun: attempt {number + 1} stepped back in time across the Icarus logic", file=sys.stderr)
            continue
        if result.returncode != 0:
            sys.stdout.write(log)
            raise SystemExit(f"rerun: ngspice exited with {result.returncode} on attempt {number + 1}")
        sys.stdout.write(log)
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise SystemExit(f"rerun: attempt {number + 1} ran through but printed errors: {errors[:3]}")
        print(f"reruns = {number}")
        print(f"setting of the run that gave the figures: {setting}")
        return
    raise SystemExit(f"rerun: all {len(ATTEMPTS)} attempts of {deck} stopped or stepped back across the logic")


if __name__ == "__main__":
    main()

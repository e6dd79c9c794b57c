"""Stock OpenROAD flow of the interval logic"""

import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "pg_logic", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "pg_logic"
CORNERS = ("slow", "fast")
CORES = 2

# The deck's global density rules, which its densityRules switch turns off. They are judged on the finished chip
# after fill, not on one block inside it, so they are counted and printed apart from the violations.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}


class FlowError(Exception):
    pass


def corner_slacks(path):
    """Worst setup and hold slack at each corner, from the flow's own corner report."""
    if not os.path.isfile(path):
        raise FlowError(f"no corner report {path}")
    slacks = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 4 or words[0] not in ("setup", "hold") or words[1] not in CORNERS:
                raise FlowError(f"unreadable line in {path}: {line.strip()}")
            try:
                slacks[(words[0], words[1])] = float(words[2])
            except ValueError:
                raise FlowError(f"unreadable slack in {path}: {line.strip()}") from None
    absent = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
              if (check, corner) not in slacks]
    if absent:
        raise FlowError(f"{path} gives no slack for {', '.join(absent)}")
    return slacks


def metrics(path, names):
    """Named figures from one of the flow's metrics files."""
    if not os.path.isfile(path):
        raise FlowError(f"no metrics file {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics file {path}: {error}") from None
    values = {}
    for name in names:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path} has no number for {name}")
        values[name] = value
    return values


def whole(value, name):
    """A count from a metrics file, which must be a whole number."""
    if float(value) != int(value) or value < 0:
        raise FlowError(f"{name} is not a count: {value}")
    return int(value)


def drc_counts(database, count_report):
    """KLayout markers by rule, checked against the flow's own count of them."""
    for path in (database, count_report):
        if not os.path.isfile(path):
            raise FlowError(f"no DRC report {path}")
    try:
        items = ElementTree.parse(database).getroot().find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database {database}: {error}") from None
    if items is None:
        raise FlowError(f"DRC database {database} has no items section")
    counts = {}
    for item in items.iter("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError(f"DRC marker without a rule in {database}")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    with open(count_report) as handle:
        text = handle.read().strip()
    if not text.isdigit():
        raise FlowError(f"unreadable DRC count in {count_report}: {text!r}")
    if int(text) != sum(counts.values()):
        raise FlowError(f"{count_report} counts {text} markers but {database} holds {sum(counts.values())}")
    return counts


def run_flow(work, log):
    """Run the stock flow to the final layout and its DRC, and return the seconds it took."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(log, "w") as handle:
        for target in ("finish", "drc"):
            print(f"logic_flow: make {target}", flush=True)
            result = subprocess.run(command + [target], stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"make {target} exited {result.returncode}, see {log}")
    return time.monotonic() - start


def main():
    # make a run folder of its own
    if os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "logic_flow")
    else:
        work = os.path.join(ROOT, "build", "logic_flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    print(f"logic_flow: running the flow in {work}", flush=True)

    seconds = run_flow(work, os.path.join(work, "flow.log"))
    print(f"logic_flow: flow took {seconds:.0f} s", flush=True)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    if not os.path.isfile(os.path.join(results, "6_final.odb")):
        raise FlowError(f"the flow left no 6_final.odb in {results}")

    # read the final timing at each corner
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    setup = min(slacks[("setup", corner)] for corner in CORNERS)
    hold = min(slacks[("hold", corner)] for corner in CORNERS)
    final = metrics(os.path.join(logs, "6_report.json"), ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for name, worst in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(final[name] - worst) > 1e-3:
            raise FlowError(f"corner report gives {worst} ns but the flow's {name} is {final[name]} ns")

    # count what the router and DRC left
    route = metrics(os.path.join(logs, "5_2_route.json"),
                    ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    if not os.path.isfile(os.path.join(reports, "5_route_drc.rpt")):
        raise FlowError(f"no router DRC report in {reports}")
    drc = drc_counts(os.path.join(reports, "6_drc.lyrdb"), os.path.join(reports, "6_drc_count.rpt"))
    density = sum(count for rule, count in drc.items() if rule in DENSITY_RULES)
    layout = sum(count for rule, count in drc.items() if rule not in DENSITY_RULES)
    for rule, count in sorted(drc.items()):
        kind = "density rule, not counted" if rule in DENSITY_RULES else "counted"
        print(f"logic_flow: DRC {rule}: {count} ({kind})")
    router, antenna = (whole(route[name], name) for name in
                       ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"))

    # print the figures
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"router_violations = {router:d}")
    print(f"antenna_nets = {antenna:d}")
    print(f"drc_violations = {layout:d}")
    print(f"density_violations = {density:d}")
    print(f"route_violations = {router + antenna + layout:d}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)

"""Model bench: block figures, trim and interval"""

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import period  # noqa: E402
import trim  # noqa: E402
from rerun import kit_cells  # noqa: E402

TEST_TEMP = 37.0
TEST_VDD = 1.2
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_inv_1"]
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
OPERATING_POINT_STOPPED = re.compile(r"doAnalyses: (DC|AC|OP):\s+Timestep too small", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# A stop on an all-NaN solution depends on where the time steps fall, so a rerun caps the transient's maximum
# step and changes nothing else.
ATTEMPTS = [None, 0.9e-6, 0.7e-6]
SETTLE = 8e-6

CIRCUIT = """\
* trim code, DC levels through the kit's buffers
{trim_sources}
{trim_drivers}
xcore vdd 0 trim0 trim1 trim2 trim3 trim4 clk ready pg_osc_core

* clock pins of the period counter and sequencer
{clock_pins}
cwire_clk clk 0 20f

* Hold the ramp through 1 Ohm for the DC, AC and forced-ramp runs, and let it go by raising the resistor to
* 1e15 Ohm, which leaves 0.3 fA against the nanoamp ramp current.
rforce xcore.ramp force 1
vforce force 0 dc 0 ac 1 pwl(0 0 1 0)

* Keep the steps short from the moment the comparator output starts to rise until the reset has ended, on a node
* of its own that loads nothing, because a long step across these edges can turn the solution into NaN.
bpace pace 0 v = max(min((v(xcore.cmp)/max(v(vdd), 0.1) - 0.08)*50, 1), max(min((0.8 - v(xcore.xramp.slow)/max(v(vdd), 0.1))*20, 1), 0)) * sin(6.2832e6*time)
cpace pace 0 1p

* tie for the comparator's offset, open except in its own sweep
rbalance xcore.xcomparator.stage1 balance 1e15
vbalance balance xcore.xcomparator.mirror dc 0
"""

CAPACITANCE = """\
ac lin 1 10 10
let capacitance = -imag(i(vforce)) / (2 * pi * 10)
echo "capacitance_{name} = $&capacitance"
"""

# Start each operating point near the running reference, with the start-up and brown-out nodes at their running
# levels: kick, ok, delay and READY at VDD, vdd_low and settled at VSS. From ngspice's default guess the operating
# point can land in a partly started reference with the threshold near 0.1 V, and the clock is then high from the
# start. These levels let Newton reach the operating point on more samples.
NODESET = """\
.nodeset v(xcore.pbias)={pbias:.3f} v(xcore.xbias.nbias)=0.15 v(xcore.vth)=0.3 v(xcore.xbias.sense)=0.13
+ v(xcore.xbias.ptat)=0.08 v(xcore.xbias.kick)={vdd:.3f} v(xcore.xbias.ok)={vdd:.3f} v(xcore.xbias.delay)={vdd:.3f}
+ v(ready)={vdd:.3f} v(xcore.xbias.vdd_low)=0 v(xcore.xbias.settled)=0
"""

# Settling run: the same circuit powered up by a 100 us VDD ramp, as in the startup bench, with the ramp held at VSS
# through rforce so that the oscillator stays still, run 1.2 ms (READY rises by 0.53 ms at slow_cold) and written
# over its last 10 us. Where Newton, gmin stepping and source stepping all fail from a few nodesets, ngspice falls
# back to a 10 us transient of its own from zero, which left the start-up and brown-out nodes partly charged on some
# samples, so a view that gives no figure is run again with every node set from this run (design notes, "Model
# bench without a figure at fast_hot").
SETTLE_CONTROL = """\
.control
option temp = {temp}
{code_levels}
set filetype = ascii
tran 5u 1.2m 1.19m
write {folder}/{view}_settled.raw
.endc
.end
"""

# With every node set, ngspice's fallback transient starts from the settled levels rather than from zero, and runs
# 3 ms in 1 us steps rather than 10 us, so that an operating point that Newton, gmin stepping and source stepping
# all miss relaxes to the running state. From zero, its hard start stopped on the all-NaN solution.
OPTRAN = "optran 1 1 1 1u 3m 0"

CONTROL = """\
.control
option temp = {temp}
alter vdd dc = {vdd}
{optran}


* Run the DC sweeps at code 0, because with some codes the operating point at 0 C falls back to a transient
* one that costs seconds. The forced ramp makes the code matter only through the switches' leakage.
{code_levels_statics}

* Threshold with the ramp near VSS. The first operating point can land in a partly started state of the
* self-biased reference, which the next sweep point leaves, so the threshold is read at the third point.
dc vforce 0 4m 2m
let vth_start = v(xcore.vth)[2]
let vth_settled = v(xcore.vth)[1]
let vth_moved = abs(vth_start - vth_settled)
echo "threshold_moved = $&vth_moved"
let top = vth_start - 3m
let step = vth_start / 15
let high = vth_start + 10m
let middle = vth_start / 2
let near_low = vth_start * 0.05
let near_high = vth_start - 15m
set top = $&top
set step = $&step
set high = $&high
set middle = $&middle
set near_low = $&near_low
set near_high = $&near_high
set vth_start = $&vth_start

* ramp current and threshold over the swing
dc vforce 0 $top $step
wrdata {folder}/{view}_current.txt i(vforce) v(xcore.vth)
let current_top = i(vforce)[length(i(vforce)) - 1]
set current_top = $&current_top

* Comparator offset: with the first stage's output tied to its mirror node through 1 Ohm, the current between
* them is the input pair's imbalance, which crosses zero smoothly at the offset. A sweep through the free trip
* point leaves unconverged points that cost seconds each. The sweep starts from VSS, far from the trip: a fresh
* operating point near the trip failed on a typ sample in Newton, gmin stepping, source stepping and ngspice's
* fallback transient alike, while each point of a sweep starts from the one before it.
alter rbalance = 1
dc vforce 0 $high 2m
wrdata {folder}/{view}_offset.txt v(xcore.ramp) v(xcore.vth) i(vbalance)
alter rbalance = 1e15

* ramp capacitance of code 0 and of the whole array at mid-swing, and of code 0 near both ends of the swing
alter vforce dc = $middle
{code_levels_statics}
{capacitance_code0}
{code_levels_full}
{capacitance_full}
{code_levels_statics}
alter vforce dc = $near_low
{capacitance_low}
alter vforce dc = $near_high
{capacitance_high}

* the code in use near the top of the swing, for the forced ramp's slope
{code_levels}
{capacitance_top}
set capacitance_top = $&capacitance

* Force the ramp at its own slope from 15 mV below the threshold up to the clock edge, then let it go, so the
* reset and everything after it are the free core.
let slope = $current_top / $capacitance_top
let approach = $near_high
let finish = approach + slope
echo "slope = $&slope"
echo "approach = $&approach"
alter @vforce[pwl] = [ 0 $&approach 1 $&finish ]
let half = {vdd} / 2
set half = $&half
save v(clk) v(xcore.ramp) v(xcore.xramp.reset)
stop when v(clk) > $half
tran 1u {tstop}{max_step}
alter rforce = 1e15
delete all
stop when v(xcore.xramp.reset) > $half
resume
delete all
stop when v(xcore.xramp.reset) < $half
resume
meas tran clock_first when v(clk)=$half rise=1
meas tran release when v(xcore.xramp.reset)=$half fall=1
let settle = release + {settle}
set settle = $&settle
delete all
stop when time > $settle
resume
meas tran ramp_settled find v(xcore.ramp) at=$settle
echo "clock_first = $&clock_first"
echo "release = $&release"
echo "ramp_settled = $&ramp_settled"
{tester_period}
rusage time
.endc
.end
"""

TESTER_PERIOD = """\
* one whole period of the free core, as the tester times it on the BALANCE pin
delete all
stop when v(clk) > $half
resume
meas tran clock_second when v(clk)=$half rise=2
echo "clock_second = $&clock_second"
"""


def code_levels(code, vdd):
    period.check_code(code)
    return "\n".join(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(period.BITS))


def circuit(view, folder, supply):
    trim_sources = "\n".join(f"vtrim{bit} level{bit} 0 dc 0" for bit in range(period.BITS))
    trim_drivers = "\n".join(f"xdrive{bit} trim{bit} level{bit} vdd 0 sg13g2_buf_1" for bit in range(period.BITS))
    clock_pins = "\n".join(f"xclock_pin{pin} pin{pin} clk vdd 0 sg13g2_inv_1" for pin in range(1, 16))
    return [f"* PaceGuard model block figures, {view} view",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.join(folder, 'stdcells.spice')}",
            f".include {os.path.join(HERE, '..', 'spice', 'pg_osc_core.spice')}",
            "",
            f"vdd vdd 0 {supply}",
            CIRCUIT.format(trim_sources=trim_sources, trim_drivers=trim_drivers, clock_pins=clock_pins)]


def settle_deck(view, temp, vdd, folder):
    # The pacing sources only cost steps here, since the ramp is held.
    lines = "\n".join(circuit(view, folder, f"pwl(0 0 100u {vdd})")).splitlines()
    lines = [line for line in lines if not line.startswith(("bpace", "cpace"))]
    return "\n".join(lines) + "\n" + SETTLE_CONTROL.format(
        temp=temp, code_levels=code_levels(0, vdd), folder=folder, view=view)


def last_point(path):
    """Node voltages at the last point of an ascii raw file, without the devices' internal nodes and the nodes that
    a source sets"""
    if not os.path.exists(path):
        raise ValueError(f"{path} was not written")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
        variables = [lines[names + 1 + index].split() for index in range(count)]
        data = [line.split()[-1] for line in lines[values + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not a raw file that parses") from None
    if any(len(words) < 3 for words in variables) or not data or len(data) % count:
        raise ValueError(f"{path} holds {len(data)} values, not whole points of {count} variables")
    try:
        numbers = [float(word) for word in data[-count:]]
    except ValueError:
        raise ValueError(f"{path} has a value that does not parse") from None
    fixed = {"vdd", "force", "balance"} | {f"level{bit}" for bit in range(period.BITS)}
    nodes = []
    for words, value in zip(variables, numbers):
        name = words[1]
        bare = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if words[2] == "voltage" and "#" not in bare and bare.lower() not in fixed:
            nodes.append((bare, value))
    if not nodes or not all(math.isfinite(value) for _, value in nodes):
        raise ValueError(f"{path} holds no finite node voltages")
    return nodes


def nodesets(nodes, digits=9):
    """.nodeset lines that start each node at its voltage"""
    return [f".nodeset v({name})={value:.{digits}g}" for name, value in nodes]


def settled_nodes(view, temp, vdd, folder):
    """Node voltages of the running reference at the view's temperature and supply, or None where the settling run
    stopped"""
    path = os.path.join(folder, f"{view}_settle.sp")
    with open(path, "w") as handle:
        handle.write(settle_deck(view, temp, vdd, folder))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if STOPPED.search(log) or result.returncode != 0:
        print(f"model: the {view} view's settling run stopped; its operating points start from a few nodesets",
              file=sys.stderr)
        return None
    try:
        nodes = last_point(os.path.join(folder, f"{view}_settled.raw"))
    except ValueError as error:
        print(f"model: the {view} view's settling run gave no node voltages ({error}); its operating points start "
              "from a few nodesets", file=sys.stderr)
        return None
    print(f"model: the {view} view's operating points start from {len(nodes)} settled node voltages", file=sys.stderr)
    return nodes


def deck(view, temp, vdd, code, tester, folder, max_step, settled=None):
    head = circuit(view, folder, "dc 1.2")
    if settled:
        head.append("\n".join(nodesets(settled)))
    else:
        head.append(NODESET.format(pbias=vdd - 0.3, vdd=vdd))
    control = CONTROL.format(
        temp=temp, vdd=vdd, code_levels_statics=code_levels(0, vdd), folder=folder, view=view,
        code_levels_full=code_levels(period.CODES - 1, vdd), code_levels=code_levels(code, vdd), tstop="3m",
        **{f"capacitance_{name}": CAPACITANCE.format(name=name).rstrip() for name in ("code0", "full", "low", "high", "top")},
        max_step="" if max_step is None else f" 0 {max_step:.3g}",
        settle=f"{SETTLE * 1e6:g}u", tester_period=TESTER_PERIOD if tester else "",
        optran=OPTRAN if settled else "")
    return "\n".join(head) + "\n" + control


def read_rows(path, count):
    """Rows of a wrdata file as the sweep value followed by each vector's value"""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise SystemExit(f"model: {path} has a row of {len(words)} columns, not {2 * count}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SystemExit(f"model: {path} has a row that does not parse: {line.strip()}") from None
            rows.append((values[0],) + tuple(values[2 * column + 1] for column in range(count)))
    if len(rows) < 2:
        raise SystemExit(f"model: {path} holds {len(rows)} rows")
    return rows


def number(figures, name):
    if name not in figures:
        raise SystemExit(f"model: the deck printed no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise SystemExit(f"model: {name} = {figures[name]} does not parse") from None
    if not math.isfinite(value):
        raise SystemExit(f"model: {name} = {figures[name]} is not finite")
    return value


def ramp_current(rows):
    """Ramp current and threshold over the swing: the current is the mean weighted by the time spent at each
    level, and the threshold is read at the top of the sweep, next to the trip"""
    # Drop a first point left in a partly started state of the reference, which shows as a threshold away from
    # the rest of the sweep.
    if abs(rows[0][2] - rows[1][2]) > 1e-3:
        rows = rows[1:]
    thresholds = sorted(row[2] for row in rows)
    middle = thresholds[len(thresholds) // 2]
    if any(abs(row[2] - middle) > 1e-3 for row in rows):
        raise SystemExit("model: the threshold moves by more than 1 mV over the ramp current sweep")
    levels = [row[0] for row in rows]
    currents = [row[1] for row in rows]
    if min(currents) <= 0 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise SystemExit("model: the ramp current sweep is not a rising sweep of positive currents")
    inverse = sum((b - a) * (1 / ia + 1 / ib) / 2
                  for a, b, ia, ib in zip(levels, levels[1:], currents, currents[1:]))
    return (levels[-1] - levels[0]) / inverse, rows[-1][2], currents[0]


def comparator_offset(rows):
    """Ramp minus threshold where the first stage's imbalance current crosses zero"""
    for previous, row in zip(rows, rows[1:]):
        if (previous[3] > 0) != (row[3] > 0):
            before = previous[1] - previous[2]
            after = row[1] - row[2]
            share = previous[3] / (previous[3] - row[3])
            return before + share * (after - before)
    raise SystemExit("model: the comparator's imbalance current never crossed zero in the offset sweep")


def blocks(figures, folder, view, code):
    """Block figures of one view, and the transient's own timing"""
    current, threshold, current_bottom = ramp_current(read_rows(os.path.join(folder, f"{view}_current.txt"), 2))
    offset = comparator_offset(read_rows(os.path.join(folder, f"{view}_offset.txt"), 3))

    # Weight the bits 1 to 16 as drawn, from code 0 and the whole array's mean unit
    trimcap = period.Trimcap(code0=number(figures, "capacitance_code0"),
                             unit=(number(figures, "capacitance_full") - number(figures, "capacitance_code0"))
                             / (period.CODES - 1))
    middle = trimcap.capacitance(code)

    # Correct the mid-swing capacitance for the swing by Simpson's rule at code 0, the same for every code
    low = number(figures, "capacitance_low")
    swing = (low + number(figures, "capacitance_high") - 2 * trimcap.code0) / 6
    low_in_use = low + middle - trimcap.code0

    slope = number(figures, "slope")
    approach = number(figures, "approach")
    clock_first = number(figures, "clock_first")
    release = number(figures, "release")
    crossing = (threshold + offset - approach) / slope

    # The ramp dips as the reset switch lets go, and then rises by about 0.5 mV while the clock buffer's slow node
    # finishes charging through its 4 fF to the ramp, so its start is the level that its free slope extrapolates
    # back to at the release from 8 us later.
    start = number(figures, "ramp_settled") - current_bottom / low_in_use * SETTLE

    if number(figures, "threshold_moved") > 1e-3:
        raise SystemExit(f"model: the {view} view's threshold still moves by more than 1 mV near VSS")
    if not 0 < clock_first - crossing < 200e-6 or not 0 < release - clock_first < 200e-6:
        raise SystemExit(f"model: the {view} view's comparator or reset time is outside 0 to 200 us")
    figures_out = period.Blocks(capacitance=middle, swing=swing,
                                threshold=threshold, offset=offset, start=start, current=current,
                                comparator=clock_first - crossing, reset=release - clock_first)
    return figures_out, trimcap


def run_view(view, temp, vdd, code, tester, folder, settled=None):
    """Run one view's deck, with reruns after a stop, and return its printed figures, the setting of the run that
    gave them and the number of reruns"""
    for number, max_step in enumerate(ATTEMPTS):
        setting = "as written" if max_step is None else f"maximum step {max_step * 1e6:g} us"
        path = os.path.join(folder, f"{view}_attempt{number + 1}.sp")
        for name in ("current", "offset"):
            if os.path.exists(os.path.join(folder, f"{view}_{name}.txt")):
                os.remove(os.path.join(folder, f"{view}_{name}.txt"))
        with open(path, "w") as handle:
            handle.write(deck(view, temp, vdd, code, tester, folder, max_step, settled))
        print(f"model: {view} view, {temp:g} C, {vdd:g} V, code {code}, attempt {number + 1} ({setting})",
              file=sys.stderr, flush=True)
        started = time.process_time()
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(log)
        if OPERATING_POINT_STOPPED.search(log):
            # A smaller maximum step changes nothing in a DC or AC analysis's operating point.
            raise SystemExit(f"model: an operating point of the {view} view's attempt {number + 1} stopped in "
                             "ngspice's fallback transient")
        if STOPPED.search(log):
            print(f"model: {view} attempt {number + 1} stopped on a NaN in the device models", file=sys.stderr)
            continue
        if result.returncode != 0:
            raise SystemExit(f"model: ngspice exited with {result.returncode} on the {view} view, see {path[:-3]}.log")
        errors = [line.strip() for line in log.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed!" in line]
        if errors:
            raise SystemExit(f"model: the {view} view printed ngspice errors: {errors[:3]}")
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
        return figures, setting, number
    raise SystemExit(f"model: all {len(ATTEMPTS)} attempts of the {view} view stopped on a NaN")


def measure_view(view, temp, vdd, code, tester, folder):
    """One view's figures and block figures, first from the deck's few nodesets and, where that run gives no figure,
    again with every node set from a settling run; prints the reruns and whether the settled nodes were needed"""
    try:
        figures, setting, reruns = run_view(view, temp, vdd, code, tester, folder)
        found = blocks(figures, folder, view, code)
        settled = 0
    except SystemExit as failure:
        print(f"model: the {view} view gave no figure from the deck's nodesets ({failure}); running it again with "
              "every node set from a settling run", file=sys.stderr)
        nodes = settled_nodes(view, temp, vdd, folder)
        if nodes is None:
            raise SystemExit(f"model: the {view} view gave no figure, and its settling run gave no node voltages")
        figures, setting, reruns = run_view(view, temp, vdd, code, tester, folder, nodes)
        found = blocks(figures, folder, view, code)
        settled = 1
    print(f"{view}_reruns = {reruns}")
    print(f"{view}_settled = {settled}")
    return figures, setting, found


def print_blocks(view, figures):
    print(f"{view}_threshold_v = {figures.threshold:.6g}")
    print(f"{view}_offset_mv = {figures.offset * 1e3:.4g}")
    print(f"{view}_current_na = {figures.current * 1e9:.6g}")
    print(f"{view}_capacitance_pf = {figures.capacitance * 1e12:.6g}")
    print(f"{view}_start_mv = {figures.start * 1e3:.4g}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    with open(os.path.join(folder, "stdcells.spice"), "w") as handle:
        handle.write(kit_cells(KIT_CELLS))

    # the die as the tester sees it, code 16 at 37 C and 1.2 V
    figures, _, (test_blocks, _) = measure_view("test", TEST_TEMP, TEST_VDD, trim.MIDDLE, True, folder)
    test_period = number(figures, "clock_second") - number(figures, "clock_first")
    print_blocks("test", test_blocks)
    print(f"test_period_us = {test_period * 1e6:.6g}")
    print(f"test_model_period_us = {period.period(test_blocks) * 1e6:.6g}")

    # production trim, once per die
    refused = 0
    try:
        code, tc = trim.trim(test_period)
    except trim.OutOfReach as refusal:
        # A refused die is scrapped at test. Its interval at the nearest settings still shows how far out it is.
        print(f"model: the production trim refuses this die: {refusal}", file=sys.stderr)
        code, tc, refused = refusal.code, refusal.count, 1
    print(f"trim_refused = {refused}")
    print(f"target_ms = {trim.TARGET_INTERVAL * 1e3:.5g}")

    # the same die at the corner's temperature and supply
    figures, _, (corner_blocks, trimcap) = measure_view("corner", corner_temp, corner_vdd, code, False, folder)
    print_blocks("corner", corner_blocks)
    print(f"corner_code0_pf = {trimcap.code0 * 1e12:.6g}")
    print(f"corner_unit_ff = {trimcap.unit * 1e15:.5g}")

    period_s = period.period(corner_blocks)
    print(f"code = {code}")
    print(f"tc = {tc}")
    print(f"period_us = {period_s * 1e6:.6g}")
    print(f"ramp_us = {period.ramp_time(corner_blocks) * 1e6:.6g}")
    print(f"comparator_us = {corner_blocks.comparator * 1e6:.5g}")
    print(f"reset_us = {corner_blocks.reset * 1e6:.5g}")
    print(f"interval_ms = {period.interval(period_s, tc) * 1e3:.6g}")
    print(f"spacing_ms = {period.spacing(period_s, tc) * 1e3:.6g}")
    print(f"model: {time.process_time() - started + children_time():.1f} s of CPU", file=sys.stderr)


def children_time():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    main()

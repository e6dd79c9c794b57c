"""Jitter estimate from .noise"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so every figure printed here
# is an estimate: the noise of the comparator, the threshold and the ramp current is taken from .noise at the
# comparator's trip point and turned into timing through the ramp slope.

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bench  # noqa: E402
import period  # noqa: E402
import trim  # noqa: E402
from rerun import kit_cells  # noqa: E402

CODE = trim.MIDDLE
TERMINAL_COUNT = 670

# The decision averages the comparator's input over about its own delay, so the band is 1/(2 t_d). The delay
# budget of 8 us is shorter than the delay that the model bench measures, which widens the band and raises the
# estimate.
COMPARATOR_DELAY = 8e-6
BAND_HIGH = 1 / (2 * COMPARATOR_DELAY)

# Noise below 0.1 Hz wanders over more than about 30 intervals and is counted as drift, not jitter.
BAND_LOW = 0.1

# The ramp is forced through a 0 V source rather than the model bench's 1 Ohm, because that resistor's thermal
# noise current would swamp the nanoamp ramp current's own noise.
FORCE_LINE = "rforce xcore.ramp force 1"
FORCE_NOISELESS = "vsense xcore.ramp force dc 0"

# The probe weighs the first stage's imbalance current, the threshold and the ramp current, so that .noise keeps
# the correlation between them. The reference current's noise reaches the threshold and the ramp current alike
# and cancels in the period, and only a sum of both shows that.
PROBE = """\
* noise probe outside the core, weights set from the control section
vweight_balance weight_balance 0 dc 0
vweight_threshold weight_threshold 0 dc 0
vweight_ramp weight_ramp 0 dc 0
bprobe probe 0 v = v(weight_balance) * i(vbalance) + v(weight_threshold) * v(xcore.vth) + v(weight_ramp) * i(vsense)
"""

CONTROL = """\
.control
option temp = {temp}
alter vdd dc = {vdd}
{code_levels}
{optran}

* read the threshold past a partly started first point
dc vforce 0 4m 2m
let vth_start = v(xcore.vth)[2]
let high = vth_start + 10m
set high = $&high

* Find the trip point with the first stage tied to its mirror, sweeping from VSS so that each point near the trip
* starts from the one before it (design notes, "Model bench without a figure at fast_hot").
alter rbalance = 1
dc vforce 0 $high 2m
meas dc trip when i(vbalance)=0
echo "trip = $&trip"

* imbalance transconductance around the trip point
let trip_high = trip + 1m
let trip_low = trip - 1m
let approach = trip - 15m
set trip = $&trip
set trip_high = $&trip_high
set trip_low = $&trip_low
set approach = $&approach
alter vforce dc = $trip_high
op
let current_high = i(vbalance)
set current_high = $&current_high
alter vforce dc = $trip_low
op
let transconductance = ($current_high - i(vbalance)) / 2m
echo "transconductance = $&transconductance"

* operating point of the comparator's noise run
set filetype = ascii
alter vforce dc = $trip
op
write {folder}/jitter_trip_op.raw

* ramp current, threshold and capacitance 15 mV below the trip point, where the reset switch is off
alter rbalance = 1e15
alter vforce dc = $approach
op
echo "ramp_current = $&i(vsense)"
echo "threshold = $&v(xcore.vth)"
write {folder}/jitter_ramp_op.raw
ac lin 1 10 10
let capacitance = -imag(i(vsense)) / (2 * pi * 10)
echo "capacitance = $&capacitance"
rusage time
.endc
.end
"""

# ngspice refuses .noise under KLU, which the header sets, and Sparse needs about 30 s for this operating point
# from scratch, so each noise run starts from the first run's solution as .nodeset lines.
NOISE_CONTROL = """\
.control
option temp = {temp}
alter vdd dc = {vdd}
{code_levels}
alter rbalance = {balance}
alter vforce dc = {force}
alter vweight_balance dc = {weight_balance}
alter vweight_threshold dc = {weight_threshold}
alter vweight_ramp dc = {weight_ramp}
option sparse
noise v(probe) vforce dec {points} {low_hz:g} {high_hz:g}
setplot previous
wrdata {spectrum} onoise_spectrum
rusage time
.endc
.end
"""

NOISE_POINTS = 4
NOISE_LOW = BAND_LOW
NOISE_HIGH = 1e5


def netlist(folder, extra=()):
    circuit = bench.CIRCUIT
    if FORCE_LINE not in circuit:
        raise SystemExit(f"jitter: bench.py no longer forces the ramp with '{FORCE_LINE}'")
    circuit = circuit.replace(FORCE_LINE, FORCE_NOISELESS)
    trim_sources = "\n".join(f"vtrim{bit} level{bit} 0 dc 0" for bit in range(period.BITS))
    trim_drivers = "\n".join(f"xdrive{bit} trim{bit} level{bit} vdd 0 sg13g2_buf_1" for bit in range(period.BITS))
    clock_pins = "\n".join(f"xclock_pin{pin} pin{pin} clk vdd 0 sg13g2_inv_1" for pin in range(1, 16))
    lines = ["* PaceGuard jitter estimate, oscillator core at its trip point",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(folder, 'stdcells.spice')}",
             f".include {os.path.join(HERE, '..', 'spice', 'pg_osc_core.spice')}",
             "",
             "vdd vdd 0 dc 1.2",
             circuit.format(trim_sources=trim_sources, trim_drivers=trim_drivers, clock_pins=clock_pins),
             PROBE]
    return "\n".join(lines + list(extra)) + "\n"


def operating_deck(temp, vdd, folder, settled):
    """The operating points at and near the trip, each started from the settled node voltages of the model bench's
    settling run, since fresh operating points near the trip failed from ngspice's default guess"""
    return netlist(folder, bench.nodesets(settled)) + CONTROL.format(
        temp=temp, vdd=vdd, code_levels=bench.code_levels(CODE, vdd), folder=folder, optran=bench.OPTRAN)


def noise_deck(temp, vdd, folder, nodesets, spectrum, balance, force, weights):
    return netlist(folder, bench.nodesets(nodesets, 12)) + NOISE_CONTROL.format(
        temp=temp, vdd=vdd, code_levels=bench.code_levels(CODE, vdd), balance=balance, force=f"{force:.9g}",
        weight_balance=f"{weights[0]:.9g}", weight_threshold=f"{weights[1]:.9g}", weight_ramp=f"{weights[2]:.9g}",
        points=NOISE_POINTS, low_hz=NOISE_LOW, high_hz=NOISE_HIGH, spectrum=spectrum)


def read_operating_point(path):
    """Node voltages of an ascii raw file of one operating point, as the model bench reads its settling run"""
    try:
        return bench.last_point(path)
    except ValueError as error:
        raise SystemExit(f"jitter: {error}") from None


def read_spectrum(path):
    """Frequencies and output noise densities of a wrdata file"""
    if not os.path.exists(path):
        raise SystemExit(f"jitter: {path} was not written")
    frequencies = []
    densities = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise SystemExit(f"jitter: {path} has a row of {len(words)} columns, not 2")
            try:
                frequency, density = (float(word) for word in words)
            except ValueError:
                raise SystemExit(f"jitter: {path} has a row that does not parse: {line.strip()}") from None
            if not (math.isfinite(density) and density > 0):
                raise SystemExit(f"jitter: {path} has a noise density of {words[1]} at {words[0]} Hz")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise SystemExit(f"jitter: {path} does not hold a rising sweep of two or more frequencies")
    return frequencies, densities


def power_density(frequencies, densities, frequency):
    """Noise power density at one frequency, interpolated as a power law between sweep points"""
    if not frequencies[0] <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"{frequency:g} Hz is outside the noise sweep")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index] or index == len(frequencies) - 1:
            break
    low, high = frequencies[index - 1], frequencies[index]
    share = math.log(frequency / low) / math.log(high / low)
    density = math.exp((1 - share) * math.log(densities[index - 1]) + share * math.log(densities[index]))
    return density ** 2


def dirichlet_squared(frequency, period_s, count):
    """Power gain of the sum of count samples one period apart"""
    below = math.sin(math.pi * frequency * period_s)
    if abs(below) < 1e-12:
        return float(count * count)
    return (math.sin(math.pi * frequency * count * period_s) / below) ** 2


def trapezoid(points, function):
    return sum((b - a) * (function(a) + function(b)) / 2 for a, b in zip(points, points[1:]))


def log_grid(low, high, per_decade=100):
    steps = max(1, math.ceil(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (index / steps) for index in range(steps + 1)]


def band_variance(frequencies, densities, low, high):
    """Noise power from low to high"""
    return trapezoid(log_grid(low, high), lambda f: power_density(frequencies, densities, f))


def sum_variance(frequencies, densities, low, high, period_s, count):
    """Power of the sum of count decisions one period apart, for noise from low to high.

    Noise far below 1/(count*period) is common to every period and adds count**2 times, noise well above
    1/period is independent from period to period and adds count times. The sum's power gain is followed on a
    grid fine enough for its lobes up to eight periods' frequency, and its mean, count, is used above that.
    """
    if count == 1:
        return band_variance(frequencies, densities, low, high)
    dense_top = min(high, 8 / period_s)
    step = 1 / (16 * count * period_s)
    linear = [low + index * step for index in range(int((dense_top - low) / step) + 1)]
    grid = sorted(set(linear + log_grid(low, dense_top) + [dense_top]))
    total = trapezoid(grid, lambda f: power_density(frequencies, densities, f)
                      * dirichlet_squared(f, period_s, count))
    if high > dense_top:
        total += count * band_variance(frequencies, densities, dense_top, high)
    return total


def run_deck(name, text, folder, solver):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"jitter: running {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SystemExit(f"jitter: ngspice exited with {result.returncode}, see {path[:-3]}.log")
    if bench.STOPPED.search(log):
        raise SystemExit(f"jitter: ngspice stopped, see {path[:-3]}.log")
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed!" in line]
    if errors:
        raise SystemExit(f"jitter: {name} printed ngspice errors: {errors[:3]}")
    solvers = re.findall(r"Using (\S+) .*as Direct Linear Solver", log)
    if not solvers or solvers[-1] != solver:
        raise SystemExit(f"jitter: {name} did not end on {solver} (solvers in its log: {solvers})")
    figures = {}
    for line in log.splitlines():
        match = bench.FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def noise_run(name, temp, vdd, folder, operating_point, balance, force, weights):
    spectrum = os.path.join(folder, f"{name}.txt")
    if os.path.exists(spectrum):
        os.remove(spectrum)
    nodesets = read_operating_point(operating_point)
    run_deck(name, noise_deck(temp, vdd, folder, nodesets, spectrum, balance, force, weights), folder, "SPARSE")
    return read_spectrum(spectrum)


def combine(comparator, threshold):
    """One spectrum of two independent ones on the same frequencies"""
    if comparator[0] != threshold[0]:
        raise SystemExit("jitter: the two noise runs do not share their frequencies")
    return comparator[0], [math.hypot(a, b) for a, b in zip(comparator[1], threshold[1])]


def estimate(spectrum, slope, period_s, count=TERMINAL_COUNT, low=BAND_LOW, high=BAND_HIGH):
    """Noise at the ramp in volts, period and interval jitter in seconds, from a density in V/sqrt(Hz)"""
    frequencies, densities = spectrum
    if slope <= 0 or period_s <= 0:
        raise SystemExit("jitter: the ramp slope or the period is zero or negative")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high:
        raise SystemExit(f"jitter: the noise sweep does not cover {low:g} Hz to {high:g} Hz")
    noise = math.sqrt(band_variance(frequencies, densities, low, high))
    interval_noise = math.sqrt(sum_variance(frequencies, densities, low, high, period_s, count))
    return dict(noise=noise, jitter=noise / slope, interval_jitter=interval_noise / slope,
                interval=count * period_s)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    with open(os.path.join(folder, "stdcells.spice"), "w") as handle:
        handle.write(kit_cells(bench.KIT_CELLS))

    # trip point, slope and operating points on KLU
    settled = bench.settled_nodes("jitter", temp, vdd, folder)
    if settled is None:
        raise SystemExit("jitter: the settling run gave no node voltages")
    figures = run_deck("jitter_operating", operating_deck(temp, vdd, folder, settled), folder, "KLU")
    trip = bench.number(figures, "trip")
    transconductance = bench.number(figures, "transconductance")
    current = bench.number(figures, "ramp_current")
    threshold = bench.number(figures, "threshold")
    capacitance = bench.number(figures, "capacitance")
    if transconductance == 0 or current <= 0 or threshold <= 0 or capacitance <= 0:
        raise SystemExit("jitter: the transconductance, ramp current, threshold or capacitance is zero or negative")
    slope = current / capacitance
    period_s = threshold / slope

    # Take the comparator alone at its trip point. The tie keeps the first stage out of saturation, and the
    # threshold's own noise is cancelled in the probe so that the next run counts it once.
    comparator = noise_run("jitter_comparator", temp, vdd, folder, os.path.join(folder, "jitter_trip_op.raw"),
                           1, trip, (1 / transconductance, 1, 0))

    # Weigh the threshold against the ramp current 15 mV below the trip, where the reset switch is off. Above
    # 1/period the capacitor averages the ramp current's noise over the period, which this weighting does not
    # do, so that share is counted as if sampled and the estimate is high.
    reference = noise_run("jitter_reference", temp, vdd, folder, os.path.join(folder, "jitter_ramp_op.raw"),
                          1e15, trip - 15e-3, (0, 1, -threshold / current))

    result = estimate(combine(comparator, reference), slope, period_s)
    parts = {name: estimate(spectrum, slope, period_s)
             for name, spectrum in (("comparator", comparator), ("reference", reference))}

    # report, each figure an estimate
    print("jitter: estimates from .noise at the comparator's trip point, not a periodic noise analysis")
    print(f"threshold_v = {threshold:.6g}")
    print(f"slope_v_per_ms = {slope * 1e-3:.6g}")
    print(f"ramp_period_us = {period_s * 1e6:.6g}")
    print(f"band_khz = {BAND_HIGH * 1e-3:.4g}")
    for name, part in parts.items():
        print(f"{name}_noise_uv = {part['noise'] * 1e6:.4g}")
        print(f"{name}_interval_jitter_us = {part['interval_jitter'] * 1e6:.4g}")
    print(f"noise_uv = {result['noise'] * 1e6:.4g}")
    print(f"jitter_us = {result['jitter'] * 1e6:.4g}")
    print(f"interval_jitter_us = {result['interval_jitter'] * 1e6:.4g}")
    print(f"interval_jitter_pct = {100 * result['interval_jitter'] / result['interval']:.4g}")
    print(f"jitter: {time.process_time() - started + bench.children_time():.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()

"""Oscillator period and refractory interval"""

from dataclasses import dataclass

BITS = 5
CODES = 2 ** BITS
COUNT_BITS = 10
COUNT_LAST = 2 ** COUNT_BITS - 1

# The request path of rtl/pg_logic.sv adds four clock edges to the terminal count: two synchroniser stages, the
# edge that registers go and the edge that enters PULSE.
LATENCY = 4


@dataclass(frozen=True)
class Trimcap:
    """Ramp capacitance at code 0 and the mean capacitance that one unit of the array adds when its cell is on.

    At code 0 every cell is off. An off cell's switched plate follows the ramp, so its unit holds no charge and only
    its switch and plate wiring load the ramp; those loads, the base units, the array's ramp wiring and the gates
    and junctions of the other blocks on the ramp make up code0. Bit k holds 2**k units, and a code adds as many
    units as its value, each with its share of the switch loads that turning cells on adds and removes.
    """

    code0: float
    unit: float

    def capacitance(self, code):
        check_code(code)
        return self.code0 + code * self.unit


@dataclass(frozen=True)
class Blocks:
    """Block figures at one temperature and supply, in farads, volts, amperes and seconds.

    capacitance is the ramp capacitance of the code in use at mid-swing, and swing what the mean over the swing
    adds to it.
    """

    capacitance: float
    swing: float
    threshold: float
    offset: float
    start: float
    current: float
    comparator: float
    reset: float


def check_code(code):
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")


def effective_count(tc):
    """The count that the logic runs to for a terminal-count pin value"""
    if not isinstance(tc, int) or not 0 <= tc <= COUNT_LAST:
        raise ValueError(f"terminal count {tc!r} is not a {COUNT_BITS}-bit value")
    return COUNT_LAST if tc == 0 else tc


def ramp_time(blocks):
    capacitance = blocks.capacitance + blocks.swing
    return capacitance * (blocks.threshold + blocks.offset - blocks.start) / blocks.current


def period(blocks):
    return ramp_time(blocks) + blocks.comparator + blocks.reset


def interval(period_s, tc):
    return effective_count(tc) * period_s


def spacing(period_s, tc):
    return (effective_count(tc) + LATENCY) * period_s

"""Production trim"""

import math

from period import CODES, COUNT_LAST, check_code

MIDDLE = 16
NOMINAL_PERIOD = 510e-6
INTERVAL_MIN = 0.300
INTERVAL_MAX = 0.390

# The drift rows' worst extracted-core figures over the three corners, sign-off run of 2026-12-23: the period at
# 0 C and at 70 C over the period at 37 C, code 16, 1.2 V.
DRIFT_COLD = 1.0944
DRIFT_HOT = 0.9232

# A count at or below the last balance period would end the interval inside the balance phase of rtl/pg_logic.sv,
# where a request that is accepted cuts the balance short.
BALANCE_END = 82

# The interval may miss its target by at most this share before the terminal count's resolution uses up the
# budget kept for trim resolution and period prediction.
RESOLUTION = 0.005

# Period at each code against code 16, from the trim bench on the extracted core at typ with its holds and
# brown-out floor (signoff sim of 2026-12-24; periods in us, code 0 to 31). The tester has no other knowledge of
# the array.
TYPICAL_PERIODS_US = (
    362.304, 371.417, 380.686, 389.774, 399.237, 408.33, 417.596, 426.677,
    435.763, 444.863, 454.118, 463.19, 472.63, 481.72, 490.97, 500.05,
    509.59, 518.66, 527.91, 536.99, 546.42, 555.5, 564.73, 573.79,
    582.88, 591.94, 601.18, 610.24, 619.67, 628.74, 637.97, 647.05,
)
RATIOS = tuple(period / TYPICAL_PERIODS_US[MIDDLE] for period in TYPICAL_PERIODS_US)


class TrimError(ValueError):
    """A die that the production trim cannot set"""


class OutOfReach(TrimError):
    """A die whose interval no code and count bring near the target, with the nearest settings the tester could
    write"""

    def __init__(self, message, count, code=None):
        super().__init__(message)
        self.count = count
        self.code = code


def target_interval(cold=DRIFT_COLD, hot=DRIFT_HOT, low=INTERVAL_MIN, high=INTERVAL_MAX):
    """The 37 C interval that leaves the same share of margin to both limits at the ends of the temperature range.

    The interval at 0 C is t0 * cold and at 70 C t0 * hot, so equal margins high / (t0 * cold) = t0 * hot / low
    give t0 = sqrt(low * high / (cold * hot)).
    """
    if not (cold > 1 and 0 < hot < 1 and 0 < low < high):
        raise TrimError(f"drift ratios {cold!r} and {hot!r} or limits {low!r} to {high!r} make no target")
    return math.sqrt(low * high / (cold * hot))


TARGET_INTERVAL = target_interval()


def measured_period(value):
    """The TEST period in seconds, refusing what a tester could not have measured"""
    if value is None:
        raise TrimError("no TEST period was measured")
    if isinstance(value, bool):
        raise TrimError(f"TEST period {value!r} is not a number")
    try:
        period = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"TEST period {value!r} is not a number") from None
    if not math.isfinite(period) or period <= 0:
        raise TrimError(f"TEST period {value!r} is not a positive finite time")
    return period


def predicted_period(test_period, code):
    check_code(code)
    return measured_period(test_period) * RATIOS[code] / RATIOS[MIDDLE]


def pick_code(test_period):
    """The trim code whose predicted period is nearest the nominal period"""
    return min(range(CODES), key=lambda code: abs(predicted_period(test_period, code) - NOMINAL_PERIOD))


def pick_count(period, target=TARGET_INTERVAL):
    """The terminal count whose interval is nearest the target, with 1023 written as 1023"""
    ideal = target / period
    count = max(1, min(COUNT_LAST, round(ideal)))
    if count <= BALANCE_END:
        raise OutOfReach(f"a period of {period * 1e6:.2f} us needs {count} counts, which ends the interval inside "
                         f"the {BALANCE_END}-period balance phase", BALANCE_END + 1)
    error = abs(count * period - target) / target
    if error > RESOLUTION:
        raise OutOfReach(f"a period of {period * 1e6:.2f} us gives {count} counts, {count * period * 1e3:.2f} ms "
                         f"against {target * 1e3:.2f} ms, which trim and count cannot reach", count)
    return count


def trim(test_period, target=TARGET_INTERVAL):
    """Trim code and terminal count for a TEST period measured at code 16, 37 C and 1.2 V"""
    period = measured_period(test_period)
    code = pick_code(period)
    try:
        count = pick_count(predicted_period(period, code), target)
    except OutOfReach as refusal:
        refusal.code = code
        raise
    return code, count

# Output clock against the programmed frequency of the channel in force, one reference period at a time

import math

FREF = 250e6
LIMIT_PCT = 1.0


def _integer(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{what} must be an integer {low} to {high}, got {value!r}")
    return value


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} must be a finite frequency, got {value!r}")
    return float(value)


def ratio_in_force(div, doubled):
    """outdiv's ratio for the base code div (0 to 3: /1, /2, /4, /8), doubled by div2 or the droop pin"""
    return (1 << _integer(div, "div", 0, 3)) * (2 if doubled else 1)


def output_frequency(f_osc, ratio, running, bypass):
    """The chip's clock in one period: None while clkmux holds it low, the reference in bypass"""
    f_osc = _finite(f_osc, "f_osc")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in (1, 2, 4, 8, 16):
        raise ValueError(f"ratio must be 1, 2, 4, 8 or 16, got {ratio!r}")
    for value, what in ((running, "running"), (bypass, "bypass")):
        if value not in (0, 1):
            raise ValueError(f"{what} must be 0 or 1, got {value!r}")
    if not running:
        return None
    return FREF if bypass else f_osc / ratio


def excess_pct(f_out, n, div):
    """How far f_out lies above N x 250 MHz over OUTCTRL's ratio, in %; negative below it"""
    f_out = _finite(f_out, "f_out")
    programmed = _integer(n, "N", 1, 63) * FREF / (1 << _integer(div, "div", 0, 3))
    return (f_out / programmed - 1.0) * 100.0


def worst_excess(periods):
    """Largest excess in % and its cycle over (cycle, f_osc, n, div, ratio, running, bypass) periods.

    (None, None) when the output never ran.
    """
    worst, where = None, None
    for period in periods:
        if len(period) != 7:
            raise ValueError(f"a period needs 7 fields, got {period!r}")
        cycle, f_osc, n, div, ratio, running, bypass = period
        f_out = output_frequency(f_osc, ratio, running, bypass)
        if f_out is None:
            continue
        excess = excess_pct(f_out, n, div)
        if worst is None or excess > worst:
            worst, where = excess, cycle
    return worst, where


def periods_over(periods, limit=LIMIT_PCT):
    """How many of the periods ran more than limit % above the programmed frequency"""
    count = 0
    for period in periods:
        excess, _ = worst_excess([period])
        if excess is not None and excess > limit:
            count += 1
    return count


def within_limit(excess, limit=LIMIT_PCT):
    """The 1 % rule; an excess that is not a number fails"""
    if excess is None or isinstance(excess, bool) or not isinstance(excess, (int, float)) or not math.isfinite(excess):
        return False
    return excess <= limit


def worst_case(pairs):
    """The largest excess and its case from (case, excess) pairs; a case without a number is the worst of all.

    Returns (excess, case), with excess None when some case has none (the first such case is named).
    """
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no results to judge")
    worst, where = None, None
    for case, excess in pairs:
        if not isinstance(case, str) or not case:
            raise ValueError(f"a result needs a case name, got {case!r}")
        if excess is None or isinstance(excess, bool) or not isinstance(excess, (int, float)) \
                or not math.isfinite(excess):
            return None, case
        if worst is None or excess > worst:
            worst, where = float(excess), case
    return worst, where

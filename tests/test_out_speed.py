# Output clock against the channel's programmed frequency (tb/out_speed.py)

import math

import pytest

from tb.out_speed import (excess_pct, output_frequency, periods_over, ratio_in_force, within_limit, worst_case,
                          worst_excess)


def period(cycle, f_osc, n=20, div=0, ratio=1, running=1, bypass=0):
    return (cycle, f_osc, n, div, ratio, running, bypass)


def test_ratio_doubles_once():
    assert [ratio_in_force(div, False) for div in range(4)] == [1, 2, 4, 8]
    assert ratio_in_force(3, True) == 16


def test_overspeed_fails_and_just_under_passes():
    # N = 20 at /1 is 5 GHz: 5.06 GHz is 1.2 % over, 5.0495 GHz 0.99 %
    over, _ = worst_excess([period(0, 5.06e9)])
    under, _ = worst_excess([period(0, 5.0495e9)])
    assert over == pytest.approx(1.2, abs=1e-9)
    assert under == pytest.approx(0.99, abs=1e-9)
    assert not within_limit(over)
    assert within_limit(under)


def test_ratio_in_force_is_applied():
    # 8 GHz at N = 32 /2 is exactly programmed; without the ratio it would read 100 % over
    assert worst_excess([period(0, 8e9, n=32, div=1, ratio=2)])[0] == pytest.approx(0.0, abs=1e-9)
    # a doubled ratio in force against the base programmed: 8 GHz over 4 at N = 20 /2 is 20 % under
    assert worst_excess([period(0, 8e9, n=20, div=1, ratio=4)])[0] == pytest.approx(-20.0, abs=1e-9)
    # the programmed ratio divides the target: N = 20 at /8 is 625 MHz, 5.5 GHz over 8 is 10 % over
    assert excess_pct(5.5e9 / 8, 20, 3) == pytest.approx(10.0, abs=1e-9)


def test_stopped_and_bypass():
    assert output_frequency(9e9, 1, 0, 0) is None
    assert output_frequency(9e9, 1, 1, 1) == 250e6
    assert worst_excess([period(0, 9e9, running=0)]) == (None, None)
    assert worst_excess([period(0, 9e9, bypass=1)])[0] == pytest.approx(-95.0, abs=1e-9)


def test_worst_in_both_orders():
    low, high = period(3, 5.01e9), period(7, 5.04e9)
    assert worst_excess([low, high]) == pytest.approx((0.8, 7))
    assert worst_excess([high, low]) == pytest.approx((0.8, 7))
    assert worst_case([("a", 0.2), ("b", -1.0)]) == (0.2, "a")
    assert worst_case([("b", -1.0), ("a", 0.2)]) == (0.2, "a")
    assert periods_over([period(0, 5.1e9), period(1, 5.0e9), period(2, 5.2e9, running=0)]) == 1


@pytest.mark.parametrize("bad", [
    period(0, math.nan), period(0, None), period(0, -1.0), period(0, 5e9, n=0), period(0, 5e9, n=20.0),
    period(0, 5e9, div=4), period(0, 5e9, ratio=3), period(0, 5e9, ratio=True), period(0, 5e9, running=2),
    (0, 5e9, 20, 0, 1, 1),
])
def test_garbled_period_fails(bad):
    with pytest.raises(ValueError):
        worst_excess([bad])


def test_missing_figure_is_the_worst():
    assert worst_case([("a", 0.2), ("b", None), ("c", 5.0)]) == (None, "b")
    assert not within_limit(None)
    assert not within_limit(math.inf)
    with pytest.raises(ValueError):
        worst_case([])
    with pytest.raises(ValueError):
        worst_case([("", 0.1)])

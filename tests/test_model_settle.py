import math

import pytest

from model.fit import Fit, FitError
from model.settle import settle, settling
from test_model_cases import fit_data

TREF = 4e-9


def ringing(initial, cycles=120, decay=8.0, final=2e-12):
    """An error that decays and rings through zero about its final value, one value a reference cycle"""
    return [final + initial * math.exp(-k / decay) * math.cos(k / 6.0) for k in range(cycles)]


def by_hand(offsets, final, tolerance=5e-12):
    last = max(k for k, value in enumerate(offsets) if abs(value - final) > tolerance)
    return (last + 1) * TREF


@pytest.mark.parametrize("initial", [300e-12, -300e-12])
def test_settling_of_a_known_ringing_error(initial):
    offsets = ringing(initial)
    result = settling(offsets)
    final = sum(offsets[-16:]) / 16
    assert result["final_s"] == pytest.approx(final, abs=1e-18)
    assert result["settle_s"] == pytest.approx(by_hand(offsets, final))
    # the overshoot is on the side opposite the initial error
    expected = max(-math.copysign(1, initial) * (value - final) for value in offsets)
    assert result["overshoot_s"] == pytest.approx(expected)
    assert result["overshoot_s"] > 0


def test_no_overshoot_on_a_plain_decay():
    offsets = [300e-12 * math.exp(-k / 5.0) for k in range(80)]
    assert settling(offsets)["overshoot_s"] == pytest.approx(0.0, abs=1e-15)


def test_short_unsettled_or_missing_offsets_fail():
    with pytest.raises(ValueError):
        settling([1e-12] * 20)
    with pytest.raises(ValueError):
        settling([300e-12 * (-1) ** k for k in range(60)])
    offsets = ringing(300e-12)
    offsets[40] = None
    with pytest.raises(ValueError):
        settling(offsets)
    offsets[40] = math.nan
    with pytest.raises(ValueError):
        settling(offsets)


def test_plant_settles_a_phase_error():
    fit = Fit(fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0], oscillator__corner__tau0=120e-12))
    result = settle(fit, 31, 35, 32, 300e-12)
    # the pump runs from the reference edge, so the first fb edge comes a little early
    assert result["offsets"][0] == pytest.approx(300e-12, abs=5e-12)
    assert 20e-9 < result["settle_s"] < 400e-9
    assert abs(result["final_s"]) < 1e-12
    with pytest.raises(FitError):
        settle(fit, 0, 35, 32, 300e-12)

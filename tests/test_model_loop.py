import math

import numpy as np
import pytest

from model.fit import FREF, Fit
from model.loop import (Filter, alias_gain, continuous_gain, design_gain, margin_table, phase_margin,
                        pump_code, sampled_gain, gain_errors, shared_code, worst_margin)
from test_model_cases import fit_data

# Zero at a quarter and pole at four times the crossover: a margin of atan(4) - atan(1/4) = 61.93 deg.
FC = 10e6
R1 = 16e3
C1 = 1 / (2 * math.pi * FC / 4 * R1)
C2 = C1 / 15
TEXTBOOK = math.degrees(math.atan(4) - math.atan(0.25))


def second_order_filter():
    # R3 and C3 small enough that their pole is out of the way
    return Filter(R1, C1, C2, 1.0, 1e-20)


def test_continuous_limit_gives_the_textbook_margin():
    filt = second_order_filter()
    gain = design_gain(filt, FC)
    assert abs(continuous_gain(filt, gain, 1.0, 1.0, 0.0, 2 * math.pi * FC)[0]) == pytest.approx(1.0, rel=1e-9)
    # a reference a thousand times the crossover
    margin, crossover = phase_margin(filt, gain, 1.0, 1.0, 0.0, tref=1 / (1000 * FC))
    assert margin == pytest.approx(TEXTBOOK, abs=0.3)
    assert crossover == pytest.approx(FC, rel=0.01)


def test_sampled_margin_matches_the_z_transform_by_partial_fractions():
    # With R3 out of the way, H(s) = (1 + s*tz)/(Ctot*s**2*(1 + s*tp)) = a/s**2 + b/s + d/(s + 1/tp), and
    # Z{1/s**2} = T*z/(z - 1)**2, Z{1/s} = z/(z - 1), Z{1/(s + p)} = z/(z - exp(-p*T)).
    filt = second_order_filter()
    gain = design_gain(filt, FC)
    tref = 1 / (25 * FC)
    tz = R1 * C1
    tp = R1 * C1 * C2 / (C1 + C2)
    ctot = C1 + C2
    a = 1 / ctot
    b = (tz - tp) / ctot
    d = -b
    omega = 2 * math.pi * np.geomspace(1e6, 100e6, 2000)
    z = np.exp(1j * omega * tref)
    # theta_fb per unit charge is 2*pi*Kvco/N times vctrl per unit charge; Kvco = 1 and N = 1 here
    gains = gain * tref / (2 * math.pi) * 2 * math.pi * (
        a * tref * z / (z - 1) ** 2 + b * z / (z - 1) + d * z / (z - np.exp(-tref / tp)))
    assert np.allclose(sampled_gain(filt, gain, 1.0, 1.0, 0.0, omega, tref), gains, rtol=1e-3)
    index = np.argmin(np.abs(np.abs(gains) - 1))
    margin, crossover = phase_margin(filt, gain, 1.0, 1.0, 0.0, tref=tref)
    assert margin == pytest.approx(180 + np.degrees(np.angle(gains[index])), abs=0.05)
    assert margin < TEXTBOOK


def test_impulse_invariant_gain_equals_the_alias_sum():
    filt = Filter(16e3, 4.1e-12, 260e-15, 53e3, 21e-15)
    omega = 2 * math.pi * np.array([3e6, 10e6, 40e6, 100e6])
    exact = sampled_gain(filt, 50e-6, 3e9, 32, 65e-12, omega)
    summed = alias_gain(filt, 50e-6, 3e9, 32, 65e-12, omega, terms=20000)
    assert np.allclose(exact, summed, rtol=2e-3)


def test_feedback_delay_lowers_the_margin_by_its_phase():
    filt = Filter(16e3, 4.1e-12, 260e-15, 53e3, 21e-15)
    without, crossover = phase_margin(filt, 50e-6, 3e9, 32, 0.0)
    delayed, _ = phase_margin(filt, 50e-6, 3e9, 32, 0.5e-9)
    assert 0.6 < (without - delayed) / (360 * crossover * 0.5e-9) < 1.2


def test_double_gain_moves_the_crossover_up():
    filt = Filter(16e3, 4.1e-12, 260e-15, 53e3, 21e-15)
    _, low = phase_margin(filt, 25e-6, 3e9, 32, 0.0)
    _, high = phase_margin(filt, 50e-6, 3e9, 32, 0.0)
    assert 1.5 < high / low < 2.5


# Band 31 with a gate slope: T = 120 ps - 40 ps*u, so across the window (u = -1/4 to 1/4) T runs from 130 to
# 110 ps and Kvco = (40 ps/0.7 V)/T**2. The pump gives 10 uA a code at any voltage.
SLOPE = 40e-12 / 0.7
T_LOW, T_HIGH = 130e-12, 110e-12


def sloped_fit(**changes):
    settings = {"oscillator__corner__gate": [-40e-12, 0.0, 0.0], "oscillator__corner__tau0": 120e-12,
                "filter__design_gain": 40000.0}
    return Fit(fit_data(**{**settings, **changes}))


def test_pump_code_centres_the_gain_on_the_window():
    # The geometric mean of Kvco at 110 and 130 ps asks for 32.03 codes; the Kvco at the lock point (125 ps)
    # alone would ask for 35.0.
    fit = sloped_fit()
    ideal = fit.design_gain * 32 * T_LOW * T_HIGH / SLOPE / 10e-6
    assert ideal == pytest.approx(32.03, abs=0.01)
    assert pump_code(fit, 31, 32) == 32

    # Across the window the gain runs from -15.5 % to +18.1 % of the design gain; the larger is reported.
    errors = {row[1]: row for row in gain_errors(fit, {32: [32] * 32}, channels=[32])}
    assert errors[31][3] == 32
    assert errors[31][0] == pytest.approx(100 * (32 * 10e-6 * SLOPE / T_HIGH**2 / 32 / 40000.0 - 1), rel=1e-6)
    assert errors[31][0] == pytest.approx(18.06, abs=0.01)


def test_pump_code_takes_the_current_at_nominal_r():
    # At rscale 1.2 the pump's 10 uA a code is 12 uA with nominal resistors: 32.03/1.2 = 26.7 codes.
    assert pump_code(sloped_fit(rscale=1.2, cscale=1.2), 31, 32) == 27


def test_band_outside_its_window_takes_the_gain_relative_to_its_frequency():
    # Band 31 cannot reach 5 GHz (N = 20), so its code comes from fref*Kvco/f = fref*SLOPE/T, whose geometric
    # mean over the window asks for 35.15 codes at a design gain of 42000 (Kvco/20 would ask for 21.0).
    fit = sloped_fit(filter__design_gain=42000.0)
    assert not fit.usable(31, 20)
    ideal = fit.design_gain * math.sqrt(T_LOW * T_HIGH) / (FREF * SLOPE) / 10e-6
    assert ideal == pytest.approx(35.15, abs=0.01)
    assert pump_code(fit, 31, 20) == 35


def test_shared_code_centres_the_gain_over_every_corner():
    # A second corner with 1.21 times the design gain asks for 38.76 codes on its own. Pooled, the highest gain
    # is the first corner's and the lowest the second's, so the code is 32.03*1.1 = 35.2, the geometric mean of
    # the two corners' own codes.
    first = sloped_fit()
    second = sloped_fit(filter__design_gain=40000.0 * 1.21)
    assert pump_code(second, 31, 32) == 39
    assert shared_code([first, second], 31, 32) == 35
    assert shared_code([second, first], 31, 32) == 35


def test_shared_code_ignores_a_corner_that_cannot_lock():
    # At tau0 = 200 ps band 31 runs from 190 to 210 ps and misses N = 32 (125 ps), so only the first fit counts.
    slow = sloped_fit(oscillator__corner__tau0=200e-12, filter__design_gain=80000.0)
    assert not slow.usable(31, 32)
    assert shared_code([slow, sloped_fit()], 31, 32) == 32


def test_shared_code_falls_back_to_the_first_fit():
    # no corner reaches 5 GHz with band 31, so the first fit's fref*Kvco/f rule gives the code
    first = sloped_fit(filter__design_gain=42000.0)
    assert shared_code([first, sloped_fit()], 31, 20) == pump_code(first, 31, 20) == 35
    with pytest.raises(ValueError):
        shared_code([], 31, 32)


def test_margin_table_covers_spreads_and_finds_the_worst():
    fit = Fit(fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0], oscillator__corner__tau0=120e-12))
    rows = margin_table(fit, {32: [20] * 32}, channels=[32])
    # two usable bands, each at the lock point and 17 across the window, and nine passive spreads
    assert {row[2] for row in rows} == {30, 31}
    assert len(rows) == 2 * 18 * 9
    worst = worst_margin(rows)
    assert worst[0] == min(row[0] for row in rows)
    assert {(row[6], row[7]) for row in rows} == {(r, c) for r in (0.8, 1.0, 1.2) for c in (0.8, 1.0, 1.2)}


def test_phase_past_minus_180_at_crossover_reads_as_a_negative_margin():
    # R3 C3 pole at a tenth of the zero: the phase at crossover is some 25 deg past -180, which angle() alone
    # would fold to a margin near 335 deg
    filt = Filter(R1, C1, C2, 40 * R1, C2)
    margin, crossover = phase_margin(filt, design_gain(second_order_filter(), FC), 1.0, 1.0, 0.0, tref=4e-9)
    phase = math.degrees(np.angle(continuous_gain(filt, design_gain(second_order_filter(), FC), 1.0, 1.0, 0.0,
                                                  2 * math.pi * crossover)[0]))
    assert -40 < margin < -10
    # the folded angle of the continuous loop is the true phase plus 360
    assert phase == pytest.approx(margin + 180, abs=6)

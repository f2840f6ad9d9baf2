import pytest

from model.fit import Fit
from model.plant import TREF, Plant
from test_model_cases import fit_data

# Band 31 runs at exactly 8 GHz in the base fit, so 32 cycles are one reference period.
BAND = 31


def test_a_period_at_the_reference_rate_keeps_its_phase():
    plant = Plant(Fit(fit_data()), n=32)
    plant.start(0.35, 300e-12, BAND)
    for _ in range(5):
        cycle = plant.step(en=0, preset=0, band=BAND, icp=0, n=32)
        assert cycle.fb_edges == [pytest.approx(300e-12, abs=1e-15)]
        assert cycle.phase_error_s == pytest.approx(300e-12, abs=1e-15)
        assert cycle.f_osc == pytest.approx(8e9, rel=1e-12)


def test_a_fast_oscillator_moves_fb_earlier_by_its_period_error():
    plant = Plant(Fit(fit_data(oscillator__corner__tau0=125e-12 / 1.01)), n=32)
    plant.start(0.35, 300e-12, BAND)
    first = plant.step(en=0, band=BAND, icp=0, n=32).fb_edges[0]
    second = plant.step(en=0, band=BAND, icp=0, n=32).fb_edges[0]
    assert first - second == pytest.approx(TREF - 32 * 125e-12 / 1.01, rel=1e-9)


def test_feedback_delay_shifts_the_edges_not_the_period():
    plant = Plant(Fit(fit_data(divider__feedback_delay_s=100e-12)), n=32)
    plant.start(0.35, 300e-12, BAND)
    edges = [plant.step(en=0, band=BAND, icp=0, n=32).fb_edges[0] for _ in range(3)]
    assert edges == [pytest.approx(300e-12, abs=1e-15)] * 3


def test_a_late_fb_edge_pumps_its_charge_up():
    # 10 uA for the 300 ps the fb edge lags; up and down cancel during the reset pulse
    fit = Fit(fit_data())
    plant = Plant(fit, n=32)
    plant.start(0.35, 300e-12, BAND)
    plant.step(en=1, band=BAND, icp=1, n=32)
    for _ in range(200):
        cycle = plant.step(en=0, band=BAND, icp=1, n=32)
    total = fit.c1 + fit.c2 + fit.c3 + fit.c_load
    assert cycle.vctrl - 0.35 == pytest.approx(10e-6 * 300e-12 / total, rel=1e-3)


def test_an_early_fb_edge_pumps_down():
    fit = Fit(fit_data())
    plant = Plant(fit, n=32)
    plant.start(0.35, -200e-12, BAND)
    plant.step(en=1, band=BAND, icp=1, n=32)
    plant.step(en=1, band=BAND, icp=0, n=32)
    for _ in range(200):
        cycle = plant.step(en=0, band=BAND, icp=0, n=32)
    total = fit.c1 + fit.c2 + fit.c3 + fit.c_load
    assert cycle.vctrl - 0.35 == pytest.approx(-10e-6 * 200e-12 / total, rel=1e-3)


def test_preset_pulls_the_filter_to_vmid():
    plant = Plant(Fit(fit_data()), n=32)
    for _ in range(25):
        cycle = plant.step(en=1, preset=1, band=BAND, icp=0, n=32)
    assert cycle.vctrl == pytest.approx(0.35, abs=1e-4)
    assert not cycle.vlow and not cycle.vhigh


def test_window_flags_and_drift():
    fit = Fit(fit_data())
    plant = Plant(fit, n=32)
    plant.start(0.1, 0.0, BAND)
    assert plant.step(en=0, band=BAND, icp=0, n=32).vlow
    plant.start(0.6, 0.0, BAND)
    cycle = plant.step(en=0, band=BAND, icp=0, n=32)
    assert cycle.vhigh and not cycle.vlow
    plant.set_drift(1.0)
    assert plant.frequency() == pytest.approx(8e9 / 1.1, rel=1e-9)
    with pytest.raises(ValueError):
        plant.set_drift(1.5)


def test_divider_above_the_prescaler_limit_counts_fewer_edges():
    plant = Plant(Fit(fit_data(divider__prescaler_limit_hz=7e9)), n=32)
    plant.start(0.35, 300e-12, BAND)
    edges = sum(len(plant.step(en=0, band=BAND, icp=0, n=32).fb_edges) for _ in range(8))
    assert edges == 4


def test_band_scale_and_failing_band():
    fit = Fit(fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0]))
    plant = Plant(fit, n=32, band_scale={BAND: 0.99}, fail_band=30)
    plant.start(0.2, 0.0, BAND)
    plant.step(en=0, band=BAND, icp=0, n=32)
    assert plant.frequency() == pytest.approx(0.99 * fit.law.frequency(BAND, 0.2), rel=1e-9)
    plant.step(en=0, band=30, icp=0, n=32)
    assert plant.frequency() == pytest.approx(fit.law.frequency(30, 0.35), rel=1e-9)


def test_vctrl_stops_at_the_rail_when_the_pump_keeps_pushing():
    # no Kvco, so the 300 ps lag never closes and the up pump fires every period
    fit = Fit(fit_data())
    plant = Plant(fit, n=32)
    plant.start(0.6, 300e-12, BAND)
    highest = max(plant.step(en=1, band=BAND, icp=63, n=32).vctrl for _ in range(400))
    assert 0.65 < highest <= fit.vdd
    assert plant.state[1] <= fit.vdd

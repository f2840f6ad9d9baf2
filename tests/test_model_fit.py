import json
import math

import numpy as np
import pytest

from model.fit import (Fit, FitError, OscLaw, fit_law, law_error, load_fit, oscillator_fit, preset_fit,
                       pump_fit, write_fit)
from test_model_cases import fit_data

VDD = 0.7
KNOWN = OscLaw(VDD, 68.7e-12, 10.78e-12, 1.03e-12, [-59e-12, 27e-12, 63e-12], [3.9e-24, 3.8e-24, 12.7e-24])


def grid(bands, fractions=(0.25, 0.375, 0.5, 0.625, 0.75)):
    bands, volts = np.meshgrid(np.array(bands, float), np.array(fractions) * VDD)
    return bands.ravel(), volts.ravel()


def test_law_fit_recovers_known_parameters():
    bands, volts = grid([0, 10, 21, 31])
    law = fit_law(VDD, bands, volts, KNOWN.frequency(bands, volts))
    assert law.tau0 == pytest.approx(KNOWN.tau0, rel=1e-4)
    assert law.tau_unit == pytest.approx(KNOWN.tau_unit, rel=1e-4)
    assert law.tau_wire == pytest.approx(KNOWN.tau_wire, rel=1e-3)
    other_bands, other_volts = grid([5, 17, 26])
    assert law_error(law, other_bands, other_volts, KNOWN.frequency(other_bands, other_volts)) < 1e-6


def test_law_kvco_is_the_slope_of_frequency():
    volts = np.array([0.2, 0.35, 0.5])
    step = 1e-6
    slope = (KNOWN.frequency(26, volts + step) - KNOWN.frequency(26, volts - step)) / (2 * step)
    assert np.allclose(KNOWN.kvco(26, volts), slope, rtol=1e-5)
    # the ring speeds up with vctrl
    assert np.all(KNOWN.kvco(26, volts) > 0)


def test_law_inverse():
    vctrl = KNOWN.vctrl_for(26, 8e9)
    assert KNOWN.frequency(26, vctrl) == pytest.approx(8e9, rel=1e-8)
    assert KNOWN.vctrl_for(0, 8e9, 0.175, 0.525) is None


def test_oscillator_fit_at_three_temperatures_checks_the_band_left_out():
    hot = OscLaw(VDD, 75e-12, 11.6e-12, 1.0e-12, [-60e-12, 33e-12, 60e-12], [3.7e-24, 3.0e-24, 13e-24])
    rows = []
    for temperature, law in ((25.0, KNOWN), (0.0, KNOWN), (105.0, hot)):
        for band, use in ((31, "fit"), (26, "check"), (21, "fit"), (10, "fit"), (0, "fit")):
            bands, volts = grid([band])
            for vctrl, hz in zip(volts, law.frequency(bands, volts)):
                rows.append({"temperature": str(temperature), "band": str(band), "vctrl": repr(float(vctrl)), "hz": repr(float(hz)),
                             "use": use})
    result = oscillator_fit(VDD, 25.0, rows)
    assert result["hot"]["tau_unit"] == pytest.approx(11.6e-12, rel=1e-4)
    assert result["cold"]["tau0"] == pytest.approx(KNOWN.tau0, rel=1e-4)
    assert result["worst_check_error"] < 1e-6
    assert result["check"]["105"]["check_points"] == 5
    with pytest.raises(FitError):
        oscillator_fit(VDD, 25.0, [row for row in rows if not (row["use"] == "check" and row["temperature"] == "0.0")])


def test_law_fit_refuses_too_few_or_bad_points():
    bands, volts = grid([0, 31])
    with pytest.raises(FitError):
        fit_law(VDD, bands, volts, KNOWN.frequency(bands, volts))
    bands, volts = grid([0, 10, 21, 31])
    frequencies = KNOWN.frequency(bands, volts)
    frequencies[3] = math.nan
    with pytest.raises(FitError):
        fit_law(VDD, bands, volts, frequencies)


def pump_rows(unit=3e-6, sag=0.0):
    rows = []
    for code in (1, 2, 4, 8, 16, 32, 63):
        for fraction in (0.01, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.99):
            current = code * unit * (1.0 - sag * abs(fraction - 0.5) / 0.5)
            rows.append({"code": str(code), "vfraction": f"{fraction:.2f}", "up": f"{current:.6e}",
                         "down": f"{current * 0.99:.6e}"})
    return rows


def test_pump_fit_interpolates_between_codes_and_reports_mismatch():
    fitted = pump_fit(VDD, pump_rows())
    data = fit_data(pump={key: fitted[key] for key in ("codes", "volts", "up", "down")})
    pump = Fit(data).pump
    assert pump.up(12, 0.35) == pytest.approx(36e-6, rel=1e-9)
    assert pump.down(12, 0.35) == pytest.approx(36e-6 * 0.99, rel=1e-9)
    assert fitted["check"]["up_down_error"] == pytest.approx(0.01 / 0.995, rel=1e-6)
    assert fitted["check"]["bit_sum_error"] == pytest.approx(0.0, abs=1e-9)
    # no up current at vdd and no down current at ground, nor beyond
    assert pump.up(63, VDD) == 0.0 and pump.up(63, VDD + 0.1) == 0.0 and pump.down(63, -0.05) == 0.0
    assert pump.up(63, 0.995 * VDD) == pytest.approx(0.5 * 63 * 3e-6, rel=1e-6)


def test_pump_fit_needs_every_bit_and_code_63():
    rows = [row for row in pump_rows() if row["code"] != "8"]
    with pytest.raises(FitError):
        pump_fit(VDD, rows)
    rows = [row for row in pump_rows() if row["code"] != "63"]
    with pytest.raises(FitError):
        pump_fit(VDD, rows)


def test_preset_fit_recovers_known_resistances():
    values = {"r1": 16e3, "c1": 4.1e-12, "c2": 260e-15, "r3": 53e3, "c3": 12e-15}
    first = preset_fit(values, VDD, 0.14, 0.35, 2e-9, 1.5e-9)
    # times of the found resistances, run back through the fit, give the same resistances
    again = preset_fit(values, VDD, 0.14, 0.35, first["model_time_c1_s"], first["model_time_vctrl_s"])
    assert again["r_c1"] == pytest.approx(first["r_c1"], rel=1e-4)
    assert first["model_time_c1_s"] == pytest.approx(2e-9, rel=1e-3)
    # C1 dominates its node, so its resistance is near the time over C1 + C2 (within the R1 coupling)
    assert 0.7 < first["r_c1"] * 4.36e-12 / 2e-9 < 1.1


def test_fit_file_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    write_fit(path, fit_data())
    assert path.read_text().splitlines()[0].startswith('{"generated": ')
    fit = load_fit(path)
    assert fit.lock_vctrl(31, 32) is not None or fit.law.frequency(31, 0.35) == pytest.approx(8e9)


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(FitError):
        load_fit(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(json.dumps(fit_data())[:-40])
    with pytest.raises(FitError):
        load_fit(truncated)
    lacking = fit_data()
    del lacking["pump"]
    with pytest.raises(FitError):
        Fit(lacking)
    with pytest.raises(FitError):
        Fit(fit_data(filter__r1=math.nan))
    with pytest.raises(FitError):
        Fit(fit_data(filter__c1="4.1p"))
    with pytest.raises(FitError):
        Fit(fit_data(window__vlo=0.6))
    with pytest.raises(FitError):
        Fit(fit_data(pump__up=[[10e-6, 10e-6]]))


def test_commands_fail_on_a_missing_or_garbled_fit(tmp_path, capsys):
    from model.__main__ import main

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generated": "x", "corner": "tt", "vdd": "0.7"}\n')
    for path in (tmp_path / "absent.json", garbled):
        for command in ("margins", "check"):
            assert main([command, "--fit", str(path)]) == 1
        assert main(["settle", "--fit", str(path), "--band", "26", "--code", "20"]) == 1
    assert "model:" in capsys.readouterr().err

import json
import math

import numpy as np
import pytest

from model.fit import (BandsLaw, Fit, FitError, OscLaw, band_oscillator_fit, fit_band_law, fit_law, law_error,
                       load_fit, oscillator_fit, preset_fit, pump_fit, write_fit)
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


# Loop fits: the lock band's own law, the codes measured, a tried prescaler frequency

def band_rows(law, bands, temperature=25.0, use="fit"):
    rows = []
    for band in bands:
        band_points, volts = grid([band])
        for vctrl, hz in zip(volts, law.frequency(band_points, volts)):
            rows.append({"temperature": str(temperature), "band": str(band), "vctrl": repr(float(vctrl)),
                         "hz": repr(float(hz)), "use": use})
    return rows


def loop_data(**changes):
    oscillator = band_oscillator_fit(VDD, 25.0, band_rows(KNOWN, [26, 27]))
    pump = pump_fit(VDD, [row for row in pump_rows() if row["code"] == "16"], whole=False)
    data = fit_data(oscillator={key: oscillator[key] for key in ("law", "bands", "check")},
                    pump={key: pump[key] for key in ("codes", "volts", "up", "down")},
                    divider={"feedback_delay_s": 60e-12, "prescaler_divides_hz": 9e9}, scope="loop")
    del data["preset"]
    for path, value in changes.items():
        target = data
        keys = path.split("__")
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return data


def test_band_law_recovers_a_cubic_and_follows_the_whole_law_closely():
    period = lambda u: 120e-12 - 40e-12 * u + 10e-12 * u**2 + 30e-12 * u**3
    volts = np.array([0.25, 0.375, 0.5, 0.625, 0.75]) * VDD
    law = fit_band_law(VDD, volts, 1.0 / period(volts / VDD - 0.5))
    assert law.tau0 == pytest.approx(120e-12, rel=1e-9)
    assert law.gate == pytest.approx([-40e-12, 10e-12, 30e-12], rel=1e-6)
    # straight on beyond three quarters of vdd, with the edge's slope
    assert law.period(26, 0.8 * VDD) == pytest.approx(period(0.25) + (-40e-12 + 20e-12 * 0.25 + 90e-12 * 0.0625) * 0.05)
    # within one band the whole law is a cubic in u too, so a band's law gives it back
    band_points, volts = grid([26])
    law = fit_band_law(VDD, volts, KNOWN.frequency(band_points, volts))
    assert law.period(26, 0.41) == pytest.approx(float(KNOWN.period(26, 0.41)), rel=1e-9)


def test_band_law_needs_four_voltages():
    volts = np.array([0.25, 0.5, 0.75, 0.5]) * VDD
    with pytest.raises(FitError):
        fit_band_law(VDD, volts, KNOWN.frequency(np.full(4, 26), volts))


def test_band_oscillator_fit_keeps_each_band_apart_and_leaves_search_points_out():
    rows = band_rows(KNOWN, [26, 27]) + band_rows(OscLaw(VDD, 1e-12, 0, 0, [0, 0, 0], [0, 0, 0]), [15], use="search")
    result = band_oscillator_fit(VDD, 25.0, rows)
    assert sorted(result["bands"]) == ["26", "27"]
    assert result["check"]["26"]["points"] == 5 and result["check"]["27"]["fit_error"] < 1e-9
    assert len(result["points"]) == 15
    law = BandsLaw.from_dict(VDD, result["bands"])
    assert law.frequency(27, 0.4) == pytest.approx(float(KNOWN.frequency(27, 0.4)), rel=1e-9)
    # band 27 is faster than band 26 at every control voltage, as the points are
    assert law.frequency(27, 0.3) > law.frequency(26, 0.3)


def test_band_oscillator_fit_refuses_other_temperatures_or_no_fit_points():
    with pytest.raises(FitError):
        band_oscillator_fit(VDD, 25.0, band_rows(KNOWN, [26]) + band_rows(KNOWN, [26], temperature=105.0))
    with pytest.raises(FitError):
        band_oscillator_fit(VDD, 25.0, band_rows(KNOWN, [26], use="search"))


def test_loop_fit_reads_only_its_bands_codes_and_tried_frequency(tmp_path):
    path = tmp_path / "fit.json"
    write_fit(path, loop_data())
    fit = load_fit(path)
    assert fit.scope == "loop"
    assert fit.law.frequency(26, 0.35) == pytest.approx(float(KNOWN.frequency(26, 0.35)), rel=1e-9)
    assert fit.pump.up(16, 0.35) == pytest.approx(48e-6, rel=1e-9)
    assert fit.counted_frequency(8.5e9) == 8.5e9
    with pytest.raises(FitError, match="band"):
        fit.law.frequency(25, 0.35)
    with pytest.raises(FitError, match="code"):
        fit.pump.up(17, 0.35)
    # above the tried frequency the loop fit knows nothing, where the whole fit halves the count
    with pytest.raises(FitError, match="tried"):
        fit.counted_frequency(9.5e9)
    assert Fit(fit_data()).counted_frequency(25e9) == 12.5e9
    for member in ("law_cold", "law_hot", "preset_r_c1", "preset_r_vctrl"):
        with pytest.raises(FitError, match="whole fit"):
            getattr(fit, member)


def test_loop_fit_missing_or_garbled_members_fail():
    with pytest.raises(FitError):
        Fit(loop_data(scope="part"))
    with pytest.raises(FitError):
        Fit(loop_data(divider={"feedback_delay_s": 60e-12, "prescaler_limit_hz": 9e9}))
    with pytest.raises(FitError):
        Fit(loop_data(oscillator={"bands": {}}))
    with pytest.raises(FitError):
        Fit(loop_data(oscillator={"bands": {"26": {"tbase": 120e-12}}}))
    with pytest.raises(FitError):
        Fit(loop_data(oscillator={"bands": {"26": {"tbase": -1e-9, "gate": [0, 0, 0]}}}))
    with pytest.raises(FitError):
        Fit(loop_data(pump__codes=[70]))


def test_loop_fit_settles_like_the_whole_fit_in_its_band():
    from model.settle import settle

    gate = [-40e-12, 0.0, 0.0]
    whole = Fit(fit_data(oscillator__corner__gate=gate, oscillator__corner__tau0=120e-12))
    # the whole fit's flat pump gives 350 uA at code 35
    pump = {"codes": [35], "volts": [0.007, 0.693], "up": [[350e-6, 350e-6]], "down": [[350e-6, 350e-6]]}
    loop = Fit(loop_data(oscillator={"bands": {"31": {"tbase": 120e-12, "gate": gate}}}, pump=pump,
                         divider={"feedback_delay_s": 0.0, "prescaler_divides_hz": 9e9}))
    expected = settle(whole, 31, 35, 32, 300e-12)
    result = settle(loop, 31, 35, 32, 300e-12)
    assert result["offsets"] == pytest.approx(expected["offsets"], abs=1e-18)
    with pytest.raises(FitError):
        settle(loop, 30, 35, 32, 300e-12)


def test_loop_fit_command_and_the_commands_that_need_the_whole_fit(tmp_path, capsys):
    from model.__main__ import main

    osc = tmp_path / "osc.csv"
    osc.write_text("temperature,band,vctrl,hz,use\n" + "".join(
        f"{row['temperature']},{row['band']},{row['vctrl']},{row['hz']},{row['use']}\n" for row in band_rows(KNOWN, [26])))
    pump = tmp_path / "pump.csv"
    pump.write_text("code,vfraction,up,down\n" + "".join(
        f"{row['code']},{row['vfraction']},{row['up']},{row['down']}\n" for row in pump_rows() if row["code"] == "16"))
    common = ["--corner", "tt", "--process", "tt", "--vdd", "0.7", "--temperature", "25", "--rscale", "1",
              "--cscale", "1", "--c-load", "9e-15", "--pfd-reset", "50e-12", "--feedback-delay", "60e-12",
              "--osc", str(osc), "--pump", str(pump), "--window", "0.175,0.525,0.35", "--run", "here",
              "--filter", "r1=8e3,c1=8.2e-12,c2=520e-15,r3=24e3,c3=9e-15"]
    out = tmp_path / "fit.json"
    assert main(["fit", "--scope", "loop", "--out", str(out)] + common) == 1
    assert "needs --prescaler-divides" in capsys.readouterr().err
    assert main(["fit", "--scope", "loop", "--out", str(out), "--prescaler-divides", "9e9"] + common) == 0
    fit = load_fit(out)
    assert fit.law.bands == [26] and "preset" not in fit.data
    capsys.readouterr()
    assert main(["bands", "--osc", str(osc), "--vdd", "0.7", "--temperature", "25"]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert printed["oscillator"]["bands"] == fit.data["oscillator"]["bands"]
    for command in ("margins", "check"):
        assert main([command, "--fit", str(out)]) == 1
    assert "needs the whole fit" in capsys.readouterr().err
    # a whole fit still needs its preset and limit
    assert main(["fit", "--out", str(out), "--prescaler-limit", "11e9"] + common) == 1


def test_loop_fit_of_the_tt_loop_bench():
    from pathlib import Path

    from model.settle import settle

    fit = load_fit(Path(__file__).parent / "cases" / "fit_loop_tt.json")
    assert fit.scope == "loop" and fit.law.bands == [26, 27] and fit.pump.codes.tolist() == [18]
    # the bench's model settling: 172 ns, 53.29 ps of overshoot, band 26 locking at 0.3987 V
    result = settle(fit, 26, 18, 32, 294.1e-12)
    assert result["settle_s"] == pytest.approx(172e-9)
    assert result["overshoot_s"] == pytest.approx(53.29e-12, abs=0.01e-12)
    assert result["vctrl"] == pytest.approx(0.3987, abs=1e-4)
    with pytest.raises(FitError):
        settle(fit, 26, 19, 32, 294.1e-12)

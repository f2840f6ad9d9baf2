import copy
import json
import math
import struct
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from model.__main__ import main
from model.noise import BAND_HZ, Noise, NoiseError, jitter

CASES = Path(__file__).resolve().parent / "cases"
FIT = CASES / "fit_tt.json"
F1, F2 = BAND_HZ
FC = 8e6
FOUT = 8e9


def first_order(freq):
    """G = fc / (j f): the closed loop is a single pole at fc"""
    return FC / (1j * freq)


def case():
    return json.loads((CASES / "noise_tt.json").read_text())


def integrals(data, kvco=4e9, n=32):
    return jitter(Noise(data), first_order, kvco, n, FOUT).integrals


def highpass_integral(scale):
    """integral of scale / (f^2 + fc^2) over the band"""
    return scale / FC * (math.atan(F2 / FC) - math.atan(F1 / FC))


def lowpass_integral(scale):
    """integral of scale * fc^2 / (f^2 + fc^2) over the band"""
    return scale * FC * (math.atan(F2 / FC) - math.atan(F1 / FC))


def flicker_integral(scale):
    """integral of scale / (f (f^2 + fc^2)) over the band"""
    primitive = lambda f: (math.log(f) - 0.5 * math.log(f * f + FC * FC)) / FC**2
    return scale * (primitive(F2) - primitive(F1))


def ring(data, isf, white, flicker, phase=None, noise_phase=None):
    phase = np.arange(40) / 40 if phase is None else np.asarray(phase)
    noise_phase = np.arange(5) / 5 if noise_phase is None else np.asarray(noise_phase)
    data["ring"]["isf"] = {"phase": phase.tolist(), "rad_per_c": np.broadcast_to(isf(phase), phase.shape).tolist()}
    data["ring"]["noise"] = {"phase": noise_phase.tolist(),
                             "white_a2_hz": np.broadcast_to(white, noise_phase.shape).tolist(),
                             "flicker_a2": np.broadcast_to(flicker, noise_phase.shape).tolist()}
    return data


# Ring

def test_white_ring_with_a_flat_isf_matches_the_closed_form():
    h, white = 3e14, 2e-23
    data = ring(case(), lambda x: h + 0 * x, white, 0.0)
    expected = highpass_integral(3 * h**2 * white / (2 * math.pi)**2)
    assert integrals(data)["ring"] == pytest.approx(expected, rel=1e-4)


def test_white_ring_weighs_the_isf_squared_and_flicker_only_its_mean():
    h, dc, white, flicker = 3e14, 0.2, 2e-23, 1e-15
    isf = lambda x: h * (dc + np.cos(2 * math.pi * x))
    white_only = integrals(ring(case(), isf, white, 0.0))["ring"]
    assert white_only == pytest.approx(highpass_integral(3 * h**2 * (dc**2 + 0.5) * white / (2 * math.pi)**2),
                                       rel=1e-4)
    flicker_only = integrals(ring(case(), isf, 0.0, flicker))["ring"]
    assert flicker_only == pytest.approx(flicker_integral(3 * (h * dc)**2 * flicker / (2 * math.pi)**2), rel=1e-4)
    # the sign of the DC part does not matter, but its size does
    inverted = integrals(ring(case(), lambda x: -isf(x), 0.0, flicker))["ring"]
    assert inverted == pytest.approx(flicker_only, rel=1e-9)
    assert integrals(ring(case(), lambda x: h * np.cos(2 * math.pi * x), 0.0, flicker))["ring"] < 1e-6 * flicker_only


def test_noise_bias_points_are_interpolated_around_the_cycle():
    # two points at 0.1 and 0.3: periodic, the mean is their mean; held flat at the ends it would be 0.2 w1 + 0.8 w2
    h, low, high = 3e14, 1e-23, 5e-23
    data = ring(case(), lambda x: h + 0 * x, [low, high], 0.0, noise_phase=[0.1, 0.3])
    assert Noise(data).ring.white_coefficient() == pytest.approx(3 * h**2 * 0.5 * (low + high), rel=1e-9)


def test_uneven_isf_points_and_both_ends_of_the_cycle():
    h, white = 3e14, 2e-23
    # dense over the half where the ISF is large, so a plain mean of the points would be a sixth high
    phase = np.concatenate([np.linspace(0, 0.5, 40), np.linspace(0.525, 1.0, 20)])
    isf = lambda x: h * (1 + 0.5 * np.sin(2 * math.pi * x))
    data = ring(case(), isf, white, 0.0, phase=phase)
    expected = 3 * h**2 * 1.125 * white
    assert Noise(data).ring.white_coefficient() == pytest.approx(expected, rel=2e-3)
    assert 3 * np.mean(isf(phase[:-1])**2) * white > 1.1 * expected
    # a cycle given from its first step to 1 without 0
    data = ring(case(), isf, white, 0.0, phase=np.arange(1, 41) / 40)
    assert Noise(data).ring.white_coefficient() == pytest.approx(expected, rel=1e-9)


# Pump, filter and edges

def test_pump_white_and_flicker_through_the_closed_loop():
    data = case()
    icp, on, white, flicker = data["pump"]["icp_a"], 0.02, 4e-23, 2e-15
    data["pump"].update(on_fraction=on, white_a2_hz=white, flicker_a2=0.0)
    referred = 32**2 * (2 * math.pi / icp)**2
    assert integrals(data)["pump"] == pytest.approx(lowpass_integral(referred * on * white), rel=1e-4)
    data["pump"].update(white_a2_hz=0.0, flicker_a2=flicker)
    assert integrals(data)["pump"] == pytest.approx(flicker_integral(referred * on**2 * flicker * FC**2), rel=1e-4)


def test_flat_vctrl_noise_through_kvco_and_the_error_function():
    data = case()
    data["filter"]["vctrl_v2_hz"] = [3e-16] * len(data["filter"]["freq_hz"])
    kvco = 4e9
    assert integrals(data, kvco)["filter"] == pytest.approx(highpass_integral(kvco**2 * 3e-16), rel=1e-4)


def test_edge_noise_is_folded_into_the_first_nyquist_zone():
    # one pole at 2 GHz: the variance above 125 MHz spreads evenly below it, the part below stays
    data = case()
    freq = np.asarray(data["reference"]["freq_hz"])
    level, pole, slew, fref = 1e-17, 2e9, 4e10, 250e6
    timing = lambda f: level / (1 + (f / pole)**2) / slew**2
    data["reference"].update(v2_hz=(level / (1 + (freq / pole)**2)).tolist(), slew_v_per_s=slew)
    above = timing(0) * pole * (math.pi / 2 - math.atan(fref / 2 / pole))
    folded = lambda f: timing(f) + above / (fref / 2)
    expected = quad(lambda f: 32**2 * (2 * math.pi * fref)**2 * folded(f) * FC**2 / (f * f + FC**2), F1, F2)[0]
    assert integrals(data)["reference"] == pytest.approx(expected, rel=0.01)
    # nearly all of it comes from the fold
    assert above / (fref / 2) > 10 * timing(0)


# Totals and shares

def test_rms_is_the_root_of_the_summed_integrals_at_8_ghz():
    data = case()
    result = jitter(Noise(data), first_order, 4e9, 32, FOUT)
    assert result.rms_s == pytest.approx(math.sqrt(sum(result.integrals.values())) / (2 * math.pi * FOUT), rel=1e-12)
    assert sum(result.shares_pct.values()) == pytest.approx(100.0, abs=1e-9)
    assert min(result.shares_pct.values()) >= 0


def test_phase_noise_points_are_half_the_phase_psd():
    h, white = 3e14, 2e-23
    data = ring(case(), lambda x: h + 0 * x, white, 0.0)
    data["pump"].update(white_a2_hz=0.0, flicker_a2=0.0)
    for name in ("filter", "reference", "divider"):
        key = "vctrl_v2_hz" if name == "filter" else "v2_hz"
        data[name][key] = [1e-40] * len(data[name][key])
    result = jitter(Noise(data), first_order, 4e9, 32, FOUT)
    scale = 3 * h**2 * white / (2 * math.pi)**2
    assert result.pn_1mhz_dbc == pytest.approx(10 * math.log10(scale / (1e6**2 + FC**2) / 2), abs=1e-3)
    assert result.pn_10mhz_dbc == pytest.approx(10 * math.log10(scale / (10e6**2 + FC**2) / 2), abs=1e-3)
    assert result.shares_pct["ring"] > 99.99


def test_swapping_reference_and_divider_swaps_their_shares():
    data = case()
    data["reference"]["v2_hz"] = [value * 1e7 for value in data["reference"]["v2_hz"]]
    data["divider"]["v2_hz"] = [value * 3e7 for value in data["divider"]["v2_hz"]]
    swapped = copy.deepcopy(data)
    swapped["reference"], swapped["divider"] = data["divider"], data["reference"]
    first = jitter(Noise(data), first_order, 4e9, 32, FOUT)
    second = jitter(Noise(swapped), first_order, 4e9, 32, FOUT)
    assert first.shares_pct["reference"] > 1 and first.shares_pct["divider"] > 1
    assert first.shares_pct["reference"] != pytest.approx(first.shares_pct["divider"], rel=0.1)
    assert second.shares_pct["reference"] == pytest.approx(first.shares_pct["divider"], rel=1e-9)
    assert second.shares_pct["divider"] == pytest.approx(first.shares_pct["reference"], rel=1e-9)
    assert second.rms_s == pytest.approx(first.rms_s, rel=1e-12)


# Spur

def test_spur_of_a_known_sinusoidal_ripple():
    data = case()
    spur = Noise(data).spur
    assert spur.amplitude() == pytest.approx(100e-6, rel=1e-3)
    kvco = 4e9
    assert spur.dbc(kvco) == pytest.approx(20 * math.log10(kvco * 100e-6 / 250e6 / 2), abs=0.01)
    data["spur"]["vctrl_v"] = [2 * value for value in data["spur"]["vctrl_v"]]
    assert Noise(data).spur.dbc(kvco) == pytest.approx(spur.dbc(kvco) + 20 * math.log10(2), abs=1e-6)
    # the lock voltage under the ripple does not leak into it
    data["spur"]["vctrl_v"] = [0.4 + 0.5 * value for value in data["spur"]["vctrl_v"]]
    assert Noise(data).spur.amplitude() == pytest.approx(100e-6, rel=1e-3)


# The command

def pump_table(path, code):
    row = ", ".join([f"6'd{code}"] * 32)
    path.write_text("// Generated by scripts/pump_table.py for the noise tests\ncase (n)\n"
                    f"    6'd32: row = {{{row}}};\n    default: row = '0;\nendcase\n")
    return path


def run(tmp_path, data, *extra):
    noise = tmp_path / "noise.json"
    noise.write_text(json.dumps(data))
    table = pump_table(tmp_path / "pump_table.sv", case()["pump"]["code"])
    return main(["jitter", "--fit", str(FIT), "--noise", str(noise), "--table", str(table), *extra])


def figures(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith("#"):
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values


def test_command_prints_every_figure_and_plots(tmp_path, capsys):
    plot = tmp_path / "phase_noise.png"
    start = time.perf_counter()
    assert run(tmp_path, case(), "--plot", str(plot)) == 0
    assert time.perf_counter() - start < 10
    out = capsys.readouterr().out
    values = figures(out)
    names = ["jitter_rms_ps", "jitter_ring_pct", "jitter_pump_pct", "jitter_filter_pct", "jitter_reference_pct",
             "jitter_divider_pct", "pn_1mhz_dbc", "pn_10mhz_dbc", "spur_dbc", "spur_net_charge_ps"]
    assert all(name in values and math.isfinite(values[name]) for name in names)
    assert sum(values[name] for name in names[1:6]) == pytest.approx(100, abs=0.05)
    assert ("# jitter_rms_ps is an estimate from simulated sensitivities and device noise, not from a noisy "
            "transient") in out
    assert values["spur_net_charge_ps"] == pytest.approx(1e-17 / case()["pump"]["icp_a"] * 1e12, rel=1e-3)
    header = plot.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (800, 500)
    assert plot.stat().st_size < 100e3


def without(data, path):
    *parents, last = path.split(".")
    target = data
    for key in parents:
        target = target[key]
    del target[last]
    return data


def changed(data, path, value):
    *parents, last = path.split(".")
    target = data
    for key in parents:
        target = target[key]
    target[last] = value(target[last]) if callable(value) else value
    return data


BAD = {
    "missing ring nodes": lambda d: without(d, "ring.nodes"),
    "missing spur": lambda d: without(d, "spur"),
    "missing divider slew": lambda d: without(d, "divider.slew_v_per_s"),
    "nan in the isf": lambda d: changed(d, "ring.isf.rad_per_c", lambda v: v[:3] + [math.nan] + v[4:]),
    "nan pump noise": lambda d: changed(d, "pump.white_a2_hz", math.nan),
    "infinite slew": lambda d: changed(d, "reference.slew_v_per_s", math.inf),
    "negative filter psd": lambda d: changed(d, "filter.vctrl_v2_hz", lambda v: v[:5] + [-v[5]] + v[6:]),
    "negative ring flicker": lambda d: changed(d, "ring.noise.flicker_a2", lambda v: [-v[0]] + v[1:]),
    "negative pump flicker": lambda d: changed(d, "pump.flicker_a2", -1e-15),
    "zero divider psd": lambda d: changed(d, "divider.v2_hz", lambda v: v[:-1] + [0.0]),
    "empty isf": lambda d: changed(d, "ring.isf", {"phase": [], "rad_per_c": []}),
    "empty filter": lambda d: changed(d, "filter", {"freq_hz": [], "vctrl_v2_hz": []}),
    "empty ripple": lambda d: changed(d, "spur", dict(d["spur"], time_s=[], vctrl_v=[])),
    "short isf": lambda d: changed(d, "ring.isf.rad_per_c", lambda v: v[:-1]),
    "short reference": lambda d: changed(d, "reference.v2_hz", lambda v: v[:-1]),
    "short ripple": lambda d: changed(d, "spur.vctrl_v", lambda v: v[:-1]),
    "isf phase past the cycle": lambda d: changed(d, "ring.isf.phase", lambda v: v[:-1] + [1.2]),
    "noise phases out of order": lambda d: changed(d, "ring.noise.phase", lambda v: v[::-1]),
    "spectrum short of the band": lambda d: changed(d, "filter", {key: value[:30] for key, value in d["filter"].items()}),
    "ripple short of a period": lambda d: changed(d, "spur.time_s", lambda v: [0.5 * t for t in v]),
    "spur period not the reference's": lambda d: changed(d, "spur", dict(d["spur"], period_s=8e-9,
                                                                          time_s=[2 * t for t in d["spur"]["time_s"]])),
    "flat ripple": lambda d: changed(d, "spur.vctrl_v", lambda v: [0.4] * len(v)),
    "text for a number": lambda d: changed(d, "pump.icp_a", "7e-5"),
    "on fraction above one": lambda d: changed(d, "pump.on_fraction", 1.5),
    "other corner": lambda d: changed(d, "corner", "ss"),
    "other supply": lambda d: changed(d, "vdd", 0.665),
    "ring far from N x fref": lambda d: changed(d, "ring.f_osc_hz", 7.0e9),
    "code not the table's": lambda d: changed(d, "pump.code", lambda code: code + 1),
    "pump current not the fit's": lambda d: changed(d, "pump.icp_a", lambda icp: 1.5 * icp),
    "no row for N": lambda d: changed(d, "n", 31),
    "band outside the bank": lambda d: changed(d, "band", 32),
    "fractional band": lambda d: changed(d, "band", 26.5),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_garbled_noise_data_fails(tmp_path, capsys, name):
    assert run(tmp_path, BAD[name](case())) == 1
    assert capsys.readouterr().err.startswith("model: ")


def test_missing_or_broken_files_fail(tmp_path, capsys):
    table = pump_table(tmp_path / "pump_table.sv", case()["pump"]["code"])
    assert main(["jitter", "--fit", str(FIT), "--noise", str(tmp_path / "none.json"), "--table", str(table)]) == 1
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", ')
    assert main(["jitter", "--fit", str(FIT), "--noise", str(broken), "--table", str(table)]) == 1
    listed = tmp_path / "list.json"
    listed.write_text("[]")
    assert main(["jitter", "--fit", str(FIT), "--noise", str(listed), "--table", str(table)]) == 1
    noise = CASES / "noise_tt.json"
    assert main(["jitter", "--fit", str(FIT), "--noise", str(noise), "--table", str(tmp_path / "none.sv")]) == 1
    assert capsys.readouterr().out == ""


def test_noise_error_is_a_fit_error():
    with pytest.raises(NoiseError):
        Noise({"corner": "tt"})

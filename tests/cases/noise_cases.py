#!/usr/bin/env python3
"""Writes tests/cases/noise_tt.json, synthetic noise runs that belong to tests/cases/fit_tt.json"""

import json
import math
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent.parent))
from model.fit import load_fit  # noqa: E402
from model.loop import read_pump_table, table_code  # noqa: E402

BOLTZMANN = 1.380649e-23
KT = BOLTZMANN * 298.15
FREF = 250e6


def spectrum(freq, white, flicker, pole):
    return (white / (1 + (freq / pole)**2) + flicker / freq).tolist()


def case():
    # the band whose 8 GHz point lies nearest mid-window, as the model bench picks it
    fit = load_fit(CASES / "fit_tt.json")
    locks = {band: fit.lock_vctrl(band, 32) for band in range(32)}
    band = min((band for band in locks if locks[band] is not None), key=lambda band: abs(locks[band] - fit.vmid))
    vctrl = round(locks[band], 5)
    code = table_code(read_pump_table(CASES.parent.parent / "rtl" / "pump_table.sv"), band, 32)

    freq = np.geomspace(1e5, 1e10, 51)

    # a ring ISF with a small DC part and more noise while a node is mid-swing
    isf_phase = np.arange(32) / 32
    isf = 4e14 * (0.15 + np.sin(2 * math.pi * isf_phase))
    noise_phase = np.arange(8) / 8 + 1 / 16
    white = 2e-23 * (1 + 0.5 * np.cos(2 * math.pi * noise_phase))
    flicker = 30e6 * white

    # the ripple over one period, sampled unevenly as a transient would be
    time = 4e-9 * np.sort(np.concatenate([np.linspace(0, 1, 60), np.linspace(0, 0.05, 40)[1:-1]]))
    omega = 2 * math.pi * FREF
    ripple = 100e-6 * np.cos(omega * time + 0.3) + 50e-6 * np.cos(2 * omega * time - 1.0)

    return {
        "generated": "by tests/cases/noise_cases.py for the model's noise tests; do not edit",
        "corner": "tt", "vdd": 0.7, "temp": 25.0, "n": 32, "band": band,
        "ring": {"f_osc_hz": 8.0e9, "vctrl": vctrl, "nodes": 3,
                 "isf": {"phase": isf_phase.tolist(), "rad_per_c": isf.tolist()},
                 "noise": {"phase": noise_phase.tolist(), "white_a2_hz": white.tolist(),
                           "flicker_a2": flicker.tolist()}},
        "pump": {"icp_a": round(fit.pump.up(code, vctrl), 9), "code": code, "on_fraction": 0.0163, "white_a2_hz": 5e-23, "flicker_a2": 1e-15},
        "filter": {"freq_hz": freq.tolist(), "vctrl_v2_hz": spectrum(freq, 4 * KT * 32e3, 2e-10, 350e6)},
        "reference": {"freq_hz": freq.tolist(), "v2_hz": spectrum(freq, 1e-17, 1e-10, 20e9), "slew_v_per_s": 5e10},
        "divider": {"freq_hz": freq.tolist(), "v2_hz": spectrum(freq, 3e-17, 2e-10, 20e9), "slew_v_per_s": 3e10},
        "spur": {"period_s": 4e-9, "time_s": time.tolist(), "vctrl_v": ripple.tolist(), "net_charge_c": 1e-17},
    }


def write(path, data):
    """JSON whose first line says what generated it"""
    body = json.dumps({key: value for key, value in data.items() if key != "generated"}, indent=1)
    head = json.dumps({"generated": data["generated"]})[:-1]
    Path(path).write_text(head + ",\n" + body[1:].lstrip("\n") + "\n")


if __name__ == "__main__":
    write(CASES / "noise_tt.json", case())

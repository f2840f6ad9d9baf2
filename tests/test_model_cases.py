"""Synthetic fits with known answers for the model's tests"""

import copy

# A ring whose period is 125 ps in band 31 at any vctrl unless a gate slope is given, a flat 10 uA pump per
# code unit, the first loop's filter and round numbers elsewhere.
BASE = {
    "generated": "by hand for the model's tests",
    "corner": "test", "process": "tt", "vdd": 0.7, "temperature": 25.0, "rscale": 1.0, "cscale": 1.0,
    "oscillator": {
        "law": "test",
        "corner": {"tau0": 125e-12, "tau_unit": 10e-12, "tau_wire": 0.0, "gate": [0.0, 0.0, 0.0],
                   "shield": [0.0, 0.0, 0.0]},
        "cold": {"tau0": 125e-12, "tau_unit": 10e-12, "tau_wire": 0.0, "gate": [0.0, 0.0, 0.0],
                 "shield": [0.0, 0.0, 0.0]},
        "hot": {"tau0": 137.5e-12, "tau_unit": 11e-12, "tau_wire": 0.0, "gate": [0.0, 0.0, 0.0],
                "shield": [0.0, 0.0, 0.0]},
    },
    "pump": {"codes": [1, 63], "volts": [0.007, 0.693], "up": [[10e-6, 10e-6], [630e-6, 630e-6]],
             "down": [[10e-6, 10e-6], [630e-6, 630e-6]]},
    "pfd": {"reset_s": 50e-12, "dead_zone_s": 0.0},
    "filter": {"r1": 16e3, "c1": 4.1e-12, "c2": 260e-15, "r3": 53e3, "c3": 12e-15, "c_load": 9e-15,
               "design_gain": 4000.0},
    "preset": {"r_c1": 500.0, "r_vctrl": 20e3},
    "divider": {"feedback_delay_s": 0.0, "prescaler_limit_hz": 20e9},
    "window": {"vlo": 0.175, "vhi": 0.525, "vmid": 0.35},
}


def fit_data(**changes):
    """The base fit with members replaced, given as path=value with '__' between the keys"""
    data = copy.deepcopy(BASE)
    for path, value in changes.items():
        keys = path.split("__")
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return data

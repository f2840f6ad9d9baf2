"""Settling of a phase error in the plant, judged by the same rule as the transistor settling run"""

import math

from .fit import FREF, FitError
from .plant import Plant

TREF = 1.0 / FREF
FINAL_CYCLES = 16
TOLERANCE = 5e-12


def settling(offsets, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES, tref=TREF):
    """Offsets are fb minus reference at the PFD, one a reference cycle from the first compare. The final
    offset is the mean of the last final_cycles; the settling time runs from the first compare to the first
    cycle after which every offset stays within tolerance of it. The overshoot is the largest excursion past
    the final offset on the side opposite the initial error (zero when there is none)."""
    offsets = list(offsets)
    if len(offsets) < 2 * final_cycles:
        raise ValueError(f"{len(offsets)} offsets are too few to judge settling over {final_cycles} final cycles")
    if any(value is None or not math.isfinite(value) for value in offsets):
        raise ValueError("an offset is missing or not a number")
    final = sum(offsets[-final_cycles:]) / final_cycles
    settled = len(offsets)
    for index in range(len(offsets) - 1, -1, -1):
        if abs(offsets[index] - final) > tolerance:
            break
        settled = index
    if settled > len(offsets) - final_cycles:
        raise ValueError("the offsets have not settled within the run")
    side = 1.0 if offsets[0] - final > 0 else -1.0
    overshoot = max(0.0, max(-side * (value - final) for value in offsets))
    return {"settle_s": settled * tref, "overshoot_s": overshoot, "final_s": final}


def settle(fit, band, code, n=32, initial_error=300e-12, cycles=250):
    """The plant from preset at the band's lock vctrl for N, fb lagging by initial_error, no logic"""
    vctrl = fit.lock_vctrl(band, n)
    if vctrl is None:
        raise FitError(f"band {band} does not hold N = {n} inside the window")
    plant = Plant(fit, n=n)
    plant.start(vctrl, initial_error, band)
    offsets = []
    for _ in range(cycles):
        cycle = plant.step(en=1, preset=0, band=band, icp=code, n=n)
        if cycle.phase_error_s is not None or offsets:
            offsets.append(cycle.phase_error_s)
    result = settling(offsets)
    result["vctrl"] = vctrl
    result["offsets"] = offsets
    return result

"""The charge-pump loop sampled at the reference rate, its phase margin and the pump code per band and N.

Each reference cycle the pump delivers a charge Icp*Tref*theta/(2*pi) for a phase error theta (radians of the
reference). From that charge to the fed-back phase the loop is continuous:

    H(s) = Z(s) * 2*pi*Kvco / (N*s) * exp(-s*tau)

with Z the filter's transimpedance from the pump node to vctrl and tau the feedback path delay. Sampling the
response of H to the charge impulse at the reference edges gives the open-loop gain (impulse invariance)

    L(z) = Icp*Tref/(2*pi) * C (zI - Ad)^-1 exp(A*(Tref - tau)) B,   Ad = exp(A*Tref),

which equals the alias sum Icp/(2*pi) * sum_k H(j*(w + k*ws)) on the unit circle. The phase margin is read
where |L| = 1 on z = exp(j*w*Tref), 0 < w < ws/2.
"""

import bisect
import math
import re
from collections import namedtuple

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .fit import BANDS, CODE_BITS, FREF, FitError, _float

# The filter is sized for this crossover with the nominal R and C.
CROSSOVER_HZ = 10e6


class Filter:
    """R1 C1 parallel C2 at the pump node, then R3 into C3 and the ring's load at vctrl"""

    def __init__(self, r1, c1, c2, r3, c3):
        self.r1, self.c1, self.c2, self.r3, self.c3 = r1, c1, c2, r3, c3

    @classmethod
    def nominal(cls, fit, rscale=1.0, cscale=1.0):
        """The corner's filter taken back to nominal and scaled by rscale and cscale; the ring's load on vctrl
        is a transistor's and stays"""
        r = rscale / fit.rscale
        c = cscale / fit.cscale
        return cls(fit.r1 * r, fit.c1 * c, fit.c2 * c, fit.r3 * r, fit.c3 * c + fit.c_load)

    def matrices(self):
        """State [v_c1, v_cp, vctrl], input pump current into the pump node"""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                      [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                      [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        b = np.array([0.0, 1 / c2, 0.0])
        return a, b

    def transimpedance(self):
        """Z(s) = vctrl / i as a transfer function"""
        a, b = self.matrices()
        return control.ss2tf(control.ss(a, b.reshape(3, 1), np.array([[0.0, 0.0, 1.0]]), [[0.0]]))


def loop_matrices(filt, kvco, n):
    """State [v_c1, v_cp, vctrl, theta_fb] driven by pump current; theta_fb in radians of the reference"""
    a3, b3 = filt.matrices()
    a = np.zeros((4, 4))
    a[:3, :3] = a3
    a[3, 2] = 2 * math.pi * kvco / n
    b = np.append(b3, 0.0)
    c = np.array([0.0, 0.0, 0.0, 1.0])
    return a, b, c


def sampled_gain(filt, icp, kvco, n, delay, omega, tref=1 / FREF):
    """Open-loop gain L(exp(j*omega*tref)) of the sampled loop, for an array of omega in rad/s"""
    return sampled_response(filt, icp, kvco, n, delay, tref)(omega)


def sampled_response(filt, icp, kvco, n, delay, tref=1 / FREF):
    """The sampled loop's gain as a function of omega (rad/s, scalar or array). The two matrix exponentials
    are taken once here, since a margin search evaluates the gain many times."""
    if not 0 <= delay < tref:
        raise ValueError(f"feedback delay {delay} s is not within one reference period")
    a, b, c = loop_matrices(filt, kvco, n)
    ad = expm(a * tref)
    shifted = (expm(a * (tref - delay)) @ b).astype(complex)
    scale = icp * tref / (2 * math.pi)

    def gain(omega):
        z = np.exp(1j * np.atleast_1d(omega) * tref)
        systems = z[:, None, None] * np.eye(4) - ad
        states = np.linalg.solve(systems, np.broadcast_to(shifted, (z.size, 4))[..., None])[..., 0]
        return scale * states @ c

    return gain


def alias_gain(filt, icp, kvco, n, delay, omega, tref=1 / FREF, terms=4000):
    """The same gain by the alias sum, for checking; the sum is cut at +-terms"""
    z = filt.transimpedance()
    ws = 2 * math.pi / tref
    total = np.zeros(np.size(omega), dtype=complex)
    for k in range(-terms, terms + 1):
        s = 1j * (np.atleast_1d(omega) + k * ws)
        total += z(s) * 2 * math.pi * kvco / (n * s) * np.exp(-s * delay)
    return icp / (2 * math.pi) * total


def continuous_gain(filt, icp, kvco, n, delay, omega):
    s = 1j * np.atleast_1d(omega)
    return icp / (2 * math.pi) * filt.transimpedance()(s) * 2 * math.pi * kvco / (n * s) * np.exp(-s * delay)


def phase_margin(filt, icp, kvco, n, delay, tref=1 / FREF):
    """(margin in degrees, crossover in Hz) of the sampled loop. Every downward crossing of |L| = 1 below
    half the reference rate is judged and the least margin kept; without one the margin is -inf."""
    response = sampled_response(filt, icp, kvco, n, delay, tref)
    gain = lambda w: response(w)[0]
    grid = np.geomspace(2 * math.pi * 1e4, math.pi / tref * 0.999, 300)
    gains = response(grid)
    values = np.abs(gains) - 1.0
    crossings = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if not len(crossings):
        return -math.inf, None

    # Phase unwrapped from 10 kHz, where two integrators put it just above -180 deg (the zero leads, the
    # poles lag less); a bare angle() would read a phase past -180 deg at crossover as a margin near 360.
    phase = np.unwrap(np.angle(gains))
    phase += 2 * math.pi * math.ceil((-1.5 * math.pi - phase[0]) / (2 * math.pi))
    margins = []
    for index in crossings:
        w = brentq(lambda w: abs(gain(w)) - 1.0, grid[index], grid[index + 1], xtol=1.0)
        angle = np.angle(gain(w))
        angle += 2 * math.pi * round((phase[index] - angle) / (2 * math.pi))
        margins.append((180.0 + math.degrees(angle), w / (2 * math.pi)))
    return min(margins)


# Pump code

# vctrl points across the window at which the loop gain is taken
WINDOW_POINTS = 41


def window_volts(fit):
    return np.linspace(fit.vlo, fit.vhi, WINDOW_POINTS)


def gain_per_amp(fit, band, n, volts):
    """Kvco/N of the band across the window. A band whose window misses N (the table still needs its code, for
    the corner where it is the one that locks) takes fref*Kvco/f instead, which stays with the band from corner
    to corner."""
    kvco = fit.law.kvco(band, volts)
    if fit.usable(band, n):
        return kvco / n
    return FREF * kvco / fit.law.frequency(band, volts)


def window_gains(fit, band, n, code, volts=None):
    """Icp*Kvco/N across the window with the pump current taken back to the nominal R, since Icp*R1 is fixed"""
    volts = window_volts(fit) if volts is None else volts
    current = np.array([fit.pump.nominal(code, v) for v in volts]) * fit.rscale
    return current * gain_per_amp(fit, band, n, volts)


def pump_code(fit, band, n):
    """The table's pump code for a band and N. Kvco changes by up to 2.3 times across the window and the lock
    point moves with temperature, so the code puts the geometric mean of the highest and lowest loop gain across
    the window nearest the design gain, rather than the gain at the lock point."""
    volts = window_volts(fit)

    def log_error(code):
        gains = window_gains(fit, band, n, code, volts)
        return math.log(math.sqrt(gains.max() * gains.min()) / fit.design_gain)

    return nearest_code(log_error)


def shared_code(fits, band, n):
    """The code for a band and N in the one table that serves every corner. The window gains of every corner
    that can lock the band at N are pooled, each against its own design gain, and the code puts the geometric
    mean of the highest and lowest nearest one. A pair that no corner can lock keeps the first fit's code."""
    if not fits:
        raise ValueError("the shared pump code needs at least one fit")
    users = [fit for fit in fits if fit.usable(band, n)]
    if not users:
        return pump_code(fits[0], band, n)

    def log_error(code):
        ratios = np.concatenate([window_gains(fit, band, n, code) / fit.design_gain for fit in users])
        return math.log(math.sqrt(ratios.max() * ratios.min()))

    return nearest_code(log_error)


def nearest_code(log_error):
    """The code whose log gain error is nearest zero. The error rises with the code, so it is found by
    bisection."""
    codes = range(1, 2**CODE_BITS)
    above = bisect.bisect_left(codes, 0.0, key=log_error)
    nearest = [codes[index] for index in (above - 1, above) if 0 <= index < len(codes)]
    return min(nearest, key=lambda code: abs(log_error(code)))


def design_gain(filt, crossover=CROSSOVER_HZ):
    """Icp*Kvco/N in A*Hz/V that puts the continuous loop's crossover at the given frequency"""
    return 1.0 / abs(continuous_gain(filt, 1.0, 1.0, 1.0, 0.0, 2 * math.pi * crossover)[0])


# The committed pump table

class TableError(FitError):
    """A pump table that is missing, garbled or lacks a band and N"""


ROW = re.compile(r"6'd(\d+): row = \{(.*)\};")
CODE = re.compile(r"6'd(\d+)")


def read_pump_table(path):
    """{n: [code of band 0, ..., band 31]} from the case statement of rtl/pump_table.sv"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise TableError(f"cannot read the pump table {path}: {problem.strerror}") from None
    if not lines or not lines[0].startswith("// Generated by scripts/pump_table.py"):
        raise TableError(f"{path} is not a pump table written by scripts/pump_table.py")
    lines = [line.strip() for line in lines]
    try:
        body = lines[lines.index("case (n)") + 1:lines.index("endcase")]
    except ValueError:
        raise TableError(f"{path} has no case statement over n") from None

    table = {}
    for text in body:
        if text == "default: row = '0;":
            continue
        match = ROW.fullmatch(text)
        entries = [entry.strip() for entry in match.group(2).split(",")] if match else []
        codes = [CODE.fullmatch(entry) for entry in entries]
        if not match or len(codes) != BANDS or not all(codes):
            raise TableError(f"{path}: cannot read the row '{text}'")
        n = int(match.group(1))
        if n in table:
            raise TableError(f"{path}: N = {n} has two rows")
        # band 31 is written first
        row = [int(code.group(1)) for code in reversed(codes)]
        if not all(1 <= code < 2**CODE_BITS for code in row):
            raise TableError(f"{path}: the row of N = {n} holds a code outside 1 to {2**CODE_BITS - 1}")
        table[n] = row
    if not table:
        raise TableError(f"{path} holds no rows")
    return table


def table_code(table, band, n):
    if n not in table:
        raise TableError(f"the pump table has no row for N = {n}")
    return table[n][band]


# Margins over the corner

SCALES = (0.8, 1.0, 1.2)

# evenly spaced vctrl points from vlo to vhi at which the margin is judged, besides the lock point
MARGIN_POINTS = 17

MarginPoint = namedtuple("MarginPoint", "margin_deg crossover_hz band n code vctrl rscale cscale")


def table_entries(fit, table, channels=range(20, 33)):
    """(band, n, lock vctrl, table code) of every band whose window holds a channel"""
    for n in channels:
        for band in range(BANDS):
            lock = fit.lock_vctrl(band, n)
            if lock is not None:
                yield band, n, lock, table_code(table, band, n)


def margin_table(fit, table, channels=range(20, 33), scales=SCALES, points=MARGIN_POINTS, current_ratio=1.0):
    """Phase margin of every usable band and N with the table's code, at the lock vctrl and at points spread
    evenly across the window, with the filter's R and C each at 0.8, 1 and 1.2 of nominal. The pump's current
    follows R, since it is made from a resistor of the filter's kind, and is scaled by current_ratio (a
    mismatch draw's current against nominal)."""
    if not current_ratio > 0:
        raise ValueError(f"pump current ratio {current_ratio} is not positive")
    rows = []
    for band, n, lock, code in table_entries(fit, table, channels):
        for vctrl in (lock, *np.linspace(fit.vlo, fit.vhi, points)):
            vctrl = float(vctrl)
            kvco = float(fit.law.kvco(band, vctrl))
            for rscale in scales:
                icp = current_ratio * fit.pump.nominal(code, vctrl) * fit.rscale / rscale
                for cscale in scales:
                    filt = Filter.nominal(fit, rscale, cscale)
                    margin, crossover = phase_margin(filt, icp, kvco, n, fit.feedback_delay)
                    rows.append(MarginPoint(margin, crossover, band, n, code, vctrl, rscale, cscale))
    return rows


def worst_margin(rows):
    # by the margin alone, since a case without a crossover has none to compare
    return min(rows, key=lambda row: row.margin_deg)


def gain_errors(fit, table, channels=range(20, 33)):
    """Loop-gain error of the table's code against the design gain, in percent, where it strays furthest across
    the window, for each usable band and N. Rows: (error_pct, band, n, code)."""
    rows = []
    for band, n, _, code in table_entries(fit, table, channels):
        errors = 100.0 * (window_gains(fit, band, n, code) / fit.design_gain - 1.0)
        rows.append((float(max(errors.min(), errors.max(), key=abs)), band, n, code))
    return rows


# Margin with the pump current of the worst mismatch draw

SpreadRatio = namedtuple("SpreadRatio", "ratio seed")


def current_ratios(rows, draws):
    """Each draw's pump current over the nominal run's, from rows (seed, code, vfraction, up, down) of DC runs
    at one code. A run's current is the mean of up and down over its points, which must be the nominal run's.
    Returns {seed: ratio}; anything missing, repeated, garbled or not positive is an error."""
    runs = {}
    codes = set()
    for row in rows:
        seed = str(row["seed"]).strip()
        if not seed:
            raise FitError("a DC row has no seed")
        code = int(_float(row["code"], f"code of {seed}"))
        codes.add(code)
        fraction = _float(row["vfraction"], f"vfraction of {seed}")
        up = _float(row["up"], f"up current of {seed}")
        down = _float(row["down"], f"down current of {seed}")
        if up <= 0 or down <= 0:
            raise FitError(f"{seed} at {fraction} vdd: up {up} A and down {down} A must both be positive")
        points = runs.setdefault(seed, {})
        if fraction in points:
            raise FitError(f"{seed} has two rows at {fraction} vdd")
        points[fraction] = 0.5 * (up + down)
    if len(codes) > 1:
        raise FitError(f"the DC runs are at more than one code: {sorted(codes)}")
    if "nominal" not in runs:
        raise FitError("the DC runs have no nominal run")
    nominal = runs.pop("nominal")
    if len(runs) != draws:
        raise FitError(f"the DC runs hold {len(runs)} draws, not {draws}")
    ratios = {}
    for seed, points in runs.items():
        if set(points) != set(nominal):
            raise FitError(f"draw {seed} has the points {sorted(points)}, the nominal run {sorted(nominal)}")
        ratios[seed] = sum(points.values()) / sum(nominal.values())
    return ratios


def extreme_ratios(ratios):
    """(lowest, highest) SpreadRatio of {seed: ratio}; of equal ratios the first seed in order is kept"""
    if not ratios:
        raise FitError("no draw to take the extreme pump currents from")
    items = [SpreadRatio(ratio, seed) for seed, ratio in ratios.items()]
    return min(items, key=lambda item: item.ratio), max(items, key=lambda item: item.ratio)


def mismatch_margin(fit, table, lowest, highest, channels=range(20, 33)):
    """The least margin over every usable band and N, R and C at +-20 %, with the pump current at the lowest
    and at the highest draw's ratio. Returns (worst row, its SpreadRatio, {"low": row, "high": row})."""
    worst = {}
    for side, spread in (("low", lowest), ("high", highest)):
        worst[side] = worst_margin(margin_table(fit, table, channels, current_ratio=spread.ratio))
    side = min(worst, key=lambda key: worst[key].margin_deg)
    return worst[side], lowest if side == "low" else highest, worst

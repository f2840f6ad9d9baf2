"""Block fits of one corner: the oscillator law, the pump, the filter, the divider path and the window.

The fit file is JSON with these members (SI units throughout):

    generated                       what wrote the file and from which run (its first line)
    corner, process, vdd, temperature, rscale, cscale
    oscillator.law                  the period law below, as text
    oscillator.corner, cold, hot    law parameters at the corner's temperature, at 0 and at 105 degC
    oscillator.check                per temperature, the law's error on its own points and on points left out
    oscillator.worst_check_error    the worst of the latter
    oscillator.points               the simulated points: temperature, band, vctrl, hz, use (fit or check)
    pump.codes, volts, up, down     output current of the measured codes against the output voltage
    pump.check                      the single bits' sum against code 63, and the worst up/down error
    pfd.reset_s, pfd.dead_zone_s    PFD reset pulse (both currents on) and dead zone
    filter.r1 c1 c2 r3 c3 c_load    the filter at the corner's rscale and cscale, and the ring's load on vctrl
    filter.design_gain              Icp*Kvco/N (A*Hz/V) that gives the design crossover with the nominal filter
    preset.r_vctrl, preset.r_c1     preset switch and vmid source resistance on each node, from the preset's times
    divider.feedback_delay_s        divider clock edge to fb at the PFD
    divider.prescaler_limit_hz      highest input frequency the prescaler divides exactly, both moduli
    window.vlo, window.vhi, window.vmid

A loop fit (scope "loop", written for the loop bench) holds only what the loop's settling reads, at the
corner's temperature. Its oscillator has one law per measured band instead of the corner, cold and hot laws,
its pump only the codes measured, no preset member, and divider.prescaler_divides_hz in place of the limit:
a frequency at which both moduli were seen to divide exactly, so a lower bound of the limit. A fit without
a scope is a whole fit.

The oscillator period is linear in the capacitance on each ring node. With m = 31 - band unit capacitors
switched in, w open switches (each leaves its plate's wire load on the node) and u = vctrl/vdd - 1/2,

    F = tau0 + tau_unit*m + tau_wire*w
    T = F + g1*u + g2*u**2 + g3*u**3 + (s0 + s1*u + s2*u**2)/F

The cubic is the vctrl-gated load. Near the top of the window its switch is in weak inversion and the fastest
bands' edges outrun it, which the last term carries. The law is fitted over a quarter to three quarters of vdd
and continued straight beyond, at each temperature on its own.

A band of a loop fit has its own law, T = tbase + g1*u + g2*u**2 + g3*u**3, fitted to its five points and
continued straight beyond in the same way.
"""

import json
import math

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq, least_squares

BAND_LAW = "T = tbase + g1*u + g2*u**2 + g3*u**3 per band, u = vctrl/vdd - 1/2 within +-1/4 (straight on beyond), f = 1/T"
LAW = ("T = F + g1*u + g2*u**2 + g3*u**3 + (s0 + s1*u + s2*u**2)/F, F = tau0 + tau_unit*m + tau_wire*w, "
       "m = 31 - band, w = set bits of band, u = vctrl/vdd - 1/2 within +-1/4 (straight on beyond), f = 1/T")
BANDS = 32
CODE_BITS = 6
FREF = 250e6
PS = 1e-12

# the law is fitted over vctrl = (1/2 +- FITTED_U) vdd
FITTED_U = 0.25


class FitError(ValueError):
    """A fit file that is missing, garbled or incomplete, or points that cannot be fitted."""


# Oscillator law

def open_bits(band):
    return np.array([bin(int(value)).count("1") for value in np.atleast_1d(band)], dtype=float).reshape(np.shape(band))


class Law:
    """Frequency, Kvco and the inverse from a period law"""

    def frequency(self, band, vctrl):
        return 1.0 / self.period(band, vctrl)

    def kvco(self, band, vctrl):
        """df/dvctrl in Hz/V"""
        return -self.slope(band, vctrl) / self.period(band, vctrl) ** 2

    def vctrl_for(self, band, frequency, low=0.0, high=None):
        """Control voltage at which the band runs at frequency, or None outside [low, high]"""
        high = self.vdd if high is None else high
        if (self.frequency(band, low) - frequency) * (self.frequency(band, high) - frequency) > 0:
            return None
        return brentq(lambda v: float(self.frequency(band, v)) - frequency, low, high, xtol=1e-7)


class OscLaw(Law):
    """The corner's law: fixed, wire and gated capacitance, the last partly shielded in the fastest bands"""

    def __init__(self, vdd, tau0, tau_unit, tau_wire, gate, shield):
        self.vdd = float(vdd)
        self.tau0, self.tau_unit, self.tau_wire = float(tau0), float(tau_unit), float(tau_wire)
        self.gate = [float(value) for value in gate]
        self.shield = [float(value) for value in shield]
        if len(self.gate) != 3 or len(self.shield) != 3:
            raise FitError("the gate and shield polynomials need three coefficients each")

    @classmethod
    def from_dict(cls, vdd, data):
        try:
            return cls(vdd, data["tau0"], data["tau_unit"], data["tau_wire"], data["gate"], data["shield"])
        except (KeyError, TypeError) as missing:
            raise FitError(f"oscillator law lacks {missing}") from None

    def to_dict(self):
        return {"tau0": self.tau0, "tau_unit": self.tau_unit, "tau_wire": self.tau_wire,
                "gate": self.gate, "shield": self.shield}

    def fixed(self, band):
        if np.ndim(band) == 0:
            band = int(band)
            return self.tau0 + self.tau_unit * (BANDS - 1 - band) + self.tau_wire * bin(band).count("1")
        band = np.asarray(band, dtype=float)
        return self.tau0 + self.tau_unit * (BANDS - 1 - band) + self.tau_wire * open_bits(band)

    def _inner_period(self, band, u):
        g1, g2, g3 = self.gate
        s0, s1, s2 = self.shield
        fixed = self.fixed(band)
        return fixed + g1 * u + g2 * u**2 + g3 * u**3 + (s0 + s1 * u + s2 * u**2) / fixed

    def _inner_slope(self, band, u):
        g1, g2, g3 = self.gate
        _, s1, s2 = self.shield
        return (g1 + 2 * g2 * u + 3 * g3 * u**2 + (s1 + 2 * s2 * u) / self.fixed(band)) / self.vdd

    def period(self, band, vctrl):
        # Outside the fitted quarter to three quarters of vdd the law goes on straight with its edge slope.
        if np.ndim(vctrl) == 0:
            u = float(vctrl) / self.vdd - 0.5
            edge = min(max(u, -FITTED_U), FITTED_U)
        else:
            u = np.asarray(vctrl, dtype=float) / self.vdd - 0.5
            edge = np.clip(u, -FITTED_U, FITTED_U)
        return self._inner_period(band, edge) + self._inner_slope(band, edge) * (u - edge) * self.vdd

    def slope(self, band, vctrl):
        """dT/dvctrl"""
        if np.ndim(vctrl) == 0:
            return self._inner_slope(band, min(max(float(vctrl) / self.vdd - 0.5, -FITTED_U), FITTED_U))
        u = np.clip(np.asarray(vctrl, dtype=float) / self.vdd - 0.5, -FITTED_U, FITTED_U)
        return self._inner_slope(band, u)


class BlendLaw(Law):
    """Periods a share of the way from the cold law to the hot one"""

    def __init__(self, cold, hot, share):
        self.cold, self.hot, self.share, self.vdd = cold, hot, float(share), cold.vdd

    def period(self, band, vctrl):
        return (1.0 - self.share) * self.cold.period(band, vctrl) + self.share * self.hot.period(band, vctrl)

    def slope(self, band, vctrl):
        return (1.0 - self.share) * self.cold.slope(band, vctrl) + self.share * self.hot.slope(band, vctrl)


class BandsLaw(Law):
    """Laws of single bands, each fitted to that band's own points; any other band is unknown"""

    def __init__(self, vdd, laws):
        self.vdd = float(vdd)
        self.laws = {int(band): law for band, law in laws.items()}
        if not self.laws:
            raise FitError("the oscillator holds no band")

    @classmethod
    def from_dict(cls, vdd, data):
        laws = {}
        try:
            for band, entry in data.items():
                laws[int(band)] = OscLaw(vdd, entry["tbase"], 0.0, 0.0, entry["gate"], [0.0, 0.0, 0.0])
        except (KeyError, TypeError, ValueError, AttributeError) as missing:
            raise FitError(f"a band's law lacks {missing}") from None
        return cls(vdd, laws)

    @property
    def bands(self):
        return sorted(self.laws)

    def _law(self, band):
        bands = set(np.atleast_1d(band).astype(int).tolist())
        if len(bands) != 1 or not bands <= set(self.laws):
            raise FitError(f"the fit holds the oscillator of band(s) {self.bands} only, not {sorted(bands)}")
        return self.laws[bands.pop()]

    def period(self, band, vctrl):
        return self._law(band).period(band, vctrl)

    def slope(self, band, vctrl):
        return self._law(band).slope(band, vctrl)


def _points(bands, volts, frequencies, least):
    bands = np.asarray(bands, dtype=float)
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not bands.shape == volts.shape == frequencies.shape:
        raise FitError("bands, control voltages and frequencies differ in number")
    if bands.size < least:
        raise FitError(f"{bands.size} points cannot fix {least} parameters")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("an oscillator frequency is not a positive number")
    return bands, volts, frequencies


def fit_law(vdd, bands, volts, frequencies):
    """Least-squares fit of the corner's law, in relative period error. Needs four bands or more, whose
    band and open-bit counts are not in proportion, at three control voltages or more."""
    bands, volts, frequencies = _points(bands, volts, frequencies, 9)
    if len(set(bands.tolist())) < 4 or len(set(volts.tolist())) < 3:
        raise FitError("the law needs four bands or more at three control voltages or more")
    periods = 1.0 / frequencies / PS

    # start: the law without shielding, linear in its parameters
    u = volts / vdd - 0.5
    design = np.column_stack([np.ones_like(u), BANDS - 1 - bands, open_bits(bands), u, u**2, u**3])
    linear, *_ = np.linalg.lstsq(design, periods, rcond=None)
    start = np.concatenate([linear, np.zeros(3)])

    def law(x):
        return OscLaw(vdd, *x[:3], x[3:6], x[6:9])

    solution = least_squares(lambda x: law(x).period(bands, volts) / periods - 1.0, start, method="lm",
                             xtol=1e-12, ftol=1e-12).x
    scaled = np.concatenate([solution[:6] * PS, solution[6:] * PS**2])
    return OscLaw(vdd, *scaled[:3], scaled[3:6], scaled[6:9])


def fit_band_law(vdd, volts, frequencies):
    """Least-squares cubic of one band's period in u, in relative period error. Needs four control voltages
    or more."""
    volts = np.asarray(volts, dtype=float)
    _, volts, frequencies = _points(np.zeros_like(volts), volts, frequencies, 4)
    if len(set(volts.tolist())) < 4:
        raise FitError("a band's law needs four control voltages or more")
    periods = 1.0 / frequencies
    u = volts / vdd - 0.5
    design = np.column_stack([np.ones_like(u), u, u**2, u**3]) / periods[:, None]
    (tbase, *gate), *_ = np.linalg.lstsq(design, np.ones_like(u), rcond=None)
    return OscLaw(vdd, tbase, 0.0, 0.0, gate, [0.0, 0.0, 0.0])


def law_error(law, bands, volts, frequencies):
    """Worst relative frequency error of a law on points"""
    predicted = law.frequency(np.asarray(bands, float), np.asarray(volts, float))
    return float(np.max(np.abs(predicted / np.asarray(frequencies, float) - 1.0)))


# Pump

class Pump:
    """Output current against the output voltage at a few measured codes; a code between two of them takes
    the straight line between their currents. With measured_only (a loop fit) every other code is refused."""

    def __init__(self, codes, volts, up, down, vdd, measured_only=False):
        self.codes = np.asarray(codes, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        self.up_table = np.asarray(up, dtype=float)
        self.down_table = np.asarray(down, dtype=float)
        self.vdd = float(vdd)
        self.measured_only = measured_only
        if self.codes.ndim != 1 or self.codes.size < (1 if measured_only else 2) or np.any(np.diff(self.codes) <= 0):
            raise FitError("the pump's codes are not an increasing list")
        if measured_only:
            if self.codes[0] < 1 or self.codes[-1] > 2**CODE_BITS - 1 or np.any(self.codes != np.round(self.codes)):
                raise FitError(f"a measured pump code is not 1 to {2**CODE_BITS - 1}")
        elif self.codes[0] != 1 or self.codes[-1] != 2**CODE_BITS - 1:
            raise FitError(f"the pump's codes must run from 1 to {2**CODE_BITS - 1}")
        if self.volts.ndim != 1 or self.volts.size < 2 or np.any(np.diff(self.volts) <= 0):
            raise FitError("the pump's voltages are not an increasing list")
        for table in (self.up_table, self.down_table):
            if table.shape != (self.codes.size, self.volts.size):
                raise FitError(f"a pump table is not {self.codes.size} codes by {self.volts.size} voltages")
            if not np.all(np.isfinite(table)) or np.any(table < 0):
                raise FitError("a pump current is negative or not a number")
        if self.volts[0] <= 0 or self.volts[-1] >= self.vdd:
            raise FitError("the pump's voltages must lie inside the supply")

        # The up sources have no headroom left at vdd and the down sources none at ground, so each table is
        # closed with no current at its rail; beyond the rail it stays at none.
        self.up_volts = np.append(self.volts, self.vdd)
        self.up_rows = np.column_stack([self.up_table, np.zeros(self.codes.size)])
        self.down_volts = np.insert(self.volts, 0, 0.0)
        self.down_rows = np.column_stack([np.zeros(self.codes.size), self.down_table])

    def _current(self, volts, table, code, vout):
        if not 0 <= code < 2**CODE_BITS or code != int(code):
            raise ValueError(f"pump code {code} is not 0 to {2**CODE_BITS - 1}")
        if code == 0:
            return 0.0
        if self.measured_only and code not in self.codes:
            raise FitError(f"the pump was measured at code(s) {[int(c) for c in self.codes]} only, not {code}")
        upper = min(int(np.searchsorted(self.codes, code)), self.codes.size - 1)
        lower = max(upper - 1, 0)
        low = np.interp(vout, volts, table[lower])
        if upper == lower or code <= self.codes[lower]:
            return float(low * code / self.codes[lower])
        high = np.interp(vout, volts, table[upper])
        share = (code - self.codes[lower]) / (self.codes[upper] - self.codes[lower])
        return float(low + share * (high - low))

    def up(self, code, vout):
        return self._current(self.up_volts, self.up_rows, code, vout)

    def down(self, code, vout):
        return self._current(self.down_volts, self.down_rows, code, vout)

    def nominal(self, code, vout):
        """Mean of up and down current"""
        return 0.5 * (self.up(code, vout) + self.down(code, vout))


# The whole fit

SCOPES = ("whole", "loop")


class Fit:
    def __init__(self, data):
        self.data = data
        self.scope = data.get("scope", "whole") if isinstance(data, dict) else None
        if self.scope not in SCOPES:
            raise FitError(f"the fit's scope {self.scope!r} is neither whole nor loop")
        whole = self.scope == "whole"
        try:
            self.corner = str(data["corner"])
            self.vdd = _positive(data, "vdd")
            self.temperature = _number(data, "temperature")
            self.rscale = _positive(data, "rscale")
            self.cscale = _positive(data, "cscale")
            oscillator = data["oscillator"]
            if whole:
                self.law = OscLaw.from_dict(self.vdd, oscillator["corner"])
                self._law_cold = OscLaw.from_dict(self.vdd, oscillator["cold"])
                self._law_hot = OscLaw.from_dict(self.vdd, oscillator["hot"])
            else:
                self.law = BandsLaw.from_dict(self.vdd, oscillator["bands"])
            pump = data["pump"]
            self.pump = Pump(pump["codes"], pump["volts"], pump["up"], pump["down"], self.vdd, measured_only=not whole)
            self.reset_s = _number(data["pfd"], "reset_s")
            self.dead_zone_s = _number(data["pfd"], "dead_zone_s")
            filt = data["filter"]
            self.r1, self.c1, self.c2, self.r3, self.c3 = (_positive(filt, key) for key in ("r1", "c1", "c2", "r3", "c3"))
            self.c_load = _number(filt, "c_load")
            self.design_gain = _positive(filt, "design_gain")
            if whole:
                self._preset_r_vctrl = _positive(data["preset"], "r_vctrl")
                self._preset_r_c1 = _positive(data["preset"], "r_c1")
            self.feedback_delay = _number(data["divider"], "feedback_delay_s")
            self.prescaler_limit = _positive(data["divider"], "prescaler_limit_hz" if whole else "prescaler_divides_hz")
            window = data["window"]
            self.vlo, self.vhi, self.vmid = (_positive(window, key) for key in ("vlo", "vhi", "vmid"))
        except (KeyError, TypeError) as missing:
            raise FitError(f"the fit lacks {missing}") from None
        if not self.vlo < self.vmid < self.vhi < self.vdd:
            raise FitError("the window thresholds are out of order")
        if not 0 <= self.feedback_delay < 1 / FREF or self.reset_s < 0 or self.dead_zone_s < 0:
            raise FitError("a delay of the fit is negative or longer than a reference period")
        if whole:
            checked = [(self.law, np.arange(BANDS)), (self._law_cold, np.arange(BANDS)), (self._law_hot, np.arange(BANDS))]
        else:
            checked = [(self.law, np.array([band])) for band in self.law.bands]
        for law, bands in checked:
            periods = law.period(bands, np.full(bands.size, 0.5 * self.vdd))
            if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
                raise FitError("the oscillator law gives a period that is not positive")

    def whole(self, what):
        """Refuses a loop fit for what needs the whole fit"""
        if self.scope != "whole":
            raise FitError(f"{what} needs the whole fit of the model bench, not a loop fit")

    @property
    def law_cold(self):
        self.whole("the law at 0 degC")
        return self._law_cold

    @property
    def law_hot(self):
        self.whole("the law at 105 degC")
        return self._law_hot

    @property
    def preset_r_c1(self):
        self.whole("the preset")
        return self._preset_r_c1

    @property
    def preset_r_vctrl(self):
        self.whole("the preset")
        return self._preset_r_vctrl

    def counted_frequency(self, frequency):
        """Rate at which the divider counts an oscillator frequency: above the prescaler's limit it loses every
        other input edge. A loop fit knows the prescaler only up to the frequency it was tried at."""
        if frequency <= self.prescaler_limit:
            return frequency
        if self.scope != "whole":
            raise FitError(f"the oscillator reached {frequency / 1e9:.3f} GHz, above the "
                           f"{self.prescaler_limit / 1e9:.3f} GHz at which the loop fit's prescaler was tried")
        return 0.5 * frequency

    def lock_vctrl(self, band, n, law=None):
        """vctrl at which the band runs at n times the reference, or None when the window does not hold it"""
        law = law or self.law
        return law.vctrl_for(band, n * FREF, self.vlo, self.vhi)

    def usable(self, band, n):
        return self.lock_vctrl(band, n) is not None


def _number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"'{key}' is not a finite number: {value!r}")
    return float(value)


def _positive(data, key):
    value = _number(data, key)
    if value <= 0:
        raise FitError(f"'{key}' is not positive: {value!r}")
    return value


def load_fit(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as problem:
        raise FitError(f"cannot read the fit {path}: {problem.strerror}") from None
    except json.JSONDecodeError as problem:
        raise FitError(f"the fit {path} is not JSON: {problem}") from None
    if not isinstance(data, dict):
        raise FitError(f"the fit {path} is not a JSON object")
    return Fit(data)


# Building a fit from the block simulations

def read_csv(path, columns):
    import csv
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as problem:
        raise FitError(f"cannot read {path}: {problem.strerror}") from None
    if not rows or any(column not in rows[0] for column in columns):
        raise FitError(f"{path} lacks the columns {', '.join(columns)}")
    return rows


def _float(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FitError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what} '{text}' is not finite")
    return value


def oscillator_fit(vdd, temperature, rows):
    """The law at the corner's temperature and at 0 and 105 degC, each checked on the band left out"""
    points = [(_float(row["temperature"], "temperature"), _float(row["band"], "band"), _float(row["vctrl"], "vctrl"),
               _float(row["hz"], "frequency"), row["use"]) for row in rows]

    def select(temp, use):
        chosen = [p for p in points if p[0] == temp and p[4] == use]
        return [np.array([p[k] for p in chosen]) for k in (1, 2, 3)]

    result = {"law": LAW, "check": {}}
    for name, temp in (("corner", temperature), ("cold", 0.0), ("hot", 105.0)):
        law = fit_law(vdd, *select(temp, "fit"))
        check = select(temp, "check")
        if not check[0].size:
            raise FitError(f"no oscillator point at {temp:g} degC was left out of the fit to check it")
        result[name] = law.to_dict()
        result["check"][f"{temp:g}"] = {"fit_error": law_error(law, *select(temp, "fit")),
                                        "check_error": law_error(law, *check), "check_points": int(check[0].size)}
    result["worst_check_error"] = max(entry["check_error"] for entry in result["check"].values())
    result["points"] = [{"temperature": p[0], "band": int(p[1]), "vctrl": p[2], "hz": p[3], "use": p[4]} for p in points]
    return result


def band_oscillator_fit(vdd, temperature, rows):
    """A law for each band with fit points at the corner's temperature, and its worst error on them. Rows of
    another use (the search's single points) are kept in the points but not fitted."""
    points = [(_float(row["temperature"], "temperature"), _float(row["band"], "band"), _float(row["vctrl"], "vctrl"),
               _float(row["hz"], "frequency"), row["use"]) for row in rows]
    if any(point[0] != temperature for point in points):
        raise FitError(f"a loop fit's oscillator points must all be at the corner's {temperature:g} degC")
    bands = sorted({int(point[1]) for point in points if point[4] == "fit"})
    if not bands:
        raise FitError("no oscillator point is marked for the fit")
    result = {"law": BAND_LAW, "bands": {}, "check": {}}
    for band in bands:
        volts = np.array([point[2] for point in points if point[1] == band and point[4] == "fit"])
        frequencies = np.array([point[3] for point in points if point[1] == band and point[4] == "fit"])
        law = fit_band_law(vdd, volts, frequencies)
        result["bands"][str(band)] = {"tbase": law.tau0, "gate": law.gate}
        result["check"][str(band)] = {"fit_error": law_error(law, np.full(volts.size, band), volts, frequencies),
                                      "points": int(volts.size)}
    result["points"] = [{"temperature": p[0], "band": int(p[1]), "vctrl": p[2], "hz": p[3], "use": p[4]} for p in points]
    return result


def pump_fit(vdd, rows, whole=True):
    """Current tables of the measured codes, and two checks: the single bits' sum against code 63, and the
    worst up/down error, both over 0.2 to 0.8 vdd. A loop fit (whole false) measures only the codes it uses
    and has no bit sum."""
    fractions = sorted({_float(row["vfraction"], "vfraction") for row in rows})
    volts = [fraction * vdd for fraction in fractions]
    tables = {}
    for row in rows:
        code = int(_float(row["code"], "code"))
        entry = tables.setdefault(code, {"up": [None] * len(fractions), "down": [None] * len(fractions)})
        index = fractions.index(_float(row["vfraction"], "vfraction"))
        # A pump at its rail can pass a few nA backwards; that is taken as none.
        entry["up"][index] = max(0.0, _float(row["up"], "up current"))
        entry["down"][index] = max(0.0, _float(row["down"], "down current"))
    full = 2**CODE_BITS - 1
    missing = [code for code in [1 << bit for bit in range(CODE_BITS)] + [full] if code not in tables]
    if missing and whole:
        raise FitError(f"the pump runs lack the codes {missing}")
    for code, entry in tables.items():
        if None in entry["up"] or None in entry["down"]:
            raise FitError(f"pump code {code} lacks a voltage")
    codes = sorted(tables)
    pump = Pump(codes, volts, [tables[code]["up"] for code in codes], [tables[code]["down"] for code in codes], vdd,
                measured_only=not whole)

    inside = [index for index, fraction in enumerate(fractions) if 0.2 - 1e-9 <= fraction <= 0.8 + 1e-9]
    mismatch = max(abs(pump.up(code, volts[index]) - pump.down(code, volts[index])) / pump.nominal(code, volts[index])
                   for code in codes for index in inside)
    check = {"up_down_error": mismatch}
    if whole:
        sum_error = 0.0
        for direction in ("up", "down"):
            for index in inside:
                bits = sum(tables[1 << bit][direction][index] for bit in range(CODE_BITS))
                sum_error = max(sum_error, abs(bits / tables[full][direction][index] - 1.0))
        check = {"bit_sum_error": sum_error, **check}
    return {"codes": codes, "volts": volts, "up": pump.up_table.tolist(), "down": pump.down_table.tolist(),
            "check": check}


def preset_fit(filter_values, vdd, start, vmid, time_c1, time_vctrl, c_ring=9e-15):
    """Switch-plus-source resistances on the C1 node and on vctrl that give the simulated preset times. The
    preset run starts every filter node at start, loads vctrl with c_ring for the ring's gates and times each
    node to 0.632 of the way from start to vdd/2."""
    r1, c1, c2, r3, c3 = (filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    capacitance = np.diag([c1, c2, c3 + c_ring])
    share = (1.0 - math.exp(-1.0)) * (0.5 * vdd - start) / (vmid - start)
    if not 0 < share < 1:
        raise FitError(f"the preset runs from {start} V towards {vmid} V, which its timing level does not lie between")

    def times(log_r):
        g_c1, g_v = np.exp(-log_r)
        conductance = np.array([[1 / r1 + g_c1, -1 / r1, 0.0],
                                [-1 / r1, 1 / r1 + 1 / r3, -1 / r3],
                                [0.0, -1 / r3, 1 / r3 + g_v]])
        rates, modes = eigh(conductance, capacitance)
        grid = np.linspace(0.0, 20 * max(time_c1, time_vctrl), 2001)
        # deviation from vmid of every node, all starting at one
        deviation = (modes * np.exp(-np.outer(grid, rates))[:, None, :]) @ (modes.T @ capacitance @ np.ones(3))
        return [np.interp(share, 1.0 - deviation[:, index], grid) for index in (0, 2)]

    solution = least_squares(lambda x: np.log(np.array(times(x)) / [time_c1, time_vctrl]),
                             np.log([500.0, 5000.0]), method="lm").x
    r_c1, r_v = np.exp(solution)
    achieved = times(solution)
    return {"r_c1": float(r_c1), "r_vctrl": float(r_v), "time_c1_s": time_c1, "time_vctrl_s": time_vctrl,
            "model_time_c1_s": float(achieved[0]), "model_time_vctrl_s": float(achieved[1])}


def write_fit(path, data):
    """The fit as JSON whose first line says what generated it"""
    body = json.dumps({key: value for key, value in data.items() if key != "generated"}, indent=1)
    head = json.dumps({"generated": data["generated"]})[:-1]
    with open(path, "w") as handle:
        handle.write(head + ",\n" + body[1:].lstrip("\n") + "\n")

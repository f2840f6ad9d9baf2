"""Phase noise and jitter of the locked loop from simulated sensitivities and device noise, and the reference spur.

ngspice has no periodic noise analysis, so every source is an estimate: the ring from the kick run's impulse
sensitivity and .noise at bias points over its cycle, the others from .noise and the slope of an edge. All spectra
are one-sided, phases in radians.

Ring. A charge dq put into a stage output at point x of the cycle moves the output phase by h(x) dq, with h in
rad/C, so a noise current i(t) into the node gives dphi/dt = h(x(t)) i(t). The current is cyclostationary,
i(t) = sqrt(S(x, f)) n(t) with S = white(x) + flicker(x)/f. For white n every harmonic of h(x) sqrt(white(x))
folds to baseband with the same weight, so dphi/dt is white with density mean(h^2 white). Flicker noise is slow
against the cycle, so only the cycle mean of h(x) sqrt(flicker(x)) carries it to the phase. Integrating once
and adding the ring's identical nodes,

    S_ring(f) = nodes * [mean(h^2 white) + mean(h sqrt(flicker))^2 / f] / (2 pi f)^2.

The noise bias points are interpolated periodically onto the ISF phases and the cycle means are taken by the
periodic trapezoid rule, so the points need not be evenly spaced.

Pump. A phase error theta (radians of the reference) gives the mean current Icp theta / (2 pi), so a current noise
i is an input phase 2 pi i / Icp. The noise reaches the filter only while up and dn overlap, a share d of each
period. By the same reasoning as for the ring, the white part keeps d of its density and the flicker part d^2:

    S_pump,in(f) = (2 pi / Icp)^2 * (d white + d^2 flicker / f).

Filter and bias. The noise voltage at vctrl with the pump idle drives the ring as phase 2 pi Kvco v / (2 pi j f),
so S_filter(f) = Kvco^2 S_v(f) / f^2.

Reference and divider. The crossing-point noise voltage over the edge's slew is a timing noise S_t = S_v / slew^2,
sampled once a reference period. Below f_ref/2 it is kept as it is (the 1/f part lives there), and the variance
above f_ref/2 is folded into white timing noise over 0 to f_ref/2, which is the alias sum for a spectrum that is
smooth over each f_ref. Past the last simulated frequency the spectrum is taken to fall as one pole, S(f_max)
f_max. As reference phase, S_in(f) = (2 pi f_ref)^2 S_t,folded(f).

Loop. With G(s) the open-loop gain from reference phase to fed-back phase (model/loop.py, continuous, with the
feedback delay), the ring and filter noise reach the output through the error function 1/(1+G), the pump,
reference and divider noise through N G/(1+G). The sampled loop's gain would change the integrated noise by a few
percent, so the continuous form is kept, which also continues smoothly above f_ref/2 for the plot.

    jitter_rms = sqrt(integral of S_out over 1 to 125 MHz) / (2 pi f_out),   L(f) = 10 log10(S_out / 2).

Spur. The vctrl ripple's component at f_ref, amplitude A1, frequency-modulates the ring by Kvco A1, so
beta = Kvco A1 / f_ref and each sideband is beta/2 of the carrier (narrow-band FM).
"""

import json
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from .fit import BANDS, FREF, FitError
from .loop import Filter, continuous_gain, table_code

BAND_HZ = (1e6, 125e6)
PLOT_HZ = (1e5, 1e9)
BAND_POINTS = 4001
FOLD_POINTS = 2001

# limits on the noise runs against the fit and the table
FREQUENCY_TOLERANCE = 0.05
PUMP_TOLERANCE = 0.10
PERIOD_TOLERANCE = 0.01


class NoiseError(FitError):
    """Noise data that is missing, garbled or does not belong to the fit"""


# Reading and checking

def _get(data, path):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise NoiseError(f"the noise data lacks {path}")
        value = value[key]
    return value


def _number(data, path, low=None, high=None, positive=False):
    value = _get(data, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{path} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise NoiseError(f"{path} is not positive: {value!r}")
    if low is not None and value < low:
        raise NoiseError(f"{path} = {value!r} is below {low:g}")
    if high is not None and value > high:
        raise NoiseError(f"{path} = {value!r} is above {high:g}")
    return float(value)


def _integer(data, path, low, high):
    value = _number(data, path, low, high)
    if value != int(value):
        raise NoiseError(f"{path} is not a whole number: {value!r}")
    return int(value)


def _array(data, path, least=1, positive=False, signed=False):
    value = _get(data, path)
    if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, (int, float))
                                          for item in value):
        raise NoiseError(f"{path} is not a list of numbers")
    array = np.asarray(value, dtype=float)
    if array.size < least:
        raise NoiseError(f"{path} holds {array.size} values, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise NoiseError(f"{path} holds a value that is not positive")
    if not signed and np.any(array < 0):
        raise NoiseError(f"{path} holds a negative value")
    return array


def _pair(data, x_path, y_path, least, positive=False, signed=False):
    x = _array(data, x_path, least)
    y = _array(data, y_path, least, positive, signed)
    if x.size != y.size:
        raise NoiseError(f"{x_path} and {y_path} differ in length ({x.size} and {y.size})")
    return x, y


def _cycle(data, phase_path, value_paths, least, signed=False):
    """Points of the cycle in order, with phase 1 folded onto phase 0"""
    phase = _array(data, phase_path, least)
    values = []
    for path in value_paths:
        _, value = _pair(data, phase_path, path, least, signed=signed)
        values.append(value)
    if np.any(phase > 1) or np.any(np.diff(phase) <= 0):
        raise NoiseError(f"{phase_path} does not rise within 0 to 1")
    if phase[-1] == 1 and phase[0] == 0:
        values = [np.append(0.5 * (value[0] + value[-1]), value[1:-1]) for value in values]
        phase = np.append(0.0, phase[1:-1])
    elif phase[-1] == 1:
        values = [np.roll(value, 1) for value in values]
        phase = np.append(0.0, phase[:-1])
    if phase.size < least:
        raise NoiseError(f"{phase_path} holds fewer than {least} distinct points of the cycle")
    return phase, values


def _spectrum(data, path, value_key):
    freq, psd = _pair(data, f"{path}.freq_hz", f"{path}.{value_key}", 2, positive=True)
    if np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}.freq_hz does not rise")
    if freq[0] > PLOT_HZ[0] * (1 + 1e-6) or freq[-1] < PLOT_HZ[1] * (1 - 1e-6):
        raise NoiseError(f"{path} covers {freq[0]:g} to {freq[-1]:g} Hz, not {PLOT_HZ[0]:g} to {PLOT_HZ[1]:g} Hz")
    return freq, psd


def cycle_mean(phase, values):
    """Mean over one cycle by the periodic trapezoid rule; phase in [0, 1), rising"""
    step = np.diff(np.append(phase, phase[0] + 1.0))
    return float(np.sum(0.5 * (values + np.roll(values, -1)) * step))


def loglog(freq, table_freq, table_psd):
    return np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table_psd)))


# Sources

class Ring:
    def __init__(self, data):
        self.f_osc = _number(data, "ring.f_osc_hz", positive=True)
        self.vctrl = _number(data, "ring.vctrl", positive=True)
        self.nodes = _integer(data, "ring.nodes", 1, 100)
        self.phase, (self.isf,) = _cycle(data, "ring.isf.phase", ["ring.isf.rad_per_c"], 4, signed=True)
        self.noise_phase, (self.white, self.flicker) = _cycle(
            data, "ring.noise.phase", ["ring.noise.white_a2_hz", "ring.noise.flicker_a2"], 2)

    def on_isf_phases(self, values):
        return np.interp(self.phase, self.noise_phase, values, period=1.0)

    def white_coefficient(self):
        """nodes * mean(h^2 white), in rad^2/s^2 per Hz of dphi/dt"""
        return self.nodes * cycle_mean(self.phase, self.isf**2 * self.on_isf_phases(self.white))

    def flicker_coefficient(self):
        return self.nodes * cycle_mean(self.phase, self.isf * np.sqrt(self.on_isf_phases(self.flicker)))**2

    def psd(self, freq):
        return (self.white_coefficient() + self.flicker_coefficient() / freq) / (2 * math.pi * freq)**2


class Pump:
    def __init__(self, data):
        self.icp = _number(data, "pump.icp_a", positive=True)
        self.code = _integer(data, "pump.code", 1, 63)
        self.on_fraction = _number(data, "pump.on_fraction", 0.0, 1.0)
        self.white = _number(data, "pump.white_a2_hz", 0.0)
        self.flicker = _number(data, "pump.flicker_a2", 0.0)

    def psd(self, freq):
        """Input-referred, radians of the reference"""
        d = self.on_fraction
        return (2 * math.pi / self.icp)**2 * (d * self.white + d**2 * self.flicker / freq)


class Vctrl:
    def __init__(self, data):
        self.freq, self.v2 = _spectrum(data, "filter", "vctrl_v2_hz")

    def psd(self, freq, kvco):
        return kvco**2 * loglog(freq, self.freq, self.v2) / freq**2


class Edge:
    def __init__(self, data, name):
        self.name = name
        self.freq, self.v2 = _spectrum(data, name, "v2_hz")
        self.slew = _number(data, f"{name}.slew_v_per_s", positive=True)

    def timing(self, freq):
        return loglog(freq, self.freq, self.v2) / self.slew**2

    def folded_variance(self, fref=FREF):
        """Timing variance above fref/2, with the one-pole tail past the last point"""
        freq = np.geomspace(fref / 2, self.freq[-1], FOLD_POINTS)
        timing = self.timing(freq)
        return float(np.trapezoid(timing, freq) + timing[-1] * freq[-1])

    def psd(self, freq, fref=FREF):
        """Input-referred, radians of the reference"""
        folded = self.timing(np.minimum(freq, fref / 2)) + self.folded_variance(fref) / (fref / 2)
        return (2 * math.pi * fref)**2 * folded


# The loop at the noise runs' band and N

class Loop:
    def __init__(self, fit, table, data, ring, pump):
        self.n = _integer(data, "n", 20, 32)
        self.band = _integer(data, "band", 0, BANDS - 1)
        corner = _get(data, "corner")
        if str(corner) != fit.corner:
            raise NoiseError(f"the noise runs are at corner {corner}, the fit at {fit.corner}")
        vdd = _number(data, "vdd", positive=True)
        if abs(vdd - fit.vdd) > 1e-6 * fit.vdd:
            raise NoiseError(f"the noise runs are at vdd = {vdd:g} V, the fit at {fit.vdd:g} V")
        temp = _number(data, "temp")
        if abs(temp - fit.temperature) > 1e-6:
            raise NoiseError(f"the noise runs are at {temp:g} degC, the fit at {fit.temperature:g} degC")

        self.f_out = self.n * FREF
        if abs(ring.f_osc / self.f_out - 1) > FREQUENCY_TOLERANCE:
            raise NoiseError(f"the kick run's ring runs at {ring.f_osc / 1e9:.4f} GHz, not near "
                             f"N x f_ref = {self.f_out / 1e9:.4f} GHz")
        if fit.lock_vctrl(self.band, self.n) is None:
            raise NoiseError(f"the fit's band {self.band} does not hold N = {self.n} inside the window")
        self.vctrl = ring.vctrl
        self.code = table_code(table, self.band, self.n)
        if pump.code != self.code:
            raise NoiseError(f"the noise runs used pump code {pump.code}, the table gives {self.code} for band "
                             f"{self.band} at N = {self.n}")
        self.kvco = float(fit.law.kvco(self.band, self.vctrl))
        if not self.kvco > 0:
            raise NoiseError(f"Kvco of band {self.band} at {self.vctrl:.4f} V is not positive")
        self.icp = fit.pump.nominal(self.code, self.vctrl)
        fitted_up = fit.pump.up(self.code, self.vctrl)
        if not fitted_up > 0 or abs(pump.icp / fitted_up - 1) > PUMP_TOLERANCE:
            raise NoiseError(f"the noise runs' pump current {pump.icp * 1e6:.2f} uA differs from the fit's "
                             f"{fitted_up * 1e6:.2f} uA at code {self.code} by more than "
                             f"{100 * PUMP_TOLERANCE:.0f} %")
        self.filter = Filter.nominal(fit, fit.rscale, fit.cscale)
        self.delay = fit.feedback_delay

    def gain(self, freq):
        return continuous_gain(self.filter, self.icp, self.kvco, self.n, self.delay, 2 * math.pi * freq)


# The whole estimate

class Noise:
    def __init__(self, data):
        if not isinstance(data, dict):
            raise NoiseError("the noise data is not a JSON object")
        self.data = data
        self.ring = Ring(data)
        self.pump = Pump(data)
        self.vctrl = Vctrl(data)
        self.reference = Edge(data, "reference")
        self.divider = Edge(data, "divider")
        self.spur = Spur(data)


Spectra = namedtuple("Spectra", "freq sources total")


def output_spectra(noise, freq, gain, kvco, n, fref=FREF):
    """Phase PSD of the output per source (rad^2/Hz) through a loop of open-loop gain gain(freq)"""
    g = gain(freq)
    error = np.abs(1 / (1 + g))**2
    lowpass = n**2 * np.abs(g / (1 + g))**2
    sources = {
        "ring": noise.ring.psd(freq) * error,
        "pump": noise.pump.psd(freq) * lowpass,
        "filter": noise.vctrl.psd(freq, kvco) * error,
        "reference": noise.reference.psd(freq, fref) * lowpass,
        "divider": noise.divider.psd(freq, fref) * lowpass,
    }
    return Spectra(freq, sources, sum(sources.values()))


Jitter = namedtuple("Jitter", "rms_s shares_pct integrals pn_1mhz_dbc pn_10mhz_dbc")


def jitter(noise, gain, kvco, n, f_out, band=BAND_HZ, fref=FREF):
    freq = np.geomspace(*band, BAND_POINTS)
    spectra = output_spectra(noise, freq, gain, kvco, n, fref)
    integrals = {name: float(np.trapezoid(psd, freq)) for name, psd in spectra.sources.items()}
    total = sum(integrals.values())
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"the integrated phase noise is {total!r}")
    shares = {name: 100.0 * value / total for name, value in integrals.items()}
    points = output_spectra(noise, np.array([1e6, 10e6]), gain, kvco, n, fref).total
    pn = 10 * np.log10(points / 2)
    return Jitter(math.sqrt(total) / (2 * math.pi * f_out), shares, integrals, float(pn[0]), float(pn[1]))


class Spur:
    def __init__(self, data):
        self.period = _number(data, "spur.period_s", positive=True)
        time, volts = _pair(data, "spur.time_s", "spur.vctrl_v", 3, signed=True)
        if np.any(np.diff(time) <= 0):
            raise NoiseError("spur.time_s does not rise")
        if abs(time[-1] - time[0] - self.period) > PERIOD_TOLERANCE * self.period:
            raise NoiseError(f"the ripple spans {(time[-1] - time[0]) * 1e9:.4f} ns, not one period of "
                             f"{self.period * 1e9:.4f} ns")
        self.time, self.volts = time, volts
        self.net_charge = _number(data, "spur.net_charge_c")

    def amplitude(self):
        """Amplitude of the ripple's component at 1/period"""
        span = self.time[-1] - self.time[0]
        # The mean is taken out first, because on uneven steps the trapezoid rule lets some of a large DC level
        # through to the fundamental.
        ripple = self.volts - np.trapezoid(self.volts, self.time) / span
        phasor = np.trapezoid(ripple * np.exp(-2j * math.pi * self.time / self.period), self.time)
        return 2 * abs(phasor) / span

    def dbc(self, kvco):
        beta = kvco * self.amplitude() / (1 / self.period)
        # below 1e-12 (-246 dBc) it is rounding, not ripple
        if not beta > 1e-12:
            raise NoiseError("the vctrl ripple has no component at the reference frequency")
        return 20 * math.log10(beta / 2)


def load_noise(path):
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise NoiseError(f"cannot read the noise data {path}: {problem.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as problem:
        raise NoiseError(f"the noise data {path} is not JSON: {problem}") from None
    return Noise(data)


def estimate(fit, table, noise):
    """The loop, the jitter and the spur of noise data against a fit and the pump table"""
    loop = Loop(fit, table, noise.data, noise.ring, noise.pump)
    if abs(noise.spur.period * FREF - 1) > PERIOD_TOLERANCE:
        raise NoiseError(f"the spur's period {noise.spur.period * 1e9:.4f} ns is not the reference period")
    result = jitter(noise, loop.gain, loop.kvco, loop.n, loop.f_out)
    return loop, result


# Plot

COLOURS = {"ring": "tab:blue", "pump": "tab:orange", "filter": "tab:green", "reference": "tab:red",
           "divider": "tab:purple"}


def plot(noise, loop, result, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.geomspace(*PLOT_HZ, 600)
    spectra = output_spectra(noise, freq, loop.gain, loop.kvco, loop.n)
    figure, axis = plt.subplots(figsize=(8, 5))
    for name, psd in spectra.sources.items():
        axis.semilogx(freq, 10 * np.log10(psd / 2), color=COLOURS[name], linewidth=1.1,
                      label=f"{name} ({result.shares_pct[name]:.1f} %)")
    axis.semilogx(freq, 10 * np.log10(spectra.total / 2), color="black", linewidth=1.8,
                  label=f"total, {result.rms_s * 1e12:.3f} ps rms")
    axis.axvspan(*BAND_HZ, color="0.92", zorder=0, label="1 to 125 MHz")
    axis.set_xlim(*PLOT_HZ)
    top = 10 * np.log10(spectra.total.max() / 2)
    axis.set_ylim(top - 90, top + 20)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    corner = noise.data.get("corner", "")
    axis.set_title(f"Phase noise at {loop.f_out / 1e9:g} GHz by source, {corner}, band {loop.band}, "
                   f"code {loop.code} (model from simulated sensitivities and device noise)", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)

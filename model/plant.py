"""Event-driven time-domain model of the analog loop, one reference period a step, for closing the logic around.

Between events (the reference edge, fb edges at the PFD, the end of the PFD's reset pulse) the pump current is
held, so the filter state is carried exactly by the matrix exponential of

    C1 dv1/dt  = (vcp - v1)/R1 + (vmid - v1)/Rp1 * preset
    C2 dvcp/dt = i - (vcp - v1)/R1 - (vcp - vctrl)/R3
    C3 dvc/dt  = (vcp - vctrl)/R3 + (vmid - vctrl)/Rpv * preset

together with the integral of vctrl. The pump current follows its node's voltage from one interval to the next,
and long pulses are cut short for it. The oscillator phase is the integral of f(band, vctrl), linearised about
the interval's start. The divider counts N oscillator cycles to each fb edge, which reaches the PFD after the
feedback path delay. The window comparators decide on vctrl at the end of each period.
"""

import math

import numpy as np
from scipy.linalg import expm

from .fit import FREF, BlendLaw, Law

TREF = 1.0 / FREF

# A long pump pulse is cut into pieces that move the pump node by SWING at most, so that the current collapses
# as the node nears a rail.
SWING = 0.02
SUBSTEP_UNIT = 0.25e-12


class Cycle:
    __slots__ = ("fb_edges", "vlow", "vhigh", "vctrl", "f_osc", "phase_error_s")

    def __init__(self, fb_edges, vlow, vhigh, vctrl, f_osc, phase_error_s):
        self.fb_edges = fb_edges
        self.vlow = vlow
        self.vhigh = vhigh
        self.vctrl = vctrl
        self.f_osc = f_osc
        self.phase_error_s = phase_error_s

    def __repr__(self):
        edges = ", ".join(f"{edge * 1e9:.4f}" for edge in self.fb_edges)
        error = "none" if self.phase_error_s is None else f"{self.phase_error_s * 1e12:.2f} ps"
        return (f"Cycle(fb at [{edges}] ns, vctrl {self.vctrl:.4f} V, f {self.f_osc / 1e9:.4f} GHz, "
                f"error {error}, vlow {self.vlow}, vhigh {self.vhigh})")


class BandLaw(Law):
    """The fit's law with the test cases' changes: some bands scaled in frequency, one band without tuning"""

    def __init__(self, base, band_scale, fail_band):
        self.base, self.vdd = base, base.vdd
        self.band_scale = dict(band_scale or {})
        self.fail_band = fail_band

    def _vctrl(self, band, vctrl):
        # The failing band reads right at mid-rail, where the search measures it, but cannot be tuned.
        return 0.5 * self.vdd if band == self.fail_band else vctrl

    def period(self, band, vctrl):
        return self.base.period(band, self._vctrl(band, vctrl)) / self.band_scale.get(band, 1.0)

    def slope(self, band, vctrl):
        if band == self.fail_band:
            return 0.0
        return self.base.slope(band, vctrl) / self.band_scale.get(band, 1.0)


class Plant:
    def __init__(self, fit, n=32, band_scale=None, fail_band=None, seed=1):
        self.fit = fit
        self.band_scale = band_scale
        self.fail_band = fail_band
        self.law = BandLaw(fit.law, band_scale, fail_band)
        self.rng = np.random.default_rng(seed)
        self.n = int(n)
        self.band = 0
        self.code = 0
        self.en = 0
        self.preset = 0

        # power-up: filter discharged, divider at a random point of its count
        self.state = np.zeros(3)
        self.count = self.rng.uniform(0.0, self.n)
        self.count_length = self.n
        self.time = 0.0
        self.pending = []
        self.last_fb = None
        self.up = False
        self.down = False
        self.reset_end = None
        self.quiet_end = None
        self.exponentials = {}

    # settings

    def set_drift(self, share):
        """0 gives the fit at 0 degC, 1 the fit at 105 degC, linear between"""
        if not 0.0 <= share <= 1.0:
            raise ValueError(f"drift {share} is not 0 to 1")
        self.law = BandLaw(BlendLaw(self.fit.law_cold, self.fit.law_hot, share), self.band_scale, self.fail_band)

    def start(self, vctrl, fb_offset, band):
        """Filter nodes at vctrl, the band set and the next fb edge at the PFD fb_offset seconds after the next
        reference edge, the PFD idle"""
        self.band = int(band)
        self.state = np.full(3, float(vctrl))
        self.up = self.down = False
        self.reset_end = None
        self.pending = []
        self.last_fb = None
        frequency = self.counted_frequency()
        lead = fb_offset - self.fit.feedback_delay
        if lead >= 0:
            self.count = self.count_length - frequency * lead
        else:
            self.count = frequency * -lead
            self.pending = [self.time + fb_offset]

    # oscillator and divider

    def frequency(self, vctrl=None):
        vctrl = self.state[2] if vctrl is None else vctrl
        return float(self.law.frequency(self.band, vctrl))

    def counted_frequency(self, vctrl=None):
        """Rate at which the divider counts: above its limit the prescaler loses every other input edge"""
        return self.fit.counted_frequency(self.frequency(vctrl))

    # filter

    def _matrix(self):
        """Generator of [v1, vcp, vctrl, integral of vctrl, pump current, vmid] for the present switches"""
        fit = self.fit
        r1, c1, c2, r3 = fit.r1, fit.c1, fit.c2, fit.r3
        c3 = fit.c3 + fit.c_load
        g_c1 = 1.0 / fit.preset_r_c1 if self.preset and self.en else 0.0
        g_v = 1.0 / fit.preset_r_vctrl if self.preset and self.en else 0.0
        m = np.zeros((6, 6))
        m[0, :] = [-(1 / r1 + g_c1) / c1, 1 / (r1 * c1), 0, 0, 0, g_c1 / c1]
        m[1, :] = [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2), 0, 1 / c2, 0]
        m[2, :] = [0, 1 / (r3 * c3), -(1 / r3 + g_v) / c3, 0, 0, g_v / c3]
        m[3, 2] = 1.0
        return m

    def _propagate(self, duration, current):
        """Filter state and the integral of vctrl after duration with a constant pump current"""
        key = (self.preset and self.en, duration)
        matrix = self.exponentials.get(key)
        if matrix is None:
            matrix = expm(self._matrix() * duration)
            if len(self.exponentials) >= 4096:
                self.exponentials.clear()
            self.exponentials[key] = matrix
        augmented = matrix @ np.array([*self.state, 0.0, current, self.fit.vmid])
        return augmented[:3], augmented[3]

    def _pump_current(self):
        if not self.en or self.code == 0 or (self.quiet_end is not None and self.time < self.quiet_end):
            return 0.0
        pump = self.fit.pump
        vcp = self.state[1]
        if self.up and self.down:
            return pump.up(self.code, vcp) - pump.down(self.code, vcp)
        if self.up:
            return pump.up(self.code, vcp)
        if self.down:
            return -pump.down(self.code, vcp)
        return 0.0

    def _substep(self):
        """Longest interval over which the pump current may be held: it moves the pump node by SWING at most.
        Durations are powers of two times SUBSTEP_UNIT, so their exponentials are found again in the cache."""
        current = abs(self._pump_current())
        if current == 0.0:
            return math.inf
        longest = SWING * self.fit.c2 / current
        if longest <= SUBSTEP_UNIT:
            return SUBSTEP_UNIT
        return SUBSTEP_UNIT * 2.0 ** math.floor(math.log2(longest / SUBSTEP_UNIT))

    def _advance(self, until):
        """Carry state, oscillator and divider towards time until. Stops early at a count boundary, which
        starts the next count and queues its fb edge; returns whether it stopped there."""
        duration = until - self.time
        if duration <= 0:
            return False
        current = self._pump_current()
        v0 = self.state[2]
        f0 = self.counted_frequency(v0)
        k0 = f0 / self.frequency(v0) * float(self.law.kvco(self.band, v0))
        state, integral = self._propagate(duration, current)
        counted = f0 * duration + k0 * (integral - v0 * duration)
        remaining = self.count_length - self.count
        if counted < remaining:
            self.state = state
            self.count += max(counted, 0.0)
            self.time = until
            return False

        # Newton on the time of the count boundary
        step = min(remaining / f0, duration)
        for _ in range(8):
            state, integral = self._propagate(step, current)
            counted = f0 * step + k0 * (integral - v0 * step)
            rate = max(f0 + k0 * (state[2] - v0), 1e-3 * f0)
            correction = (counted - remaining) / rate
            step = min(max(step - correction, 0.0), duration)
            if abs(correction) < 1e-16:
                break
        state, integral = self._propagate(step, current)
        self.state = state
        self.time += step
        self.count = 0.0
        self.count_length = self.n
        self.pending.append(self.time + self.fit.feedback_delay)
        return True

    # phase detector

    def _pump_on(self):
        # A lone pump pulse delivers no current for the dead zone after it starts.
        self.quiet_end = self.time + self.fit.dead_zone_s if self.fit.dead_zone_s > 0 else None

    def _edge(self, reference):
        """A reference edge sets up, an fb edge down; with both set the reset pulse starts"""
        if reference:
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.quiet_end = None
            self.reset_end = self.time + self.fit.reset_s
        else:
            self._pump_on()

    def _reset(self):
        self.up = self.down = False
        self.reset_end = None

    def step(self, en=1, preset=0, band=0, icp=0, n=32):
        """One reference period from the reference edge that starts it"""
        if not 0 <= int(band) < 32:
            raise ValueError(f"band {band} is not 0 to 31")
        if not 0 <= int(icp) < 64:
            raise ValueError(f"pump code {icp} is not 0 to 63")
        self.en, self.preset, self.band, self.code = int(bool(en)), int(bool(preset)), int(band), int(icp)
        self.n = int(n)
        start = self.time
        end = start + TREF

        # The PFD takes the reference edge first; fb edges in [start, end) belong to this period.
        self._edge(reference=True)
        edges = []
        for _ in range(10000):
            self.pending.sort()
            events = [end]
            if self.pending:
                events.append(self.pending[0])
            for moment in (self.reset_end, self.quiet_end):
                if moment is not None and moment > self.time:
                    events.append(moment)
            events.append(self.time + self._substep())
            self._advance(min(events))
            if self.quiet_end is not None and self.quiet_end <= self.time:
                self.quiet_end = None
            if self.reset_end is not None and self.reset_end <= self.time:
                self._reset()
            if self.time >= end:
                break
            while self.pending and self.pending[0] <= self.time:
                edges.append(self.pending.pop(0))
                self._edge(reference=False)
        else:
            raise RuntimeError("the plant's period did not end within its event count")

        # compare: the fb edge nearest the reference edge within half a period either side
        candidates = [edge for edge in edges if edge - start <= TREF / 2]
        if self.last_fb is not None and start - self.last_fb < TREF / 2:
            candidates.append(self.last_fb)
        phase_error = None
        if candidates:
            phase_error = min(candidates, key=lambda edge: abs(edge - start)) - start
        if edges:
            self.last_fb = edges[-1]

        vctrl = float(self.state[2])
        return Cycle([edge - start for edge in edges], vctrl < self.fit.vlo, vctrl > self.fit.vhi, vctrl,
                     self.frequency(), phase_error)

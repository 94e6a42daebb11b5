# ------------------------------------------------------------------------------------------
# pll.py  Edge-by-edge loop: pfd, pump, filter, oscillator, dividers
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from .params import Params

# Integration steps: the filter is exact for a constant current, so a step only bounds the
# change of the pump currents with VCTRL and the curvature of the tuning curve.
H_IDLE  = 200e-12     # pfd idle, filter relaxing
H_PUMP  = 5e-12       # a pump on
F_FLOOR = 1e8         # lowest oscillator frequency, Hz (the curve's extrapolation is held here)
DV_GRID = 0.25e-3     # spacing of the tuning tables used in the loop, V

# Gauss-Legendre nodes and weights on [0, 1]
_GL_X = (0.5 - math.sqrt(15) / 10, 0.5, 0.5 + math.sqrt(15) / 10)
_GL_W = (5 / 18, 8 / 18, 5 / 18)


# ------------------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------------------
class Filter:
    """R1 + C1 in series from VCTRL to ground, C2 across, a current I into VCTRL and, under
    PRESET, a conductance g from VCTRL to VREF. Exact for constant I and g."""

    def __init__(self, r1: float, c1: float, c2: float, vref: float, r_preset: float):
        self.r1, self.c1, self.c2, self.vref = r1, c1, c2, vref
        self.ct = c1 + c2
        self.tau = r1 * c1 * c2 / self.ct
        self.g_preset = 1.0 / r_preset

        # eigen-decomposition of the preset system
        g = self.g_preset
        a = np.array([[-(1 / r1 + g) / c2, 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
        lam, vec = np.linalg.eig(a)
        self._lam = lam.real
        self._vec = vec.real
        self._inv = np.linalg.inv(self._vec)
        self._ainv = np.linalg.inv(a)

        # the same as plain floats: a step under PRESET is taken thousands of times a case, where
        # numpy's call on two-element arrays costs more than the arithmetic
        self._l0, self._l1 = (float(x) for x in self._lam)
        (self._v00, self._v01), (self._v10, self._v11) = self._vec.tolist()
        (self._i00, self._i01), (self._i10, self._i11) = self._inv.tolist()
        self._a0, self._a1 = float(self._ainv[0, 0]), float(self._ainv[1, 0])

    def state(self, v2: float, v1: float, i: float, preset: bool, t: float) -> tuple[float, float]:
        """VCTRL and C1's voltage after t."""
        if not preset:
            # total charge ramps, the difference relaxes with tau
            q = self.c2 * v2 + self.c1 * v1 + i * t
            d_inf = i * self.r1 * self.c1 / self.ct
            d = d_inf + (v2 - v1 - d_inf) * math.exp(-t / self.tau)
            return (q + self.c1 * d) / self.ct, (q - self.c2 * d) / self.ct
        b = (i + self.g_preset * self.vref) / self.c2
        inf2, inf1 = -self._a0 * b, -self._a1 * b
        d2, d1 = v2 - inf2, v1 - inf1
        y0 = (self._i00 * d2 + self._i01 * d1) * math.exp(self._l0 * t)
        y1 = (self._i10 * d2 + self._i11 * d1) * math.exp(self._l1 * t)
        return self._v00 * y0 + self._v01 * y1 + inf2, self._v10 * y0 + self._v11 * y1 + inf1


# ------------------------------------------------------------------------------------------
# Oscillator tables
# ------------------------------------------------------------------------------------------
class Tuning:
    """FULL frequency against VCTRL for each band code, on a fine uniform grid."""

    def __init__(self, p: Params):
        lo, hi = p.vco_vctrl[0] - 0.25 * p.vdd, p.vco_vctrl[-1] + 0.25 * p.vdd
        n = int(math.ceil((hi - lo) / DV_GRID)) + 1
        self.v0, self.dv, self.n = lo, (hi - lo) / (n - 1), n
        grid = np.linspace(lo, hi, n)
        self.tables = [np.maximum(p.tuning(c)(grid), F_FLOOR).tolist()
                       for c in range(len(p.vco_f))]

    def f(self, code: int, v: float) -> float:
        x = (v - self.v0) / self.dv
        k = min(max(int(x), 0), self.n - 2)
        tab = self.tables[code]
        return tab[k] + (tab[k + 1] - tab[k]) * (x - k)


# ------------------------------------------------------------------------------------------
# Loop as an event machine
# ------------------------------------------------------------------------------------------
class Loop:
    """The loop from a known state, driven by REF edges and the logic's levels.

    Outputs: fb (a pulse one HALF cycle wide from each count), upmon and dnmon (the pfd's UP
    and DN), slip (toggles at each count while the divider's input lies outside its window).
    """

    def __init__(self, p: Params, m: int = 12, code: int = 8, icp: int | None = None,
                 vctrl: float | None = None, vc1: float | None = None,
                 t0: float = 0.0, phase: float = 0.0):
        self.p = p
        self.m = m
        self.code = code
        self.icp = p.icp_code if icp is None else icp
        self.v2 = p.vref if vctrl is None else vctrl
        self.v1 = self.v2 if vc1 is None else vc1
        self.t = t0
        self.phi = phase                 # FULL cycles since the last count
        self.count = 2 * m               # length of the count in progress
        self.filter = Filter(p.r1, p.c1, p.c2, p.vref, p.r_preset)
        self.tuning = Tuning(p)
        self._cp = {}

        # levels
        self.up = self.dn = self.fb = self.slip = 0
        self.pfdrst = self.preset = self.freeze = 0
        self.resetting = False
        self.gen = 0
        self.t_up_rise = self.t_dn_rise = t0

        # scheduled events, outputs, records
        self.heap: list = []
        self.seq = 0
        self.out: list[tuple[float, str, int]] = []
        self.record = True
        self.trace_t: list[float] = [t0]
        self.trace_v: list[float] = [self.v2]
        self.fb_edges: list[float] = []
        self.counts: list[float] = []

    # -- inputs ----------------------------------------------------------------------------
    def set(self, t: float, **inputs) -> None:
        self._advance(t)
        for name, value in inputs.items():
            if name == "code":
                self.code = int(value)
            elif name == "m":
                self.m = int(value)
            elif name == "icp":
                self.icp = int(value)
            elif name == "pfdrst":
                value = int(bool(value))
                if value and not self.pfdrst:
                    self.gen += 1
                    self.resetting = False
                    self._set_up(0)
                    self._set_dn(0)
                self.pfdrst = value
            elif name == "preset":
                self.preset = int(bool(value))
            elif name == "freeze":
                self.freeze = int(bool(value))
            else:
                raise KeyError(f"no input {name!r}")
        self._trace()

    def ref_edge(self, t: float) -> None:
        self._advance(t)
        if not self.pfdrst:
            self._schedule(t + self.p.t_pfd_up, "up_set")

    # -- outputs ---------------------------------------------------------------------------
    def run_until(self, t: float) -> list[tuple[float, str, int]]:
        if t > self.t:
            self._advance(t)
        done = [o for o in self.out if o[0] <= t]
        self.out = [o for o in self.out if o[0] > t]
        return done

    def next_event_time(self) -> float:
        """Time of the next output change if no input changes."""
        if self.out:
            return self.out[0][0]
        probe = self._clone()
        horizon = self.t + 1e-3
        step = 4 * self.p.t_ref
        while probe.t < horizon:
            probe._advance(min(probe.t + step, horizon))
            if probe.out:
                return probe.out[0][0]
        return math.inf

    @property
    def vctrl(self) -> float:
        return self.v2

    @property
    def vc1(self) -> float:
        return self.v1

    def f_full(self) -> float:
        return self.tuning.f(self.code, self.v2)

    # -- machinery -------------------------------------------------------------------------
    def _clone(self) -> "Loop":
        c = object.__new__(Loop)
        c.__dict__ = dict(self.__dict__)
        c.heap = list(self.heap)
        c.out = []
        c.record = False
        c.trace_t, c.trace_v, c.fb_edges, c.counts = [], [], [], []
        return c

    def _schedule(self, t: float, kind: str) -> None:
        self.seq += 1
        heapq.heappush(self.heap, (t, self.seq, kind, self.gen))

    def _emit(self, name: str, level: int) -> None:
        self.out.append((float(self.t), name, level))

    def _trace(self) -> None:
        if self.record:
            self.trace_t.append(float(self.t))
            self.trace_v.append(float(self.v2))

    def _set_up(self, level: int) -> None:
        if self.up != level:
            self.up = level
            self._emit("upmon", level)

    def _set_dn(self, level: int) -> None:
        if self.dn != level:
            self.dn = level
            self._emit("dnmon", level)

    def _pump_current(self, v: float) -> float:
        """Current into VCTRL at v: up source minus down sink, none under FREEZE."""
        if self.freeze or not (self.up or self.dn):
            return 0.0
        up, dn = self.p.pump(v, self.icp)
        return self.p.cp_pulse_gain * (self.up * up - self.dn * dn)

    def _phase_gain(self, i: float, h: float) -> float:
        """FULL cycles over h from the present state with a constant current."""
        total = 0.0
        for x, w in zip(_GL_X, _GL_W):
            v2, _ = self.filter.state(self.v2, self.v1, i, self.preset, x * h)
            total += w * self.tuning.f(self.code, v2)
        return total * h

    def _advance(self, t_target: float) -> None:
        if t_target < self.t:
            raise ValueError(f"time {t_target:.6e} s is before the loop's {self.t:.6e} s")
        while True:
            t_event = self.heap[0][0] if self.heap else math.inf
            t_stop = min(t_event, t_target)
            if self._flow(t_stop):
                continue
            if self.heap and self.heap[0][0] <= self.t:
                while self.heap and self.heap[0][0] <= self.t:
                    _, _, kind, gen = heapq.heappop(self.heap)
                    self._fire(kind, gen)
                self._trace()
                continue
            return

    def _flow(self, t_stop: float) -> bool:
        """Integrates to t_stop; stops early at a count of the dividers (returns True)."""
        while self.t < t_stop:
            pumping = (self.up or self.dn) and not self.freeze
            h = min(t_stop - self.t, H_PUMP if pumping else H_IDLE)

            # current at the step's middle, predicted from its start
            i = self._pump_current(self.v2)
            if pumping:
                v_mid, _ = self.filter.state(self.v2, self.v1, i, self.preset, h / 2)
                i = self._pump_current(v_mid)

            gain = self._phase_gain(i, h)
            if self.phi + gain >= self.count:
                self._to_count(i, h)
                return True
            self.v2, self.v1 = self.filter.state(self.v2, self.v1, i, self.preset, h)
            self.phi += gain
            self.t = t_stop if h == t_stop - self.t else self.t + h
        return False

    def _to_count(self, i: float, h: float) -> None:
        """Finds the instant the phase reaches the count within the step, then counts."""
        need = self.count - self.phi
        lo, hi = 0.0, h
        x = h * need / self._phase_gain(i, h)
        for _ in range(60):
            x = min(max(x, lo), hi)
            g = self._phase_gain(i, x) - need
            if g < 0:
                lo = x
            else:
                hi = x
            v2, _ = self.filter.state(self.v2, self.v1, i, self.preset, x)
            dx = -g / self.tuning.f(self.code, v2)
            if abs(dx) < 1e-17 or hi - lo < 1e-17:
                break
            x += dx
        self.v2, self.v1 = self.filter.state(self.v2, self.v1, i, self.preset, x)
        self.t += x
        self.phi = 0.0
        self._count()

    def _count(self) -> None:
        """The dividers reach their count: FB rises after their delay; M takes effect."""
        self.counts.append(float(self.t))
        self.count = 2 * self.m
        self._schedule(self.t + self.p.t_div, "fb_rise")
        lo, hi = self.p.div_window
        ratio = 1.0 + self.p.div_offset
        if not lo <= ratio <= hi:
            self.slip ^= 1
            self._emit("slip", self.slip)

    def _fire(self, kind: str, gen: int) -> None:
        p = self.p
        if kind == "fb_rise":
            self.fb = 1
            self._emit("fb", 1)
            if self.record:
                self.fb_edges.append(float(self.t))
            self._schedule(self.t + 2.0 / self.f_full(), "fb_fall")
            if not self.pfdrst:
                self._schedule(self.t + p.t_pfd_dn, "dn_set")
        elif kind == "fb_fall":
            self.fb = 0
            self._emit("fb", 0)
        elif gen != self.gen or self.pfdrst:
            return
        elif kind == "up_set":
            if not self.resetting and not self.up:
                self.t_up_rise = self.t
                self._set_up(1)
                if self.dn:
                    self._start_reset()
        elif kind == "dn_set":
            if not self.resetting and not self.dn:
                self.t_dn_rise = self.t
                self._set_dn(1)
                if self.up:
                    self._start_reset()
        elif kind == "up_clr":
            self._set_up(0)
            self._end_reset()
        elif kind == "dn_clr":
            self._set_dn(0)
            self._end_reset()

    def _end_reset(self) -> None:
        """Both cleared: the switching charge of the pulse pair lands on VCTRL."""
        if self.up or self.dn:
            return
        self.resetting = False
        if not self.freeze:
            self.v2 += self.p.q_switch / self.p.c2

    def _start_reset(self) -> None:
        """Both flip-flops set: the reset clears them after the reset pulse, whose ends
        follow the lag of FB behind REF."""
        self.resetting = True
        lag = (self.t_dn_rise - self.p.t_pfd_dn) - (self.t_up_rise - self.p.t_pfd_up)
        up_end, dn_end = self.p.reset_ends(lag)
        self._schedule(self.t + up_end, "up_clr")
        self._schedule(self.t + dn_end, "dn_clr")


# ------------------------------------------------------------------------------------------
# One pfd cycle
# ------------------------------------------------------------------------------------------
def cycle_charge(p: Params, lag: float, vctrl: float, icp: int | None = None) -> float:
    """Charge into VCTRL over one cycle with FB late by lag at the pfd's inputs and VCTRL
    held: the state machine's pulses times the pump's currents, plus the switching charge."""
    up_rise, dn_rise = p.t_pfd_up, lag + p.t_pfd_dn
    later = max(up_rise, dn_rise)
    up_end, dn_end = p.reset_ends(lag)
    up_fall = later + up_end
    dn_fall = later + dn_end
    i_up, i_dn = p.pump(vctrl, icp)
    pulses = i_up * (up_fall - up_rise) - i_dn * (dn_fall - dn_rise)
    return p.cp_pulse_gain * pulses + p.q_switch


# ------------------------------------------------------------------------------------------
# Loop from a known state
# ------------------------------------------------------------------------------------------
@dataclass
class Result:
    fb: np.ndarray                   # FB rising edges, s
    t: np.ndarray                    # event times, s
    vctrl: np.ndarray                # VCTRL after each event, V
    ref: np.ndarray = field(default_factory=lambda: np.zeros(0))
    vctrl_end: float = 0.0
    vc1_end: float = 0.0

    def phase_errors(self) -> np.ndarray:
        """For each REF edge, the nearest FB edge minus it, s."""
        fb = self.fb
        j = np.clip(np.searchsorted(fb, self.ref), 1, len(fb) - 1)
        lo, hi = fb[j - 1] - self.ref, fb[j] - self.ref
        return np.where(np.abs(lo) <= np.abs(hi), lo, hi)


def simulate(p: Params, m: int, code: int, vctrl0: float, vc10: float,
             ref_edges, fb_first: float, t_end: float, icp: int | None = None) -> Result:
    """The loop from the pfd idle, VCTRL at vctrl0, C1 at vc10 and the dividers' next FB
    rising edge at fb_first, driven by the given REF rising edges up to t_end."""
    ref = np.sort(np.asarray(ref_edges, float))
    t_count = fb_first - p.t_div
    t0 = min(t_count, ref[0] if len(ref) else t_count) - 1e-12

    # starting phase: the first count falls at t_count (found with the pump's first pulse)
    def start(phi: float) -> Loop:
        loop = Loop(p, m=m, code=code, icp=icp, vctrl=vctrl0, vc1=vc10, t0=t0, phase=phi)
        return loop

    probe = start(0.0)
    phi = 2 * m - probe._phase_gain(0.0, t_count - t0)
    for _ in range(4):
        probe = start(phi)
        probe.record = True
        for t in ref[ref <= t_count + 1e-9]:
            probe.ref_edge(float(t))
        probe.run_until(max(fb_first, t0) + 1e-9)
        miss = probe.counts[0] - t_count
        if abs(miss) < 1e-16:
            break
        phi += miss * probe.tuning.f(code, vctrl0)

    loop = start(phi)
    for t in ref:
        if t > t_end:
            break
        loop.ref_edge(float(t))
    loop.run_until(t_end)
    return Result(fb=np.array(loop.fb_edges), t=np.array(loop.trace_t),
                  vctrl=np.array(loop.trace_v), ref=ref[ref <= t_end],
                  vctrl_end=loop.v2, vc1_end=loop.v1)

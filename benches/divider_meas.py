# ------------------------------------------------------------------------------------------
# divider_meas.py  Divider bench measurements: drive phase, lock, edges, rows
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


# ---- ring waveform ------------------------------------------------------------------------

def fold(t: np.ndarray, waves: dict[str, np.ndarray], rising: np.ndarray, points: int) -> tuple[float, dict]:
    """One cycle of each waveform, phase 0 at the reference's rising crossing, averaged over
    the even number of whole cycles between the given rising edges. Returns the mean
    frequency of those cycles and the templates on `points` equal phase steps."""
    n = (len(rising) - 1) // 2 * 2
    if n < 2:
        raise ValueError(f"{len(rising)} rising edges: fewer than two whole cycles to fold")
    e = np.asarray(rising[:n + 1], float)
    grid = np.arange(points) / points
    out = {}
    for name, v in waves.items():
        acc = np.zeros(points)
        for k in range(n):
            acc += np.interp(e[k] + grid * (e[k + 1] - e[k]), t, v)
        out[name] = acc / n
    return n / (e[-1] - e[0]), out


def scaled(template: np.ndarray, amplitude: float) -> np.ndarray:
    """The template's swing scaled about its mean (amplitude 1 is the ring's own swing)."""
    mean = float(np.mean(template))
    return mean + amplitude * (np.asarray(template, float) - mean)


# ---- drive phase --------------------------------------------------------------------------

@dataclass
class Drive:
    """Phase of the injection in input cycles: zero before t_on; from t_on at f0; from
    t_ramp on the frequency moves linearly by `ramp` (Hz/s, signed); a phase modulation
    of `pm_rad` input radians at `fm` from t_on."""
    f0: float
    t_on: float
    t_ramp: float = math.inf
    ramp: float = 0.0
    pm_rad: float = 0.0
    fm: float = 1e6

    def theta(self, t) -> np.ndarray:
        t = np.asarray(t, float)
        d = t - self.t_on
        th = self.f0 * d
        if self.ramp and math.isfinite(self.t_ramp):
            r = np.clip(t - self.t_ramp, 0.0, None)
            th = th + 0.5 * self.ramp * r * r
        if self.pm_rad:
            th = th + self.pm_rad / (2 * math.pi) * np.sin(2 * math.pi * self.fm * d)
        return th

    def theta_nominal(self, t) -> np.ndarray:
        """The phase without its modulation."""
        return Drive(self.f0, self.t_on, self.t_ramp, self.ramp).theta(t)

    def frequency(self, t) -> np.ndarray:
        """Instantaneous frequency without the modulation (Hz)."""
        t = np.asarray(t, float)
        f = np.full(t.shape, self.f0)
        if self.ramp and math.isfinite(self.t_ramp):
            f = f + self.ramp * np.clip(t - self.t_ramp, 0.0, None)
        return f

    def spice(self) -> str:
        """The same phase as a B-source expression of `time`."""
        d = f"(time-{self.t_on:.9e})"
        s = f"{self.f0:.9e}*{d}"
        if self.ramp and math.isfinite(self.t_ramp):
            r = f"(time-{self.t_ramp:.9e})"
            s += f"+(time>{self.t_ramp:.9e} ? {0.5 * self.ramp:.9e}*{r}*{r} : 0)"
        if self.pm_rad:
            s += f"+{self.pm_rad / (2 * math.pi):.9e}*sin({2 * math.pi * self.fm:.9e}*{d})"
        return s


def bsource(name: str, node: str, template: np.ndarray, drive: Drive, idle: float, lead: float = 0.0) -> str:
    """A B-source that plays one template cycle at the drive's phase, as a piecewise-linear
    function of the phase within the cycle, and holds `idle` volts before t_on. `lead`
    (input cycles) plays the template that much earlier."""
    v = np.asarray(template, float)
    m = len(v)
    pts = ", ".join(f"{k / m:.6f}, {v[k]:.6f}" for k in range(m)) + f", 1, {v[0]:.6f}"
    ph = f"({drive.spice()}+{lead:.6f})"
    return (f"B{name} {node} 0 V = time < {drive.t_on:.9e} ? {idle:.6f} : "
            f"pwl({ph}-floor({ph}), {pts})\n")


class Sweep:
    """Phase of the injection in input cycles: zero before t_on, then from f0 a frequency
    whose slope changes by `bends` (time, change of df/dt in Hz/s, each at or after t_on),
    and a phase modulation of `pm_rad` input radians at `fm` from t_on."""

    def __init__(self, f0: float, t_on: float, bends=(), pm_rad: float = 0.0, fm: float = 1e6):
        self.f0 = f0
        self.t_on = t_on
        self.bends = [(float(t), float(s)) for t, s in bends if s]
        self.pm_rad = pm_rad
        self.fm = fm
        if any(t < t_on for t, _ in self.bends):
            raise ValueError("a bend before t_on")

    @classmethod
    def through(cls, t_on: float, knots: list[tuple[float, float]], end_slope: float = 0.0) -> "Sweep":
        """Frequency linear between knots (time, Hz), the first at t_on, held after the last
        (or moving on by end_slope, Hz/s)."""
        bends, slope = [], 0.0
        for k, (t, f) in enumerate(knots):
            nxt = (knots[k + 1][1] - f) / (knots[k + 1][0] - t) if k + 1 < len(knots) else end_slope
            bends.append((t, nxt - slope))
            slope = nxt
        return cls(knots[0][1], t_on, bends)

    def frequency(self, t) -> np.ndarray:
        """Instantaneous frequency without the modulation (Hz)."""
        t = np.asarray(t, float)
        f = np.full(t.shape, self.f0)
        for tb, s in self.bends:
            f = f + s * np.clip(t - tb, 0.0, None)
        return f

    def theta_nominal(self, t) -> np.ndarray:
        t = np.asarray(t, float)
        th = self.f0 * (t - self.t_on)
        for tb, s in self.bends:
            r = np.clip(t - tb, 0.0, None)
            th = th + 0.5 * s * r * r
        return th

    def theta(self, t) -> np.ndarray:
        th = self.theta_nominal(t)
        if self.pm_rad:
            d = np.asarray(t, float) - self.t_on
            th = th + self.pm_rad / (2 * math.pi) * np.sin(2 * math.pi * self.fm * d)
        return th

    def spice(self) -> str:
        """The same phase as a B-source expression of `time`."""
        s = f"{self.f0:.12e}*(time-{self.t_on:.12e})"
        for tb, sl in self.bends:
            s += f"+(time>{tb:.12e} ? {0.5 * sl:.12e}*(time-{tb:.12e})*(time-{tb:.12e}) : 0)"
        if self.pm_rad:
            s += f"+{self.pm_rad / (2 * math.pi):.12e}*sin({2 * math.pi * self.fm:.12e}*(time-{self.t_on:.12e}))"
        return s


def phase_source(name: str, node: str, drive, advance: float = 0.0) -> str:
    """A B-source whose voltage is the drive's phase in input cycles, `advance` seconds
    early: one phase for every template a deck plays."""
    return wrap(f"B{name} {node} 0 V = " + drive.spice().replace("time", f"(time+{advance:.6e})")) + "\n"


def bsource_mix(name: str, node: str, templates: list[np.ndarray], weights: list[list[tuple[float, float]]],
                phase: str, t_on: float, idle: float) -> str:
    """A B-source that plays a blend of template cycles at the phase of node `phase`: each
    template times its weight, a piecewise-linear function of time given as (time, weight)
    points (no weights: one template alone). It holds `idle` volts before t_on and is
    written on continuation lines."""
    ph = f"(v({phase})-floor(v({phase})))"
    terms = []
    for k, tpl in enumerate(templates):
        v = np.asarray(tpl, float)
        m = len(v)
        pts = ", ".join(f"{j / m:.6f}, {v[j]:.6f}" for j in range(m)) + f", 1, {v[0]:.6f}"
        term = f"pwl({ph}, {pts})"
        if weights:
            wt = ", ".join(f"{t:.12e}, {x:.6f}" for t, x in weights[k])
            term = f"pwl(time, {wt})*{term}"
        terms.append(term)
    text = f"B{name} {node} 0 V = time < {t_on:.9e} ? {idle:.6f} : ({' + '.join(terms)})"
    return wrap(text) + "\n"


def wrap(line: str, width: int = 200) -> str:
    """A long deck line cut after its commas (or before its plus signs) onto continuation
    lines."""
    sep = ", " if ", " in line else "+("
    out, cur = [], ""
    for part in line.split(sep):
        piece = part if not cur else sep + part
        if len(cur) + len(piece) > width and cur:
            out.append(cur + (sep if sep == ", " else ""))
            cur = part if sep == ", " else sep + part
        else:
            cur += piece
    out.append(cur)
    return "\n+ ".join(x.rstrip() for x in out)


# ---- lock ---------------------------------------------------------------------------------

def output_phase(half_edges: np.ndarray, drive: Drive, nominal: bool = False) -> np.ndarray:
    """Phase of each HALF rising edge in output cycles against the input (half the input's
    phase), minus the edge count: constant while the divider divides by two."""
    th = (drive.theta_nominal if nominal else drive.theta)(half_edges) / 2
    return th - np.arange(len(th))


def lock(half_edges: np.ndarray, drive: Drive, t_min: float, n_out: int = 20,
         ratio_tol: float = 1e-3, drift_tol: float = 0.01) -> dict:
    """The specification's lock over the last n_out output cycles: input cycles per output
    cycle equal to 2 within ratio_tol (relative), and the output's phase against the input
    drifting less than drift_tol of an output cycle (largest minus smallest)."""
    e = np.asarray(half_edges, float)
    e = e[e > t_min]
    if len(e) < n_out + 1:
        raise ValueError(f"{len(e)} HALF edges after {t_min * 1e9:.3f} ns, {n_out + 1} needed")
    e = e[-(n_out + 1):]
    th = drive.theta(e)
    ratio = (th[-1] - th[0]) / n_out
    ph = output_phase(e, drive)
    drift = float(ph.max() - ph.min())
    locked = abs(ratio / 2 - 1) <= ratio_tol and drift < drift_tol
    return dict(locked=bool(locked), ratio=float(ratio), drift=drift, phase=float(np.mean(ph) % 1))


def lock_between(half_edges: np.ndarray, drive, t0: float, t1: float, n_out: int,
                 ratio_tol: float = 1e-3, drift_tol: float = 0.01) -> dict:
    """As lock, over the last n_out output cycles that end by t1 and begin after t0."""
    e = np.asarray(half_edges, float)
    e = e[(e > t0) & (e <= t1)]
    if len(e) < n_out + 1:
        raise ValueError(f"{len(e)} HALF edges between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns, {n_out + 1} needed")
    out = lock(e, drive, t0, n_out, ratio_tol, drift_tol)
    out["t_first"] = float(e[-(n_out + 1)])
    return out


def lock_loss(half_edges: np.ndarray, drive: Drive, t_from: float, jump: float = 0.05) -> dict:
    """On a ramp: the first output cycle after t_from whose phase against the input moves
    by more than `jump` of an output cycle (a slip begins). Returns the relative offset of
    the input frequency from f0 at the output edge before it, and whether the output was
    locked (no such move) over the last five cycles before t_from."""
    e = np.asarray(half_edges, float)
    ph = output_phase(e, drive)
    d = np.abs(np.diff(ph))
    before = np.nonzero(e[1:] <= t_from)[0][-5:]
    held = len(before) == 5 and bool(np.all(d[before] <= jump))
    bad = np.nonzero((e[1:] > t_from) & (d > jump))[0]
    if len(bad) == 0:
        return dict(held=held, lost=False, offset=float("nan"), t=float("nan"))
    k = int(bad[0])
    f = float(drive.frequency(e[k]))
    return dict(held=held, lost=True, offset=f / drive.f0 - 1, t=float(e[k]))


# ---- phase transfer -----------------------------------------------------------------------

def pm_ratio(half_edges: np.ndarray, drive: Drive, t0: float, t1: float) -> dict:
    """Output phase modulation over input phase modulation at drive.fm: the output's phase
    (output radians, against the unmodulated input) is fitted over [t0, t1] by a constant,
    a slope and the fm component; its amplitude over drive.pm_rad."""
    e = np.asarray(half_edges, float)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 20:
        raise ValueError(f"{len(e)} HALF edges in the modulation window")
    # an edge that comes early reads a smaller input phase: the output's advance is -phase
    ph = -2 * math.pi * output_phase(e, drive, nominal=True)
    ph = np.unwrap(ph)
    w = 2 * math.pi * drive.fm * (e - drive.t_on)
    a = np.column_stack([np.ones_like(e), e - e[0], np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(a, ph, rcond=None)
    amp = float(math.hypot(coef[2], coef[3]))
    resid = ph - a @ coef
    return dict(out_rad=amp, ratio=amp / drive.pm_rad, resid_rad=float(np.std(resid)),
                lag_deg=float(math.degrees(math.atan2(-coef[2], coef[3]))))


# ---- rows ---------------------------------------------------------------------------------

def window_pct(locked: dict[tuple, bool], offsets: list[float]) -> float:
    """div_window: keys (setting..., signed offset in %). On each side, the largest tested
    offset up to which every setting stays locked at every tested offset; the worse side.
    0 when some setting does not lock at the smallest offset."""
    sides = []
    for sign in (1, -1):
        best = 0.0
        for o in sorted(offsets):
            at = [v for k, v in locked.items() if math.isclose(k[-1], sign * o)]
            if not at:
                raise ValueError(f"no result at offset {sign * o:+g} %")
            if not all(at):
                break
            best = o
        sides.append(best)
    return min(sides)


def rise_drops(values: list[float]) -> int:
    """Steps at which a sequence does not rise."""
    return int(sum(1 for a, b in zip(values[:-1], values[1:]) if not b > a))


def fall_drops(values: list[float]) -> int:
    """Steps at which a sequence does not fall."""
    return int(sum(1 for a, b in zip(values[:-1], values[1:]) if not b < a))


def width_ratio(lows: list[float], highs: list[float]) -> float:
    """Widest over narrowest locking range, each as a share of its centre."""
    shares = [(h - lo) / ((h + lo) / 2) for lo, h in zip(lows, highs)]
    if min(shares) <= 0:
        return math.inf
    return max(shares) / min(shares)

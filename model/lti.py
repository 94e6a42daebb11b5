# ------------------------------------------------------------------------------------------
# lti.py  Linear loop: open and closed loop, bandwidth, margin
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from .params import Params


# ------------------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------------------
def kvco(p: Params, code: int, vctrl: float) -> float:
    """Oscillator gain dF/dVCTRL of FULL, Hz/V."""
    return p.kvco(code, vctrl)


def impedance(p: Params, f) -> np.ndarray:
    """Filter impedance at VCTRL: R1 + C1 in series, C2 across, ohm."""
    s = 2j * math.pi * np.asarray(f, float)
    z1 = p.r1 + 1.0 / (s * p.c1)
    return z1 / (1.0 + s * p.c2 * z1)


def operating_point(p: Params, m: int, code: int | None = None,
                    vctrl: float | None = None) -> tuple[int, float, float, float]:
    """Band code, VCTRL, pump current and Kvco of the loop locked at N = 2 m."""
    if code is None or vctrl is None:
        code, vctrl = p.locked_point(2 * m)
    return code, vctrl, p.icp_pulse(vctrl), p.kvco(code, vctrl)


# ------------------------------------------------------------------------------------------
# Loop transfers
# ------------------------------------------------------------------------------------------
def open_loop(p: Params, m: int, f, code: int | None = None,
              vctrl: float | None = None) -> np.ndarray:
    """L(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s (Tref / 2 + t_div))."""
    n = 2 * m
    code, vctrl, icp, kv = operating_point(p, m, code, vctrl)
    f = np.asarray(f, float)
    s = 2j * math.pi * f
    delay = np.exp(-s * (p.t_ref / 2 + p.t_div))
    return icp / (2 * math.pi) * impedance(p, f) * (2 * math.pi * kv / s) / n * delay


def closed_loop(p: Params, m: int, f, code: int | None = None,
                vctrl: float | None = None) -> np.ndarray:
    """Reference phase to FULL phase, N L / (1 + L); N at low frequency."""
    lg = open_loop(p, m, f, code, vctrl)
    return 2 * m * lg / (1 + lg)


def vco_transfer(p: Params, m: int, f, code: int | None = None,
                 vctrl: float | None = None) -> np.ndarray:
    """Oscillator phase to FULL phase, 1 / (1 + L): high-pass."""
    return 1.0 / (1 + open_loop(p, m, f, code, vctrl))


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def crossover(p: Params, m: int, code: int | None = None, vctrl: float | None = None) -> float:
    """Frequency at which |L| = 1, Hz."""
    g = lambda lf: abs(open_loop(p, m, [10 ** lf], code, vctrl)[0]) - 1.0
    return 10 ** brentq(g, 3.0, 9.5, xtol=1e-9)


def phase_margin(p: Params, m: int, code: int | None = None, vctrl: float | None = None) -> float:
    """180 degrees plus the phase of L at crossover, degrees."""
    fc = crossover(p, m, code, vctrl)
    w = 2 * math.pi * fc
    tau2 = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)

    # two integrators, the zero, the pole and the delay
    phase = (-math.pi + math.atan(w * p.r1 * p.c1) - math.atan(w * tau2)
             - w * (p.t_ref / 2 + p.t_div))
    return float(180.0 + math.degrees(phase))


def bandwidth(p: Params, m: int, code: int | None = None, vctrl: float | None = None) -> float:
    """Closed-loop -3 dB frequency: the highest where |H / N| falls through 1 / sqrt 2, Hz."""
    h = lambda lf: abs(closed_loop(p, m, [10 ** lf], code, vctrl)[0]) / (2 * m) - 2 ** -0.5
    grid = np.linspace(3.0, 9.5, 1301)
    vals = np.array([h(x) for x in grid])
    above = np.nonzero(vals > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("closed loop has no -3 dB point between 1 kHz and 3 GHz")
    k = above[-1]
    return 10 ** brentq(h, grid[k], grid[k + 1], xtol=1e-10)

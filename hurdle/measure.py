"""Measurements on simulated waveforms: edge times, frequency, duty, lock, phase offset, power.

Waveforms are sampled at ngspice's own (uneven) time points; every edge time is the linear
interpolation between the two samples that straddle the threshold.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def edges(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses level upwards (rising) or downwards."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def frequency(e: np.ndarray) -> float:
    """Mean frequency of a train of rising edges: cycles over the time they span."""
    if len(e) < 2:
        raise ValueError("fewer than two edges: no frequency")
    return (len(e) - 1) / (e[-1] - e[0])


def duty(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float) -> float:
    """Share of whole cycles in [t0, t1] during which v is above level."""
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    r = r[(r >= t0) & (r <= t1)]
    if len(r) < 2:
        raise ValueError("fewer than two rising edges in the window: no duty cycle")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise ValueError(f"cycle at {a:.4g} s has {len(fall)} falling edges")
        highs.append((fall[0] - a) / (b - a))
    return float(np.mean(highs))


def phase_errors(ref: np.ndarray, fb: np.ndarray) -> np.ndarray:
    """For each reference edge, the nearest divided edge minus it (s). Positive: FB late."""
    fb = np.asarray(fb, float)
    if len(fb) == 0:
        raise ValueError("no divided edge")
    j = np.searchsorted(fb, ref)
    lo = np.clip(j - 1, 0, len(fb) - 1)
    hi = np.clip(j, 0, len(fb) - 1)
    d_lo = fb[lo] - ref
    d_hi = fb[hi] - ref
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)


@dataclass
class Lock:
    locked: bool
    lock_time: float       # first reference edge from which every later edge is within tol, s
    cycles_in_tol: int     # reference cycles from that edge to the end
    f_out: float           # output frequency over the last n_cycles reference cycles, Hz
    f_error: float         # f_out / (N f_ref) - 1
    phase_offset: float    # mean divided-edge error over the last n_cycles, s
    window: tuple[float, float]


def lock(ref: np.ndarray, fb: np.ndarray, out: np.ndarray, n: int, f_ref: float,
         tol: float = 20e-12, n_cycles: int = 50, f_tol: float = 1e-3) -> Lock:
    """The specification's lock: output frequency N f_ref within f_tol, and divided edges within
    tol of reference edges for n_cycles consecutive cycles (the last n_cycles of the run)."""
    ref = np.asarray(ref, float)
    if len(ref) < n_cycles + 1:
        raise ValueError(f"{len(ref)} reference edges: fewer than {n_cycles + 1}")
    err = phase_errors(ref, fb)
    bad = np.nonzero(np.abs(err) > tol)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    in_tol = len(ref) - first
    w0, w1 = ref[-n_cycles - 1], ref[-1]
    o = np.asarray(out, float)
    o = o[(o >= w0) & (o <= w1)]
    f_out = frequency(o)
    f_err = f_out / (n * f_ref) - 1
    locked = in_tol >= n_cycles + 1 and abs(f_err) <= f_tol
    t_lock = ref[first] if first < len(ref) else float("nan")
    return Lock(bool(locked), float(t_lock), int(in_tol), float(f_out), float(f_err),
                float(np.mean(err[-n_cycles:])), (float(w0), float(w1)))


def mean_power(t: np.ndarray, i_supply: np.ndarray, vdd: float, t0: float, t1: float) -> float:
    """Mean power delivered by a supply source over [t0, t1] (W). ngspice gives a source's
    current flowing into its positive terminal, so a supply that delivers reads negative."""
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise ValueError("fewer than two samples in the power window")
    tt, ii = t[m], i[m]
    return float(-np.trapezoid(ii, tt) / (tt[-1] - tt[0]) * vdd)


def toggles(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float) -> int:
    """Number of level crossings, either way, within [t0, t1]."""
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    return int(np.sum((r >= t0) & (r <= t1)) + np.sum((f >= t0) & (f <= t1)))


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Reads an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, {len(names)} names")
    return {n: data[:, k] for k, n in enumerate(names)}


def overlap(t: np.ndarray, a: np.ndarray, b: np.ndarray, level: float, t0: float,
            t1: float) -> float:
    """Mean length of the intervals, starting within [t0, t1], in which a and b are both
    above level (the pfd's reset pulse, from UP and DN)."""
    both = np.minimum(np.asarray(a, float), np.asarray(b, float))
    r = edges(t, both, level, True)
    f = edges(t, both, level, False)
    widths = []
    for x in r[(r >= t0) & (r <= t1)]:
        later = f[f > x]
        if len(later):
            widths.append(later[0] - x)
    if not widths:
        raise ValueError("no interval with both signals high in the window")
    return float(np.mean(widths))


def step_error(e_ref: np.ndarray, e_model: np.ndarray, step: float) -> float:
    """Largest difference of two phase-error sequences, in percent of the step."""
    e_ref = np.asarray(e_ref, float)
    e_model = np.asarray(e_model, float)
    if len(e_ref) != len(e_model) or len(e_ref) == 0:
        raise ValueError(f"phase errors of {len(e_ref)} and {len(e_model)} cycles")
    if step == 0:
        raise ValueError("step of zero")
    return float(100 * np.max(np.abs(e_ref - e_model)) / abs(step))


def spur_dbc(out: np.ndarray, f_mod: float, t0: float, t1: float) -> float:
    """Level of the first sideband at f_mod of a clock's phase modulation, dBc.

    The rising edges in [t0, t1] are fitted by a straight line and a parabola (the clock's
    frequency and a slow drift of the loop's settling); what is left is the time-interval
    error, read as phase at the clock's own period. Its Fourier component at f_mod, through
    a Hann window, gives the peak phase deviation beta, and a narrowband PM sideband lies at
    20 log10(beta / 2)."""
    e = np.asarray(out, float)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 16:
        raise ValueError(f"{len(e)} edges in the spur window: too few")
    if (e[-1] - e[0]) * f_mod < 4:
        raise ValueError("the spur window spans fewer than four periods of the modulation")
    k = np.arange(len(e), dtype=float)
    period = np.polyfit(k, e, 1)[0]
    tie = e - np.polyval(np.polyfit(k, e, 2), k)
    phase = 2 * np.pi * tie / period

    # Hann window over the edges, amplitude-corrected
    w = 0.5 - 0.5 * np.cos(2 * np.pi * (k + 0.5) / len(e))
    a = 2 * np.sum(w * phase * np.exp(-2j * np.pi * f_mod * e)) / np.sum(w)
    beta = abs(a)
    if beta == 0:
        raise ValueError("no phase modulation at all: the edges are exact")
    return float(20 * np.log10(beta / 2))


def charge_drawn(t: np.ndarray, i_source: np.ndarray, t0: float, t1: float) -> float:
    """Charge that a source delivers into its node over [t0, t1] (C), counting only the
    current that leaves its positive terminal (ngspice's negative branch current): the charge
    its rising edges put on a capacitive load."""
    t = np.asarray(t, float)
    i = np.asarray(i_source, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise ValueError("fewer than two samples in the charge window")
    return float(np.trapezoid(np.maximum(-i[m], 0.0), t[m]))

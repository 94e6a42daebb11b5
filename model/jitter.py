# ------------------------------------------------------------------------------------------
# jitter.py  Output jitter by source from sensitivities and device noise
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hurdle import spice

from . import lti
from . import noise_blocks as nb
from .params import Params

K_BOLTZMANN = 1.380649e-23
KIND = "random jitter estimated from impulse sensitivities and device noise (no noisy transient)"

# ------------------------------------------------------------------------------------------
# Integration band and reference
# ------------------------------------------------------------------------------------------
F_LOW        = 1e4           # Hz
F_HIGH       = 1e8           # Hz
GRID_POINTS  = 1201
REF_NOISE    = ((1e4, -130.0), (1e5, -150.0), (1e6, -155.0))   # Hz, dBc/Hz; flat above

# ------------------------------------------------------------------------------------------
# Divider edges
# ------------------------------------------------------------------------------------------
# Each edge from the oscillator to the phase detector outside the ring is given the thermal
# noise kT/C of a 1 fF node over HALF's measured 20-80 % slope: an estimate, since these
# edges' own noise is not simulated. The divider ring's own noise is left out: injection
# locking holds its phase to the oscillator's within a bandwidth of the order of its
# locking range (about 10 % of 2 to 3 GHz), above the 100 MHz of the integration.
DIV_EDGES    = 9             # divider tap 2, tspc retiming flip-flop 3, pfd clock paths 2 + 2
DIV_NODE_C   = 1e-15         # F

SOURCES = ("reference", "pump", "r1", "bias", "ring_thermal", "ring_flicker", "divider")


# ------------------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------------------
def fourier_fit(phase: np.ndarray, value: np.ndarray, harmonics: int) -> np.ndarray:
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function
    sampled at phases in cycles."""
    phase = np.asarray(phase, float)
    cols = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(2 * math.pi * n * phase), np.sin(2 * math.pi * n * phase)]
    coef, *_ = np.linalg.lstsq(np.array(cols).T, np.asarray(value, float), rcond=None)
    return coef


def fourier_eval(coef: np.ndarray, phase) -> np.ndarray:
    phase = np.asarray(phase, float)
    out = np.full_like(phase, coef[0])
    for n in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * n - 1] * np.cos(2 * math.pi * n * phase)
        out += coef[2 * n] * np.sin(2 * math.pi * n * phase)
    return out


def isf_table(node: np.ndarray, phase: np.ndarray, shift: np.ndarray, charge: float,
              at: np.ndarray, harmonics: int = 6, symmetric: bool = True) -> tuple[np.ndarray, float]:
    """Timing sensitivity h_k(phase) of each node, s/C, at the phases `at`, from the shift
    each kick left, and the fit's rms residual over its largest sample. Symmetric: the
    stages are alike, so node k is node 0 inverted k sixths of a cycle later, and all the
    kicks are fitted as one Fourier series; else each node's kicks alone."""
    node = np.asarray(node)
    h = np.asarray(shift, float) / charge
    nodes = sorted(set(int(k) for k in node))
    out = np.zeros((len(nodes), len(at)))
    if symmetric:
        th = np.concatenate([(phase[node == k] - k / 6) % 1.0 for k in nodes])
        val = np.concatenate([(-1) ** k * h[node == k] for k in nodes])
        coef = fourier_fit(th, val, harmonics)
        for k in nodes:
            out[k] = (-1) ** k * fourier_eval(coef, (np.asarray(at) - k / 6) % 1.0)
        resid = val - fourier_eval(coef, th)
    else:
        resid = []
        for k in nodes:
            m = node == k
            n_h = max(1, min(harmonics, (int(m.sum()) - 1) // 2 - 1))
            coef = fourier_fit(phase[m], h[m], n_h)
            out[k] = fourier_eval(coef, at)
            resid.append(h[m] - fourier_eval(coef, phase[m]))
        resid = np.concatenate(resid)
    return out, float(np.sqrt(np.mean(resid ** 2)) / np.max(np.abs(h)))


# ------------------------------------------------------------------------------------------
# Oscillator phase noise from sensitivity and noise currents
# ------------------------------------------------------------------------------------------
@dataclass
class RingSpectrum:
    """Free-running timing-rate noise dtau/dt, one-sided: white W (1/Hz) and flicker K / f."""
    thermal_w: float
    flicker_k: float
    bias_w: float
    bias_k: float


def ring_spectrum(h: np.ndarray, white: np.ndarray, flicker: np.ndarray, slope: np.ndarray,
                  bias: np.ndarray) -> RingSpectrum:
    """h[node, phase] in s/C; white, flicker[node, device, phase] in A^2/Hz and A^2 (K of
    K / f); slope[node, phase] the sign of each node's slope; bias[device] true for the
    oscillator's bias devices.

    A ring device's noise enters its own node as a cyclostationary source: white noise
    through the mean square of the effective sensitivity, flicker through its mean squared.
    A bias device moves VBN or VBP and so every node at once, pushing each the way it
    moves: its currents add coherently over the nodes with the sign of each node's slope."""
    ring = ~bias
    thermal_w = float(np.sum(np.mean(h[:, None, :] ** 2 * white[:, ring, :], axis=2)))
    flicker_k = float(np.sum(np.mean(h[:, None, :] * np.sqrt(flicker[:, ring, :]), axis=2) ** 2))
    gw = np.sum(h[:, None, :] * slope[:, None, :] * np.sqrt(white[:, bias, :]), axis=0)
    gf = np.sum(h[:, None, :] * slope[:, None, :] * np.sqrt(flicker[:, bias, :]), axis=0)
    return RingSpectrum(thermal_w=thermal_w, flicker_k=flicker_k,
                        bias_w=float(np.sum(np.mean(gw ** 2, axis=1))),
                        bias_k=float(np.sum(np.mean(gf, axis=1) ** 2)))


def bias_breakdown(h: np.ndarray, white: np.ndarray, slope: np.ndarray, bias: np.ndarray,
                   names: list[str]) -> dict[str, float]:
    """Share of each oscillator bias device in the bias's white timing-rate noise."""
    gw = np.sum(h[:, None, :] * slope[:, None, :] * np.sqrt(white[:, bias, :]), axis=0)
    per = np.mean(gw ** 2, axis=1)
    total = float(per.sum())
    picked = [n for n, b in zip(names, bias) if b]
    return {n: float(x / total) if total > 0 else 0.0 for n, x in zip(picked, per)}


def phase_psd_from_rate(f: np.ndarray, f0: float, w: float, k: float) -> np.ndarray:
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) from dtau/dt noise W + K / f."""
    f = np.asarray(f, float)
    return (f0 / f) ** 2 * (w + k / f)


# ------------------------------------------------------------------------------------------
# Loop transfers of each source to the output phase
# ------------------------------------------------------------------------------------------
def reference_psd(f) -> np.ndarray:
    """Reference phase noise S_phi, rad^2/Hz, from its single-sideband profile."""
    lf = np.log10(np.asarray(f, float))
    xs = [math.log10(x) for x, _ in REF_NOISE]
    ys = [y for _, y in REF_NOISE]
    dbc = np.interp(lf, xs, ys)
    return 2 * 10 ** (dbc / 10)


def dbc(s_phi) -> np.ndarray:
    """Single-sideband phase noise, dBc/Hz, of S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def rms_jitter(f: np.ndarray, s_phi: np.ndarray, f0: float,
               f_low: float = F_LOW, f_high: float = F_HIGH) -> float:
    """rms jitter (s) of a carrier f0 whose phase noise S_phi (rad^2/Hz, one-sided) is given
    on the grid f, integrated from f_low to f_high (trapezoids in log f)."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    m = (f >= f_low * (1 - 1e-12)) & (f <= f_high * (1 + 1e-12))
    x = np.log(f[m])
    var = float(np.trapezoid(s[m] * f[m], x))
    return math.sqrt(var) / (2 * math.pi * f0)


def output_spectra(p: Params, m: int, f: np.ndarray, ring: RingSpectrum, pump: dict,
                   divider_var: float, temp_k: float) -> dict[str, np.ndarray]:
    """Output phase noise of each source, rad^2/Hz, with the oscillator's bias split into its
    own part (bias_vco) and the bias cell's through the pump (bias_cell). pump: white and
    flicker current noise into VCTRL averaged over the reference period,
    {"pump": (W, K), "bias": (W, K)}."""
    n = 2 * m
    _, _, _, kv = lti.operating_point(p, m)
    f0 = n * p.f_ref
    s = 2j * math.pi * f
    cl = lti.closed_loop(p, m, f)
    hp = lti.vco_transfer(p, m, f)
    z = lti.impedance(p, f)
    vco_gain = kv / (1j * f)                 # VCTRL (V) to output phase (rad)
    r1_to_vctrl = (1 / (s * p.c2)) / (p.r1 + 1 / (s * p.c1) + 1 / (s * p.c2))

    out = {}
    out["reference"] = reference_psd(f) * np.abs(cl) ** 2
    pw, pk = pump["pump"]
    out["pump"] = (pw + pk / f) * np.abs(z * vco_gain * hp) ** 2
    out["r1"] = 4 * K_BOLTZMANN * temp_k * p.r1 * np.abs(r1_to_vctrl * vco_gain * hp) ** 2
    bw, bk = pump["bias"]
    out["bias_cell"] = (bw + bk / f) * np.abs(z * vco_gain * hp) ** 2
    out["bias_vco"] = phase_psd_from_rate(f, f0, ring.bias_w, ring.bias_k) * np.abs(hp) ** 2
    out["ring_thermal"] = phase_psd_from_rate(f, f0, ring.thermal_w, 0.0) * np.abs(hp) ** 2
    out["ring_flicker"] = phase_psd_from_rate(f, f0, 0.0, ring.flicker_k) * np.abs(hp) ** 2
    s_tau = 2 * divider_var / p.f_ref        # white edge noise sampled at the reference rate
    out["divider"] = (2 * math.pi * p.f_ref) ** 2 * s_tau * np.abs(cl) ** 2
    return out


def by_source(spectra: dict) -> dict[str, np.ndarray]:
    """The reported sources: the bias's two parts together."""
    out = {k: v for k, v in spectra.items() if not k.startswith("bias_")}
    out["bias"] = spectra["bias_vco"] + spectra["bias_cell"]
    return {k: out[k] for k in SOURCES}


def ring_scale(shares_sq_fixed: float, shares_sq_vco: float, limit_ps: float) -> float:
    """Scale s of the oscillator (fins and capacitors times s, resistors over s) that brings
    the total to limit_ps: its own sources' variance falls as 1 / s. Infinite if the other
    sources alone exceed the limit; 1 if already met."""
    room = limit_ps ** 2 - shares_sq_fixed
    if room <= 0:
        return math.inf
    return max(1.0, shares_sq_vco / room)


def header_temp(hdr: Path) -> float:
    """Temperature of a deck header, Celsius: its .temp line, else SIGNOFF_TEMP."""
    import os
    import re
    m = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(hdr).read_text(), re.M | re.I)
    if m:
        return float(m.group(1))
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    raise ValueError(f"{hdr}: no .temp line and no SIGNOFF_TEMP")


def divider_variance(half_edge: float, vdd: float, temp_k: float) -> float:
    """Timing variance (s^2) each reference period from the divider path's edges."""
    slew = 0.6 * vdd / half_edge
    return DIV_EDGES * K_BOLTZMANN * temp_k / DIV_NODE_C / slew ** 2


def pump_average(pn: nb.PumpNoise, duty: float) -> dict:
    """Pump and bias-cell current noise into VCTRL over a reference period: on for the reset
    pulse (duty of the period), off otherwise."""
    return {g: (duty * pn.white_on[g] + (1 - duty) * pn.white_off[g],
                duty * pn.flicker_on[g] + (1 - duty) * pn.flicker_off[g]) for g in ("pump", "bias")}


# ------------------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------------------
def child_cpu() -> float:
    """CPU seconds of the finished child processes (the ngspice runs) so far."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def grid() -> np.ndarray:
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID_POINTS)


def estimate(work: Path, hdr: Path, cells: Path, params: Params, ms=(8, 9, 10, 11, 12),
             plot: Path | None = None, jobs: int | None = None, limits=(4.0, 3.0)) -> dict:
    """Jitter of the full-rate output at each M, in ps, with each source's share (the rms
    jitter it alone would give; shares add in squares). Measures the ring's sensitivity and
    the blocks' noise at the corner of the header; jobs: ngspice runs at a time, each M in a
    worker of its own when jobs is over 1 (by default a quarter of the cores, at most 3)."""
    work = Path(work)
    jobs = jobs or spice.workers(3)
    p = params
    temp_k = header_temp(hdr) + 273.15
    f = grid()
    out: dict = {"kind": KIND, "by_m": {}, "runs": 0, "core_seconds": 0.0, "sim_ns": 0.0}
    cpu_start = child_cpu()
    inner = jobs if jobs > 1 and len(ms) == 1 else 1

    def one(m):
        t_start = time.time()
        n = 2 * m
        code, vctrl = p.locked_point(n)
        f0 = n * p.f_ref
        wd = work / f"jitter_m{m}"
        kr = nb.run_kicks(wd / "kicks", hdr, cells, p.vdd, code, vctrl, p.f_vco(code, vctrl), inner)
        rn = nb.ring_noise(wd / "ring", hdr, cells, code, vctrl, kr.wave_t, kr.wave_v)
        pn = nb.pump_noise(wd / "pump", hdr, cells, vctrl, p.icp_code)

        h, isf_resid = isf_table(kr.node, kr.phase, kr.shift, kr.charge, rn.phase)
        bias = np.array([d in nb.VCO_BIAS_DEVICES for d in rn.devices])
        if bias.sum() != len(nb.VCO_BIAS_DEVICES):
            missing = sorted(set(nb.VCO_BIAS_DEVICES) - set(rn.devices))
            raise nb.BlockError(f"oscillator bias devices not in the noise runs: {missing}")
        ring = ring_spectrum(h, rn.white, rn.flicker, rn.slope, bias)
        spectra = output_spectra(p, m, f, ring, pump_average(pn, p.t_reset / p.t_ref),
                                 divider_variance(kr.half_edge, p.vdd, temp_k), temp_k)
        var = {k: rms_jitter(f, v, f0) ** 2 * 1e24 for k, v in spectra.items()}
        shares = {k: rms_jitter(f, v, f0) * 1e12 for k, v in by_source(spectra).items()}
        total = math.sqrt(sum(var.values()))
        vco_sq = var["bias_vco"] + var["ring_thermal"] + var["ring_flicker"]
        free = phase_psd_from_rate(np.array([1e6]), kr.f, ring.thermal_w + ring.bias_w,
                                   ring.flicker_k + ring.bias_k)[0]
        kvco_isf = -kr.f * float(np.mean(np.sum(h * rn.slope * rn.gain, axis=0)))
        result = {
            "n": n, "code": code, "vctrl": vctrl, "f_ring": kr.f,
            "jitter_ps": total, "share_ps": shares,
            "free_running_dbc_1mhz": float(dbc(free)),
            "kvco_isf_over_table": kvco_isf / p.kvco(code, vctrl),
            "vco_power_mw": kr.power * 1e3,
            "ring_scale": {lim: ring_scale(total ** 2 - vco_sq, vco_sq, lim) for lim in limits},
            "isf_spread_ps": kr.fit_rms * 1e12,
            "isf_fit_residual": isf_resid,
            "bias_white_by_device": bias_breakdown(h, rn.white, rn.slope, bias, rn.devices),
            "kicks": len(kr.node), "runs": kr.runs + 3,
            "sim_ns": kr.sim_ns,
            "wall_seconds": time.time() - t_start,
        }
        return result, (spectra, total, shares)

    # each M alone, in workers of their own when jobs allows
    with ThreadPoolExecutor(max(1, min(jobs, len(ms)))) as ex:
        done = list(ex.map(one, ms))
    for m, (result, (spectra, total, shares)) in zip(ms, done):
        out["by_m"][m] = result
        out["runs"] += result["runs"]
        out["sim_ns"] += result["sim_ns"]
        if plot is not None and m == max(ms):
            plot_sources(Path(plot), f, by_source(spectra), p, m, total, shares)
    out["core_seconds"] = child_cpu() - cpu_start
    return out


# ------------------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------------------
def plot_sources(path: Path, f: np.ndarray, spectra: dict, p: Params, m: int, total: float,
                 shares: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(8, 5))
    for k in SOURCES:
        ax.semilogx(f, dbc(spectra[k]), label=f"{k.replace('_', ' ')} ({shares[k]:.2f} ps)")
    tot = sum(spectra.values())
    ax.semilogx(f, dbc(tot), "k", lw=2, label=f"total ({total:.2f} ps rms)")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise at FULL (dBc/Hz)")
    ax.set_xlim(F_LOW, F_HIGH)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(f"Phase noise by source, N = {2 * m}, {p.corner}: estimate from sensitivities "
                 f"and device noise\n(generated by model/jitter.py, estimate())", fontsize=9)
    fig.text(0.01, 0.005, f"loop parameters: {p.source}", fontsize=7, color="0.3")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ------------------------------------------------------------------------------------------
# Command line: the estimate at one corner and the plot
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    import argparse
    import sys

    from . import blocks

    ap = argparse.ArgumentParser(description="jitter estimate by source at one corner")
    ap.add_argument("--corner", default="ss_hot")
    ap.add_argument("--params", help="Params JSON of the corner; measured from the blocks if absent")
    ap.add_argument("--plot", help="phase noise by source at N = 24, PNG")
    ap.add_argument("--jobs", type=int, default=spice.workers(3))
    args = ap.parse_args(argv)

    root = Path(__file__).resolve().parent.parent
    work = root / "build" / "run" / f"jitter_{args.corner}"
    try:
        if args.params:
            p = Params.load(args.params)
        else:
            p = blocks.measure(args.corner, work / "blocks", scope="full")
        hdr, cells = spice.prepare(work, args.corner)
        res = estimate(work, hdr, cells, p, plot=Path(args.plot) if args.plot else None,
                       jobs=args.jobs)
    except (nb.BlockError, spice.SpiceError, ValueError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(f"{res['kind']}, {args.corner}")
    print("N   code  VCTRL V  jitter ps  " + "  ".join(f"{k:>12}" for k in SOURCES))
    for m, r in res["by_m"].items():
        print(f"{r['n']:<3} {r['code']:>4}  {r['vctrl']:.4f}   {r['jitter_ps']:8.3f}  "
              + "  ".join(f"{r['share_ps'][k]:12.3f}" for k in SOURCES))
    for m, r in res["by_m"].items():
        top = sorted(r["bias_white_by_device"].items(), key=lambda kv: -kv[1])[:4]
        print(f"N {r['n']}: bias white noise by device " + ", ".join(f"{k} {v:.0%}" for k, v in top))
        print(f"N {r['n']}: free-running {r['free_running_dbc_1mhz']:.1f} dBc/Hz at 1 MHz, "
              f"ISF gain over table gain {r['kvco_isf_over_table']:.3f}, "
              f"ISF fit residual {r['isf_fit_residual']:.1%}, vco {r['vco_power_mw']:.3f} mW, "
              f"ring scale for 4 ps {r['ring_scale'][4.0]:.2f}, for 3 ps {r['ring_scale'][3.0]:.2f}")
    print(f"runs {res['runs']}, ngspice CPU {res['core_seconds']:.0f} s, kick runs simulated "
          f"{res['sim_ns']:.1f} ns")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

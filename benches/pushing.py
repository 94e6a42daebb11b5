#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# pushing.py  Supply pushing of the ring and the jitter it adds
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import vco_meas as vm  # noqa: E402
from hurdle import spice  # noqa: E402
from model import blocks, jitter, lti  # noqa: E402
from model.params import Params  # noqa: E402

# ------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------
F_REF        = 250e6
RATIOS       = (16, 18, 20, 22, 24)     # N = 2 M
SUPPLY_STEP  = 0.01                     # VDD moved by +1 % and -1 %
NOISE_RMS    = 5e-3                     # V, white supply noise
NOISE_BAND   = 100e6                    # Hz, the noise's upper edge
CYCLES       = 10                       # FULL cycles counted after 1.5 ns, as the tuning bench
ICP_CODE     = 3                        # the pump setting in use
M_LOOP       = 12                       # the model's block runs at the loop's setting


# ------------------------------------------------------------------------------------------
# Jitter from pushing
# ------------------------------------------------------------------------------------------
def supply_psd(v_rms: float, band: float) -> float:
    """One-sided density of white supply noise of v_rms up to band, V^2/Hz."""
    return v_rms ** 2 / band


def pushed_phase_psd(f: np.ndarray, k_push: float, s_v: float, band: float,
                     transfer: np.ndarray) -> np.ndarray:
    """Output phase noise, rad^2/Hz, of supply noise s_v (V^2/Hz up to band) that moves the
    oscillator's frequency by k_push (Hz/V): free-running (k_push / f)^2 s_v, through the
    loop's transfer from the oscillator's phase to the output."""
    f = np.asarray(f, float)
    s = (k_push / f) ** 2 * s_v * np.abs(np.asarray(transfer)) ** 2
    return np.where(f <= band * (1 + 1e-12), s, 0.0)


def push_jitter(f: np.ndarray, k_push: float, transfer: np.ndarray, f0: float,
                v_rms: float = NOISE_RMS, band: float = NOISE_BAND) -> float:
    """rms jitter (s) of a carrier f0 from white supply noise through the pushing, over the
    model's integration band."""
    s_phi = pushed_phase_psd(f, k_push, supply_psd(v_rms, band), band, transfer)
    return jitter.rms_jitter(f, s_phi, f0, jitter.F_LOW, min(jitter.F_HIGH, band))


# ------------------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------------------
def at_supply(body: str, vdd: float) -> str:
    """A pair deck with every source that follows VDD (supplies and band bits) at vdd."""
    return body.replace("{vdd}", f"{vdd:.6f}")


def osc(r: vm.Runner, code: int, vctl: float, vdd: float | None = None) -> dict:
    """FULL over CYCLES cycles after 1.5 ns, as the tuning bench counts it, at the corner's
    supply or at vdd."""
    f_guess = 0.6 * 7.7e9 / 1.087 ** code
    tstop = 1.5e-9 + (CYCLES + 2.5) / f_guess
    body = vm.pair_body(code, vctl)
    tag = "nom"
    if vdd is not None:
        body = at_supply(body, vdd)
        tag = f"s{vdd / r.vdd:.3f}".replace(".", "p")
    name = f"c{code:02d}_v{vctl / r.vdd:.4f}_{tag}".replace(".", "p")
    w = r.run(name, body, vm.PAIR_VECTORS, tstop)
    return vm.osc_figures(w, vdd or r.vdd, CYCLES)


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def say(name: str, value: float, fmt: str = ".4f") -> None:
    print(f"{name} = {value:{fmt}}")
    sys.stdout.flush()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="supply pushing of the ring and its jitter")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", default="")
    ap.add_argument("--jobs", type=int, default=spice.workers(2))
    ap.add_argument("--params", default="", help="Params JSON of the corner; measured if absent")
    args = ap.parse_args(argv)
    t_start = time.time()
    work = (Path(args.work) if args.work else ROOT / "build" / "pushing" / args.corner).resolve()
    r = vm.Runner("pushing", args.corner, args.jobs)
    r.work = work / "osc"
    r.work.mkdir(parents=True, exist_ok=True)
    vdd = r.vdd

    # every band at VREF, then each N's band and VCTRL by secant steps at the nominal supply,
    # the N side by side. Two N on one band can ask for the same point at once: a lock on
    # each point keeps them from running one deck twice in its folder.
    cache, locks, guard = {}, {}, threading.Lock()

    def f_of(code, vctl):
        key = (code, round(vctl / vdd, 6))
        with guard:
            lock = locks.setdefault(key, threading.Lock())
        with lock:
            if key not in cache:
                cache[key] = osc(r, code, vctl)
        return cache[key]["f"]

    codes = list(range(vm.N_CODES))
    for code, x in zip(codes, r.map(lambda c: osc(r, c, 0.5 * vdd), codes)):
        cache[(code, 0.5)] = x
    points = dict(zip(RATIOS, r.map(lambda n: vm.six_ghz_setting(f_of, vdd, codes, n * F_REF),
                                    RATIOS)))

    # the same points at VDD +1 % and -1 %, VCTRL held
    items = [(n, s) for n in RATIOS for s in (1 + SUPPLY_STEP, 1 - SUPPLY_STEP)]
    pushed = dict(zip(items, r.map(lambda it: osc(r, points[it[0]][0], points[it[0]][1],
                                                   vdd * it[1])["f"], items)))
    k_push = {}
    for n in RATIOS:
        code, v, f = points[n]
        up, dn = pushed[(n, 1 + SUPPLY_STEP)], pushed[(n, 1 - SUPPLY_STEP)]
        dv = SUPPLY_STEP * vdd
        k_push[n] = (up - dn) / (2 * dv)
        say(f"code_n{n}", code, "d")
        say(f"vctrl_n{n}_v", v, ".5f")
        say(f"f_n{n}_ghz", f / 1e9, ".5f")
        say(f"f_n{n}_vdd_up_ghz", up / 1e9, ".5f")
        say(f"f_n{n}_vdd_down_ghz", dn / 1e9, ".5f")
        say(f"pushing_n{n}_mhz_per_mv", k_push[n] / 1e9, ".3f")
        say(f"pushing_n{n}_up_mhz_per_mv", (up - f) / dv / 1e9, ".3f")
        say(f"pushing_n{n}_down_mhz_per_mv", (f - dn) / dv / 1e9, ".3f")
        say(f"pushing_n{n}_pct_per_pct", (up - dn) / f / (2 * SUPPLY_STEP), ".3f")
    osc_cpu = spice.process_cpu_s()
    say("osc_runs", r.runs, "d")
    say("osc_cpu_s", osc_cpu, ".0f")

    # the loop model of the corner, from its block runs as the model bench measures them
    if args.params:
        p = Params.load(args.params)
    else:
        p, _ = blocks.measure_blocks(args.corner, work / "blocks", "full", M_LOOP, ICP_CODE)
        p.save(work / f"params_{args.corner}.json")
    say("model_cpu_s", spice.process_cpu_s() - osc_cpu, ".0f")

    # jitter of 5 mV rms to 100 MHz through each N's loop, at the model's locked point
    f = jitter.grid()
    for n in RATIOS:
        m = n // 2
        hp = lti.vco_transfer(p, m, f)
        say(f"bandwidth_n{n}_mhz", lti.bandwidth(p, m) / 1e6, ".3f")
        say(f"jitter_n{n}_ps", push_jitter(f, k_push[n], hp, n * F_REF) * 1e12, ".4f")
    say("bench_cpu_s", spice.process_cpu_s(), ".0f")
    say("runtime_s", time.time() - t_start, ".0f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vm.BenchError, blocks.BlockError, spice.SpiceError, ValueError) as e:
        print(f"pushing bench failed: {e}", file=sys.stderr)
        sys.exit(1)

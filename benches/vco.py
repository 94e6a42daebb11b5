#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# vco.py  Oscillator bench: tuning curves and the tspc's extremes
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import vco_meas as vm  # noqa: E402
from hurdle import measure, spice  # noqa: E402

# ---- settings ---------------------------------------------------------------------------

N_CODES      = 16
VCS          = (0.2, 0.5, 0.8)          # VCTRL / VDD: the control window and VREF
SKIP_CYCLES  = 6                        # FULL cycles after the first edge: start and settling
MEAS_CYCLES  = 8                        # FULL cycles measured, an even count
STEP_GUESS   = 1.087                    # band step of the plan, for run lengths only
TIME_MARGIN  = 1.1                      # run length over the guessed need
STEPS        = 100                      # largest time step: a hundredth of the cycle
RISE_TO_EDGE = 0.3e-9                   # op start and kick to the first FULL edge, at most
JOBS         = 2
FIRST_PERIOD = 100e-12                  # band 0: period for its time step, 10 GHz
FIRST_TSTOP  = 3.0e-9                   # band 0's run, 15 cycles of 180 ps
TSPC_MS      = (8, 12)                  # DIV = 0 and DIV = 4
TSPC_TOL     = 0.02                     # measured M within this of M
TSPC_START   = 3                        # start window, in M HALF cycles
TSPC_COUNTS  = 3                        # intervals measured after the start window
# tspc ends run at each corner: ff_cold holds the fastest HALF, ss_hot the slowest and leakiest
TSPC_ENDS    = {"tt": ("high", "low"), "ss_hot": ("low",), "ff_cold": ("high",)}


# ---- measurement --------------------------------------------------------------------------

class BenchError(RuntimeError):
    pass


def window_frequency(e: np.ndarray, skip: int, n: int) -> tuple[float, float, tuple[float, float]]:
    """Frequency over n cycles after the first skip cycles of a rising-edge train; the
    settling error is the first half's frequency over the second half's, less one."""
    if n % 2 or n < 4:
        raise ValueError("the window needs an even count of at least 4 cycles")
    if len(e) < skip + n + 1:
        raise BenchError(f"{len(e)} rising edges, {skip + n + 1} needed")
    w = e[skip:skip + n + 1]
    h = n // 2
    f1 = measure.frequency(w[:h + 1])
    f2 = measure.frequency(w[h:])
    return measure.frequency(w), f1 / f2 - 1, (float(w[0]), float(w[-1]))


def band_spans(f: dict, lo: float, hi: float) -> dict:
    """Each band's span (f at hi over f at lo), step (f at VREF over the next band's), and
    the overlap of each adjacent pair as a share of the narrower band's span."""
    codes = sorted({c for c, _ in f})
    out = {"span": {}, "step": {}, "overlap": {}}
    for c in codes:
        out["span"][c] = f[(c, hi)] / f[(c, lo)] - 1
    for c, d in zip(codes[:-1], codes[1:]):
        out["step"][c] = f[(c, 0.5)] / f[(d, 0.5)]
        a0, a1 = sorted((f[(c, lo)], f[(c, hi)]))
        b0, b1 = sorted((f[(d, lo)], f[(d, hi)]))
        shared = min(a1, b1) - max(a0, b0)
        out["overlap"][c] = shared / min(a1 - a0, b1 - b0)
    return out


def divides(fb_edges: np.ndarray, f_in: float, m: int, t_skip: float, counts: int = TSPC_COUNTS,
            tol: float = TSPC_TOL) -> tuple[bool, float, float, int]:
    """Exact division by m: every interval of FB's rising edges after t_skip, in input
    cycles, within tol of m, and at least `counts` such intervals."""
    e = fb_edges[fb_edges > t_skip]
    ms = np.diff(e) * f_in
    if len(ms) == 0:
        return False, float("nan"), float("nan"), 0
    ok = len(ms) >= counts and bool(np.all(np.abs(ms - m) <= tol))
    return ok, float(ms.min()), float(ms.max()), int(len(ms))


# ---- runs ---------------------------------------------------------------------------------

class Bench:
    """One corner: a folder a run, at most JOBS ngspice runs at a time."""

    def __init__(self, corner: str, work: Path, jobs: int = JOBS):
        self.corner = corner
        self.jobs = jobs
        self.work = work
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.runs = 0
        self.cpu_s = 0.0
        self.sim_ns = 0.0

    def run(self, name: str, body: str, vectors: list[str], tstop: float, maxstep: float,
            uic: bool = False) -> dict:
        wd = self.work / name
        hdr, cells = spice.prepare(wd, self.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(
            f"* vco bench: {name}\n.include {hdr}\n.include {cells}\n{body}\n"
            f".tran 1p {tstop:.6e} 0 {maxstep:.3e}{' uic' if uic else ''}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        t0 = time.time()
        spice.run(deck, wd)
        self.cpu_s += time.time() - t0
        self.sim_ns += tstop * 1e9
        self.runs += 1
        return measure.read_wrdata(wd / f"{name}.txt")

    # oscillator and divider at one band code and VCTRL
    def osc(self, code: int, frac: float, period_guess: float, tstop: float = 0.0) -> dict:
        vdd = self.vdd
        tstop = tstop or RISE_TO_EDGE + (SKIP_CYCLES + MEAS_CYCLES + 1) * period_guess * TIME_MARGIN
        maxstep = period_guess / STEPS
        # Start each off segment's floating node near its running level: from the operating
        # point it sits at 0 V and the off switch pumps it up over more than 10 ns, which
        # moved band 0's frequency by 0.5 % (design failure 'vco bench: off segments drift').
        floating = " ".join(f"v({cell}.x{s}_{k})={0.3 * vdd:.4f}"
                            for cell in ("xvco", "xilfd") for s in range(3) for k in range(code, 15))
        body = vm.pair_body(code, frac * vdd)
        if floating:
            body += f".ic {floating}\n"
        body += ".option method=trap\n"
        name = f"c{code:02d}_v{round(frac * 10):02d}"
        w = self.run(name, body, ["v(full)", "v(half)"], tstop, maxstep)
        t = w["time"]
        ef = measure.edges(t, w["v(full)"], vdd / 2)
        if len(ef) < SKIP_CYCLES + MEAS_CYCLES + 1:
            # a run shorter than the band needs: once more, twice as long
            w = self.run(name + "_long", body, ["v(full)", "v(half)"], 2 * tstop, maxstep)
            t = w["time"]
            ef = measure.edges(t, w["v(full)"], vdd / 2)
        f, settle, (t0, t1) = window_frequency(ef, SKIP_CYCLES, MEAS_CYCLES)
        # HALF over the window's second half: the divider pulls in over its first cycles
        eh = measure.edges(t, w["v(half)"], vdd / 2)
        eh = eh[(eh >= (t0 + t1) / 2) & (eh <= t1)]
        return dict(f=f, settle=settle, f_half=measure.frequency(eh),
                    duty=measure.duty(t, w["v(full)"], vdd / 2, t0, t1))

    # tspc from the clock driver at one HALF frequency and M
    def tspc(self, tag: str, f_in: float, m: int) -> dict:
        th = 1.0 / f_in
        tstop = 100e-12 + (TSPC_START + TSPC_COUNTS + 1.2) * m * th
        maxstep = min(10e-12, th / 50)
        div = {8: (0, 0, 0), 12: (0, 0, 1)}[m]
        body = f"""
* supplies ramped from 0 with every node, as a loop deck starts
Vddt vddt 0 pwl(0 0 50p {{vdd}})
Vddc vddc 0 pwl(0 0 50p {{vdd}})
Vddl vddl 0 pwl(0 0 50p {{vdd}})

* HALF from the clock driver
Vclk clk 0 pulse(0 {{vdd}} 100p 10p 10p {th / 2 - 10e-12:.6e} {th:.6e})
xdrv vddc 0 clk half clkdrv
Chalf half 0 {{cw_block*wire*cscale}}

* divider by M
Vd0 div0 0 {{{'vdd' if div[0] else '0'}}}
Vd1 div1 0 {{{'vdd' if div[1] else '0'}}}
Vd2 div2 0 {{{'vdd' if div[2] else '0'}}}
xt vddt 0 half div0 div1 div2 fb tspc

* FB load: wire and the pfd's input
CWfb fb 0 {{cw_block*wire*cscale}}
* 2 fins: as the pfd's FB input
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
* 2 fins: as NLfn
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2

* chgtol: the default (1e-14 C) is about a hundred times a 7-nm node's charge
.option method=gear chgtol=1e-18
"""
        name = f"tspc_{tag}_m{m}"
        w = self.run(name, body, ["v(fb)", "v(half)", "v(xt.c3)"], tstop, maxstep, uic=True)
        t = w["time"]
        fb = measure.edges(t, w["v(fb)"], self.vdd / 2)
        ok, lo, hi, n = divides(fb, f_in, m, 100e-12 + TSPC_START * m * th)
        return dict(ok=ok, m_min=lo, m_max=hi, counts=n)

    def map(self, fn, items):
        with ThreadPoolExecutor(self.jobs) as ex:
            return list(ex.map(fn, items))


# ---- bench --------------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="oscillator bench: tuning curves and the tspc's extremes")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=JOBS)
    args = ap.parse_args(argv)
    t_start = time.time()
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) if base else ROOT / "build" / "run" / f"vco_{args.corner}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    b = Bench(args.corner, work, args.jobs)

    # band 0 first: its frequencies set the other runs' lengths
    res = {}
    first = [(0, v) for v in VCS]
    for (c, v), x in zip(first, b.map(lambda cv: b.osc(cv[0], cv[1], FIRST_PERIOD, FIRST_TSTOP), first)):
        res[(c, v)] = x
    rest = [(c, v) for c in range(1, N_CODES) for v in VCS]

    def guess(cv):
        c, v = cv
        return b.osc(c, v, STEP_GUESS ** c / res[(0, v)]["f"])

    for cv, x in zip(rest, b.map(guess, rest)):
        res[cv] = x

    # tuning figures
    f = {k: x["f"] for k, x in res.items()}
    for c in range(N_CODES):
        for v in VCS:
            print(f"f_c{c:02d}_v{round(v * 10):02d}_ghz = {f[(c, v)] / 1e9:.4f}")
    s = band_spans(f, VCS[0], VCS[-1])
    for c in range(N_CODES):
        print(f"span_c{c:02d}_pct = {s['span'][c] * 100:.2f}")
    for c in range(N_CODES - 1):
        print(f"step_c{c:02d} = {s['step'][c]:.4f}")
    for c in range(N_CODES - 1):
        print(f"overlap_c{c:02d}_pct = {s['overlap'][c] * 100:.2f}")
    print(f"fmin_ghz = {f[(N_CODES - 1, VCS[0])] / 1e9:.4f}")
    print(f"fmax_ghz = {f[(0, VCS[-1])] / 1e9:.4f}")
    print(f"overlap_pct = {min(s['overlap'].values()) * 100:.2f}")
    print(f"span_min_pct = {min(s['span'].values()) * 100:.2f}")
    print(f"step_min = {min(s['step'].values()):.4f}")
    print(f"step_max = {max(s['step'].values()):.4f}")
    duty = [x["duty"] * 100 for x in res.values()]
    print(f"duty_min_pct = {min(duty):.2f}")
    print(f"duty_max_pct = {max(duty):.2f}")
    ratio = [x["f_half"] / x["f"] for x in res.values()]
    print(f"half_ratio_worst = {max(ratio, key=lambda q: abs(q - 0.5)):.5f}")
    print(f"settle_ppm_worst = {max(abs(x['settle']) for x in res.values()) * 1e6:.0f}")

    # tuning data for the plot
    with open(work / "tuning.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["corner", "code", "vctrl_vdd", "f_full_ghz", "f_half_ghz", "duty_pct"])
        for (c, v), x in sorted(res.items()):
            wr.writerow([args.corner, c, v, f"{x['f'] / 1e9:.5f}", f"{x['f_half'] / 1e9:.5f}",
                         f"{x['duty'] * 100:.3f}"])

    # tspc at the corner's highest or lowest HALF, FULL / 2 of the end bands
    ends = {"high": f[(0, VCS[-1])] / 2, "low": f[(N_CODES - 1, VCS[0])] / 2}
    tags = TSPC_ENDS.get(args.corner, ("high", "low"))
    cases = [(tag, ends[tag], m) for tag in tags for m in TSPC_MS]
    for (tag, fin, m), x in zip(cases, b.map(lambda q: b.tspc(*q), cases)):
        print(f"tspc_{tag}_m{m}_fin_ghz = {fin / 1e9:.4f}")
        print(f"tspc_{tag}_m{m}_min = {x['m_min']:.4f}")
        print(f"tspc_{tag}_m{m}_max = {x['m_max']:.4f}")
        print(f"tspc_{tag}_m{m}_counts = {x['counts']}")
        print(f"tspc_divides = {int(x['ok'])}")

    # cost
    print(f"spice_runs = {b.runs}")
    print(f"cpu_s = {b.cpu_s:.0f}")
    print(f"sim_ns = {b.sim_ns:.1f}")
    print(f"s_per_sim_ns = {b.cpu_s / b.sim_ns:.2f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, ValueError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)

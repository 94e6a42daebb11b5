#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# vco.py  Oscillator bench: tuning curves and the tspc's extremes
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import vco_meas as vm  # noqa: E402
from hurdle import measure, spice  # noqa: E402

# ---- settings ---------------------------------------------------------------------------

N_CODES      = 16
VCS          = (0.2, 0.5, 0.8)          # VCTRL / VDD, in run order: the control window and VREF
SKIP_FIRST   = 8                        # cycles after the first edge: the divider locks within 7 from
                                        # the operating point (band 14, 0.2 VDD, ss_hot)
SKIP_STEP    = 2                        # cycles after a VCTRL step: the step's own cycle and settling
MEAS_CYCLES  = 4                        # cycles measured at each VCTRL, an even count (the divider
                                        # lengthens every other cycle)
STEP_RAMP    = 20e-12                   # VCTRL step's ramp
STEPS        = 50                       # largest time step: a fiftieth of the band's fastest cycle
LEVEL_MARGIN = 1.05                     # level length over the guessed need
STEP_GUESS   = 1.09                     # band step (1.087 to 1.091 at tt), for the next band's
                                        # level lengths
STEP_FLOOR   = 1.075                    # and for its time step, so that it keeps 50 steps a cycle
# band 0's periods at 0.8 VDD and wire = 1 (bench runs of 2026-12-22), for its first run only,
# a tenth longer at wire = 2; its step is set a tenth shorter and its levels a tenth longer
BAND0_PERIOD = {"tt": 118e-12, "ss_hot": 144e-12, "ff_cold": 98e-12}
LEVEL_RATIO  = {0.2: 1.25, 0.5: 1.10, 0.8: 1.00}

TSPC_TOL     = 0.02                     # measured M within this of M
TSPC_COUNTS  = 2                        # intervals judged in each part
TSPC_START   = 2                        # start window from 0 V, in M HALF cycles
TSPC_EDGE    = 10e-12                   # ideal clock edges into the driver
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


def level_plan(periods: dict, skip_first: int = SKIP_FIRST, skip_step: int = SKIP_STEP,
               meas: int = MEAS_CYCLES, margin: float = LEVEL_MARGIN,
               vcs: tuple = VCS) -> list[tuple[float, float, float]]:
    """Each VCTRL level's (VCTRL / VDD, start, end) in run order, from guessed periods: the
    first level holds a cycle for the kick to start the ring and its skipped and measured
    cycles, each later one the step's ramp and its skipped and measured cycles, all times
    the margin."""
    out, t = [], 0.0
    for k, v in enumerate(vcs):
        cycles = (1 + skip_first + meas + 1) if k == 0 else (skip_step + meas + 1)
        length = (0.0 if k == 0 else STEP_RAMP) + cycles * periods[v] * margin
        out.append((v, t, t + length))
        t += length
    return out


def level_windows(e: np.ndarray, plan: list) -> list[np.ndarray]:
    """The rising edges of each level in the plan, from its first edge after the step's ramp;
    the first level keeps every edge of the run's start."""
    out = []
    for k, (_, t0, t1) in enumerate(plan):
        a = t0 + (STEP_RAMP if k else 0.0)
        out.append(e[(e > a) & (e <= t1)])
    return out


def tspc_phases(f_in: float, counts: int = TSPC_COUNTS, start: int = TSPC_START) -> list[dict]:
    """The parts of one end's tspc run, M = 8 then 12 at HALF = f_in: each part's M, length
    in HALF cycles, and the HALF cycles after its start from which its intervals are judged.
    From 0 V the chain divides after `start` M cycles, and the first judged interval begins
    within one interval more. After M changes, the interval then running and at most one more
    keep the old M (the last cell takes DIV2 once in each output period), so the new M is
    judged from M_old + 1/2 cycles on. An edge just before that guard puts the first judged
    edge one new interval later, M_old + 1/2 + M_new cycles in, which sets the part's length."""
    return [dict(f=f_in, m=8, guard=start * 8, cycles=int(np.ceil(start * 8 + 8 + counts * 8 + 0.5))),
            dict(f=f_in, m=12, guard=8.5, cycles=int(np.ceil(8 + 0.5 + 12 + counts * 12 + 0.5)))]


# ---- runs ---------------------------------------------------------------------------------

class Bench:
    """One corner: a folder a run, one ngspice run at a time."""

    def __init__(self, corner: str, work: Path):
        self.corner = corner
        self.work = work
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.wire = float(os.environ.get("SIGNOFF_WIRE") or spice.corner(corner)["params"]["wire"])
        self.runs = 0
        self.sim_ns = 0.0
        self.cost: dict[str, list[float]] = {}

    def run(self, name: str, kind: str, body: str, vectors: list[str], tstop: float, maxstep: float,
            uic: bool = False) -> dict:
        wd = self.work / name
        hdr, cells = spice.prepare(wd, self.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(
            f"* vco bench: {name}\n.include {hdr}\n.include {cells}\n{body}\n"
            f".tran 1p {tstop:.6e} 0 {maxstep:.3e}{' uic' if uic else ''}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, wd)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime
        c = self.cost.setdefault(kind, [0, 0.0, 0.0])
        c[0] += 1
        c[1] += cpu
        c[2] += tstop * 1e9
        self.sim_ns += tstop * 1e9
        self.runs += 1
        return measure.read_wrdata(wd / f"{name}.txt")

    # oscillator and divider at one band code, VCTRL stepped through the window
    def band(self, code: int, periods: dict, fast: float, vcs: tuple = VCS) -> dict:
        vdd = self.vdd
        plan = level_plan(periods, vcs=vcs)
        maxstep = fast / STEPS
        pts = [f"0 {vcs[0] * vdd:.6f}"]
        for (v0, _, _), (v1, t1, _) in zip(plan[:-1], plan[1:]):
            pts.append(f"{t1:.6e} {v0 * vdd:.6f} {t1 + STEP_RAMP:.6e} {v1 * vdd:.6f}")
        pwl = "pwl(" + " ".join(pts) + ")"
        body = vm.pair_body(code, vcs[0] * vdd)
        body = re.sub(r"^Vctl vctrl 0 .*$", f"Vctl vctrl 0 {pwl}", body, flags=re.M)
        body = re.sub(r"^Vctli vctrli 0 .*$", f"Vctli vctrli 0 {pwl}", body, flags=re.M)
        # Start each off segment's floating node near its running level: from the operating
        # point it sits at 0 V and the off switch pumps it up over more than 10 ns, which
        # moved band 0's frequency by 0.5 % (design failure 'vco bench: off segments drift').
        floating = " ".join(f"v({cell}.x{s}_{k})={0.3 * vdd:.4f}"
                            for cell in ("xvco", "xilfd") for s in range(3) for k in range(code, 15))
        if floating:
            body += f".ic {floating}\n"
        body += ".option method=trap\n"
        name = f"c{code:02d}"
        w = self.run(name, "band", body, ["v(p0)", "v(full)", "v(half)"], plan[-1][2], maxstep)
        return self.judge_band(w, plan, maxstep)

    def judge_band(self, w: dict, plan: list, maxstep: float) -> dict:
        """Per level: the frequency of P0 (the ring's own node, crossing the middle of its
        swing), its settling, and FULL's frequency and duty and HALF's frequency over the
        same cycles. Empty if a level holds too few cycles."""
        vdd = self.vdd
        t = w["time"]
        p0 = w["v(p0)"]
        mid = (p0[len(p0) // 4:].max() + p0[len(p0) // 4:].min()) / 2
        ep = level_windows(measure.edges(t, p0, mid), plan)
        ef = measure.edges(t, w["v(full)"], vdd / 2)
        eh = measure.edges(t, w["v(half)"], vdd / 2)
        out = {}
        for k, (v, _, _) in enumerate(plan):
            skip = SKIP_FIRST if k == 0 else SKIP_STEP
            if len(ep[k]) < skip + MEAS_CYCLES + 1:
                return {}
            f, settle, (t0, t1) = window_frequency(ep[k], skip, MEAS_CYCLES)
            wf = ef[(ef >= t0) & (ef <= t1 + 0.5 / f)]
            half = eh[(eh >= t0) & (eh <= t1 + 0.5 / f)]
            out[v] = dict(f=f, settle=settle, f_full=measure.frequency(wf), f_half=measure.frequency(half),
                          duty=measure.duty(t, w["v(full)"], vdd / 2, wf[0], wf[-1]),
                          steps=1 / f / maxstep)
        return out

    # the tspc from the clock driver at one end's HALF, M = 8 then 12
    def tspc(self, end: str, phases: list[dict]) -> list[dict]:
        vdd = self.vdd
        t = 100e-12
        pts = ["0 0"]
        bounds = []
        for p in phases:
            th = 1.0 / p["f"]
            t_start = t
            for _ in range(p["cycles"]):
                pts.append(f"{t:.6e} 0 {t + TSPC_EDGE:.6e} {{vdd}} {t + th / 2:.6e} {{vdd}} "
                           f"{t + th / 2 + TSPC_EDGE:.6e} 0")
                t += th
            bounds.append((t_start, t))
        tstop = t
        clock = "pwl(" + "\n+ ".join(pts) + ")"
        t12 = bounds[1][0]
        d2 = f"0 0 {t12:.6e} 0 {t12 + 20e-12:.6e} {{vdd}}"
        maxstep = 1 / phases[0]["f"] / 50
        body = f"""
* supplies ramped from 0 with every node, as a loop deck starts
Vddt vddt 0 pwl(0 0 50p {{vdd}})
Vddc vddc 0 pwl(0 0 50p {{vdd}})
Vddl vddl 0 pwl(0 0 50p {{vdd}})

* HALF from the clock driver
Vclk clk 0 {clock}
xdrv vddc 0 clk half clkdrv
Chalf half 0 {{cw_block*wire*cscale}}

* divider by M = 12 (DIV = 4) or 8 (DIV = 0)
Vd0 div0 0 0
Vd1 div1 0 0
Vd2 div2 0 pwl({d2})
xt vddt 0 half div0 div1 div2 fb tspc

* FB load: wire and the pfd's input
CWfb fb 0 {{cw_block*wire*cscale}}
* 2 fins: as the pfd's FB input
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
* 2 fins: as NLfn
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2

* chgtol: the default (1e-14 C) is about a hundred times a 7-nm node's charge. Trap takes a
* quarter fewer steps than gear here and divides alike at each corner's ends (design failure
* 'tspc: the bench's cost is in its HALF cycles').
.option method=trap chgtol=1e-18
"""
        w = self.run(f"tspc_{end}", "tspc", body, ["v(fb)", "v(half)"], tstop, maxstep, uic=True)
        fb = measure.edges(w["time"], w["v(fb)"], vdd / 2)
        out = []
        for p, (ta, tb) in zip(phases, bounds):
            ok, lo, hi, n = divides(fb[fb <= tb], p["f"], p["m"], ta + p["guard"] / p["f"])
            out.append(dict(p, end=end, ok=ok, m_min=lo, m_max=hi, counts=n))
        return out


# ---- bench --------------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="oscillator bench: tuning curves and the tspc's extremes")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = ap.parse_args(argv)
    t_start = time.time()
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) if base else ROOT / "build" / "run" / f"vco_{args.corner}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    b = Bench(args.corner, work)

    # every band in code order, each run sized from the band before it
    p08 = BAND0_PERIOD.get(args.corner, max(BAND0_PERIOD.values())) * (1 + 0.1 * (b.wire - 1))
    periods = {v: p08 * LEVEL_RATIO[v] * 1.1 for v in VCS}
    fast = p08 / 1.1
    res = {}
    for c in range(N_CODES):
        x = b.band(c, periods, fast)
        if not x or min(y["steps"] for y in x.values()) < STEPS:
            # too few cycles in a level or too few steps a cycle: once more, sized from this run
            # where it measured, twice as long where it did not
            periods = {v: (1 / x[v]["f"] * 1.1 if x else periods[v] * 2) for v in VCS}
            fast = min(periods.values()) / 1.1
            x = b.band(c, periods, fast)
            if not x:
                raise BenchError(f"band {c}: too few cycles at a control voltage in its second run")
        for v in VCS:
            res[(c, v)] = x[v]
        periods = {v: STEP_GUESS / x[v]["f"] for v in VCS}
        fast = STEP_FLOOR / x[VCS[-1]]["f"]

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
    print(f"full_p0_ppm_worst = {max(abs(x['f_full'] / x['f'] - 1) for x in res.values()) * 1e6:.0f}")
    print(f"steps_per_cycle_min = {min(x['steps'] for x in res.values()):.1f}")

    # tuning data for the plot
    with open(work / "tuning.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["corner", "code", "vctrl_vdd", "f_full_ghz", "f_half_ghz", "duty_pct"])
        for (c, v), x in sorted(res.items()):
            wr.writerow([args.corner, c, v, f"{x['f'] / 1e9:.5f}", f"{x['f_half'] / 1e9:.5f}",
                         f"{x['duty'] * 100:.3f}"])

    # tspc at the corner's highest or lowest HALF, FULL / 2 of the end bands
    ends = {"high": f[(0, VCS[-1])] / 2, "low": f[(N_CODES - 1, VCS[0])] / 2}
    parts = []
    for end in TSPC_ENDS.get(args.corner, ("high", "low")):
        parts += b.tspc(end, tspc_phases(ends[end]))
    for x in parts:
        tag = f"tspc_{x['end']}_m{x['m']}"
        print(f"{tag}_fin_ghz = {x['f'] / 1e9:.4f}")
        print(f"{tag}_min = {x['m_min']:.4f}")
        print(f"{tag}_max = {x['m_max']:.4f}")
        print(f"{tag}_counts = {x['counts']}")
        print(f"tspc_divides = {int(x['ok'])}")

    # cost by kind of run
    for kind, (n, cpu, ns) in b.cost.items():
        print(f"{kind}_runs = {n}")
        print(f"{kind}_cpu_s = {cpu:.1f}")
        print(f"{kind}_sim_ns = {ns:.1f}")
    print(f"spice_runs = {b.runs}")
    print(f"sim_ns = {b.sim_ns:.1f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = ru.ru_utime + ru.ru_stime
    print(f"core_s = {core:.0f}")
    print(f"s_per_sim_ns = {core / b.sim_ns:.2f}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, ValueError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# divider.py  Divider bench: locking window, range and phase transfer
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import divider_meas as dm  # noqa: E402
import vco_meas as vm  # noqa: E402
from hurdle import measure, spice  # noqa: E402

# ---- settings -----------------------------------------------------------------------------

CODES       = list(range(16))
VCTRLS      = (0.2, 0.5, 0.8)        # of VDD: the control window's ends and middle
MID_CODE    = 7
MID_VCTRL   = 0.5
AMPLITUDES  = (0.2, 0.4, 0.6, 0.8, 1.0)   # of the ring's own swing
POINTS      = 48                      # template points a cycle
STEPS       = 50                      # largest time step: this many an input cycle
MAXSTEP     = 5.1e-12                 # and never over this (the ilfd's stiff nodes)
N_OUT       = 20                      # output cycles the lock is judged on
SETTLE_OUT  = 10                      # output cycles allowed to settle after a step
FREE_OUT    = 6                       # free-running output cycles measured (DR-1)
T_START     = 0.6e-9                  # free start of the divider before it is measured
RAMP        = 0.01                    # ramp of the input: share of f0 an input cycle
RAMP_SPAN   = (-0.75, 0.42)           # the ramps end here (share of the setting's f_vco)
RAMP_SPAN_WIDE = (-0.92, 0.80)        # and here when no edge lay within RAMP_SPAN
PM_RAD      = 0.2                     # input phase modulation, input radians
PM_FM       = 1e6
PM_SETTLE   = 10e-9
PM_CODE     = 8


class BenchError(RuntimeError):
    pass


def f_guess(code: int) -> float:
    """A frequency below the ring's at every corner and control voltage (run lengths only)."""
    return 5.0e9 / 1.087 ** code


# ---- runs ---------------------------------------------------------------------------------

class Bench:
    """One corner: a folder a run, at most `jobs` ngspice runs at a time."""

    def __init__(self, corner: str, jobs: int, reuse: bool = False):
        self.corner = corner
        self.reuse = reuse
        self.reused = 0
        self.retries: list[str] = []
        base = os.environ.get("SIGNOFF_DIR")
        self.work = (Path(base) if base else ROOT / "build" / "run" / f"divider_{corner}").resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.jobs = jobs
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.runs = 0
        self.sim_ns = 0.0
        self.cpu_s = 0.0
        self.wall_s = 0.0
        self.kinds: dict[str, list] = {}

    def run(self, name: str, body: str, vectors: list[str], tstop: float, maxstep: float) -> dict:
        """One run; one that stops with "timestep too small" runs again at half the step
        ceiling, and once more at a quarter. A divider deck starts from 0 V (uic) with its
        supply ramped."""
        maxstep = min(maxstep, MAXSTEP)
        uic, halved = "Vdd vdd 0 {vdd}" in body, 0
        if uic:
            body = uic_body(body)
        while True:
            try:
                return self._run(name, body, vectors, tstop, maxstep, uic)
            except spice.SpiceError as e:
                msg = str(e).lower()
                self.count_failed(name, getattr(e, "cpu_s", 0.0))
                if "timestep too small" in msg and halved < 2:
                    halved += 1
                    maxstep /= 2
                    with self.lock:
                        self.retries.append(name)
                else:
                    raise

    def _run(self, name: str, body: str, vectors: list[str], tstop: float, maxstep: float,
             uic: bool = False) -> dict:
        wd = self.work / name
        deck = wd / f"{name}.sp"
        old = deck.read_text() if self.reuse and deck.exists() else None
        hdr, cells = spice.prepare(wd, self.corner)
        text = (f"* divider bench: {name}\n.include {hdr}\n.include {cells}\n{body}\n"
                f".option method=gear\n.tran 1p {tstop:.6e} 0 {maxstep:.4e}{' uic' if uic else ''}\n"
                ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
                f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        # an unchanged deck's waveform is read again, never simulated (--reuse)
        if old == text and (wd / f"{name}.txt").exists():
            spice.check_log((wd / f"{name}.log").read_text())
            with self.lock:
                self.reused += 1
                self.runs += 1
            return measure.read_wrdata(wd / f"{name}.txt")
        deck.write_text(text)
        with self.slots:
            t0 = time.time()
            cpu = run_timed(deck, wd)
            dt = time.time() - t0
        with self.lock:
            self.cpu_s += cpu
            self.wall_s += dt
            self.runs += 1
            self.sim_ns += tstop * 1e9
            k = self.kinds.setdefault(kind_of(name), [0, 0.0, 0.0])
            k[0] += 1
            k[1] += cpu
            k[2] += tstop * 1e9
        return measure.read_wrdata(wd / f"{name}.txt")

    def count_failed(self, name: str, cpu: float) -> None:
        """A failed run's CPU time, counted with its kind."""
        with self.lock:
            self.cpu_s += cpu
            self.kinds.setdefault(kind_of(name), [0, 0.0, 0.0])[1] += cpu

    def map(self, fn, items):
        """fn over items in threads; the slots keep at most `jobs` ngspice runs at a time."""
        with ThreadPoolExecutor(max(1, len(items))) as ex:
            return list(ex.map(fn, items))


def kind_of(name: str) -> str:
    """Kind of a run for the cost print: recordings, driver, windows, band ramps,
    amplitude ramps, half-rate ramps, phase transfer."""
    kind = {"rec": "recordings", "win": "windows", "pm": "phase_transfer",
            "driver": "driver"}.get(name.split("_")[0], "ramps")
    if kind == "ramps" and "_a100_" not in name:
        kind = "amplitude"
    elif kind == "ramps" and "_r10_" not in name:
        kind = "half_rate"
    return kind


def run_timed(deck: Path, wd: Path, timeout_s: float = 3600) -> float:
    """One ngspice run as hurdle.spice.run makes it; returns the run's own CPU seconds (user
    and system, from wait4) and gives them to a SpiceError when the run fails."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(wd), OMP_NUM_THREADS="1")
    log = wd / (deck.stem + ".log")
    with open(log, "w") as out:
        p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=wd, env=env, stdout=out,
                             stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, p.kill)
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
    code = os.waitstatus_to_exitcode(status)
    p.returncode = code
    cpu = ru.ru_utime + ru.ru_stime
    text = log.read_text()
    try:
        if code != 0:
            raise spice.SpiceError(f"ngspice exit {code} on {deck}: {text[-2000:]}")
        spice.check_log(text)
    except spice.SpiceError as e:
        e.cpu_s = cpu
        raise
    return cpu


def uic_body(body: str) -> str:
    """A divider deck started from 0 V: its supply ramped like the loads', the kick after it.
    With the supply up at once, the dummy gates' internal nodes leave the operating point
    singular at ff_cold: every divider deck starts so, at every corner."""
    for a, b in (("Vdd vdd 0 {vdd}\n", "Vdd vdd 0 PWL(0 0 100p {vdd})\n"),
                 ("PULSE(0 200u 5p 5p 5p 10p 1)", "PULSE(0 200u 150p 5p 5p 10p 1)")):
        if a not in body:
            raise BenchError("a deck without the divider's supply or kick cannot start from 0 V")
        body = body.replace(a, b)
    return body


def tag(code: int, frac: float) -> str:
    return f"c{code:02d}_v{round(frac * 10):02d}"


# ---- ring waveform ------------------------------------------------------------------------

REC_VECTORS = ["v(p0)", "v(p1)", "v(p2)", "v(full)"]


def record(b: Bench, code: int, frac: float) -> dict:
    """The oscillator at its setting as the core loads it (the divider on its phases):
    frequency and one folded cycle of P0, P1, P2 and FULL."""
    cycles = 8
    tstop = 0.4e-9 + cycles / f_guess(code)
    for _ in range(2):
        w = b.run(f"rec_{tag(code, frac)}", vm.pair_body(code, frac * b.vdd), REC_VECTORS,
                  tstop, 1 / f_guess(code) / 100)
        e = measure.edges(w["time"], w["v(full)"], b.vdd / 2)[2:]
        if len(e) >= 5:
            break
        tstop *= 2
    else:
        raise BenchError(f"oscillator {tag(code, frac)}: {len(e)} rising edges after start")
    f, tpl = dm.fold(w["time"], {k: w[k] for k in REC_VECTORS}, e, POINTS)
    return dict(f=f, tpl=tpl)


# ---- divider decks ------------------------------------------------------------------------

# The tspc's first cell divides by two (MODIN low); the 1 fF on its output is an estimate of
# the second cell's clock gates (16 fins) beside the wire. The whole tspc in its place moved
# HALF's locked phase by under 0.0002 of a cycle and cost half as much again (tt).
# The mux stand-in carries the gates that HALF drives in the clkmux with the HALF path
# deselected: its input inverter and the next stage, and the latch and gate devices as
# gates whose channels sit at their deselected levels.
LOADS = """* HALF's loads as in the core
Chalf half 0 {cw_block*wire*cscale}
xslip vddl 0 full half slip slipdet
Cslip slip 0 {cw_block*wire*cscale}
xd1 vddl 0 half 0 0 c1 fb div23
Cc1 c1 0 {cw_local*wire*cscale + 1f*cscale}
Cfb fb 0 {cw_block*wire*cscale}
Nmi1 cbh half vddl vddl pmos_rvt l=20n nfin=1 m=1
Nmi2 cbh half 0 0 nmos_rvt l=20n nfin=1 m=1
Nmi3 cdh cbh vddl vddl pmos_rvt l=20n nfin=2 m=1
Nmi4 cdh cbh 0 0 nmos_rvt l=20n nfin=2 m=1
Cmi1 cbh 0 {cw_local*wire*cscale}
Cmi2 cdh 0 {cw_local*wire*cscale + 0.5f*cscale}
Nmg1 vddl half vddl vddl pmos_rvt l=20n nfin=5 m=1
Nmg2 vddl half vddl 0 nmos_rvt l=20n nfin=4 m=1
* FULL into the slip detector through the bench's clock driver
xdrv vddl 0 fullin full clkdrv
Cfull full 0 {cw_block*wire*cscale}
"""


def divider_body(b: Bench, code: int, frac: float, tpl: dict, drive: dm.Drive,
                 amplitude: float = 1.0, lead: float = 0.0) -> str:
    """The ilfd alone on its setting, injected from the ring's cycle at the drive's phase
    (INJ0 <- P0, INJ1 <- P2, INJ2 <- P1), its gates held at VDD before t_on."""
    vdd = b.vdd
    inj = "".join(dm.bsource(n, node, dm.scaled(tpl[src], amplitude), drive, vdd)
                  for n, node, src in (("inj0", "inj0", "v(p0)"), ("inj1", "inj1", "v(p2)"),
                                       ("inj2", "inj2", "v(p1)")))
    full = dm.bsource("full", "fullin", tpl["v(full)"], drive, 0.0, lead)
    return f"""Vdd vdd 0 {{vdd}}
Vddl vddl 0 PWL(0 0 100p {{vdd}})
Vctl vctrl 0 {frac * vdd:.6f}
{vm.bt_lines(code, 'bi')}
xilfd vdd 0 vctrl {vm.bt_nodes('bi')} inj0 inj1 inj2 half ilfd
Ikick 0 xilfd.n0 PULSE(0 200u 5p 5p 5p 10p 1)
{inj}{full}{LOADS}"""


DIV_VECTORS = ["v(half)", "v(slip)"]


def half_edges(b: Bench, w: dict) -> np.ndarray:
    return measure.edges(w["time"], w["v(half)"], b.vdd / 2)


# ---- clock driver's delay -----------------------------------------------------------------

def driver_lead(b: Bench, rec: dict) -> float:
    """Delay of the bench's clock driver from the template's FULL to the slip detector's
    FULL, in seconds, at the middle setting: FULL is played that much earlier, so that
    FULL and HALF meet as in the core."""
    f = rec["f"]
    drive = dm.Drive(f, 0.2e-9)
    tstop = 0.2e-9 + 12 / f
    body = divider_body(b, MID_CODE, MID_VCTRL, rec["tpl"], drive)
    w = b.run("driver_delay", body, ["v(fullin)", "v(full)"], tstop, 1 / f / 200)
    ei = measure.edges(w["time"], w["v(fullin)"], b.vdd / 2)
    eo = measure.edges(w["time"], w["v(full)"], b.vdd / 2)
    ei, eo = ei[ei > tstop - 6 / f], eo[eo > tstop - 6 / f]
    n = min(len(ei), len(eo))
    if n < 3:
        raise BenchError("clock driver: too few FULL edges")
    d = eo[:n] - ei[:n]
    d = d[(d > 0) & (d < 0.5 / f)]
    if len(d) < 3:
        raise BenchError("clock driver: its edges do not follow the template's")
    return float(np.mean(d))


# ---- window runs --------------------------------------------------------------------------

def window_run(b: Bench, code: int, frac: float, rec: dict, offset: float, delay: float,
               free: bool) -> dict:
    """The divider on its setting, input at f_vco (1 + offset) after a free start (gates at
    VDD); with `free`, the free-running HALF is measured before the injection starts."""
    f_in = rec["f"] * (1 + offset)
    f_half = 1.14 * rec["f"] / 2
    t_on = T_START + (FREE_OUT + 1) / f_half if free else T_START
    drive = dm.Drive(f_in, t_on)
    tstop = t_on + (SETTLE_OUT + N_OUT + 1.5) * 2 / f_in
    name = f"win_{tag(code, frac)}_{'p' if offset > 0 else 'm'}{abs(offset) * 100:04.1f}".replace(".", "p")
    w = b.run(name, divider_body(b, code, frac, rec["tpl"], drive, lead=delay * f_in),
              DIV_VECTORS, tstop, 1 / f_in / STEPS)
    e = half_edges(b, w)
    res = dm.lock(e, drive, t_on + SETTLE_OUT * 2 / f_in, N_OUT)
    t0 = e[-(N_OUT + 1)] if len(e) > N_OUT else t_on
    res["slip_toggles"] = measure.toggles(w["time"], w["v(slip)"], b.vdd / 2, t0, tstop)
    if free:
        ef = e[(e > T_START) & (e < t_on)]
        if len(ef) < FREE_OUT:
            raise BenchError(f"{name}: {len(ef)} free-running HALF edges")
        res["free_ratio"] = measure.frequency(ef[-FREE_OUT:]) / (rec["f"] / 2)
    return res


# ---- locking range by ramps ---------------------------------------------------------------

def ramp_run(b: Bench, code: int, frac: float, rec: dict, f0: float, sign: int, delay: float,
             amplitude: float = 1.0, rate: float = RAMP, hold_out: float = SETTLE_OUT + 4,
             span: tuple = RAMP_SPAN) -> dict:
    """Input held at f0 for hold_out output cycles after a free start, then moved outward
    by `rate` of f0 an input cycle to the end of `span` (shares of the setting's f_vco). The
    lock is lost where the output's phase against the input first moves by 5 % of a cycle
    in one cycle. A hold of SETTLE_OUT + N_OUT cycles or more is also judged for lock (the
    specification's definition) over its last N_OUT cycles, with SLIP's toggles there."""
    t_on = T_START
    t_ramp = t_on + hold_out * 2 / f0
    end = rec["f"] * (1 + span[0 if sign < 0 else 1])
    # df/dt = rate f0 f, about rate f0 an input cycle
    slope = sign * rate * f0 * f0
    tstop = t_ramp + max(abs(end - f0), 0.05 * f0) / abs(slope)
    drive = dm.Drive(f0, t_on, t_ramp, slope)
    name = (f"ramp_{tag(code, frac)}_a{round(amplitude * 100):03d}_r{rate * 1000:.0f}"
            f"_{'up' if sign > 0 else 'dn'}_{abs(f0 / rec['f'] - 1) * 1000:03.0f}"
            f"{'' if span == RAMP_SPAN else '_wide'}")
    f_max = max(f0, end)
    w = b.run(name, divider_body(b, code, frac, rec["tpl"], drive, amplitude, delay * f0),
              DIV_VECTORS, tstop, 1 / f_max / STEPS)
    e = half_edges(b, w)
    loss = dm.lock_loss(e, drive, t_ramp)
    out = dict(held=loss["held"], lost=loss["lost"],
               edge=f0 * (1 + loss["offset"]) if loss["lost"] else float("nan"))
    out["toggles_after"] = (measure.toggles(w["time"], w["v(slip)"], b.vdd / 2, loss["t"] + 1e-9, tstop)
                            if loss["lost"] and loss["t"] + 1e-9 < tstop else 0)
    out["t_after"] = (tstop - loss["t"] - 1e-9) if loss["lost"] else 0.0
    if hold_out >= SETTLE_OUT + N_OUT:
        # from half a cycle before the settling's end: N_OUT + 1 edges at any phase
        win = dm.lock(e[e <= t_ramp], drive, t_on + (SETTLE_OUT - 0.5) * 2 / f0, N_OUT)
        k = e[e <= t_ramp]
        win["slip_toggles"] = measure.toggles(w["time"], w["v(slip)"], b.vdd / 2, k[-(N_OUT + 1)], t_ramp)
        out["window"] = win
    return out


def range_edge(b: Bench, code: int, frac: float, rec: dict, f0: float, sign: int, delay: float,
               amplitude: float = 1.0, rate: float = RAMP, hold_out: float = SETTLE_OUT + 4) -> dict:
    """A ramp to RAMP_SPAN; when no edge lies within it, once more to RAMP_SPAN_WIDE."""
    r = ramp_run(b, code, frac, rec, f0, sign, delay, amplitude, rate, hold_out)
    if r["held"] and not r["lost"]:
        wide = ramp_run(b, code, frac, rec, f0, sign, delay, amplitude, rate, hold_out, RAMP_SPAN_WIDE)
        wide["window"] = r.get("window")
        wide["retried"] = True
        return wide
    return r


# ---- phase transfer -----------------------------------------------------------------------

def phase_transfer(b: Bench, code: int, frac: float, rec: dict, delay: float) -> dict:
    f_in = rec["f"]
    t_on = T_START
    t0 = t_on + PM_SETTLE
    t1 = t0 + 1 / PM_FM
    drive = dm.Drive(f_in, t_on, pm_rad=PM_RAD, fm=PM_FM)
    w = b.run(f"pm_{tag(code, frac)}", divider_body(b, code, frac, rec["tpl"], drive, lead=delay * f_in),
              ["v(half)"], t1 + 0.2e-9, 1 / f_in / STEPS)
    return dm.pm_ratio(half_edges(b, w), drive, t0, t1)


# ---- the bench ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="divider bench: locking window, range and phase transfer")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("DIVIDER_JOBS", "2")),
                    help="ngspice runs at a time (default 2, or DIVIDER_JOBS)")
    ap.add_argument("--offsets", default="5", help="window offsets in %% of f_vco, each side")
    ap.add_argument("--codes", default="", help="band codes (default all; partial runs judge nothing)")
    ap.add_argument("--reuse", action="store_true",
                    help="measure again the waveforms of an earlier run whose decks are unchanged "
                         "(signoff's command never asks for it)")
    args = ap.parse_args(argv)
    t_start = time.time()
    b = Bench(args.corner, args.jobs, args.reuse)
    offsets = sorted(float(x) for x in args.offsets.split(","))
    codes = [int(x) for x in args.codes.split(",")] if args.codes else CODES
    if MID_CODE not in codes:
        raise BenchError(f"the middle band {MID_CODE} must be among the codes")

    # ring waveform at every setting
    settings = [(c, v) for c in codes for v in VCTRLS]
    recs = dict(zip(settings, b.map(lambda s: record(b, *s), settings)))
    mid = recs[(MID_CODE, MID_VCTRL)]
    delay = driver_lead(b, mid)

    # every run but the amplitude chain, the longest first
    results: dict = {}

    def job(key):
        kind = key[0]
        if kind == "pm":
            return phase_transfer(b, PM_CODE, MID_VCTRL, recs[(PM_CODE, MID_VCTRL)], delay)
        if kind == "win":
            _, c, v, o = key
            free = o > 0 and math.isclose(o, first) and v != MID_VCTRL
            return window_run(b, c, v, recs[(c, v)], o, delay, free)
        if kind == "ramp":
            # from the window's first offset at the middle VCTRL: the hold is that window run
            _, c, sign, rate = key
            rec = recs[(c, MID_VCTRL)]
            return range_edge(b, c, MID_VCTRL, rec, rec["f"] * (1 + sign * first), sign, delay,
                              rate=rate, hold_out=SETTLE_OUT + N_OUT + 0.5)
        raise KeyError(key)

    first = offsets[0] / 100
    keys = [("pm",)]
    keys += [("ramp", c, s, RAMP) for c in codes for s in (1, -1)]
    keys += [("ramp", MID_CODE, s, RAMP / 2) for s in (1, -1)]
    keys += [("win", c, v, s * o / 100) for o in offsets for c in codes for v in VCTRLS for s in (1, -1)
             if not (v == MID_VCTRL and math.isclose(o / 100, first))]

    def chain():
        """Locking range at falling amplitudes, each pair of ramps from the last centre."""
        out = {}
        f0 = mid["f"]
        for a in sorted(AMPLITUDES, reverse=True)[1:]:
            # the hold as at full amplitude: the weakest held lock within five output cycles
            up, dn = b.map(lambda s: range_edge(b, MID_CODE, MID_VCTRL, mid, f0, s, delay, a), [1, -1])
            out[a] = (up, dn)
            if up["held"] and dn["held"] and up["lost"] and dn["lost"]:
                f0 = (up["edge"] + dn["edge"]) / 2
        return out

    with ThreadPoolExecutor(len(keys) + 1) as ex:
        amp_future = ex.submit(chain)
        futures = {k: ex.submit(job, k) for k in keys}
        results = {k: f.result() for k, f in futures.items()}
        amp_runs = amp_future.result()

    report(b, args, codes, offsets, recs, mid, delay, results, amp_runs)
    # cost: each ngspice run's own CPU time (failed runs too), by kind of run
    cpu = b.cpu_s
    print(f"runs = {b.runs}")
    print(f"runs_at_half_step = {len(b.retries)}")
    for kind, (n, c, ns) in sorted(b.kinds.items()):
        print(f"runs_{kind} = {n}")
        print(f"cpu_s_{kind} = {c:.0f}")
        print(f"sim_ns_{kind} = {ns:.1f}")
    for name in b.retries:
        print(f"note: {name} stopped with 'timestep too small' and ran again at a smaller step ceiling (half, then a quarter)")
    if b.reused:
        print(f"runs_read_again = {b.reused}")
    print(f"sim_ns = {b.sim_ns:.1f}")
    print(f"cpu_core_s = {cpu:.0f}")
    if b.sim_ns:
        print(f"cpu_s_per_sim_ns = {cpu / b.sim_ns:.3f}")
    print(f"cpu_core_min = {cpu / 60:.1f}")
    print(f"run_wall_s = {b.wall_s:.0f}")
    print(f"workers = {b.jobs}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


def edges_of(up: dict, dn: dict) -> tuple[bool, float, float]:
    ok = up["held"] and dn["held"] and up["lost"] and dn["lost"]
    return ok, dn["edge"], up["edge"]


def report(b, args, codes, offsets, recs, mid, delay, results, amp_runs) -> None:
    vdd = b.vdd
    print(f"driver_delay_ps = {delay * 1e12:.2f}")
    for (c, v), rec in sorted(recs.items()):
        print(f"f_vco_{tag(c, v)}_ghz = {rec['f'] / 1e9:.4f}")

    # window, SLIP in lock, free run
    locked = {}
    slip_max, slip_n, free = 0, 0, []
    wins = {k[1:]: r for k, r in results.items() if k[0] == "win"}
    first = offsets[0] / 100
    for k, r in results.items():
        if k[0] == "ramp" and k[3] == RAMP:
            wins[(k[1], MID_VCTRL, k[2] * first)] = r["window"]
    for k, r in sorted(wins.items()):
        c, v, o = k
        name = f"{tag(c, v)}_{'p' if o > 0 else 'm'}{abs(o) * 100:.1f}".replace(".", "p")
        locked[(c, v, o * 100)] = r["locked"]
        print(f"locked_{name} = {int(r['locked'])}")
        print(f"drift_{name} = {r['drift']:.5f}")
        if r["locked"]:
            slip_max = max(slip_max, r["slip_toggles"])
            slip_n += 1
        if "free_ratio" in r:
            free.append(r["free_ratio"])
            print(f"free_ratio_{tag(c, v)} = {r['free_ratio']:.4f}")
    if len(codes) == len(CODES):
        print(f"window_pct = {dm.window_pct(locked, offsets):g}")
    print(f"window_settings_locked = {sum(locked.values())}")
    print(f"window_settings = {len(locked)}")
    print(f"slip_toggles_locked = {slip_max}")
    print(f"slip_locked_runs = {slip_n}")
    if free:
        print(f"free_ratio_min = {min(free):.4f}")
        print(f"free_ratio_max = {max(free):.4f}")
        print(f"free_ratio_spread_pct = {(max(free) / min(free) - 1) * 100:.2f}")

    # locking range over band codes, by ramps outward from the window's first offset
    lows, highs, centres, ok_all = [], [], [], True
    print(f"ramp_pct_per_input_cycle = {RAMP * 100:g}")
    for c in codes:
        ok, lo, hi = edges_of(results[("ramp", c, 1, RAMP)], results[("ramp", c, -1, RAMP)])
        f = recs[(c, MID_VCTRL)]["f"]
        ok_all &= ok
        print(f"range_ok_c{c:02d} = {int(ok)}")
        retried = sum(bool(results[("ramp", c, sg, RAMP)].get("retried")) for sg in (1, -1))
        if retried:
            print(f"range_wide_retries_c{c:02d} = {retried}")
        print(f"range_lo_c{c:02d}_ghz = {lo / 1e9:.4f}")
        print(f"range_hi_c{c:02d}_ghz = {hi / 1e9:.4f}")
        print(f"range_lo_c{c:02d}_pct = {(lo / f - 1) * 100:.2f}")
        print(f"range_hi_c{c:02d}_pct = {(hi / f - 1) * 100:.2f}")
        print(f"range_share_c{c:02d}_pct = {(hi - lo) / ((hi + lo) / 2) * 100:.2f}")
        lows.append(lo)
        highs.append(hi)
        centres.append((hi + lo) / 2)
    # DR-11: the highest input divided, at the fastest band
    found = [h for h in highs if h == h]
    if found:
        print(f"highest_input_ghz = {max(found) / 1e9:.4f}")
    # SLIP outside the window: the band ramp that ran longest after losing lock
    out_key = max((k for k in results if k[0] == "ramp" and k[3] == RAMP),
                  key=lambda k: results[k]["t_after"])
    out = results[out_key]
    print(f"slip_outside_code = {out_key[1]}")
    print(f"slip_outside_up = {int(out_key[2] > 0)}")
    print(f"slip_toggles_outside = {out['toggles_after']}")
    print(f"slip_outside_ns = {out['t_after'] * 1e9:.2f}")
    ok2, lo2, hi2 = edges_of(results[("ramp", MID_CODE, 1, RAMP / 2)], results[("ramp", MID_CODE, -1, RAMP / 2)])
    f = mid["f"]
    print(f"edge_lo_half_rate_pct = {(lo2 / f - 1) * 100:.2f}")
    print(f"edge_hi_half_rate_pct = {(hi2 / f - 1) * 100:.2f}")
    print(f"edge_resolution_lo_pct = {abs(lo2 - lows[codes.index(MID_CODE)]) / f * 100:.2f}")
    print(f"edge_resolution_hi_pct = {abs(hi2 - highs[codes.index(MID_CODE)]) / f * 100:.2f}")
    # a range without both edges leaves both rows unmeasured: their figures are not printed
    if len(codes) == len(CODES) and ok_all:
        print(f"center_drops = {dm.fall_drops(centres)}")
        print(f"width_ratio = {dm.width_ratio(lows, highs):.4f}")

    # locking range against amplitude
    widths, amp_ok = [], True
    for a in sorted(AMPLITUDES):
        if math.isclose(a, 1.0):
            ok, lo, hi = edges_of(results[("ramp", MID_CODE, 1, RAMP)], results[("ramp", MID_CODE, -1, RAMP)])
        else:
            ok, lo, hi = edges_of(*amp_runs[a])
        w = (hi - lo) if ok else float("nan")
        amp_ok &= ok
        widths.append(w)
        t = f"a{round(a * 100):03d}"
        print(f"amp_ok_{t} = {int(ok)}")
        print(f"amp_lo_{t}_ghz = {lo / 1e9:.4f}")
        print(f"amp_hi_{t}_ghz = {hi / 1e9:.4f}")
        print(f"amp_width_{t}_ghz = {w / 1e9:.4f}")
    if amp_ok:
        print(f"range_drops = {dm.rise_drops(widths)}")

    # phase transfer
    pm = results[("pm",)]
    print(f"pm_ratio = {pm['ratio']:.4f}")
    print(f"pm_out_rad = {pm['out_rad']:.5f}")
    print(f"pm_in_rad = {PM_RAD}")
    print(f"pm_lag_deg = {pm['lag_deg']:.2f}")
    print(f"pm_resid_rad = {pm['resid_rad']:.5f}")


def cli() -> None:
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, ValueError, KeyError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli()

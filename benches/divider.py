#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# divider.py  Divider bench: locking window, range and phase transfer
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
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
N_OUT       = 20                      # output cycles each window condition is judged on
DRIFT_TOL   = 0.01                    # phase drift over them, output cycles
SETTLE_OUT  = 10                      # output cycles to settle after the free start
MOVE_OUT    = 1                       # output cycles of a move between two conditions
STEP_OUT    = 2                       # output cycles to settle after a move
HOLD_OUT    = 10                      # output cycles held before a ramp, from the free start
FREE_OUT    = 6                       # free-running output cycles measured (DR-1)
FREE_MOVE   = 100e-12                 # the free divider's control moved in this time
T_START     = 0.6e-9                  # free start of the divider before it is measured
REC_START   = 0.4e-9                  # start of the ring before its first recording
REC_CYCLES  = 5                       # ring cycles a recorded setting (two to settle)
REC_MOVE    = 50e-12                  # the ring's control moved in this time
RAMP        = 0.01                    # ramp of the input: share of f0 an input cycle
RAMP_SPAN   = (-0.70, 0.42)           # the ramps end here (share of the setting's f_vco)
RAMP_SPAN_WIDE = (-0.92, 0.80)        # and here when no edge lay within RAMP_SPAN
PM_RAD      = 0.2                     # input phase modulation, input radians
PM_FM       = 1e6
PM_CODE     = 8
CHAIN       = ((0.8, 1), (0.8, -1), (0.5, 1), (0.5, -1), (0.2, 1), (0.2, -1))

# A window condition is locked as the specification defines it: output period twice the
# input's, and phase drift below 1 % of a cycle over its last 20 output cycles.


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
        self.caps: dict[str, float] | None = None
        self.caps_lock = threading.Lock()

    def half_caps(self) -> dict[str, float]:
        """HALF's load capacitances at this corner, measured by the first deck that needs them."""
        with self.caps_lock:
            if self.caps is None:
                self.caps = half_load(self)
            return self.caps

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
        # Only the written vectors are kept: the same waveforms, and the phase-transfer run
        # holds tens of MB instead of about 0.5 GB.
        text = (f"* divider bench: {name}\n.include {hdr}\n.include {cells}\n{body}\n"
                f".option method=gear\n.tran 1p {tstop:.6e} 0 {maxstep:.4e}{' uic' if uic else ''}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nsave {' '.join(vectors)}\nrun\n"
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
    amplitude ramps, half-rate ramps, phase transfer, mismatch draws, HALF's load."""
    kind = {"rec": "recordings", "win": "windows", "pm": "phase_transfer",
            "driver": "driver", "mm": "draws",
            "load": "load"}.get(name.split("_")[0], "ramps")
    if kind == "ramps" and "_a100_" not in name:
        kind = "amplitude"
    elif kind == "ramps" and "_r10_" not in name:
        kind = "half_rate"
    return kind


def run_timed(deck: Path, wd: Path, timeout_s: float = 3600) -> float:
    """One ngspice run's own CPU seconds; a failed run's stand on its SpiceError (cpu_s)."""
    return spice.run_cpu(deck, wd, timeout_s)[1]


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


def record(b: Bench, code: int, fracs: tuple = VCTRLS) -> dict:
    """The oscillator at each control voltage of one band as the core loads it (the divider
    on its phases), in one run: the control of both rings moves to the next setting every
    REC_CYCLES cycles, and each setting gives its frequency and one folded cycle of P0, P1,
    P2 and FULL after two cycles of settling."""
    vdd = b.vdd
    seg = REC_CYCLES / f_guess(code)
    starts = [REC_START + k * seg for k in range(len(fracs))]
    pts = [(0.0, fracs[0] * vdd)]
    for k in range(1, len(fracs)):
        pts += [(starts[k], fracs[k - 1] * vdd), (starts[k] + REC_MOVE, fracs[k] * vdd)]
    pwl = "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pts) + ")"
    body = vm.pair_body(code, fracs[0] * vdd)
    for src in ("Vctl vctrl 0 ", "Vctli vctrli 0 "):
        line = next(x for x in body.splitlines() if x.startswith(src))
        body = body.replace(line, src + pwl)
    tstop = starts[-1] + seg
    w = b.run(f"rec_c{code:02d}", body, REC_VECTORS, tstop, 1 / f_guess(code) / 100)
    e = measure.edges(w["time"], w["v(full)"], vdd / 2)
    out = {}
    for k, frac in enumerate(fracs):
        t0 = starts[k] + 2 / f_guess(code) if k else 0.0
        ek = e[(e > t0) & (e <= starts[k] + seg)]
        if k == 0:
            ek = ek[2:]
        if len(ek) < 3:
            raise BenchError(f"oscillator {tag(code, frac)}: {len(ek)} rising edges to fold")
        f, tpl = dm.fold(w["time"], {x: w[x] for x in REC_VECTORS}, ek, POINTS)
        out[(code, frac)] = dict(f=f, tpl=tpl)
    return out


# ---- divider decks ------------------------------------------------------------------------

# HALF's loads as in the core. The tspc's first cell divides by two (MODIN low) and loads
# HALF with its clock gates alone: they stand in for it as two devices of the same fins
# (8 p, 9 n), channels at rest. The mux stand-in carries the gates that HALF drives in the
# clkmux with the HALF path deselected: its input inverter and the next stage, and the latch
# and gate devices as gates whose channels sit at their deselected levels.
LOADS_HALF = """* HALF's loads as in the core
Chalf half 0 {cw_block*wire*cscale}
Ntspcp vddl half vddl vddl pmos_rvt l=20n nfin=8 m=1
Ntspcn 0 half 0 0 nmos_rvt l=20n nfin=9 m=1
Nmi1 cbh half vddl vddl pmos_rvt l=20n nfin=1 m=1
Nmi2 cbh half 0 0 nmos_rvt l=20n nfin=1 m=1
Nmi3 cdh cbh vddl vddl pmos_rvt l=20n nfin=2 m=1
Nmi4 cdh cbh 0 0 nmos_rvt l=20n nfin=2 m=1
Cmi1 cbh 0 {cw_local*wire*cscale}
Cmi2 cdh 0 {cw_local*wire*cscale + 0.5f*cscale}
Nmg1 vddl half vddl vddl pmos_rvt l=20n nfin=5 m=1
Nmg2 vddl half vddl 0 nmos_rvt l=20n nfin=4 m=1
"""

# Where SLIP is measured, the slip detector itself, FULL through the bench's clock driver.
LOADS_SLIP = """* the slip detector, FULL through the bench's clock driver
xslip vddl 0 full half slip slipdet
Cslip slip 0 {cw_block*wire*cscale}
xdrv vddl 0 fullin full clkdrv
Cfull full 0 {cw_block*wire*cscale}
"""

# Elsewhere its HALF gates alone (2 p, 2 n fins), channels at rest.
LOADS_SLIP_GATES = """* the slip detector's HALF gates
Nslipp vddl half vddl vddl pmos_rvt l=20n nfin=2 m=1
Nslipn 0 half 0 0 nmos_rvt l=20n nfin=2 m=1
"""

# The window and ramp decks carry these gates as the capacitance that they present to HALF,
# measured once a run. The ilfd's output buffer keeps its core from HALF, so the load moves
# only HALF's edges, by under 0.1 ps at tt. As devices they were 10 of a light deck's 96 and
# added 8 % to its Newton iterations. The phase-transfer deck keeps them as devices: its
# pm_ratio moves by 0.002 with the shape of HALF's edges between time points.
LOAD_EDGE   = 19e-12                  # HALF's edge in the load run (15 ps 10-90 %, as at tt)
LOAD_HALF_F = 2.27e9                  # HALF's rate in the load run, the middle band's
LOAD_CYCLES = 3                       # charge read over the last of these cycles


def half_load(b: Bench) -> dict[str, float]:
    """Input capacitance on HALF of its loads in the core (tspc and mux stand-ins) and of
    the slip detector's HALF gates: the charge that a rising edge of an ideal HALF draws from
    each source over one cycle, over VDD. From 0 V with the supply ramped, as the divider
    decks start."""
    vdd = b.vdd
    period = 1 / LOAD_HALF_F
    t_on = 0.3e-9
    pulse = (f"PULSE(0 {vdd:.6f} {t_on:.4e} {LOAD_EDGE:.4e} {LOAD_EDGE:.4e} "
             f"{period / 2 - LOAD_EDGE:.6e} {period:.6e})")
    gates = "".join(x for x in LOADS_HALF.splitlines(True) if not x.startswith("Chalf"))
    body = (f"Vddl vddl 0 PWL(0 0 100p {{vdd}})\nVcore hcore 0 {pulse}\nVgates hgates 0 {pulse}\n"
            + gates.replace(" half ", " hcore ") + LOADS_SLIP_GATES.replace(" half ", " hgates "))
    tstop = t_on + LOAD_CYCLES * period
    w = b._run("load_half", body, ["i(vcore)", "i(vgates)"], tstop, 0.5e-12, uic=True)
    t0 = tstop - period
    caps = {k: measure.charge_drawn(w["time"], w[f"i(v{k})"], t0, tstop) / vdd
            for k in ("core", "gates")}
    if not all(0 < c < 1e-13 for c in caps.values()):
        raise BenchError(f"HALF's load run: capacitances {caps} out of reach")
    return caps


def divider_body(b: Bench, code: int, vctl: str, inj: str, slip: bool, cell: str = "ilfd",
                 gates: bool = False) -> str:
    """The ilfd alone on its band, its control `vctl` (a source's value), injected by the
    B-sources `inj`, HALF loaded by its wire and by its loads in the core; with `slip`, the
    slip detector itself fed by the FULL source in `inj`, elsewhere its HALF gates. The
    loads are their measured capacitance, or with `gates` the gate devices themselves."""
    if gates:
        loads = LOADS_HALF + (LOADS_SLIP if slip else LOADS_SLIP_GATES)
    else:
        c = b.half_caps()
        loads = (f"* HALF's wire and loads\nChalf half 0 {{cw_block*wire*cscale}}\n"
                 f"Cloads half 0 {c['core'] if slip else c['core'] + c['gates']:.5e}\n"
                 + (LOADS_SLIP if slip else ""))
    vddl = "Vddl vddl 0 PWL(0 0 100p {vdd})\n" if gates or slip else ""
    return f"""Vdd vdd 0 {{vdd}}
{vddl}Vctl vctrl 0 {vctl}
{vm.bt_lines(code, 'bi')}
xilfd vdd 0 vctrl {vm.bt_nodes('bi')} inj0 inj1 inj2 half {cell}
Ikick 0 xilfd.n0 PULSE(0 200u 5p 5p 5p 10p 1)
{inj}{loads}"""


INJ_PHASES = (("inj0", "inj0", "v(p0)"), ("inj1", "inj1", "v(p2)"), ("inj2", "inj2", "v(p1)"))


def single_body(b: Bench, code: int, frac: float, tpl: dict, drive, amplitude: float = 1.0,
                slip: bool = False, delay: float = 0.0, gates: bool = False) -> str:
    """The divider on one setting, injected from the ring's cycle at the drive's phase
    (INJ0 <- P0, INJ1 <- P2, INJ2 <- P1), its gates held at VDD before t_on."""
    inj = "".join(dm.bsource(n, node, dm.scaled(tpl[src], amplitude), drive, b.vdd)
                  for n, node, src in INJ_PHASES)
    if slip:
        inj += dm.bsource("full", "fullin", tpl["v(full)"], drive, 0.0, delay * drive.f0)
    return divider_body(b, code, f"{frac * b.vdd:.6f}", inj, slip, gates=gates)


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
    body = single_body(b, MID_CODE, MID_VCTRL, rec["tpl"], drive, slip=True)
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


# ---- chained conditions -------------------------------------------------------------------

def bt_sources(points: list[tuple[float, int]], prefix: str = "bi") -> str:
    """Thermometer band code sources that follow (time, code) points: each bit moves
    linearly between two points where the code changes."""
    lines = []
    for k in range(15):
        if len({c > k for _, c in points}) == 1:
            lines.append(f"V{prefix}{k} {prefix}{k} 0 {{{'vdd' if points[0][1] > k else '0'}}}")
            continue
        pts = " ".join(f"{t:.9e} {{{'vdd' if c > k else '0'}}}" for t, c in points)
        lines.append(f"V{prefix}{k} {prefix}{k} 0 PWL({pts})")
    return "\n".join(lines)


def chain_run(b: Bench, name: str, conds: list[tuple[int, float, int]], recs: dict, offset: float,
              delay: float = 0.0, slip: bool = False, free: tuple = (), cell: str = "ilfd",
              cells_extra: str = "") -> dict:
    """Window conditions (band code, control as a share of VDD, side) in one run of the
    divider. It runs free at each control voltage of `free` first (its free-running HALF
    measured there), is then injected at the first condition and moved through the others,
    each judged over its last N_OUT output cycles (SLIP's toggles there with `slip`). A move
    takes MOVE_OUT output cycles, in which the input's frequency, the divider's band and
    control and the ring's waveform move linearly to the next setting; STEP_OUT cycles
    settle after it, SETTLE_OUT after the free start."""
    vdd = b.vdd
    keys = list(dict.fromkeys((c, v) for c, v, _ in conds))
    f = {k: recs[k]["f"] for k in keys}
    code0, v0 = conds[0][0], (free[0] if free else conds[0][1])
    vctl, bts = [(0.0, v0 * vdd)], [(0.0, code0)]
    t, t_free = T_START, []
    for k, frac in enumerate(free):
        if k:
            vctl += [(t, free[k - 1] * vdd), (t + FREE_MOVE, frac * vdd)]
            t += FREE_MOVE + 2 / (1.14 * f[(code0, frac)] / 2)
        t_end = t + (FREE_OUT + 1) / (1.14 * f[(code0, frac)] / 2)
        t_free.append((t, t_end, frac))
        t = t_end
    if free and free[-1] != conds[0][1]:
        raise BenchError("the free run ends at another control voltage than the first condition's")
    t_on = t
    weights = {x: [(0.0, float(x == keys[0]))] for x in keys}
    knots, segs = [], []
    for k, (c, v, sign) in enumerate(conds):
        f_in = f[(c, v)] * (1 + sign * offset)
        if k:
            c0, v0_, _ = conds[k - 1]
            t_end = t + MOVE_OUT * 2 / ((knots[-1][1] + f_in) / 2)
            if v0_ != v:
                vctl += [(t, v0_ * vdd), (t_end, v * vdd)]
            if c0 != c:
                bts += [(t, c0), (t_end, c)]
            if (c0, v0_) != (c, v):
                for x in keys:
                    weights[x] += [(t, float(x == (c0, v0_))), (t_end, float(x == (c, v)))]
            t = t_end
        knots.append((t, f_in))
        settle = (STEP_OUT if k else SETTLE_OUT) * 2 / f_in
        t_stop = t + settle + (N_OUT + 1) * 2 / f_in
        segs.append(((c, v, sign * offset), t + settle, t_stop))
        knots.append((t_stop, f_in))
        t = t_stop
    tstop = t
    drive = dm.Sweep.through(t_on, knots)
    tpl = [recs[x]["tpl"] for x in keys]
    wts = [weights[x] + [(tstop + 1e-9, weights[x][-1][1])] for x in keys] if len(keys) > 1 else []
    inj = dm.phase_source("phase", "phase", drive)
    inj += "".join(dm.bsource_mix(n, node, [x[src] for x in tpl], wts, "phase", t_on, vdd)
                   for n, node, src in INJ_PHASES)
    if slip:
        inj += dm.phase_source("phasef", "phasef", drive, delay)
        inj += dm.bsource_mix("full", "fullin", [x["v(full)"] for x in tpl], wts, "phasef", t_on, 0.0)
    pwl = "PWL(" + " ".join(f"{x:.9e} {y:.6f}" for x, y in vctl) + ")"
    body = divider_body(b, code0, pwl, inj, slip, cell).replace(vm.bt_lines(code0, "bi"), bt_sources(bts))
    f_max = max(f_in for _, f_in in knots)
    w = b.run(name, cells_extra + body, DIV_VECTORS if slip else ["v(half)"], tstop, 1 / f_max / STEPS)
    e = half_edges(b, w)
    out = {}
    for key, t0, t1 in segs:
        try:
            r = dm.lock_between(e, drive, t0, t1, N_OUT, drift_tol=DRIFT_TOL)
        except ValueError:
            # too few HALF edges in the judged cycles: not divided by two, so not locked
            r = dict(locked=False, drift=1.0, ratio=float("nan"), t_first=t0)
        if slip:
            r["slip_toggles"] = measure.toggles(w["time"], w["v(slip)"], vdd / 2, r["t_first"], t1)
        out[key] = r
    for a, b_, frac in t_free:
        ef = e[(e > a) & (e < b_)]
        if len(ef) < FREE_OUT:
            raise BenchError(f"{name}: {len(ef)} free-running HALF edges at {frac:g} VDD")
        out[("free", code0, frac)] = measure.frequency(ef[-FREE_OUT:]) / (f[(code0, frac)] / 2)
    return out


def window_chain(b: Bench, code: int, recs: dict, delay: float, offset: float) -> dict:
    """Every window condition of one band in one run, SLIP measured: the divider free at
    0.2 and then 0.8 VDD, injected at 0.8 VDD and moved through CHAIN."""
    return chain_run(b, f"win_c{code:02d}_o{offset * 1000:03.0f}", [(code, v, s) for v, s in CHAIN],
                     recs, offset, delay, slip=True, free=(0.2, 0.8))


# ---- locking range by ramps ---------------------------------------------------------------

def ramp_run(b: Bench, code: int, frac: float, rec: dict, f0: float, sign: int,
             amplitude: float = 1.0, rate: float = RAMP, span: tuple = RAMP_SPAN) -> dict:
    """Input held at f0 for HOLD_OUT output cycles after a free start, then
    moved outward by `rate` of f0 an input cycle to the end of `span` (shares of the
    setting's f_vco). The lock is lost where the output's phase against the input first
    moves by 5 % of a cycle in one cycle."""
    t_on = T_START
    t_ramp = t_on + HOLD_OUT * 2 / f0
    end = rec["f"] * (1 + span[0 if sign < 0 else 1])
    # df/dt = rate f0 f, about rate f0 an input cycle
    slope = sign * rate * f0 * f0
    tstop = t_ramp + max(abs(end - f0), 0.05 * f0) / abs(slope)
    drive = dm.Drive(f0, t_on, t_ramp, slope)
    name = (f"ramp_{tag(code, frac)}_a{round(amplitude * 100):03d}_r{rate * 1000:.0f}"
            f"_{'up' if sign > 0 else 'dn'}_{abs(f0 / rec['f'] - 1) * 1000:03.0f}"
            f"{'' if span == RAMP_SPAN else '_wide'}")
    f_max = max(f0, end)
    w = b.run(name, single_body(b, code, frac, rec["tpl"], drive, amplitude), ["v(half)"],
              tstop, 1 / f_max / STEPS)
    loss = dm.lock_loss(half_edges(b, w), drive, t_ramp)
    return dict(held=loss["held"], lost=loss["lost"],
                edge=f0 * (1 + loss["offset"]) if loss["lost"] else float("nan"))


def range_edge(b: Bench, code: int, frac: float, rec: dict, f0: float, sign: int,
               amplitude: float = 1.0, rate: float = RAMP) -> dict:
    """A ramp to RAMP_SPAN; when no edge lies within it, once more to RAMP_SPAN_WIDE."""
    r = ramp_run(b, code, frac, rec, f0, sign, amplitude, rate)
    if r["held"] and not r["lost"]:
        wide = ramp_run(b, code, frac, rec, f0, sign, amplitude, rate, RAMP_SPAN_WIDE)
        wide["retried"] = True
        return wide
    return r


# ---- phase transfer -----------------------------------------------------------------------

def phase_transfer(b: Bench, code: int, frac: float, rec: dict) -> dict:
    f_in = rec["f"]
    t_on = T_START
    t0 = t_on + SETTLE_OUT * 2 / f_in
    t1 = t0 + 1 / PM_FM
    drive = dm.Drive(f_in, t_on, pm_rad=PM_RAD, fm=PM_FM)
    w = b.run(f"pm_{tag(code, frac)}", single_body(b, code, frac, rec["tpl"], drive, gates=True),
              ["v(half)"], t1 + 0.2e-9, 1 / f_in / STEPS)
    return dm.pm_ratio(half_edges(b, w), drive, t0, t1)


# ---- the bench ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="divider bench: locking window, range and phase transfer")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("DIVIDER_JOBS", "0")) or None,
                    help="ngspice runs at a time (default a quarter of the cores, at most 3, or DIVIDER_JOBS)")
    ap.add_argument("--offsets", default="5", help="window offsets in %% of f_vco, each side")
    ap.add_argument("--codes", default="", help="band codes (default all; partial runs judge nothing)")
    ap.add_argument("--reuse", action="store_true",
                    help="measure again the waveforms of an earlier run whose decks are unchanged "
                         "(signoff's command never asks for it)")
    args = ap.parse_args(argv)
    t_start = time.time()
    jobs = args.jobs or spice.workers(3)
    b = Bench(args.corner, jobs, args.reuse)
    offsets = sorted(float(x) for x in args.offsets.split(","))
    codes = [int(x) for x in args.codes.split(",")] if args.codes else CODES
    if MID_CODE not in codes:
        raise BenchError(f"the middle band {MID_CODE} must be among the codes")

    # ring waveform at every setting, one run a band
    recs: dict = {}
    for r in b.map(lambda c: record(b, c), codes):
        recs.update(r)
    mid = recs[(MID_CODE, MID_VCTRL)]
    delay = driver_lead(b, mid)
    first = offsets[0] / 100

    def job(key):
        kind = key[0]
        if kind == "pm":
            return phase_transfer(b, PM_CODE, MID_VCTRL, recs[(PM_CODE, MID_VCTRL)])
        if kind == "win":
            return window_chain(b, key[1], recs, delay, key[2] / 100)
        if kind == "ramp":
            # from the window's first offset at the middle VCTRL
            _, c, sign, rate = key
            rec = recs[(c, MID_VCTRL)]
            return range_edge(b, c, MID_VCTRL, rec, rec["f"] * (1 + sign * first), sign, rate=rate)
        raise KeyError(key)

    def chain():
        """Locking range at falling amplitudes, each pair of ramps from the last centre."""
        out = {}
        f0 = mid["f"]
        for a in sorted(AMPLITUDES, reverse=True)[1:]:
            up, dn = b.map(lambda s: range_edge(b, MID_CODE, MID_VCTRL, mid, f0, s, a), [1, -1])
            out[a] = (up, dn)
            if up["held"] and dn["held"] and up["lost"] and dn["lost"]:
                f0 = (up["edge"] + dn["edge"]) / 2
        return out

    # the longest first
    keys = [("pm",)]
    keys += [("win", c, o) for o in offsets for c in codes]
    keys += [("ramp", c, s, RAMP) for c in codes for s in (1, -1)]
    keys += [("ramp", MID_CODE, s, RAMP / 2) for s in (1, -1)]
    with ThreadPoolExecutor(len(keys) + 1) as ex:
        amp_future = ex.submit(chain)
        futures = {k: ex.submit(job, k) for k in keys}
        results = {k: f.result() for k, f in futures.items()}
        amp_runs = amp_future.result()

    report(b, codes, offsets, recs, delay, results, amp_runs)
    # HALF's load capacitances at this corner
    if b.caps:
        print(f"c_half_loads_ff = {b.caps['core'] * 1e15:.4f}")
        print(f"c_half_slip_gates_ff = {b.caps['gates'] * 1e15:.4f}")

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
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


def edges_of(up: dict, dn: dict) -> tuple[bool, float, float]:
    ok = up["held"] and dn["held"] and up["lost"] and dn["lost"]
    return ok, dn["edge"], up["edge"]


def report(b, codes, offsets, recs, delay, results, amp_runs) -> None:
    print(f"driver_delay_ps = {delay * 1e12:.2f}")
    for (c, v), rec in sorted(recs.items()):
        print(f"f_vco_{tag(c, v)}_ghz = {rec['f'] / 1e9:.4f}")

    # window, SLIP in lock, free run
    locked, free = {}, {}
    slip_max, slip_n = 0, 0
    wins = {}
    for k, r in results.items():
        if k[0] == "win":
            for kk, rr in r.items():
                if kk[0] == "free":
                    free[kk[1:]] = rr
                else:
                    wins[kk] = rr
    print(f"window_cycles_judged = {N_OUT}")
    print(f"window_drift_tol = {DRIFT_TOL}")
    for k, r in sorted(wins.items()):
        c, v, o = k
        name = f"{tag(c, v)}_{'p' if o > 0 else 'm'}{abs(o) * 100:.1f}".replace(".", "p")
        locked[(c, v, o * 100)] = r["locked"]
        print(f"locked_{name} = {int(r['locked'])}")
        print(f"drift_{name} = {r['drift']:.5f}")
        if r["locked"]:
            slip_max = max(slip_max, r["slip_toggles"])
            slip_n += 1
    if len(codes) == len(CODES):
        print(f"window_pct = {dm.window_pct(locked, offsets):g}")
    print(f"window_settings_locked = {sum(locked.values())}")
    print(f"window_settings = {len(locked)}")
    print(f"drift_max = {max(r['drift'] for r in wins.values()):.5f}")
    print(f"slip_toggles_locked = {slip_max}")
    print(f"slip_locked_runs = {slip_n}")
    for (c, v), x in sorted(free.items()):
        print(f"free_ratio_{tag(c, v)} = {x:.4f}")
    if free:
        print(f"free_ratio_min = {min(free.values()):.4f}")
        print(f"free_ratio_max = {max(free.values()):.4f}")
        print(f"free_ratio_spread_pct = {(max(free.values()) / min(free.values()) - 1) * 100:.2f}")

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
    mid = recs[(MID_CODE, MID_VCTRL)]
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

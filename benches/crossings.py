#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# crossings.py  Each leaf block's shortest bench at the corner crossings
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import vco_meas as vm  # noqa: E402
from hurdle import measure, spice  # noqa: E402

# ---- crossings ----------------------------------------------------------------------------

# Each crossing is a corner of the specification with some conditions replaced, as
# `signoff sim --corner BASE --at NAME=VALUE` replaces them.
CROSSINGS = {
    "ss_cold":    ("ss_hot",  {"temp": -40}),
    "ff_hot":     ("ff_cold", {"vdd": 0.665, "temp": 125}),
    "ss_fast_rc": ("ss_hot",  {"rscale": 0.85, "cscale": 0.90}),
    "ff_slow_rc": ("ff_cold", {"rscale": 1.15, "cscale": 1.10}),
}
ABOUT = {
    "ss_cold":    "ss devices, -40 C, 0.665 V, rscale 1.15, cscale 1.10",
    "ff_hot":     "ff devices, 125 C, 0.665 V, rscale 0.85, cscale 0.90",
    "ss_fast_rc": "ss devices, 125 C, 0.665 V, rscale 0.85, cscale 0.90",
    "ff_slow_rc": "ff devices, -40 C, 0.735 V, rscale 1.15, cscale 1.10",
}
BLOCKS = ("pfd", "cp", "lpf", "bias", "vco", "ilfd", "slipdet", "div23", "clkmux", "outbuf")

# ---- settings -----------------------------------------------------------------------------

JOBS        = 2                         # ngspice runs at a time, never more
UNIT        = ROOT / "benches" / "unit"
TSPC_MS     = (8, 12)                   # DIV = 0 and DIV = 4
TSPC_TOL    = 0.02                      # each FB interval within this of M
TSPC_START  = 3                         # start window, in M HALF cycles
TSPC_COUNTS = 3                         # FB intervals judged after it
VCO_COUNTS  = 2                         # the vco bench's own count, for the ends it runs
FREE_SET    = ((0, 0.2), (0, 0.8), (7, 0.5), (15, 0.2), (15, 0.8))   # ilfd free runs
FREE_OUT    = 10                        # HALF cycles measured in each
SPREAD_MAX  = 3.0                       # %: the window's tracking budget
WINDOW_SET  = (0, 7)                    # band codes of the window probes, ilfd at 0.5 VDD
WINDOW_PCT  = 5.0                       # div_window's offset
WINDOW_OUT  = 24                        # HALF cycles of a probe after its 3 ns start
IR_BUDGET   = 1.15                      # Icp R1 within x/÷ this of tt's (loop gain budget)
C1          = 10e-12                    # the filter's C1 before cscale
HOLD_S      = 1.0e-6                    # the band search's length, over which FREEZE holds VCTRL
HOLD_SHARE  = 0.01                      # VCTRL may move this share of VDD over it

# Changes to four unit decks, each matched exactly once in the deck's text.
SHORTER = {
    # the load inverters' outputs carry their wire load, as every net does: without it the
    # operating point stopped at ss, -40 C (Hurdle design failure "Crossings: pfd_pulses
    # stopped at its operating point at ss, -40 C")
    "pfd_pulses.sp": [
        ("NL4p lu4 dnb vddp vddp pmos_lvt l=20n nfin=3\n",
         "NL4p lu4 dnb vddp vddp pmos_lvt l=20n nfin=3\n"
         "CWlu1 lu1 0 {cw_local*wire*cscale}\nCWlu2 lu2 0 {cw_local*wire*cscale}\n"
         "CWlu3 lu3 0 {cw_local*wire*cscale}\nCWlu4 lu4 0 {cw_local*wire*cscale}\n"),
    ],
    # every other phase of HALF (8 of 16) at 4 and 6 GHz of FULL: 12 GHz lies above every
    # crossing's fastest band
    "slipdet_lock.sp": [
        ("foreach fg 4 6 12", "foreach fg 4 6"),
        ("foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15", "foreach k 0 2 4 6 8 10 12 14"),
    ],
    # CLKOUT written out: its duty is measured here from its own rising edges, since the
    # deck's measure assumes CLKOUT low at its start instant (Hurdle design failure
    # "Crossings: clkmux_steady's duty measure starts on a high CLKOUT")
    "clkmux_steady.sp": [
        (".endc\n.end", "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                        "wrdata clkout.txt v(clkout)\n.endc\n.end"),
    ],
    # two rounds of the six switches, the second half a FULL cycle later than the first
    "clkmux_switch.sp": [
        (".param rp={48n+pf/4}", ".param rp={48n+pf/2}"),
        (".param tstop={3*rp+46.2n}", ".param tstop={1*rp+46.2n}"),
        ("let evt = vector(25)", "let evt = vector(13)"),
        ("let ehp = vector(24)", "let ehp = vector(12)"),
        ("while j < 4", "while j < 2"),
        ("let evt[24] = tstop", "let evt[12] = tstop"),
        ("let wlast = vector(24)", "let wlast = vector(12)"),
        ("let wcount = vector(24)", "let wcount = vector(12)"),
        ("while i < 24", "while i < 12"),
    ],
}


class CannotRun(RuntimeError):
    pass


@dataclass
class Check:
    crossing: str
    block: str
    bench: str
    figure: str
    value: float
    rule: str
    ok: bool
    ran: bool = True


@dataclass
class Crossing:
    name: str
    base: str
    changes: dict
    work: Path
    vdd: float = 0.0
    cpu: dict = field(default_factory=dict)
    wall: dict = field(default_factory=dict)


# ---- runs ---------------------------------------------------------------------------------

def clean_env() -> dict:
    """The environment without signoff's variables, so that every deck takes this crossing's."""
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


def run_ngspice(deck: Path, wd: Path) -> tuple[str, float]:
    """One deck as hurdle.spice.run runs it, with the CPU seconds of that run alone."""
    env = dict(clean_env(), SPICE_USERINIT_DIR=str(wd), OMP_NUM_THREADS="1")
    with open(wd / (deck.stem + ".log"), "w") as out:
        p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=wd, env=env, stdout=out,
                             stderr=subprocess.STDOUT, text=True)
        _, status, ru = os.wait4(p.pid, 0)
    log = (wd / (deck.stem + ".log")).read_text(errors="replace")
    rc = os.waitstatus_to_exitcode(status)
    if rc != 0:
        raise spice.SpiceError(f"ngspice exit {rc} on {deck.name}: {first_error(log)}")
    spice.check_log(log)
    return log, ru.ru_utime + ru.ru_stime


def first_error(log: str) -> str:
    for line in log.splitlines():
        if line.lower().startswith("error"):
            return line.strip()
    return log[-300:].strip()


def folder(x: Crossing, name: str) -> Path:
    wd = x.work / name
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    return wd


def write_corner(x: Crossing, wd: Path) -> None:
    """.spiceinit, header.spice of the crossing and cells.spice (leaves and levels) in wd."""
    spice.prepare(wd, x.base)
    (wd / "header.spice").write_text(spice.header_at(x.base, x.changes))


def shortened(deck: str, text: str) -> str:
    for old, new in SHORTER.get(deck, []):
        if text.count(old) != 1:
            raise CannotRun(f"{deck}: '{old}' found {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def timed(x: Crossing, name: str, deck: Path, wd: Path) -> str:
    t0 = time.time()
    try:
        log, cpu = run_ngspice(deck, wd)
    finally:
        x.wall[name] = time.time() - t0
    x.cpu[name] = cpu
    return log


def unit_deck(x: Crossing, deck: str) -> dict:
    """A unit deck of benches/unit at the crossing; its printed figures."""
    wd = folder(x, Path(deck).stem)
    write_corner(x, wd)
    (wd / deck).write_text(shortened(deck, (UNIT / deck).read_text()))
    return spice.figures(timed(x, Path(deck).stem, wd / deck, wd))


def clkout_duty(x: Crossing) -> dict:
    """CLKOUT's duty over whole cycles of its own rising edges in each select window of
    clkmux_steady (FULL 2.06 to 3.9 ns, HALF 5.4 to 7.1 ns, REF 16.1 to 20.4 ns)."""
    w = measure.read_wrdata(x.work / "clkmux_steady" / "clkout.txt")
    t, v = w["time"], w["v(clkout)"]
    pf, ph = 1 / 6e9, 2 / 6e9
    spans = {"full": (60e-12 + 12 * pf, 3.9e-9), "half": (70e-12 + 16 * ph, 7.1e-9), "ref": (16.11e-9, 20.4e-9)}
    return {f"clkout_duty_{k}_pct": 100 * measure.duty(t, v, x.vdd / 2, a, b) for k, (a, b) in spans.items()}


def fb_divides(e, f_in: float, m: int, t_skip: float) -> dict:
    """Exact division by m: every interval of FB's rising edges after t_skip, in input
    cycles, within TSPC_TOL of m, and at least TSPC_COUNTS of them."""
    e = [float(t) for t in e if t > t_skip]
    ms = [(b - a) * f_in for a, b in zip(e[:-1], e[1:])]
    ok = len(ms) >= TSPC_COUNTS and all(abs(q - m) <= TSPC_TOL for q in ms)
    return {"divides": int(ok), "m_min": min(ms, default=float("nan")),
            "m_max": max(ms, default=float("nan")), "counts": len(ms)}


def tspc_run(x: Crossing, tag: str, f_in: float, m: int) -> dict:
    """The tspc by m from the clock driver at HALF = f_in, loaded as in the core (the vco
    bench's tspc deck)."""
    th = 1.0 / f_in
    tstop = 100e-12 + (TSPC_START + TSPC_COUNTS + 1.2) * m * th
    maxstep = min(10e-12, th / 50)
    div2 = "vdd" if m == 12 else "0"
    name = f"tspc_{tag}_m{m}"
    wd = folder(x, name)
    write_corner(x, wd)
    (wd / f"{name}.sp").write_text(f"""* {name}
.include header.spice
.include cells.spice

* supplies ramped from 0 with every node, as a loop deck starts
Vddt vddt 0 pwl(0 0 50p {{vdd}})
Vddc vddc 0 pwl(0 0 50p {{vdd}})
Vddl vddl 0 pwl(0 0 50p {{vdd}})

* HALF from the clock driver
Vclk clk 0 pulse(0 {{vdd}} 100p 10p 10p {th / 2 - 10e-12:.6e} {th:.6e})
xdrv vddc 0 clk half clkdrv
Chalf half 0 {{cw_block*wire*cscale}}

* divider by M
Vd0 div0 0 0
Vd1 div1 0 0
Vd2 div2 0 {{{div2}}}
xt vddt 0 half div0 div1 div2 fb tspc

* FB load: wire and the pfd's input
CWfb fb 0 {{cw_block*wire*cscale}}
* 2 fins: as the pfd's FB input
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
* 2 fins: as NLfn
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2

* chgtol: the default (1e-14 C) is about a hundred times a 7-nm node's charge
.option method=gear chgtol=1e-18
.tran 1p {tstop:.6e} 0 {maxstep:.3e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {name}.txt v(fb)
.endc
.end
""")
    timed(x, name, wd / f"{name}.sp", wd)
    w = measure.read_wrdata(wd / f"{name}.txt")
    e = measure.edges(w["time"], w["v(fb)"], x.vdd / 2)
    return dict(fb_divides(e, f_in, m, 100e-12 + TSPC_START * m * th), f_in=f_in, source="own run")


def ilfd_free(x: Crossing, code: int, frac: float, f_vco: float) -> float:
    """HALF's free-running frequency of the ilfd alone at one setting, its injection gates
    held at VDD (the deck of benches/unit/ilfd_free.py)."""
    name = f"free_c{code:02d}_v{round(frac * 10):02d}"
    wd = folder(x, name)
    write_corner(x, wd)
    # the free run sits 10 to 25 % over f_vco / 2: 0.8 of it leaves a margin
    tstop = 1.5e-9 + (FREE_OUT + 2.5) / (0.8 * f_vco / 2)
    (wd / f"{name}.sp").write_text(
        f"* {name}\n.include header.spice\n.include cells.spice\n"
        f"{vm.ilfd_free_body(code, frac * x.vdd, 'vdd')}\n"
        f".option method=gear\n.tran 1p {tstop:.6e} 0 {vm.MAXSTEP}\n"
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
        f"wrdata {name}.txt v(half)\n.endc\n.end\n")
    timed(x, name, wd / f"{name}.sp", wd)
    w = measure.read_wrdata(wd / f"{name}.txt")
    e = vm.last_cycles(measure.edges(w["time"], w["v(half)"], x.vdd / 2), FREE_OUT, 1.5e-9, "HALF")
    return measure.frequency(e)


def window_probe(x: Crossing, code: int, side: int, f_vco: dict) -> dict:
    """The ilfd at (code, 0.5 VDD) injected by the ring at the same code and one end of the
    control window, about 8 % off the setting's own frequency: locked or not (the
    specification's lock, vco_meas.divider_lock), and the offset reached."""
    frac = 0.8 if side > 0 else 0.2
    f0 = f_vco[(code, 0.5)]
    f_in = f_vco[(code, frac)]
    name = f"window_c{code:02d}_{'up' if side > 0 else 'down'}"
    wd = folder(x, name)
    write_corner(x, wd)
    tstop = 3e-9 + WINDOW_OUT / (min(f0, f_in) / 2)
    (wd / f"{name}.sp").write_text(
        f"* {name}\n.include header.spice\n.include cells.spice\n"
        f"{vm.pair_body(code, frac * x.vdd, code, 0.5 * x.vdd)}\n"
        f".option method=gear\n.tran 1p {tstop:.6e} 0 {vm.MAXSTEP}\n"
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
        f"wrdata {name}.txt v(full) v(half)\n.endc\n.end\n")
    timed(x, name, wd / f"{name}.sp", wd)
    w = measure.read_wrdata(wd / f"{name}.txt")
    d = vm.divider_lock(w["time"], w["v(full)"], w["v(half)"], x.vdd)
    return dict(locked=int(d["locked"]), offset_pct=(d["f_full"] / f0 - 1) * 100, drift=d["drift"])


def command(x: Crossing, name: str, argv: list[str]) -> tuple[str, int]:
    """signoff itself; its output, and its CPU with every child's."""
    t0 = time.time()
    with open(x.work / f"{name}.out", "w") as out:
        p = subprocess.Popen(argv, cwd=ROOT, env=clean_env(), stdout=out, stderr=subprocess.STDOUT, text=True)
        _, status, ru = os.wait4(p.pid, 0)
    x.cpu[name] = ru.ru_utime + ru.ru_stime
    x.wall[name] = time.time() - t0
    return (x.work / f"{name}.out").read_text(errors="replace"), os.waitstatus_to_exitcode(status)


def vco_bench(x: Crossing) -> dict:
    """The vco signoff bench through `signoff sim`, at the crossing's conditions."""
    out = x.work / "vco"
    argv = ["signoff", "sim", "signoff/hurdle.toml", "vco", "--corner", x.base, "--out", str(out)]
    for k, v in x.changes.items():
        argv += ["--at", f"{k}={v}"]
    text, rc = command(x, "vco", argv)
    logs = sorted(out.glob("spec/vco/*/command.log"))
    if len(logs) != 1:
        raise CannotRun(f"signoff sim left {len(logs)} command logs (exit {rc}): {text[-600:]}")
    log = logs[0].read_text(errors="replace")
    fig = spice.figures(log)
    need = ("fmin_ghz", "fmax_ghz", "overlap_pct", "half_ratio_worst")
    if rc not in (0, 1) or any(k not in fig for k in need):
        raise CannotRun(f"exit {rc}, figures {sorted(set(need) - set(fig))} missing: {text[-600:]}")
    fig["rows"] = [line for line in text.splitlines() if line.startswith("row ")]
    return fig


# ---- one crossing -------------------------------------------------------------------------

def run_crossing(x: Crossing, jobs: int, window: bool = False) -> tuple[dict, dict]:
    """Every bench at the crossing: results by task, and the error of each task that failed."""
    x.work.mkdir(parents=True, exist_ok=True)
    (x.work / "header.spice").write_text(spice.header_at(x.base, x.changes))
    res, errors = {}, {}

    # the vco bench alone: it runs two ngspice of its own
    try:
        res["vco"] = vco_bench(x)
    except (CannotRun, OSError) as e:
        errors["vco"] = str(e)

    tasks = {
        "slipdet": lambda: unit_deck(x, "slipdet_lock.sp"),
        "clkmux": lambda: unit_deck(x, "clkmux_switch.sp"),
        "bias": lambda: unit_deck(x, "bias_start.sp"),
        "pfd": lambda: unit_deck(x, "pfd_pulses.sp"),
        "outbuf": lambda: dict(unit_deck(x, "clkmux_steady.sp"), **clkout_duty(x)),
        "cp": lambda: unit_deck(x, "cp_static.sp"),
    }
    vco = res.get("vco")
    if vco:
        # the tspc ends that the vco bench ran are taken from it, the others run here; an
        # end where the vco bench saw no division runs here too, and this run is judged
        ends = {"high": vco["fmax_ghz"] * 1e9 / 2, "low": vco["fmin_ghz"] * 1e9 / 2}
        for tag, fin in ends.items():
            for m in TSPC_MS:
                key = f"tspc_{tag}_m{m}"
                ok = False
                if f"{key}_min" in vco:
                    lo, hi, n = vco[f"{key}_min"], vco[f"{key}_max"], vco[f"{key}_counts"]
                    ok = n >= VCO_COUNTS and abs(lo - m) <= TSPC_TOL and abs(hi - m) <= TSPC_TOL
                    res[f"{key}_vco"] = dict(divides=int(ok), m_min=lo, m_max=hi, counts=int(n),
                                             f_in=vco[f"{key}_fin_ghz"] * 1e9, source="vco bench")
                    if ok:
                        res[key] = res[f"{key}_vco"]
                if not ok:
                    tasks[key] = (lambda tag=tag, m=m, fin=fin: tspc_run(x, tag, fin, m))
        for code, frac in FREE_SET:
            f_vco = vco[f"f_c{code:02d}_v{round(frac * 10):02d}_ghz"] * 1e9
            tasks[f"free_{code}_{frac}"] = (lambda code=code, frac=frac, f_vco=f_vco:
                                            (f_vco, ilfd_free(x, code, frac, f_vco)))
        if window:
            fv = {(c, v): vco[f"f_c{c:02d}_v{round(v * 10):02d}_ghz"] * 1e9
                  for c in WINDOW_SET for v in (0.2, 0.5, 0.8)}
            for code in WINDOW_SET:
                for side in (1, -1):
                    tasks[f"window_{code}_{side}"] = (lambda code=code, side=side: window_probe(x, code, side, fv))

    # at most `jobs` ngspice at a time, the longest first
    with ThreadPoolExecutor(jobs) as ex:
        futures = {k: ex.submit(fn) for k, fn in tasks.items()}
        for k, fut in futures.items():
            try:
                res[k] = fut.result()
            except Exception as e:  # noqa: BLE001  a bench that fails is reported, the others go on
                errors[k] = f"{type(e).__name__}: {e}"
    return res, errors


# ---- judging ------------------------------------------------------------------------------

def judge(x: Crossing, res: dict, errors: dict, ref: dict, window: bool = False) -> list[Check]:
    """Each block's figures at the crossing against its row or its bench's own criterion; a
    block whose bench failed or left a figure out gets one check that did not run."""
    out = []
    vdd = x.vdd
    p = dict(spice.corner(x.base).get("params", {})) | {k: v for k, v in x.changes.items() if k not in ("vdd", "temp")}

    def block(name, bench, tasks, fn):
        missing = [t for t in tasks if t not in res]
        if missing:
            why = "; ".join(f"{t}: {errors.get(t, 'not run (a bench it needs failed)')}" for t in missing)
            out.append(Check(x.name, name, bench, "-", math.nan, f"cannot run: {why}", False, ran=False))
            return
        found = []

        def add(figure, value, rule, ok, bench_=bench):
            found.append(Check(x.name, name, bench_, figure, float(value), rule, bool(ok)))

        def get(task, k):
            if k not in res[task]:
                raise CannotRun(f"{task}: figure {k} was not printed")
            return res[task][k]
        try:
            fn(add, get)
        except CannotRun as e:
            out.append(Check(x.name, name, bench, "-", math.nan, f"cannot run: {e}", False, ran=False))
            return
        out.extend(found)

    # pfd
    def pfd(add, get):
        off = get("pfd", "updn_ps_0")
        add("updn_ps_0", off, "printed: UP-DN width at zero offset", True)
        for d in (2, 5, 10, 50, 500):
            v = get("pfd", f"updn_ps_{d}") - off
            add(f"updn_ps_{d} - updn_ps_0", v, f"{d} ps +- (20 % + 1 ps): no dead zone", abs(v - d) <= 0.2 * d + 1)
        for d in (10, 50, 500):
            v = get("pfd", f"updn_ps_m{d}") - off
            add(f"updn_ps_m{d} - updn_ps_0", v, f"-{d} ps +- (20 % + 1 ps)", abs(v + d) <= 0.2 * d + 1)
        v = get("pfd", "reset_pulse_ps")
        add("reset_pulse_ps", v, "> 0: both outputs pulse at zero offset", v > 0)
        for k in ("rst_up_max_mv", "rst_dn_max_mv", "release_up_max_mv", "release_dn_max_mv"):
            v = get("pfd", k)
            add(k, v, "< 10 % of VDD: held in reset, nothing before REF", v < 100 * vdd)
        v = get("pfd", "release_updn_ps")
        add("release_updn_ps", v, "500 ps +- 20 %: the first edges after reset", abs(v - 500) <= 100)
    block("pfd", "pfd_pulses", ["pfd"], pfd)

    # cp
    def cp(add, get):
        for k in ("mismatch_pct_max", "mismatch_pct_max_codes_0_7"):
            v = get("cp", k)
            add(k, v, "<= 10 % (cp_match)", v <= 10)
        ir = get("cp", "iup_ua_0p5") * p["rscale"] / ref["iup_ua_0p5"]
        add("iup_ua_0p5 x rscale / tt", ir, f"x/÷ {IR_BUDGET}: Icp R1 (loop gain budget)",
            1 / IR_BUDGET <= ir <= IR_BUDGET)
        hold_na = C1 * p["cscale"] * HOLD_SHARE * vdd / HOLD_S * 1e9
        for k in ("freeze_up_na", "freeze_dn_na"):
            v = get("cp", k)
            add(k, v, f"|I| <= {hold_na:.1f} nA: VCTRL within 1 % VDD over 1 us", abs(v) <= hold_na)
        v = get("cp", "preset_ohm")
        add("preset_ohm", v, "< 200 ohm (plan)", 0 < v < 200)
    block("cp", "cp_static", ["cp"], cp)

    # bias, and the filter's preset
    def bias(add, get):
        for k in ("start_ns", "restart_ns"):
            v = get("bias", k)
            add(k, v, "<= 100 ns (the bias's share of the lock time)", 0 < v <= 100)
        v = get("bias", "vref_err_mv")
        add("vref_err_mv", v, "|VREF - VDD/2| <= 1 % VDD", abs(v) <= 10 * vdd)
        add("ibias_ua", get("bias", "ibias_ua"), "printed", True)
        v = get("bias", "vctrl_preset_ns")
        add("vctrl_preset_ns", v, "VCTRL within 1 % VDD of VREF inside the 600 ns of preset", 0 < v <= 600)
    block("bias", "bias_start", ["bias"], bias)

    def lpf(add, get):
        v = get("bias", "vc1_preset_ns")
        add("vc1_preset_ns", v, "C1 within 1 % VDD of VREF inside the 600 ns of preset", 0 < v <= 600)
    block("lpf", "bias_start", ["bias"], lpf)

    # vco: rows through signoff sim
    def vco(add, get):
        add("fmin_ghz", get("vco", "fmin_ghz"), "<= 4.0 GHz (vco_low)", get("vco", "fmin_ghz") <= 4.0)
        add("fmax_ghz", get("vco", "fmax_ghz"), ">= 6.0 GHz (vco_high)", get("vco", "fmax_ghz") >= 6.0)
        add("overlap_pct", get("vco", "overlap_pct"), ">= 10 % (vco_overlap)", get("vco", "overlap_pct") >= 10)
        for k in ("duty_min_pct", "duty_max_pct"):
            add(k, get("vco", k), "printed", True)
    block("vco", "vco (signoff sim)", ["vco"], vco)

    # ilfd: locked to the ring, and its free run against it
    def ilfd(add, get):
        v = get("vco", "half_ratio_worst")
        add("half_ratio_worst", v, "0.5 +- 0.001: HALF = FULL/2 at 48 settings", abs(v - 0.5) <= 1e-3,
            "vco (signoff sim)")
        ratios = []
        for code, frac in FREE_SET:
            f_vco, f_free = res[f"free_{code}_{frac}"]
            q = f_free / (f_vco / 2)
            ratios.append(q)
            add(f"ratio_c{code:02d}_v{round(frac * 10):02d}", q, "printed (1.111 to 1.210 at the corners)", True)
        v = (max(ratios) / min(ratios) - 1) * 100
        add("ratio_spread_pct", v, f"<= {SPREAD_MAX} % (the window's tracking budget)", v <= SPREAD_MAX)
    block("ilfd", "ilfd free runs", ["vco"] + [f"free_{c}_{f}" for c, f in FREE_SET], ilfd)

    # ilfd: locked beyond the window's offset on each side (with the lock at zero offset, the
    # locking range holds the window's offset between them)
    for code in WINDOW_SET if window else ():
        for side in (1, -1):
            key = f"window_{code}_{side}"

            def probe(add, get, key=key, side=side):
                r = res[key]
                reach = side * r["offset_pct"] >= WINDOW_PCT
                add(f"{key}_offset_pct", r["offset_pct"], "printed: the probe's offset", True)
                add(f"{key}_locked", r["locked"],
                    f"1 at an offset of {'+' if side > 0 else '-'}{WINDOW_PCT} % or beyond (div_window)",
                    r["locked"] == 1 and reach)
            block("ilfd", "window probe", ["vco", key], probe)

    # tspc at the crossing's fastest and slowest HALF
    for tag in ("high", "low"):
        for m in TSPC_MS:
            key = f"tspc_{tag}_m{m}"

            def tspc(add, get, key=key, m=m):
                t = res[key]
                v = res.get(f"{key}_vco")
                if v and not v["divides"]:
                    add(f"{key}_vco_counts", v["counts"],
                        f"printed: the vco bench's intervals, {v['m_min']:.4f} to {v['m_max']:.4f}; "
                        f"it needs {VCO_COUNTS}", True, "tspc (vco bench)")
                add(f"{key}_divides", t["divides"],
                    f"1: every FB interval {m} +- {TSPC_TOL} at HALF {t['f_in'] / 1e9:.3f} GHz (tspc_extremes)",
                    t["divides"] == 1, f"tspc ({t['source']})")
            block("div23", "tspc", ["vco", key], tspc)

    # slipdet
    def slipdet(add, get):
        v = get("slipdet", "slip_toggles_locked_max")
        add("slip_toggles_locked_max", v, "0 (slip_steady, slip_locked_divider)", v == 0)
        add("slip_locked_excursion_mv_max", get("slipdet", "slip_locked_excursion_mv_max"), "printed", True)
    block("slipdet", "slipdet_lock (8 phases, 4 and 6 GHz)", ["slipdet"], slipdet)

    # clkmux
    def clkmux(add, get):
        v = get("clkmux", "min_pulse_ps")
        add("min_pulse_ps", v, ">= 75 ps (mux_glitch)", v >= 75)
        v = get("clkmux", "switch_failures")
        add("switch_failures", v, "0: every switch completes", v == 0)
    block("clkmux", "clkmux_switch (2 rounds)", ["clkmux"], clkmux)

    def latch(add, get):
        v = get("outbuf", "q2_low_phase_min_v")
        add("q2_low_phase_min_v", v, "> VDD/2: the enable reads high while its latch is open", v > 0.5 * vdd)
    block("clkmux", "clkmux_steady", ["outbuf"], latch)

    # outbuf, behind the mux in steady state
    def outbuf(add, get):
        for k in ("duty_full_pct", "duty_half_pct", "duty_ref_pct"):
            add(k, get("outbuf", k), "printed: the deck's own measure", True)
        for k in ("full", "half", "ref"):
            v = get("outbuf", f"clkout_duty_{k}_pct")
            add(f"clkout_duty_{k}_pct", v, "50 +- 5 % at CLKOUT (DR-8)", abs(v - 50) <= 5)
        for k, exp in (("period_full_ps", 1e12 / 6e9), ("period_half_ps", 1e12 / 3e9), ("period_ref_ps", 4000.0)):
            v = get("outbuf", k)
            add(k, v, f"{exp:.1f} ps +- 0.5 %: CLKOUT follows the input", abs(v / exp - 1) <= 5e-3)
    block("outbuf", "clkmux_steady", ["outbuf"], outbuf)
    return out


# ---- bench --------------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="each leaf block's shortest bench at the corner crossings")
    ap.add_argument("--crossings", default=",".join(CROSSINGS), help="names, with commas")
    ap.add_argument("--work", default=str(ROOT / "build" / "crossings"))
    ap.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    ap.add_argument("--wire", type=float, default=1.0, help="the wire-load multiplier (2: doubled loads)")
    ap.add_argument("--window", action="store_true",
                    help="the ilfd's window probes too (four pair runs a crossing)")
    args = ap.parse_args(argv)
    t_start = time.time()
    # outside signoff: every deck takes the crossing's header, never a signoff run's
    for k in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        del os.environ[k]
    names = [n for n in args.crossings.split(",") if n]
    if bad := [n for n in names if n not in CROSSINGS]:
        raise CannotRun(f"no crossing {bad}; there are {list(CROSSINGS)}")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # tt's pump current: Icp R1 at each crossing is judged against it
    tt = Crossing("tt", "tt", {}, work / "tt", vdd=spice.corner("tt")["vdd"])
    tt.work.mkdir(parents=True, exist_ok=True)
    ref = unit_deck(tt, "cp_static.sp")
    if "iup_ua_0p5" not in ref:
        raise CannotRun("cp_static at tt printed no iup_ua_0p5")
    print(f"tt iup_ua_0p5 = {ref['iup_ua_0p5']:.4g}")
    cpu_total = sum(tt.cpu.values())

    checks: list[Check] = []
    for n in names:
        base, changes = CROSSINGS[n]
        if args.wire != 1.0:
            changes = dict(changes, wire=args.wire)
        x = Crossing(n, base, changes, work / n, vdd=changes.get("vdd", spice.corner(base)["vdd"]))
        print(f"== crossing {n}: {ABOUT[n]} (signoff sim --corner {base} "
              + " ".join(f"--at {k}={v}" for k, v in changes.items()) + ")", flush=True)
        res, errors = run_crossing(x, args.jobs, args.window)
        for line in res.get("vco", {}).get("rows", []):
            print(f"{n} signoff {line}")
        found = judge(x, res, errors, ref, args.window)
        checks += found
        for c in found:
            if c.ran:
                print(f"{n} {c.block} {c.figure} = {c.value:.6g}   [{c.rule}] {'pass' if c.ok else 'MISS'}   ({c.bench})")
            else:
                print(f"{n} {c.block} CANNOT RUN ({c.bench}): {c.rule}")
        for k in sorted(x.cpu):
            print(f"{n} cpu_s_{k} = {x.cpu[k]:.1f}")
            print(f"{n} wall_s_{k} = {x.wall[k]:.1f}")
        print(f"{n} cpu_s = {sum(x.cpu.values()):.0f}", flush=True)
        cpu_total += sum(x.cpu.values())

    # summary
    print("== block x crossing: pass, MISS with the figures that missed, or CANNOT RUN")
    for b in BLOCKS:
        cells = []
        for n in names:
            mine = [c for c in checks if c.block == b and c.crossing == n]
            if any(not c.ran for c in mine):
                cells.append(f"{n}: CANNOT RUN")
            elif bad := [c.figure for c in mine if not c.ok]:
                cells.append(f"{n}: MISS {', '.join(bad)}")
            else:
                cells.append(f"{n}: pass")
        print(f"{b:8s} " + " | ".join(cells))
    cannot = [c for c in checks if not c.ran]
    print(f"checks = {len(checks)}")
    print(f"misses = {sum(1 for c in checks if c.ran and not c.ok)}")
    print(f"cannot_run = {len(cannot)}")
    print(f"cpu_s = {cpu_total:.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 1 if cannot else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CannotRun, spice.SpiceError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mux.py  Mux bench: output pulses around every input switch
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

from hurdle import measure, spice  # noqa: E402

# ---- settings --------------------------------------------------------------------------------

F_TARGET   = 6.0e9
PR         = 4e-9          # reference period, 250 MHz
REF_EDGE   = 20e-12        # ideal source edges into the drivers
SEL_EDGE   = 20e-12
CODES0     = [2, 3, 4]     # first band codes tried for 6 GHz
PWL_POINTS = 400           # samples of one HALF period of the sources' run
N_HARM     = 48            # harmonics of HALF replayed: 144 GHz, within 2 mV of the samples
TOL        = 0.10          # a pulse of an input: its half period within 10 %
RECORD_NS  = 7.0           # the sources' run: start, divider lock, steady cycles
SETTLE_NS  = 4.0
SWITCH_MAXSTEP = "2p"      # about 83 steps a 6 GHz cycle
ROUNDS     = 4

# Switch instants of one round (ns from the round's start), each 0.4-1.3 ns before a REF
# rising edge where REF is involved (REF rises at 0.1 + 4 k): every ordered pair once.
ROUND = [(0.8, "full", "half"), (3.0, "half", "ref"), (15.7, "ref", "full"),
         (23.0, "full", "ref"), (35.7, "ref", "half"), (44.0, "half", "full")]
ROUND_NS = 48.0            # 12 reference periods; rounded to whole HALF periods, plus 3/4 of FULL's

INPUTS = ("ref", "full", "half")


# ---- schedule --------------------------------------------------------------------------------

@dataclass
class Event:
    t: float               # s
    kind: str              # switch, clrref, rstb_low, rstb_high
    old: str               # the input selected before ("" for none)
    new: str               # the input selected after ("" for none)
    label: str = ""


@dataclass
class Schedule:
    events: list[Event] = field(default_factory=list)
    ref_rise: list[float] = field(default_factory=list)
    ref_fall: list[float] = field(default_factory=list)
    clrref: list[tuple[float, int]] = field(default_factory=list)
    rstb: list[tuple[float, int]] = field(default_factory=list)
    rstb_cut: float = float("nan")     # the RSTB assertion inside the run
    tstop: float = 0.0


def schedule(pf: float, half_rise: float) -> Schedule:
    """Every switch, REF edge and clear of the switch run. pf: FULL's period; half_rise: a
    rising crossing time of HALF in the replay, where the RSTB assertion is placed from."""
    s = Schedule()
    ns = 1e-9
    rp = (2 * round(ROUND_NS * ns / pf / 2) + 0.75) * pf
    s.rstb.append((0.3 * ns, 1))
    s.events.append(Event(0.3 * ns, "rstb_high", "", "full", "start"))

    # four rounds, each moved by 3/4 of a FULL period (3/8 of HALF's) against the inputs;
    # REF edges move with the round
    for j in range(ROUNDS):
        s0 = 1.0 * ns + j * rp
        for k in range(12):
            s.ref_rise.append(s0 + (0.1 + 4 * k) * ns)
            s.ref_fall.append(s0 + (2.1 + 4 * k) * ns)
        for t, a, b in ROUND:
            s.events.append(Event(s0 + t * ns, "switch", a, b, f"round {j}"))

    # leaving a stopped REF: stuck high, back, stuck low; then a reset while on HALF
    s0 = 1.0 * ns + ROUNDS * rp
    rise = [0.1, 4.1, 8.1, 12.1, 16.1, 24.1, 28.1, 32.1, 36.1]
    fall = [2.1, 6.1, 10.1, 14.1, 22.0, 26.1, 30.1, 34.1, 38.1]
    s.ref_rise += [s0 + x * ns for x in rise]
    s.ref_fall += [s0 + x * ns for x in fall]
    s.events.append(Event(s0 + 3.0 * ns, "switch", "full", "ref", "before stopped REF"))
    s.events.append(Event(s0 + 19.1 * ns, "clrref", "ref", "half", "REF stopped high"))
    s.clrref += [(s0 + 19.1 * ns, 1), (s0 + 25.0 * ns, 0)]
    s.events.append(Event(s0 + 27.0 * ns, "switch", "half", "ref", "REF back"))
    s.events.append(Event(s0 + 41.1 * ns, "clrref", "ref", "half", "REF stopped low"))
    s.clrref.append((s0 + 41.1 * ns, 1))

    # RSTB low for 1 ns from a quarter HALF period after a HALF rising crossing
    ph = 2 * pf
    t = s0 + 44.0 * ns
    t = half_rise + np.ceil((t - half_rise) / ph) * ph + 0.25 * ph
    s.rstb += [(t, 0), (t + 1.0 * ns, 1)]
    s.rstb_cut = t
    s.events.append(Event(t, "rstb_low", "half", "", "reset"))
    s.events.append(Event(t + 1.0 * ns, "rstb_high", "", "half", "reset released"))
    s.tstop = t + 3.0 * ns
    s.events.sort(key=lambda e: e.t)
    return s


def selects(s: Schedule) -> dict[str, list[tuple[float, int]]]:
    """Level changes of SELREF, SELFULL, SELHALF: one-hot, FULL from the start."""
    out = {x: [] for x in INPUTS}
    for e in s.events:
        if e.kind in ("switch", "clrref"):
            out[e.old].append((e.t, 0))
            out[e.new].append((e.t, 1))
    return out


# ---- decks -----------------------------------------------------------------------------------

def pwl_levels(changes: list[tuple[float, int]], start: int, edge: float) -> str:
    """PWL of a logic level (0 or VDD) from its start and its changes."""
    pts = [f"0 {{{start}*vdd}}"]
    level = start
    for t, v in sorted(changes):
        if v == level:
            continue
        pts.append(f"{t:.6e} {{{level}*vdd}} {t + edge:.6e} {{{v}*vdd}}")
        level = v
    return wrap(pts)


def pwl_ref(s: Schedule) -> str:
    pts = ["0 0"]
    for t, lv in sorted([(t, 1) for t in s.ref_rise] + [(t, 0) for t in s.ref_fall]):
        pts.append(f"{t:.6e} {{{1 - lv}*vdd}} {t + REF_EDGE:.6e} {{{lv}*vdd}}")
    return wrap(pts)


def fourier(v: np.ndarray, n_harm: int = N_HARM, floor: float = 1e-4) -> tuple[float, list]:
    """Mean and harmonics (k, cosine and sine amplitudes) of one closed period of samples;
    harmonics under floor (V) are dropped."""
    n = len(v) - 1
    c = np.fft.rfft(v[:-1]) / n
    terms = []
    for k in range(1, min(n_harm, len(c) - 1) + 1):
        a, b = 2 * c[k].real, -2 * c[k].imag
        if np.hypot(a, b) >= floor:
            terms.append((k, float(a), float(b)))
    return float(c[0].real), terms


def fourier_eval(mean: float, terms: list, t: np.ndarray, period: float) -> np.ndarray:
    w = 2 * np.pi / period
    return mean + sum(a * np.cos(k * w * t) + b * np.sin(k * w * t) for k, a, b in terms)


def fourier_expr(mean: float, terms: list, period: float) -> str:
    """The series as a B-source expression of time, a term a line."""
    w = 2 * np.pi / period
    parts = [f"{mean:.6f}"] + [f"{a:+.6e}*cos({k * w:.9e}*time){b:+.6e}*sin({k * w:.9e}*time)"
                               for k, a, b in terms]
    return "\n+ ".join(parts)


def wrap(pts: list[str], per_line: int = 6) -> str:
    lines = [" ".join(pts[k:k + per_line]) for k in range(0, len(pts), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def bt_lines(code: int) -> str:
    return "\n".join(f"Vbt{k} bt{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(15))


BT_NODES = " ".join(f"bt{k}" for k in range(15))

# the pfd's gates on REF (Nu1, Nu2 1 fin; Nu11, Nu15 2 fins), as two inverters
REF_LOAD = """Nrl1 rl1 ref 0 0 nmos_rvt l=20n nfin=1 m=1
Nrl2 rl1 ref vddd vddd pmos_rvt l=20n nfin=1 m=1
Nrl3 rl2 ref 0 0 nmos_rvt l=20n nfin=2 m=1
Nrl4 rl2 ref vddd vddd pmos_rvt l=20n nfin=2 m=1
Crl1 rl1 0 {cw_local*wire*cscale}
Crl2 rl2 0 {cw_local*wire*cscale}
"""

# mux, buffer, cload and the wires between blocks; every control through a driver
MUX_DECK = """xdref vddd 0 refi ref clkdrv
xdsr vddd 0 selrefi selref clkdrv
xdsf vddd 0 selfulli selfull clkdrv
xdsh vddd 0 selhalfi selhalf clkdrv
xdclr vddd 0 clrrefi clrref clkdrv
xdrst vddd 0 rstbi rstb clkdrv
xm vddm 0 ref full half selref selfull selhalf clrref rstb muxout clkmux
xb vddb 0 muxout clkout outbuf
Cload clkout 0 {cload*cscale}
Cwref ref 0 {cw_block*wire*cscale}
Cwsr selref 0 {cw_block*wire*cscale}
Cwsf selfull 0 {cw_block*wire*cscale}
Cwsh selhalf 0 {cw_block*wire*cscale}
Cwclr clrref 0 {cw_block*wire*cscale}
Cwrst rstb 0 {cw_block*wire*cscale}
Cwmux muxout 0 {cw_block*wire*cscale}
"""


def record_body(code: int, vctl: float) -> str:
    """The sources' run: vco and ilfd at the setting with every block they drive in the core
    (slipdet, tspc, mux on FULL into the buffer and cload), from every node at 0."""
    return f"""* abstol 100 pA: the control sources' branch currents are gate leakage alone
.option abstol=1e-10
Vdd vdd 0 {{vdd}}
Vddm vddm 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vctl vctrl 0 {vctl:.6f}
{bt_lines(code)}
* tspc at M = 12 (DIV = 4), as in the locked loop
Vd0 div0 0 0
Vd1 div1 0 0
Vd2 div2 0 {{vdd}}
xvco vdd 0 vctrl {BT_NODES} p0 p1 p2 full vco
xilfd vdd 0 vctrl {BT_NODES} p0 p2 p1 half ilfd
xslip vdd 0 full half slip slipdet
xtspc vdd 0 half div0 div1 div2 fb tspc
Cwp0 p0 0 {{cw_block*wire*cscale}}
Cwp1 p1 0 {{cw_block*wire*cscale}}
Cwp2 p2 0 {{cw_block*wire*cscale}}
Cwfull full 0 {{cw_block*wire*cscale}}
Cwhalf half 0 {{cw_block*wire*cscale}}
Cwfb fb 0 {{cw_block*wire*cscale}}
Cwslip slip 0 {{cw_block*wire*cscale}}
Vrefi refi 0 pulse(0 {{vdd}} 0.1n {REF_EDGE:.3e} {REF_EDGE:.3e} {PR / 2 - REF_EDGE:.4e} {PR:.4e})
Vsr selrefi 0 0
Vsf selfulli 0 {{vdd}}
Vsh selhalfi 0 0
Vclr clrrefi 0 0
Vrst rstbi 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
{REF_LOAD}{MUX_DECK}
.ic v(vdd)={{vdd}} v(vddm)={{vdd}} v(vddb)={{vdd}} v(vddd)={{vdd}} v(div2)={{vdd}} v(selfulli)={{vdd}}
{".ic " + " ".join(f"v(bt{k})={{vdd}}" for k in range(code)) if code else ""}
"""


def switch_deck(hdr: Path, cells: Path, wave: dict, s: Schedule) -> str:
    sel = selects(s)
    return f"""* mux bench: switch run
.include {hdr}
.include {cells}
* abstol 100 pA: at the default 1 pA, runs stopped with "timestep too small" on the branch
* current of a select source, whose only load is gates
.option method=gear abstol=1e-10
Vddm vddm 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
* FULL and HALF: one HALF period of the sources' run as a Fourier series, repeated. A PWL
* of the samples put a breakpoint every 0.8 ps, and ngspice cuts its step at each.
Bfull full 0 V = {fourier_expr(*wave['full_series'], wave['ph'])}
Bhalf half 0 V = {fourier_expr(*wave['half_series'], wave['ph'])}
Vrefi refi 0 {pwl_ref(s)}
Vsr selrefi 0 {pwl_levels(sel['ref'], 0, SEL_EDGE)}
Vsf selfulli 0 {pwl_levels(sel['full'], 1, SEL_EDGE)}
Vsh selhalfi 0 {pwl_levels(sel['half'], 0, SEL_EDGE)}
Vclr clrrefi 0 {pwl_levels(s.clrref, 0, SEL_EDGE)}
Vrst rstbi 0 {pwl_levels(s.rstb, 0, SEL_EDGE)}
{REF_LOAD}{MUX_DECK}
.tran 1p {s.tstop:.6e} 0 {SWITCH_MAXSTEP} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata switch.txt v(clkout) v(muxout) v(full) v(half) v(ref) v(selref) v(selfull) v(selhalf) v(clrref) v(rstb)
.endc
.end
"""


# ---- measurements ----------------------------------------------------------------------------

def pulses(t: np.ndarray, v: np.ndarray, level: float, t0: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Every pulse between two crossings of level after t0: start, width, high (bool)."""
    r = measure.edges(t, v, level, True)
    f = measure.edges(t, v, level, False)
    c = np.concatenate([r, f])
    up = np.concatenate([np.ones(len(r), bool), np.zeros(len(f), bool)])
    k = np.argsort(c)
    c, up = c[k], up[k]
    keep = c >= t0
    c, up = c[keep], up[keep]
    return c[:-1], np.diff(c), up[:-1]


@dataclass
class Window:
    event: Event
    t1: float
    n: int = 0
    min_ps: float = float("nan")
    reached: bool = False          # a pulse of the new input's half period was seen
    duty: list[float] = field(default_factory=list)


def windows(events: list[Event], tstop: float, start: np.ndarray, width: np.ndarray,
            high: np.ndarray, half_period: dict[str, float], skip: float = float("nan")) -> list[Window]:
    """Assigns each pulse to the event window it starts in; for each window the shortest pulse,
    whether the new input reached the output, and the duty of its whole cycles once there.
    A pulse that contains the time `skip` is left out (RSTB's cut)."""
    out = []
    for k, e in enumerate(events):
        t1 = events[k + 1].t if k + 1 < len(events) else tstop
        w = Window(e, t1)
        m = (start >= e.t) & (start < t1) & ~((start < skip) & (start + width > skip))
        ws, ww, wh = start[m], width[m], high[m]
        w.n = int(m.sum())
        if w.n:
            w.min_ps = float(ww.min() * 1e12)
        if e.new:
            hp = half_period[e.new]
            ok = np.abs(ww / hp - 1) <= TOL
            w.reached = bool(ok.any())
            if w.reached:
                i0 = int(np.argmax(ok))
                # whole cycles of the new input: a high pulse and the low pulse after it
                for i in range(i0, len(ww) - 1):
                    if wh[i] and ok[i] and ok[i + 1] and not wh[i + 1]:
                        w.duty.append(ww[i] / (ww[i] + ww[i + 1]))
        out.append(w)
    return out


def cut_pulse(start: np.ndarray, width: np.ndarray, t: float) -> float:
    """Width of the pulse that contains time t (nan if none)."""
    m = (start < t) & (start + width > t)
    return float(width[m][0]) if m.any() else float("nan")


def phase_in(edges_: np.ndarray, t: float) -> float:
    """Phase of t in the cycle of a train of rising edges, 0..1."""
    k = np.searchsorted(edges_, t) - 1
    if k < 0 or k + 1 >= len(edges_):
        return float("nan")
    return float((t - edges_[k]) / (edges_[k + 1] - edges_[k]))


def period_window(t: np.ndarray, full: np.ndarray, half: np.ndarray, vdd: float, t_skip: float,
                  n_points: int = PWL_POINTS) -> dict:
    """One HALF period of the sources' run ending at HALF's last rising crossing, resampled
    on n_points steps and closed (last sample equal to the first), for a repeated PWL."""
    eh = measure.edges(t, half, vdd / 2)
    eh = eh[eh > t_skip]
    if len(eh) < 4:
        raise RuntimeError(f"HALF has {len(eh)} rising edges after {t_skip * 1e9:.1f} ns")
    ph = (eh[-1] - eh[0]) / (len(eh) - 1)
    ta = eh[-1] - ph
    tt = np.linspace(0.0, ph, n_points + 1)
    f = np.interp(ta + tt, t, full)
    h = np.interp(ta + tt, t, half)
    f[-1], h[-1] = f[0], h[0]
    out = {"t": tt, "full": f, "half": h, "ph": ph, "t0": ta,
           "full_series": fourier(f), "half_series": fourier(h)}
    # the series against the samples, on a fine grid
    tf = np.linspace(0.0, ph, 20 * n_points + 1)
    out["series_error"] = max(
        float(np.abs(fourier_eval(*out[f"{x}_series"], tf, ph) - np.interp(tf, tt, out[x])).max())
        for x in ("full", "half"))
    return out


# ---- bench -----------------------------------------------------------------------------------

PAIR_NAME = {("full", "half"): "full_half", ("half", "full"): "half_full", ("ref", "full"): "ref_full",
             ("full", "ref"): "full_ref", ("ref", "half"): "ref_half", ("half", "ref"): "half_ref"}


def find_setting(r, vm, vdd: float) -> tuple[int, float, float]:
    """Band code and VCTRL for 6 GHz from the bench's own oscillator runs (vco driving ilfd)."""
    cache: dict[tuple[int, float], float] = {}

    def f_of(code: int, vctl: float) -> float:
        key = (code, round(vctl, 7))
        if key not in cache:
            tstop = 1.5e-9 + 12.5 / (0.6 * 7.7e9 / 1.087 ** code)
            w = r.run(f"osc_c{code:02d}_v{vctl / vdd:.4f}".replace(".", "p"),
                      vm.pair_body(code, vctl), vm.PAIR_VECTORS, tstop)
            cache[key] = vm.osc_figures(w, vdd, 10)["f"]
        return cache[key]

    codes = list(CODES0)
    r.map(lambda c: f_of(c, vdd / 2), codes)
    while f_of(codes[0], vdd / 2) < F_TARGET and codes[0] > 0:
        codes.insert(0, codes[0] - 1)
        f_of(codes[0], vdd / 2)
    while f_of(codes[-1], vdd / 2) > F_TARGET and codes[-1] < vm.N_CODES - 1:
        codes.append(codes[-1] + 1)
        f_of(codes[-1], vdd / 2)
    return vm.six_ghz_setting(f_of, vdd, codes, F_TARGET)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="mux bench: output pulses around every input switch")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--plot", default="", help="PNG of one switch's waveforms")
    args = ap.parse_args(argv)
    t_start = time.time()
    import vco_meas as vm
    r = vm.Runner("mux", args.corner, args.jobs)
    vdd = r.vdd

    # 6 GHz setting
    code, vctl, f_osc = find_setting(r, vm, vdd)
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctl:.4f}")
    print(f"osc_pair_ghz = {f_osc / 1e9:.5f}")

    # sources' run: FULL and HALF with their real loads
    t0 = time.time()
    w = r.run("record", record_body(code, vctl), ["v(full)", "v(half)", "v(clkout)"],
              RECORD_NS * 1e-9, uic=True)
    record_s = time.time() - t0
    t = w["time"]
    lk = vm.divider_lock(t, w["v(full)"], w["v(half)"], vdd, n_out=8)
    if not lk["locked"]:
        raise RuntimeError(f"divider not locked in the sources' run: ratio {lk['ratio']:.4f}, "
                           f"drift {lk['drift']:.4f}")
    wave = period_window(t, w["v(full)"], w["v(half)"], vdd, SETTLE_NS * 1e-9)
    ph = wave["ph"]
    pf = ph / 2
    print(f"replay_error_mv = {wave['series_error'] * 1e3:.2f}")
    ta = wave["t0"]
    print(f"osc_ghz = {2 / ph / 1e9:.5f}")
    print(f"full_in_duty_pct = {measure.duty(t, w['v(full)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")
    print(f"half_in_duty_pct = {measure.duty(t, w['v(half)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")
    print(f"duty_full_live_pct = {measure.duty(t, w['v(clkout)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")

    # switch run: the replayed sources, REF and every control through drivers
    rise_rel = measure.edges(wave["t"], wave["half"], vdd / 2)
    s = schedule(pf, float(rise_rel[0]) if len(rise_rel) else 0.0)
    wd = r.work / "switch"
    hdr, cells = spice.prepare(wd, args.corner)
    deck = wd / "switch.sp"
    deck.write_text(switch_deck(hdr, cells, wave, s))
    t0 = time.time()
    spice.run(deck, wd, timeout_s=3600)
    switch_s = time.time() - t0
    r.runs += 1
    x = measure.read_wrdata(wd / "switch.txt")
    res = judge(x, s, vdd, pf, ph)
    print(f"switch_run_s = {switch_s:.0f}")
    print(f"switch_run_s_per_ns = {switch_s / (s.tstop * 1e9):.2f}")
    print(f"record_run_s = {record_s:.0f}")
    print(f"spice_runs = {r.runs}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if args.plot:
        plot(x, s, vdd, args.plot, args.corner)
    if res["failures"]:
        print(f"mux bench: {res['failures']} switch(es) never reached the new input", file=sys.stderr)
        return 1
    return 0


def judge(x: dict, s: Schedule, vdd: float, pf: float, ph: float) -> dict:
    """Prints the row's figure and the rest; returns the count of switches not completed."""
    t = x["time"]
    hp = {"full": pf / 2, "half": ph / 2, "ref": PR / 2}
    t_first = s.events[0].t
    st, wi, hi = pulses(t, x["v(clkout)"], vdd / 2, t_first)
    ws = windows(s.events, s.tstop, st, wi, hi, hp, skip=s.rstb_cut)
    mst, mwi, _ = pulses(t, x["v(muxout)"], vdd / 2, t_first)
    t_back = min(e.t for e in s.events if e.kind == "rstb_high" and e.t > s.rstb_cut)
    keep = ~((mst < s.rstb_cut) & (mst + mwi > s.rstb_cut)) & ~((mst >= s.rstb_cut) & (mst < t_back))
    ef = measure.edges(t, x["v(full)"], vdd / 2)
    eh = measure.edges(t, x["v(half)"], vdd / 2)
    er = measure.edges(t, x["v(ref)"], vdd / 2)

    # the row: least over every window but RSTB's assertion, whose pulses are printed apart
    mins = [w.min_ps for w in ws if w.n and w.event.kind != "rstb_low"]
    print(f"min_pulse_ps = {min(mins):.2f}")
    cut = [cut_pulse(st, wi, s.rstb_cut) * 1e12] + [w.min_ps for w in ws if w.n and w.event.kind == "rstb_low"]

    # each switch, each pair, each path's duty
    pair_min: dict[str, float] = {}
    duty = {k: [] for k in INPUTS}
    failures = 0
    n_sw = 0
    for w in ws:
        e = w.event
        if e.new:
            duty[e.new] += w.duty
            if not w.reached:
                failures += 1
        if e.kind not in ("switch", "clrref"):
            if e.kind == "rstb_high":
                print(f"{'start' if e.label == 'start' else 'reset_release'}_min_pulse_ps = {w.min_ps:.2f}")
            continue
        n_sw += 1
        name = PAIR_NAME[(e.old, e.new)]
        tag = f"switch_{n_sw:02d}_{name}"
        if e.kind == "clrref":
            tag += "_clrref"
        print(f"{tag}_ps = {w.min_ps:.2f}")
        print(f"{tag}_full_phase = {phase_in(ef, e.t):.3f}")
        print(f"{tag}_half_phase = {phase_in(eh, e.t):.3f}")
        ref_next = er[er > e.t]
        if len(ref_next):
            print(f"{tag}_ref_lead_ns = {(ref_next[0] - e.t) * 1e9:.3f}")
        pair_min[name] = min(pair_min.get(name, 1e9), w.min_ps)
    for name, v in pair_min.items():
        print(f"min_pulse_{name}_ps = {v:.2f}")
    for k in INPUTS:
        if duty[k]:
            print(f"duty_{k}_pct = {np.mean(duty[k]) * 100:.2f}")
            print(f"duty_{k}_cycles = {len(duty[k])}")
    print(f"muxout_min_pulse_ps = {mwi[keep].min() * 1e12:.2f}")
    print(f"rstb_cut_pulse_ps = {np.nanmin(cut):.2f}")
    print(f"switches = {n_sw}")
    print(f"switch_failures = {failures}")
    print(f"clkout_pulses = {len(wi)}")
    print(f"switch_run_ns = {s.tstop * 1e9:.1f}")
    return {"failures": failures, "windows": ws}


def plot(x: dict, s: Schedule, vdd: float, path: str, corner: str) -> None:
    """FULL to HALF of the second round: FULL, HALF, SELHALF and CLKOUT."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    e = [e for e in s.events if e.kind == "switch" and (e.old, e.new) == ("full", "half")][1]
    t = x["time"]
    m = (t > e.t - 0.5e-9) & (t < e.t + 2.0e-9)
    tn = (t[m] - e.t) * 1e9
    fig, ax = plt.subplots(4, 1, figsize=(7, 5.5), sharex=True)
    for a, (v, lab) in zip(ax, [("v(full)", "FULL"), ("v(half)", "HALF"), ("v(selhalf)", "SELHALF"),
                               ("v(clkout)", "CLKOUT")]):
        a.plot(tn, x[v][m], lw=0.9)
        a.set_ylabel(f"{lab} (V)")
        a.axhline(vdd / 2, color="k", lw=0.4, ls=":")
    ax[0].set_title(f"clkmux and outbuf at {corner}: FULL to HALF, inputs from the ring "
                    "(benches/mux.py --plot)", fontsize=10)
    ax[-1].set_xlabel("time from the select's change (ns)")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as err:
        print(f"mux bench failed: {err}", file=sys.stderr)
        sys.exit(1)

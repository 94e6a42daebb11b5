#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mux.py  Mux bench: output pulses around every switch and stop
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import resource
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
PWL_POINTS = 400           # samples of one HALF period of the sources' run
N_HARM     = 48            # harmonics of HALF replayed: 144 GHz, within 2 mV of the samples
TOL        = 0.10          # a pulse of an input: its half period within 10 %
MAXSTEP    = 1 / (50 * F_TARGET)   # switch run: 50 steps a 6 GHz cycle
RETRY_MAXSTEPS = (2.5e-12, 2e-12)  # again at these after "timestep too small" (design
                                   # failure 'mux bench: the switch run stopped at ff_cold')
ROUNDS     = 4

# 6 GHz setting from the oscillator pair: band codes stepped at VREF, then VCTRL stepped
# through VREF - 0.15 VDD and VREF + 0.15 VDD at the nearest band
CODE_GUESS = {"tt": 3, "ss_hot": 1, "ff_cold": 6}   # the middle of the three codes run first
BAND_STEP  = 1.089         # measured band step, for the run lengths of the search only
VC_DELTA   = 0.15          # VCTRL levels about VREF, in VDD
SKIP_FIRST = 8             # cycles from the operating point's kick to the first measured
                           # cycle: the divider locks within 7 (vco bench, ss_hot)
SKIP_STEP  = 2             # cycles after a code or VCTRL step
MEAS       = 4             # cycles measured at each setting, an even count (the divider
                           # lengthens every other cycle)

# Sources' run: the pair at the setting with every block it drives, from 0 V; a HALF period
# of its end is replayed. From 0 V FULL's duty settles within 0.05 % by 3 ns and HALF's
# within 0.02 % by 4.4 ns (the bench's 7 ns run at tt, 2026-12-22).
RECORD_NS  = 4.5
RECORD_LOCK_CYCLES = 5     # HALF cycles of the divider's lock check at its end
RECORD_MAXSTEP = 1e-12     # resolves FULL's edges for the replay (gear)

# Switch instants of one round (ns from the round's start), each ordered pair once; REF rises
# at 0.1 + 4 k. Each spacing is what the enables need (two rising edges of the input
# left, its latch, then two rising edges of the input taken and its latch) and one whole
# cycle of the new input at the output:
#   FULL to HALF  2.2 ns: 3 FULL and 3 HALF cycles, one HALF cycle seen
#   to REF        1.1 ns before a REF edge, so that the old enable has fallen by then
#                 (3 HALF cycles, 1.0 ns); REF reaches the output two REF edges later
#   REF to X      0.4 ns before REF's first pulse at the output: REF's enable falls two REF
#                 edges later, so REF shows two whole pulses; X follows within 3 of its cycles
#   HALF to FULL  about 1 ns after HALF has come (REF's enable falls 2 ns after its last
#                 edge), then 1.9 ns to the next round's first switch: 3 HALF and 3 FULL
#                 cycles, and a FULL cycle seen
ROUND = [(0.8, "full", "half"), (3.0, "half", "ref"), (11.7, "ref", "full"),
         (19.0, "full", "ref"), (27.7, "ref", "half"), (36.0, "half", "full")]
ROUND_REFS = 9             # REF cycles of a round
ROUND_NS   = 37.0          # rounded to whole HALF periods, plus 3/4 of FULL's

# Stops by RSTB: on HALF at a quarter of its cycle (the run's first reset), then at 0, 1/2 and
# 3/4 of it, the select moving to FULL during the last; then on FULL at every eighth of its
# cycle. RSTB withdraws the request, so the enable falls on the input's own flip-flops and
# latch within 2.5 of its cycles and gate delays.
STOP_PHASES = [("half", 0.25), ("half", 0.0), ("half", 0.5), ("half", 0.75)] + \
              [("full", k / 8) for k in range(8)]
STOP_LOW    = 5            # input cycles of RSTB low
STOP_WITHIN = 4            # input cycles from the drop within which CLKOUT must end low; it
                           # must then stay low until RSTB rises
STOP_RUN    = 5            # input cycles from RSTB's rise to the next drop: back within 2.5,
                           # then whole cycles at the output

# Stops by RSTB on REF, a run of their own (the REF run): one during a switch from FULL to
# REF, then at 0, 1/4, 1/2 and 3/4 of a REF cycle and at seeded instants. RSTB stays low
# past the delayed clears, which act 17 to 27 ns after it falls, and each stop is released
# onto REF. FULL and HALF run into the mux throughout, as in the product.
REF_STOP_PHASES = [0.0, 0.25, 0.5, 0.75]
REF_STOP_SEED   = 2023     # seed of the drawn instants
REF_STOP_DRAWS  = 2        # drawn instants, uniform across a REF cycle
REF_STOP_LOW    = 41e-9    # RSTB low: 40 ns and a quarter REF cycle, so that the releases also
                           # fall at four phases
REF_RUN         = 4        # REF cycles from a release to the next drop: REF back within 3,
                           # then a whole cycle at the output
REF_SWITCH_AT   = 3.0e-9   # FULL to REF, 1.1 ns before a REF edge, as in the rounds
REF_SWITCH_DROP = 4.6e-9   # then RSTB falls 0.5 ns before REF's second edge: FULL's enable
                           # has fallen and REF's request has passed its first flip-flop, so
                           # REF's enable rises after the drop and falls again
REF_MAXSTEP     = 6e-12    # REF run's step ceiling, 667 steps a REF cycle: it reads only REF
                           # at CLKOUT (design failure 'Mux bench: the REF run's step ceiling')
REF_RETRY_MAXSTEPS = (3e-12, 2.5e-12, 2e-12)   # again at these after "timestep too small". At
                           # ff_cold the run stops at 6 ps within its first ns and runs whole
                           # at 3 ps, a sixth cheaper than at 2.5 ps, its pulses 0.12 ps shorter
                           # and its other figures equal (design failure 'Mux bench: where its
                           # cost sits')
REF_VECTORS     = "v(clkout) v(muxout) v(full) v(half) v(ref) v(rstb) v(xm.en_r) v(xm.en_f) v(xm.clrd)"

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
class Stop:
    t: float               # RSTB's fall, s
    t_back: float          # RSTB's rise, s
    input: str             # the input selected when RSTB falls
    period: float          # its period, s
    phase: float           # RSTB's fall in the input's cycle from its rising crossing, 0..1


@dataclass
class Schedule:
    events: list[Event] = field(default_factory=list)
    ref_rise: list[float] = field(default_factory=list)
    ref_fall: list[float] = field(default_factory=list)
    clrref: list[tuple[float, int]] = field(default_factory=list)
    rstb: list[tuple[float, int]] = field(default_factory=list)
    stops: list[Stop] = field(default_factory=list)
    moves: list[tuple[float, str, str]] = field(default_factory=list)   # select changes in reset
    tstop: float = 0.0


def schedule(pf: float, half_rise: float, full_rise: float | None = None) -> Schedule:
    """Every switch, REF edge, clear and stop of the switch run. pf: FULL's period; half_rise,
    full_rise: rising crossing times of HALF and FULL in the replay, where the stops are
    placed from."""
    s = Schedule()
    ns = 1e-9
    rp = (2 * round(ROUND_NS * ns / pf / 2) + 0.75) * pf
    s.rstb.append((0.3 * ns, 1))
    s.events.append(Event(0.3 * ns, "rstb_high", "", "full", "start"))

    # four rounds, each moved by 3/4 of a FULL period (3/8 of HALF's) against the inputs;
    # REF edges move with the round
    for j in range(ROUNDS):
        s0 = 1.0 * ns + j * rp
        for k in range(ROUND_REFS):
            s.ref_rise.append(s0 + (0.1 + 4 * k) * ns)
            s.ref_fall.append(s0 + (2.1 + 4 * k) * ns)
        for t, a, b in ROUND:
            s.events.append(Event(s0 + t * ns, "switch", a, b, f"round {j}"))

    # leaving a stopped REF: one whole REF pulse at the output, then stuck high; back, one
    # whole pulse, then stuck low
    s0 = 1.0 * ns + ROUNDS * rp
    rise = [0.1, 4.1, 8.1, 12.1, 16.1, 24.1, 28.1, 32.1]
    fall = [2.1, 6.1, 10.1, 14.1, 22.0, 26.1, 30.1, 34.1]
    s.ref_rise += [s0 + x * ns for x in rise]
    s.ref_fall += [s0 + x * ns for x in fall]
    s.events.append(Event(s0 + 3.0 * ns, "switch", "full", "ref", "before stopped REF"))
    s.events.append(Event(s0 + 19.1 * ns, "clrref", "ref", "half", "REF stopped high"))
    s.clrref += [(s0 + 19.1 * ns, 1), (s0 + 21.1 * ns, 0)]
    s.events.append(Event(s0 + 23.0 * ns, "switch", "half", "ref", "REF back"))
    s.events.append(Event(s0 + 37.1 * ns, "clrref", "ref", "half", "REF stopped low"))
    s.clrref.append((s0 + 37.1 * ns, 1))

    # the stops from 40 ns after that block's start, each at the input's next rising crossing
    # plus its phase
    rise = {"half": half_rise, "full": half_rise if full_rise is None else full_rise}
    period = {"half": 2 * pf, "full": pf}
    t_free = s0 + 40.0 * ns
    for k, (x, phase) in enumerate(STOP_PHASES):
        p, r0 = period[x], rise[x]
        t = r0 + (np.ceil((t_free - r0) / p) + phase) * p
        t_back = t + STOP_LOW * p
        after = STOP_PHASES[k + 1][0] if k + 1 < len(STOP_PHASES) else x
        s.rstb += [(t, 0), (t_back, 1)]
        s.stops.append(Stop(t, t_back, x, p, phase))
        s.events.append(Event(t, "rstb_low", x, "", f"stop {k + 1}"))
        s.events.append(Event(t_back, "rstb_high", "", after, f"stop {k + 1} released"))
        if after != x:
            s.moves.append(((t + t_back) / 2, x, after))
        t_free = t_back + STOP_RUN * period[after]
    s.tstop = t_free
    s.events.sort(key=lambda e: e.t)
    return s


def ref_phases(seed: int = REF_STOP_SEED) -> list[float]:
    """Drop phases of the REF stops after the one during a switch: the named ones, then the
    drawn ones."""
    rng = np.random.default_rng(seed)
    return REF_STOP_PHASES + [float(x) for x in rng.random(REF_STOP_DRAWS)]


def ref_schedule(seed: int = REF_STOP_SEED) -> Schedule:
    """The REF run: FULL from the start, the switch to REF with its stop, then the stops on
    REF, each drop at the first instant of its phase in REF's cycle REF_RUN cycles or more
    after the last release. REF rises at 0.1 + 4 k ns from 4.1 ns on, its first edge 1.1 ns
    after the switch to it."""
    s = Schedule()
    ns = 1e-9
    r0 = 0.1 * ns + REF_EDGE / 2
    s.rstb.append((0.3 * ns, 1))
    s.events.append(Event(0.3 * ns, "rstb_high", "", "full", "start"))
    s.events.append(Event(REF_SWITCH_AT, "switch", "full", "ref", "switch to REF"))

    def stop(t: float, label: str) -> float:
        t_back = t + REF_STOP_LOW
        s.rstb += [(t, 0), (t_back, 1)]
        s.stops.append(Stop(t, t_back, "ref", PR, float(((t - r0) / PR) % 1)))
        s.events.append(Event(t, "rstb_low", "ref", "", label))
        s.events.append(Event(t_back, "rstb_high", "", "ref", f"{label} released"))
        return t_back + REF_RUN * PR

    t_free = stop(REF_SWITCH_AT + REF_SWITCH_DROP, "stop in the switch to REF")
    for k, phase in enumerate(ref_phases(seed)):
        t = r0 + (np.ceil((t_free - r0) / PR - phase - 1e-6) + phase) * PR
        t_free = stop(float(t), f"REF stop {k + 1}")

    # half a cycle more at the end, so that the last whole cycle closes
    s.tstop = t_free + PR / 2
    n = int(np.ceil(s.tstop / PR))
    s.ref_rise = [(0.1 + 4 * k) * ns for k in range(1, n)]
    s.ref_fall = [(2.1 + 4 * k) * ns for k in range(1, n)]
    s.events.sort(key=lambda e: e.t)
    return s


def selects(s: Schedule) -> dict[str, list[tuple[float, int]]]:
    """Level changes of SELREF, SELFULL, SELHALF: one-hot, FULL from the start."""
    out = {x: [] for x in INPUTS}
    moves = [(e.t, e.old, e.new) for e in s.events if e.kind in ("switch", "clrref")] + s.moves
    for t, old, new in sorted(moves):
        out[old].append((t, 0))
        out[new].append((t, 1))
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


def record_body(code: int, vctl: float, vdd: float) -> str:
    """The sources' run: vco and ilfd at the setting with every block they drive in the core
    (slipdet, tspc, mux on FULL into the buffer and cload), from every node at 0 but the
    supplies, the controls and the off segments' floating nodes. The operating point of
    this deck is not found (gmin and source stepping fail at the vco's bias node)."""
    floating = " ".join(f"v({cell}.x{s}_{k})={0.3 * vdd:.4f}"
                        for cell in ("xvco", "xilfd") for s in range(3) for k in range(code, 15))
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
* off segments' floating nodes near their running level (design failure 'vco bench: off
* segments drift')
{".ic " + floating if floating else ""}
"""


SWITCH_VECTORS = ("v(clkout) v(muxout) v(full) v(half) v(ref) v(selref) v(selfull) v(selhalf) v(clrref) "
                  "v(rstb)")


def switch_deck(hdr: Path, cells: Path, wave: dict, s: Schedule, maxstep: float = MAXSTEP,
                name: str = "switch", vectors: str = SWITCH_VECTORS) -> str:
    sel = selects(s)
    return f"""* mux bench: {name} run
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
.tran 1p {s.tstop:.6e} 0 {maxstep:.4e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {name}.txt {vectors}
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
            high: np.ndarray, half_period: dict[str, float]) -> list[Window]:
    """Assigns each pulse to the event window it starts in; for each window the shortest pulse,
    whether the new input reached the output, and the duty of its whole cycles once there.
    The new input is looked for until the window after next when the next event leaves it
    again: a switch away takes two of the input's own edges, so an input left before its
    first pulse (REF, whose first pulse comes two REF edges after the switch) still shows
    it there."""
    out = []
    for k, e in enumerate(events):
        t1 = events[k + 1].t if k + 1 < len(events) else tstop
        w = Window(e, t1)
        m = (start >= e.t) & (start < t1)
        ww = width[m]
        w.n = int(m.sum())
        if w.n:
            w.min_ps = float(ww.min() * 1e12)
        if e.new:
            t_reach = t1
            if k + 1 < len(events) and events[k + 1].old == e.new:
                t_reach = events[k + 2].t if k + 2 < len(events) else tstop
            m = (start >= e.t) & (start < t_reach)
            ww, wh = width[m], high[m]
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


def stop_of(t: np.ndarray, v: np.ndarray, level: float, stop: Stop) -> tuple[float, bool]:
    """CLKOUT after an RSTB drop: its last crossing before RSTB rises again, in cycles of the
    input from the drop (0 when there is none), and whether the output stopped: that last
    crossing falls, within STOP_WITHIN cycles, and CLKOUT is low from it until RSTB rises."""
    r = measure.edges(t, v, level, True)
    f = measure.edges(t, v, level, False)
    c = np.sort(np.concatenate([r, f]))
    c = c[(c > stop.t) & (c <= stop.t_back)]
    low_at_back = bool(np.interp(stop.t_back, t, v) < level)
    if not len(c):
        return 0.0, low_at_back
    cycles = float((c[-1] - stop.t) / stop.period)
    falls = bool(np.isin(c[-1], f))
    return cycles, falls and cycles <= STOP_WITHIN and low_at_back


def back_of(start: np.ndarray, width: np.ndarray, high: np.ndarray, t_back: float, t1: float,
            half_period: float) -> tuple[bool, float]:
    """After a release at t_back: whether every pulse starting before t1 is a whole half
    period of the input (within TOL), the first of them high, with at least one whole cycle;
    and the first pulse's start from t_back in the input's cycles (nan when there is none)."""
    m = (start >= t_back) & (start < t1)
    st, ww, hh = start[m], width[m], high[m]
    if not len(st):
        return False, float("nan")
    whole = bool(np.all(np.abs(ww / half_period - 1) <= TOL))
    return whole and bool(hh[0]) and len(st) >= 2, float((st[0] - t_back) / (2 * half_period))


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


def vctrl_for(target: float, vs: list[float], fs: list[float], lo: float, hi: float) -> tuple[float, float]:
    """VCTRL giving the target from the quadratic through three (VCTRL, f) points: the root
    within [lo, hi] nearest the middle point, and the quadratic's value there (nan, nan if
    none lies within)."""
    q = np.polyfit(vs, fs, 2)
    roots = [x.real for x in np.roots([q[0], q[1], q[2] - target]) if abs(x.imag) < 1e-12]
    inside = [x for x in roots if lo <= x <= hi]
    if not inside:
        return float("nan"), float("nan")
    v = min(inside, key=lambda x: abs(x - vs[1]))
    return float(v), float(np.polyval(q, v))


class Search:
    """Runs of the oscillator pair (vco driving ilfd) with their band code or VCTRL stepped
    inside one run, one ngspice run at a time. They integrate as the sources' run does (gear,
    1 ps), which reads a ring about 0.1 % slower than trap does, so that the setting holds
    there."""

    def __init__(self, r, vm, vdd: float):
        self.r, self.vm, self.vdd = r, vm, vdd
        self.cpu_s = 0.0
        self.sim_ns = 0.0
        self.runs = 0

    def run(self, name: str, code_vc: list[tuple[int, float]], periods: list[float]) -> list[float]:
        """FULL's frequency at each (code, VCTRL) in run order; codes only rise, so that no
        segment turns off. Each setting holds its skipped and measured cycles of its guessed
        period, a tenth to spare, and the first one a cycle more for the kick. A run whose
        settings held too few cycles runs once more with every period guessed a third longer."""
        got = self._run(name, code_vc, periods)
        if got is None:
            got = self._run(name + "_long", code_vc, [1.33 * p for p in periods])
            if got is None:
                raise RuntimeError(f"{name}: too few FULL edges at a setting in its second run")
        return got

    def _run(self, name: str, code_vc: list[tuple[int, float]], periods: list[float]) -> list[float] | None:
        vm, vdd = self.vm, self.vdd
        t, bounds = 0.0, []
        for k, p in enumerate(periods):
            n = (SKIP_FIRST if k == 0 else SKIP_STEP) + MEAS + 1
            length = (p if k == 0 else SEL_EDGE) + 1.1 * n * p
            bounds.append((t, t + length))
            t += length
        code0, vc0 = code_vc[0]
        body = vm.pair_body(code0, vc0)
        vc = [f"0 {vc0:.6f}"] + [f"{a:.6e} {code_vc[k - 1][1]:.6f} {a + SEL_EDGE:.6e} {code_vc[k][1]:.6f}"
                                 for k, (a, _) in enumerate(bounds) if k]
        pwl = "pwl(" + " ".join(vc) + ")"
        lines = []
        for line in body.splitlines():
            if line.startswith("Vctl vctrl 0") or line.startswith("Vctli vctrli 0"):
                line = line.split(" 0 ")[0] + f" 0 {pwl}"
            elif line.startswith("Vbt") or line.startswith("Vbi"):
                name_, node = line.split()[:2]
                j = int(node[2:])
                on = [k for k, (c, _) in enumerate(code_vc) if j < c]
                if on and on[0] > 0:
                    a = bounds[on[0]][0]
                    line = f"{name_} {node} 0 pwl(0 0 {a:.6e} 0 {a + SEL_EDGE:.6e} {{vdd}})"
            lines.append(line)
        body = "\n".join(lines) + "\n"
        floating = " ".join(f"v({cell}.x{s}_{k})={0.3 * vdd:.4f}"
                            for cell in ("xvco", "xilfd") for s in range(3) for k in range(code0, 15))
        if floating:
            body += f".ic {floating}\n"
        wd = self.r.work / name
        hdr, cells = spice.prepare(wd, self.r.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(
            f"* mux bench: {name}\n.include {hdr}\n.include {cells}\n{body}.option method=gear\n"
            f".tran 1p {t:.6e} 0 {RECORD_MAXSTEP:.3e}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
            f"wrdata {name}.txt v(full)\n.endc\n.end\n")
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, wd)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime
        self.sim_ns += t * 1e9
        self.runs += 1
        self.r.runs += 1
        w = measure.read_wrdata(wd / f"{name}.txt")
        e = measure.edges(w["time"], w["v(full)"], vdd / 2)
        out = []
        for k, (a, b) in enumerate(bounds):
            ek = e[(e > a + (SEL_EDGE if k else 0.0)) & (e <= b)]
            skip = SKIP_FIRST if k == 0 else SKIP_STEP
            if len(ek) < skip + MEAS + 1:
                return None
            out.append(measure.frequency(ek[skip:skip + MEAS + 1]))
        return out


def find_setting(r, vm, vdd: float, corner: str) -> tuple[int, float, float, Search]:
    """Band code nearest 6 GHz at VREF (measured at three codes in one run, moved on while
    the end code is the nearest and not the last), then VCTRL for 6 GHz from a quadratic
    through VREF and VREF +- VC_DELTA VDD at that code (one run)."""
    srch = Search(r, vm, vdd)
    vref = vdd / 2
    wire = float(os.environ.get("SIGNOFF_WIRE") or spice.corner(corner)["params"]["wire"])
    fr: dict[int, float] = {}
    mid = CODE_GUESS.get(corner, 3)
    codes = [c for c in (mid - 1, mid, mid + 1) if 0 <= c < vm.N_CODES]
    while True:
        todo = [c for c in codes if c not in fr]
        if todo:
            p = [BAND_STEP ** (c - mid) / F_TARGET * (1 + 0.1 * (wire - 1)) for c in todo]
            if fr:
                k0 = min(fr, key=lambda c: abs(c - todo[0]))
                p = [BAND_STEP ** (c - k0) / fr[k0] for c in todo]
            got = srch.run(f"codes_{todo[0]:02d}_{todo[-1]:02d}", [(c, vref) for c in todo], p)
            fr.update(zip(todo, got))
        best = min(fr, key=lambda c: abs(np.log(fr[c] / F_TARGET)))
        if best == min(fr) and best > 0 and fr[best] < F_TARGET:
            codes = [best - 1]
        elif best == max(fr) and best < vm.N_CODES - 1 and fr[best] > F_TARGET:
            codes = [best + 1]
        else:
            break
    code = best
    lo, hi = vref - VC_DELTA * vdd, vref + VC_DELTA * vdd
    p = 1 / fr[code]
    f_lo, f_hi = srch.run(f"vctrl_c{code:02d}", [(code, lo), (code, hi)], [1.2 * p, p])
    vctl, f_fit = vctrl_for(F_TARGET, [lo, vref, hi], [f_lo, fr[code], f_hi], 0.2 * vdd, 0.8 * vdd)
    if vctl != vctl:
        raise RuntimeError(f"6 GHz not reached at band {code} in the control window: "
                           f"{f_lo / 1e9:.4f}, {fr[code] / 1e9:.4f}, {f_hi / 1e9:.4f} GHz")
    return code, float(vctl), f_fit, srch


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="mux bench: output pulses around every switch and stop")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--plot", default="", help="PNG of one switch's waveforms")
    args = ap.parse_args(argv)
    t_start = time.time()
    import vco_meas as vm
    r = vm.Runner("mux", args.corner, spice.workers(1))
    vdd = r.vdd

    # 6 GHz setting
    code, vctl, f_osc, srch = find_setting(r, vm, vdd, args.corner)
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctl:.4f}")
    print(f"osc_pair_ghz = {f_osc / 1e9:.5f}")

    # sources' run: FULL and HALF with their real loads
    wd = r.work / "record"
    hdr, cells = spice.prepare(wd, args.corner)
    deck = wd / "record.sp"
    deck.write_text(
        f"* mux bench: sources' run\n.include {hdr}\n.include {cells}\n{record_body(code, vctl, vdd)}"
        f".option method=gear\n.tran 1p {RECORD_NS * 1e-9:.6e} 0 {RECORD_MAXSTEP:.3e} uic\n"
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
        "wrdata record.txt v(full) v(half) v(clkout)\n.endc\n.end\n")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, wd)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    record_s = r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime
    r.runs += 1
    w = measure.read_wrdata(wd / "record.txt")
    t = w["time"]
    lk = vm.divider_lock(t, w["v(full)"], w["v(half)"], vdd, n_out=RECORD_LOCK_CYCLES)
    if not lk["locked"]:
        raise RuntimeError(f"divider not locked in the sources' run: ratio {lk['ratio']:.4f}, "
                           f"drift {lk['drift']:.4f}")
    wave = period_window(t, w["v(full)"], w["v(half)"], vdd, lk["window"][0])
    ph = wave["ph"]
    pf = ph / 2
    print(f"replay_error_mv = {wave['series_error'] * 1e3:.2f}")
    ta = wave["t0"]
    print(f"osc_ghz = {2 / ph / 1e9:.5f}")
    print(f"full_in_duty_pct = {measure.duty(t, w['v(full)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")
    print(f"half_in_duty_pct = {measure.duty(t, w['v(half)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")
    print(f"duty_full_live_pct = {measure.duty(t, w['v(clkout)'], vdd / 2, ta - 2 * ph, ta + ph) * 100:.2f}")

    # switch run: the replayed sources, REF and every control through drivers
    rise_half = measure.edges(wave["t"], wave["half"], vdd / 2)
    rise_full = measure.edges(wave["t"], wave["full"], vdd / 2)
    if not len(rise_half) or not len(rise_full):
        raise RuntimeError("the replayed period has no rising crossing of HALF or FULL")
    s = schedule(pf, float(rise_half[0]), float(rise_full[0]))
    wd = r.work / "switch"
    hdr, cells = spice.prepare(wd, args.corner)
    deck = wd / "switch.sp"
    deck.write_text(switch_deck(hdr, cells, wave, s))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    retries = 0
    steps = [MAXSTEP, *RETRY_MAXSTEPS]
    while True:
        try:
            spice.run(deck, wd, timeout_s=3600)
            break
        except spice.SpiceError as err:
            if "timestep too small" not in str(err).lower() or retries == len(RETRY_MAXSTEPS):
                raise
            # The stopped run's log stays in its folder; its error text is not printed, since
            # the run is replaced by the next one (as the divider bench does).
            print(f"switch run stopped at {steps[retries] * 1e12:.2f} ps; once more at "
                  f"{steps[retries + 1] * 1e12:.1f} ps", file=sys.stderr)
            (wd / f"switch_stopped_{retries}.log").write_text((wd / "switch.log").read_text())
            r.runs += 1
            retries += 1
            deck.write_text(switch_deck(hdr, cells, wave, s, steps[retries]))
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    switch_s = r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime
    r.runs += 1
    print(f"switch_retries = {retries}")
    x = measure.read_wrdata(wd / "switch.txt")
    res = judge(x, s, vdd, pf, ph)
    ref_failures = ref_run(r, wave, vdd, args.corner)

    # a reset of the logic while on FULL, the ring and divider live
    import mux_reset
    reset_failures = mux_reset.run(r, code, vctl)
    print(f"search_runs = {srch.runs}")
    print(f"search_cpu_s = {srch.cpu_s:.1f}")
    print(f"search_sim_ns = {srch.sim_ns:.1f}")
    print(f"record_cpu_s = {record_s:.1f}")
    print(f"record_sim_ns = {RECORD_NS:.1f}")
    print(f"switch_cpu_s = {switch_s:.1f}")
    print(f"switch_s_per_ns = {switch_s / (s.tstop * 1e9):.2f}")
    print(f"spice_runs = {r.runs}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if args.plot:
        plot(x, s, vdd, args.plot, args.corner)
    if res["failures"]:
        print(f"mux bench: {res['failures']} switch(es) never reached the new input", file=sys.stderr)
    if res["stop_failures"]:
        print(f"mux bench: {res['stop_failures']} stop(s) by RSTB left CLKOUT running or high",
              file=sys.stderr)
    if ref_failures:
        print(f"mux bench: {ref_failures} stop(s) on REF left CLKOUT running or high, missed "
              "their enables or did not restart on REF", file=sys.stderr)
    if reset_failures:
        print(f"mux bench: {reset_failures} reset(s) on FULL left CLKOUT running or high",
              file=sys.stderr)
    return 1 if res["failures"] or res["stop_failures"] or ref_failures or reset_failures else 0


def judge(x: dict, s: Schedule, vdd: float, pf: float, ph: float) -> dict:
    """Prints the row's figure and the rest; returns the counts of switches not completed and
    of stops that left CLKOUT running or high."""
    t = x["time"]
    hp = {"full": pf / 2, "half": ph / 2, "ref": PR / 2}
    t_first = s.events[0].t
    st, wi, hi = pulses(t, x["v(clkout)"], vdd / 2, t_first)
    ws = windows(s.events, s.tstop, st, wi, hi, hp)
    _, mwi, _ = pulses(t, x["v(muxout)"], vdd / 2, t_first)
    ef = measure.edges(t, x["v(full)"], vdd / 2)
    eh = measure.edges(t, x["v(half)"], vdd / 2)
    er = measure.edges(t, x["v(ref)"], vdd / 2)

    # the row: least over every window, switches and stops alike
    print(f"min_pulse_ps = {min(w.min_ps for w in ws if w.n):.2f}")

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
            if e.label == "start":
                print(f"start_min_pulse_ps = {w.min_ps:.2f}")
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

    # each stop: the pulses from RSTB's fall to the next event, where CLKOUT ended, and
    # whether it stayed low
    at = {id(w.event): w for w in ws}
    drop = {e.t: k for k, e in enumerate(s.events) if e.kind == "rstb_low"}
    rstb_fall = measure.edges(t, x["v(rstb)"], vdd / 2, False)
    stop_min = []
    stop_failures = 0
    for n, sp in enumerate(s.stops, 1):
        k = drop[sp.t]
        pair = [at[id(s.events[k])], at[id(s.events[k + 1])]]
        low = min((w.min_ps for w in pair if w.n), default=float("nan"))
        cycles, stopped = stop_of(t, x["v(clkout)"], vdd / 2, sp)
        tag = f"stop_{n:02d}_{sp.input}"
        fall = rstb_fall[rstb_fall > sp.t]
        rise = ef if sp.input == "full" else eh
        print(f"{tag}_phase = {phase_in(rise, fall[0]) if len(fall) else float('nan'):.3f}")
        print(f"{tag}_ps = {low:.2f}")
        print(f"{tag}_end_cycles = {cycles:.2f}")
        print(f"{tag}_stopped = {int(stopped)}")
        stop_min.append(low)
        if not stopped:
            stop_failures += 1
    print(f"stop_min_pulse_ps = {np.nanmin(stop_min):.2f}")

    for k in INPUTS:
        if duty[k]:
            print(f"duty_{k}_pct = {np.mean(duty[k]) * 100:.2f}")
            print(f"duty_{k}_cycles = {len(duty[k])}")
    print(f"muxout_min_pulse_ps = {mwi.min() * 1e12:.2f}")
    print(f"switches = {n_sw}")
    print(f"switch_failures = {failures}")
    print(f"stops = {len(s.stops)}")
    print(f"stop_failures = {stop_failures}")
    print(f"clkout_pulses = {len(wi)}")
    print(f"switch_run_ns = {s.tstop * 1e9:.1f}")
    return {"failures": failures, "stop_failures": stop_failures, "windows": ws}


# ---- stops on REF ----------------------------------------------------------------------------

def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t0: float, t1: float,
             last: bool = False) -> float:
    """First (or last) crossing of level in (t0, t1], nan when there is none."""
    e = measure.edges(t, v, level, rising)
    e = e[(e > t0) & (e <= t1)]
    if not len(e):
        return float("nan")
    return float(e[-1] if last else e[0])


def judge_ref(x: dict, s: Schedule, vdd: float, first: int) -> dict:
    """Prints each REF stop's figures, numbered on from first, and the REF run's share of the
    row: the shortest pulse from each drop to the next (through the restart). The start on
    FULL and the switch to REF that come before the first drop are judged in the switch run,
    at its step; here they only set up the stop in the switch."""
    t = x["time"]
    level = vdd / 2
    st, wi, hi = pulses(t, x["v(clkout)"], level, s.events[0].t)
    er = measure.edges(t, x["v(ref)"], level)
    rstb_fall = measure.edges(t, x["v(rstb)"], level, False)
    switch = next(e for e in s.events if e.kind == "switch")
    ends = [sp.t for sp in s.stops[1:]] + [s.tstop]
    lows, enables, margins, backs = [], [], [], []
    failures = 0
    for k, (sp, t1) in enumerate(zip(s.stops, ends)):
        tag = f"stop_{first + k:02d}_ref"
        fall = rstb_fall[rstb_fall > sp.t - SEL_EDGE]
        t_drop = float(fall[0]) if len(fall) else float("nan")
        m = (st >= sp.t) & (st < t1)
        low = float(wi[m].min() * 1e12) if m.any() else float("nan")
        cycles, stopped = stop_of(t, x["v(clkout)"], level, sp)
        back, back_cycles = back_of(st, wi, hi, sp.t_back, t1, PR / 2)
        enable = crossing(t, x["v(xm.en_r)"], level, False, sp.t, sp.t_back, last=True)
        clear = crossing(t, x["v(xm.clrd)"], level, True, sp.t, sp.t_back)
        print(f"{tag}_phase = {phase_in(er, t_drop):.3f}")
        if k == 0:
            # the stop in the switch: FULL's enable fell before the drop, REF's rose after it
            full_off = crossing(t, x["v(xm.en_f)"], level, False, switch.t, sp.t_back)
            ref_on = crossing(t, x["v(xm.en_r)"], level, True, sp.t, sp.t_back)
            moving = full_off < t_drop < ref_on
            print(f"{tag}_after_switch_ns = {(t_drop - switch.t) * 1e9:.3f}")
            print(f"{tag}_full_enable_ns = {(full_off - switch.t) * 1e9:.3f}")
            print(f"{tag}_enable_rise_ns = {(ref_on - t_drop) * 1e9:.3f}")
            print(f"{tag}_enables_moving = {int(moving)}")
            if not moving:
                failures += 1
        print(f"{tag}_ps = {low:.2f}")
        print(f"{tag}_end_cycles = {cycles:.2f}")
        print(f"{tag}_stopped = {int(stopped)}")
        print(f"{tag}_enable_ns = {(enable - t_drop) * 1e9:.3f}")
        print(f"{tag}_clear_ns = {(clear - t_drop) * 1e9:.3f}")
        print(f"{tag}_back_cycles = {back_cycles:.2f}")
        print(f"{tag}_back = {int(back)}")
        lows.append(low)
        enables.append((enable - t_drop) * 1e9)
        margins.append((clear - enable) * 1e9)
        backs.append(back_cycles)
        if not (stopped and back and low == low):
            failures += 1

    # the row over the REF run's stops, then their summary
    print(f"min_pulse_ps = {np.nanmin(lows):.2f}")
    print(f"ref_stop_min_pulse_ps = {np.nanmin(lows):.2f}")
    print(f"ref_enable_max_ns = {np.nanmax(enables):.3f}")
    print(f"ref_clear_margin_min_ns = {np.nanmin(margins):.3f}")
    print(f"ref_back_max_cycles = {np.nanmax(backs):.2f}")
    print(f"ref_stops = {len(s.stops)}")
    print(f"ref_stop_failures = {failures}")
    print(f"ref_seed = {REF_STOP_SEED}")
    print(f"ref_run_ns = {s.tstop * 1e9:.1f}")
    return {"failures": failures, "min_ps": float(np.nanmin(lows))}


def run_stepped(deck: Path, wd: Path, write, steps: list[float]) -> int:
    """Runs the deck that write(step) gives at the first step ceiling, and once more at each
    next one after "timestep too small"; returns the count of stopped runs, whose logs stay
    in wd."""
    retries = 0
    deck.write_text(write(steps[0]))
    while True:
        try:
            spice.run(deck, wd, timeout_s=3600)
            return retries
        except spice.SpiceError as err:
            if "timestep too small" not in str(err).lower() or retries == len(steps) - 1:
                raise
            print(f"{deck.stem} run stopped at {steps[retries] * 1e12:.2f} ps; once more at "
                  f"{steps[retries + 1] * 1e12:.2f} ps", file=sys.stderr)
            (wd / f"{deck.stem}_stopped_{retries}.log").write_text((wd / f"{deck.stem}.log").read_text())
            retries += 1
            deck.write_text(write(steps[retries]))


def ref_run(r, wave: dict, vdd: float, corner: str, maxstep: float = REF_MAXSTEP) -> int:
    """The REF run from the replayed sources; prints its figures and cost, returns its failed
    stops. A stopped run goes again at each of REF_RETRY_MAXSTEPS in turn."""
    s = ref_schedule()
    wd = r.work / "ref"
    hdr, cells = spice.prepare(wd, corner)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    retries = run_stepped(wd / "ref.sp", wd,
                          lambda step: switch_deck(hdr, cells, wave, s, step, "ref", REF_VECTORS),
                          [maxstep, *REF_RETRY_MAXSTEPS])
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime
    r.runs += 1 + retries
    res = judge_ref(measure.read_wrdata(wd / "ref.txt"), s, vdd, len(STOP_PHASES) + 1)
    print(f"ref_retries = {retries}")
    print(f"ref_maxstep_ps = {maxstep * 1e12:.2f}")
    print(f"ref_cpu_s = {cpu:.1f}")
    print(f"ref_s_per_ns = {cpu / (s.tstop * 1e9):.2f}")
    return res["failures"]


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

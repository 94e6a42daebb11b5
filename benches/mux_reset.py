#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mux_reset.py  Mux bench: a reset of the logic while on FULL
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import mux  # noqa: E402
from hurdle import measure, spice  # noqa: E402
from model.rawfile import final_state, read_raw  # noqa: E402

# ---- settings --------------------------------------------------------------------------------

PR         = 4e-9          # reference period, 250 MHz
EDGE       = 20e-12        # ideal edges of the sources and of the logic's controls
ICP_CODE   = 3             # the pump's code in lock and after reset

# The logic's controls (band code, PRESET, PFDRST, FREEZE, DIV) after RSTB's source falls.
# Today's logic asserts every reset at once. The mended logic asserts its own reset on the
# third rising pclk edge after presetn falls, 8 to 12 ns later by pclk's phase; 8.0 ns, its
# earliest, leaves FULL the least time to stop.
LAG_TODAY  = 0.2e-9
LAG_MENDED = 8.0e-9
LAG_SPREAD = (8.0e-9, 12.0e-9)   # the mended logic's lags, for the seeded instants

DROPS      = 8             # RSTB's falls at every eighth of a FULL cycle
RANDOM     = 2             # and at seeded random phases (mended: random lags too)
SEED       = 2025
ON_BAND0   = 3.0e-9        # the ring's run on band 0 after the controls' change
AFTER_SKIP = 1.0e-9        # FULL's frequency after the change is read from this long after it
FREQ_CYCLES = 10           # FULL's cycles before the change that give its frequency (even:
                           # the divider lengthens every other cycle)
WINDOW     = 10            # CLKOUT cycles of the highest-frequency window
STOP_WITHIN = mux.STOP_WITHIN   # FULL cycles from the drop within which CLKOUT must end low

# Ceilings: trap at 50 steps a 6 GHz cycle wherever CLKOUT's pulses or FULL's frequency are
# read. There trap reads the ring's frequency within 0.1 % of a run at 1 ps, and gear 0.4 %
# slow (tt, 2026-12-24). Between CLKOUT's stop and 2 ns before the controls' change CLKOUT
# must only stay low, and the run steps at twice that ceiling, 40 % cheaper; at 8 and 10 ps
# the pump's steering nodes stopped trap with "timestep too small" (tt). A stretch that
# stops so runs again at the next ceiling down (design failure 'mux bench: the switch run
# stopped at ff_cold'). At ff_cold every coarse stretch stopped so within its first 0.16 ns,
# on the pump's static logic nodes, and ran again at the fine ceiling; trap damped by xmu
# (0.2, 0.4), gear, a 5 ps ceiling, a larger gmin and rshunt stopped there too (2026-12-24),
# and so did the stretch with the idle pump and bias left out, on VCTRL. The first drop runs
# alone; if its coarse stretch stopped, every other drop runs its own at the fine ceiling at
# once, since the stopped run would only be replaced by that same run. The choice rests on the
# first drop alone, so that no figure depends on which drops happened to end first.
MAXSTEP    = 1 / (50 * mux.F_TARGET)
COARSE     = 2 * MAXSTEP
RETRY_MAXSTEPS = mux.RETRY_MAXSTEPS
STOP_READ  = STOP_WITHIN + 1    # FULL cycles after the drop read at the fine ceiling
BEFORE     = 2.0e-9        # fine again this long before the change: FULL's last 10 cycles
MIN_COARSE = 1.0e-9        # a shorter gap stays at the fine ceiling

# Start: ring, divider and multiplexer from 0 V with uic, bias and pump from their
# operating point, VCTRL held at the locked voltage; every drop run goes on from its end.
# Started 3.0 and 7.0 ns long, the ten drops with today's logic read every pulse within
# 0.08 ps and the highest frequency within 0.6 MHz at tt, ss_hot and ff_cold (side by side,
# 2026-12-24).
SETTLE     = 3.0e-9
TAIL       = 2.2e-9        # the start run's end kept for the window before each drop
LEAD       = 0.05e-9       # from the start run's end to the earliest drop

# Loads: the slip detector and the tspc's first cell load FULL and HALF, and no drop reads
# them. The start run and each drop's first stretch carry them as transistors, and that
# stretch reads the charge that FULL and HALF put on them a cycle; the stretches after it
# carry that charge as a capacitor on each net. The swap moves FULL's edges by about 0.5 ps
# once, so it waits until CLKOUT has stopped, after every pulse and window that the rows read.
# Beside the transistors throughout, every figure of the drops stayed within 0.04 ps and
# 0.5 MHz at tt and ff_cold, and the drops took a fifth less CPU (2026-12-24).
LOAD_NODES = {"lfull", "lhalf", "slip", "c1", "fb"}
LOAD_CELLS = ("xslip.", "xdiv.")

BT_NODES   = " ".join(f"bt{k}" for k in range(15))

# nodes held by the deck's sources, never given an initial condition
SOURCE_NODES = {"vdd", "vddd", "lo", "hi", "refi", "rstbi", "preset", "freeze", "div0", "icp0",
                "icp1", "icp2"} | {f"bt{k}" for k in range(15)}

SAVE = ["v(clkout)", "v(full)", "v(half)", "v(rstb)", "v(preset)", "v(vctrl)"]


# ---- decks -----------------------------------------------------------------------------------

def level_step(before: float, after: float, t: float | None) -> str:
    """A control's source: its level before and after an edge that starts at t in the run's
    own time (None: no edge; before 0: the edge has passed)."""
    if t is None or before == after:
        return f"{before:.6g}"
    if t + EDGE <= 0:
        return f"{after:.6g}"
    if t < 0:
        raise ValueError(f"a run starts within an edge, {-t * 1e12:.1f} ps after it began")
    return f"pwl(0 {before:.6g} {t:.6e} {before:.6g} {t + EDGE:.6e} {after:.6g})"


def controls(code: int, vdd: float, t: float | None) -> str:
    """The logic's outputs into the core: the lock's values, and reset's from t on (band 0,
    PRESET and FREEZE high). PFDRST drives only the pfd, which the deck leaves out; DIV goes
    from 4 to 0, and DIV0, the one bit in the deck, is low in both."""
    lines = [f"Vbt{k} bt{k} 0 {level_step(vdd if k < code else 0.0, 0.0, t)}" for k in range(15)]
    lines += [f"Vpreset preset 0 {level_step(0.0, vdd, t)}",
              f"Vfreeze freeze 0 {level_step(0.0, vdd, t)}",
              "Vd0 div0 0 0", icp_lines(vdd)]
    return "\n".join(lines)


def icp_lines(vdd: float) -> str:
    """ICP0 to ICP2 at the pump's code."""
    return "\n".join(f"Vi{k} icp{k} 0 {vdd * ((ICP_CODE >> k) & 1):.6g}" for k in range(3))


def ref_source(vdd: float, t_origin: float) -> str:
    """REF's ideal clock, rising at 0.1 ns + k PR of the start run, in a run whose time 0
    lies at t_origin: from its level there, its next edge, then every half period."""
    x = (t_origin - 0.1e-9) % PR
    if EDGE <= x < PR / 2:
        v1, v2, td = vdd, 0.0, PR / 2 - x
    elif x >= PR / 2 + EDGE or x == 0.0:
        v1, v2, td = 0.0, vdd, (PR - x) % PR
    else:
        raise ValueError(f"a run starting at {t_origin * 1e9:.4f} ns starts within an edge of REF")
    return (f"pulse({v1:.6g} {v2:.6g} {td:.6e} {EDGE:.3e} {EDGE:.3e} {PR / 2 - EDGE:.4e} "
            f"{PR:.4e})")


def load_lines(loads: dict[str, float] | None) -> str:
    """The slip detector and the tspc's first cell as transistors behind probes of the
    charge they draw (loads None), or as the capacitors that the probes measured (F)."""
    if loads is None:
        return """* slip detector and the tspc's first cell. HALF drives only the tspc's first cell, whose
* P (DIV0) is low in lock (M = 12) and after reset (M = 8), so that it divides by two
* whatever its MODIN: the cell stands alone with MODIN low, and the later cells, which reach
* only its FB flip-flop, are left out. Beside the whole tspc every figure of the ten drops
* with today's logic at tt matched within 0.01 ps and 0.1 MHz (side by side, 2026-12-24).
* The probes read the charge that FULL and HALF put on them.
Vlfull lfull full 0
Vlhalf lhalf half 0
xslip vdd 0 lfull lhalf slip slipdet
xdiv vdd 0 lhalf lo div0 c1 fb div23
Cwfb fb 0 {cw_block*wire*cscale}
Cwc1 c1 0 {cw_local*wire*cscale}
Cwslip slip 0 {cw_block*wire*cscale}"""
    return f"""* slip detector and the tspc's first cell as the charge that they drew in the first stretch
Clfull full 0 {loads['full']:.6e}
Clhalf half 0 {loads['half']:.6e}"""


def core_body(code: int, vdd: float, t_change: float | None, ref: str, rstb: str,
              loads: dict[str, float] | None = None) -> str:
    """The core's blocks on FULL's path and VCTRL's: pump, bias and filter, ring, divider,
    multiplexer on FULL and buffer into cload as transistors, the slip detector and the
    tspc's first cell as load_lines gives them; REF and RSTB through the bench's clock
    drivers."""
    return f"""* abstol 100 pA: the control sources' branch currents are gate leakage alone
.option method=trap abstol=1e-10

* supplies: the core's, and the bench's drivers on their own
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vdd}}

* the logic's controls
{controls(code, vdd, t_change)}

* pfd idle: UP and DN low, as PFDRST holds them after reset; in lock they carry only the
* phase detector's short equal pulses once a REF cycle
Vlo lo 0 0
Vhi hi 0 {{vdd}}

* pump, bias and filter
xcp vdd 0 lo hi lo hi freeze preset icp0 icp1 icp2 ibias vref vctrl cp
xbias vdd 0 vdd ibias vref bias
xlpf vctrl 0 lpf

* ring and divider
xvco vdd 0 vctrl {BT_NODES} p0 p1 p2 full vco
xilfd vdd 0 vctrl {BT_NODES} p0 p2 p1 half ilfd
{load_lines(loads)}

* REF and RSTB through the bench's clock drivers
Vrefi refi 0 {ref}
xdref vddd 0 refi ref clkdrv
Vrst rstbi 0 {rstb}
xdrst vddd 0 rstbi rstb clkdrv
{mux.REF_LOAD}
* multiplexer on FULL. SELFULL stays high: the selects move with the logic's reset, but a
* request is NAND(select, RSTB), so no select moves one while RSTB is low.
xm vdd 0 ref full half lo hi lo lo rstb muxout clkmux
xb vdd 0 muxout clkout outbuf
Cload clkout 0 {{cload*cscale}}

* wire loads between blocks
Cwvctrl vctrl 0 {{cw_block*wire*cscale}}
Cwibias ibias 0 {{cw_block*wire*cscale}}
Cwvref vref 0 {{cw_block*wire*cscale}}
Cwp0 p0 0 {{cw_block*wire*cscale}}
Cwp1 p1 0 {{cw_block*wire*cscale}}
Cwp2 p2 0 {{cw_block*wire*cscale}}
Cwfull full 0 {{cw_block*wire*cscale}}
Cwhalf half 0 {{cw_block*wire*cscale}}
Cwref ref 0 {{cw_block*wire*cscale}}
Cwrst rstb 0 {{cw_block*wire*cscale}}
Cwmux muxout 0 {{cw_block*wire*cscale}}
Cwclk clkout 0 {{cw_block*wire*cscale}}
"""


def op_deck(hdr: Path, cells: Path, vctl: float, vdd: float) -> str:
    """Pump, bias and filter at VCTRL, the pfd idle and the pump not frozen."""
    return f"""* mux reset: operating point of pump, bias and filter
.include {hdr}
.include {cells}
Vdd vdd 0 {{vdd}}
Vlo lo 0 0
Vhi hi 0 {{vdd}}
Vpreset preset 0 0
Vfreeze freeze 0 0
{icp_lines(vdd)}
Vctl vctrl 0 {vctl:.6f}
xcp vdd 0 lo hi lo hi freeze preset icp0 icp1 icp2 ibias vref vctrl cp
xbias vdd 0 vdd ibias vref bias
xlpf vctrl 0 lpf
Cwibias ibias 0 {{cw_block*wire*cscale}}
Cwvref vref 0 {{cw_block*wire*cscale}}
.op
.control
run
print all
.endc
.end
"""


def start_deck(hdr: Path, cells: Path, code: int, vctl: float, vdd: float, ics: str,
               maxstep: float) -> str:
    """From 0 V at the lock's setting, RSTB high from 0.3 ns so that the multiplexer takes
    FULL; every node is written over the last TAIL."""
    floating = " ".join(f"v({cell}.x{s}_{k})={0.3 * vdd:.4f}"
                        for cell in ("xvco", "xilfd") for s in range(3) for k in range(code, 15))
    highs = " ".join(f"v(bt{k})={{vdd}}" for k in range(code))
    highs += "".join(f" v(icp{k})={{vdd}}" for k in range(3) if (ICP_CODE >> k) & 1)
    rstb = f"pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.4e} {vdd:.6g})"
    return f"""* mux reset: start from 0 V at the lock's setting
.include {hdr}
.include {cells}
{core_body(code, vdd, None, ref_source(vdd, 0.0), rstb)}
* VCTRL held at the locked voltage, as the loop holds it in lock. From 0 V the rings' start
* kicks an unheld VCTRL by about 10 mV, which then decays through the filter over some
* 15 ns (tt). The drop runs leave VCTRL on the filter's capacitors.
Vhold vctrl 0 {vctl:.6f}
* C1 at the locked voltage, pump and bias at their operating point
.ic v(xlpf.vc1)={vctl:.6f}
.ic v(vdd)={{vdd}} v(vddd)={{vdd}} v(hi)={{vdd}} {highs}
{ics}
* off segments' floating nodes near their running level (design failure 'vco bench: off
* segments drift')
{".ic " + floating if floating else ""}
.tran 1p {SETTLE:.6e} {SETTLE - TAIL:.6e} {maxstep:.4e} uic
.end
"""


def stretch_deck(hdr: Path, cells: Path, code: int, vdd: float, state: dict[str, float],
                 t0: float, t1: float, t_drop: float, t_change: float, maxstep: float,
                 save_all: bool, loads: dict[str, float]) -> str:
    """One stretch [t0, t1] of a drop's run, times from the start run's 0, from the state
    at t0: RSTB's source falls at t_drop, the controls' at t_change (their edges' middles);
    the slip detector and the tspc's first cell as their loads (F on FULL and HALF)."""
    ics = "\n".join(f"+ v({n})={v:.9g}" for n, v in sorted(state.items()))
    rstb = level_step(vdd, 0.0, t_drop - EDGE / 2 - t0)
    return f"""* mux reset: {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns of a drop
* RSTB's source falls at {t_drop * 1e9:.4f} ns, the controls' at {t_change * 1e9:.4f} ns
.include {hdr}
.include {cells}
{core_body(code, vdd, t_change - EDGE / 2 - t0, ref_source(vdd, t0), rstb, loads)}
* every node from the state at the stretch's start. The run starts from the operating point
* that these hold, not with uic: uic would start the devices' inner nodes, which .ic cannot
* name, at 0 V and kick VCTRL by about 10 mV (tt).
.ic
{ics}
{"" if save_all else ".save " + " ".join(SAVE)}
.tran 1p {t1 - t0:.6e} 0 {maxstep:.4e}
.end
"""


# ---- schedule --------------------------------------------------------------------------------

@dataclass
class Drop:
    name: str
    t_drop: float          # RSTB's source edge, s from the start run's 0
    lag: float             # the controls' edge after it
    t_end: float
    # each stretch: start, end and its ceilings (the first, then the next after a stop)
    stretches: list[tuple[float, float, list[float]]] = field(default_factory=list)

    @property
    def t_change(self) -> float:
        return self.t_drop + self.lag


def next_rise(e: np.ndarray, t: float) -> tuple[float, float, float]:
    """FULL's first rising crossing after t, the one after it, and the mean HALF period,
    carried on from a train of crossings whose cycles alternate in length: each parity steps
    by the HALF period."""
    if len(e) < 5:
        raise ValueError(f"{len(e)} rising crossings of FULL, 5 needed")
    m = (len(e) - 1) // 2
    ph = (e[-1] - e[-1 - 2 * m]) / m
    out = []
    for last in (e[-1], e[-2]):
        j = max(0, int(np.ceil((t - last) / ph)))
        x = last + j * ph
        out += [x, x + ph]
    out = sorted(x for x in out if x > t)
    return out[0], out[1], ph


def named_cycle(e_full: np.ndarray, e_half: np.ndarray, t: float) -> tuple[float, float, float]:
    """The first FULL cycle after t that starts in the second half of HALF's cycle (FULL's
    cycles alternate in length with HALF's phase, so the drops' cycle is fixed by it): its
    start, its end and the HALF period."""
    r0, r1, ph = next_rise(e_full, t)
    if len(e_half) < 2:
        raise ValueError(f"{len(e_half)} rising crossings of HALF, 2 needed")
    if ((r0 - e_half[-1]) / ph) % 1.0 >= 0.5:
        return r0, r1, ph
    return r1, r0 + ph, ph


def off_ref_edges(t: float) -> float:
    """t, or just past the end of REF's edge that holds it: a run starts at a level of REF."""
    x = (t - 0.1e-9) % (PR / 2)
    return t + EDGE - x + 1e-12 if x < EDGE + 1e-12 else t


def stretches(t_start: float, t_drop: float, t_change: float, t_end: float,
              period: float) -> list[tuple[float, float, list[float]]]:
    """Fine from the start through STOP_READ cycles after the drop, coarse to BEFORE ahead of
    the change, fine to the end; all fine when the coarse part would be under MIN_COARSE."""
    fine = [MAXSTEP, *RETRY_MAXSTEPS]
    a = off_ref_edges(t_drop + STOP_READ * period)
    b = off_ref_edges(t_change - BEFORE)
    if b - a < MIN_COARSE:
        return [(t_start, t_end, fine)]
    return [(t_start, a, fine), (a, b, [COARSE, *fine]), (b, t_end, fine)]


def schedule(e_full: np.ndarray, e_half: np.ndarray, t_start: float,
             today: bool) -> tuple[list[Drop], float]:
    """The drops: DROPS at every eighth of the named FULL cycle after t_start + LEAD, then
    RANDOM at seeded instants of the HALF cycle after it (both of FULL's cycles), each with
    the logic's lag (mended: the seeded ones at a seeded lag within LAG_SPREAD). Returns them
    and FULL's mean period."""
    t0, t1, ph = named_cycle(e_full, e_half, t_start + LEAD)
    period = ph / 2
    rng = np.random.default_rng(SEED)
    lag = LAG_TODAY if today else LAG_MENDED
    drops = []
    for k in range(DROPS + RANDOM):
        if k < DROPS:
            t, g = t0 + k / DROPS * (t1 - t0), lag
        else:
            t = t1 + rng.uniform(0.0, 1.0) * ph
            g = lag if today else rng.uniform(*LAG_SPREAD)
        d = Drop(f"reset_{k:02d}", t, g, t + g + ON_BAND0)
        d.stretches = stretches(t_start, d.t_drop, d.t_change, d.t_end, period)
        drops.append(d)
    return drops, period


# ---- measurements ----------------------------------------------------------------------------

def pulses_from(t: np.ndarray, v: np.ndarray, level: float, t_drop: float) -> tuple[np.ndarray, np.ndarray]:
    """Every whole pulse (between two crossings of level) that ends after t_drop, the one in
    progress at t_drop included: width and high (bool)."""
    r = measure.edges(t, v, level, True)
    f = measure.edges(t, v, level, False)
    c = np.concatenate([r, f])
    up = np.concatenate([np.ones(len(r), bool), np.zeros(len(f), bool)])
    k = np.argsort(c)
    c, up = c[k], up[k]
    keep = c[1:] > t_drop
    return np.diff(c)[keep], up[:-1][keep]


def stop_of(t: np.ndarray, v: np.ndarray, level: float, t_drop: float, period: float) -> tuple[float, bool]:
    """CLKOUT after the drop: its last crossing, in FULL cycles from the drop (0 when there is
    none), and whether the output stopped: that last crossing falls within STOP_WITHIN cycles
    and CLKOUT is low from it to the run's end."""
    r = measure.edges(t, v, level, True)
    f = measure.edges(t, v, level, False)
    c = np.sort(np.concatenate([r, f]))
    c = c[c > t_drop]
    low_at_end = bool(v[-1] < level)
    if not len(c):
        return 0.0, low_at_end
    cycles = float((c[-1] - t_drop) / period)
    falls = bool(np.isin(c[-1], f))
    return cycles, falls and cycles <= STOP_WITHIN and low_at_end


def max_window_ghz(rises: np.ndarray, t_drop: float, n: int = WINDOW) -> float:
    """Highest mean frequency over n consecutive cycles (n + 1 rising crossings) among the
    windows whose last cycle ends after t_drop, in GHz; nan when there is none."""
    if len(rises) < n + 1:
        return float("nan")
    keep = rises[n:] > t_drop
    if not keep.any():
        return float("nan")
    return float(n / (rises[n:] - rises[:-n])[keep].min() / 1e9)


def freq_before(rises: np.ndarray, t: float, n: int = FREQ_CYCLES) -> float:
    """Mean frequency of the last n whole cycles before t, in GHz."""
    e = rises[rises < t]
    if len(e) < n + 1:
        raise ValueError(f"{len(e)} rising crossings of FULL before {t * 1e9:.3f} ns, {n + 1} needed")
    return measure.frequency(e[-(n + 1):]) / 1e9


def freq_between(rises: np.ndarray, t0: float, t1: float) -> float:
    """Mean frequency of the most whole cycles, an even count, between t0 and t1, in GHz."""
    e = rises[(rises >= t0) & (rises <= t1)]
    n = (len(e) - 1) // 2 * 2
    if n < 2:
        raise ValueError(f"{len(e)} rising crossings of FULL between {t0 * 1e9:.3f} and "
                         f"{t1 * 1e9:.3f} ns")
    return measure.frequency(e[:n + 1]) / 1e9


@dataclass
class Result:
    phase: float           # RSTB's fall at the multiplexer in FULL's cycle, 0..1
    lag_ns: float          # RSTB's fall to PRESET's rise, both at mid-rail
    min_ps: float          # shortest pulse at CLKOUT from the drop on
    end_cycles: float      # CLKOUT's last crossing, FULL cycles after the drop
    stopped: bool
    max_ghz: float         # highest CLKOUT frequency over WINDOW cycles
    full_before_ghz: float
    full_after_ghz: float
    vctrl_end: float


def judge(w: dict, vdd: float, period: float) -> Result:
    """One drop's figures from its waveforms, the start run's end before it. The controls'
    change is read where PRESET crosses mid-rail."""
    t, h = w["time"], vdd / 2
    fall = measure.edges(t, w["v(rstb)"], h, False)
    up = measure.edges(t, w["v(preset)"], h, True)
    if not len(fall) or not len(up):
        raise ValueError("RSTB never falls or PRESET never rises")
    t_drop, t_change = float(fall[0]), float(up[0])
    ef = measure.edges(t, w["v(full)"], h)
    k = np.searchsorted(ef, t_drop) - 1
    phase = float((t_drop - ef[k]) / (ef[k + 1] - ef[k])) if 0 <= k < len(ef) - 1 else float("nan")
    width, _ = pulses_from(t, w["v(clkout)"], h, t_drop)
    cycles, stopped = stop_of(t, w["v(clkout)"], h, t_drop, period)
    return Result(phase=phase, lag_ns=(t_change - t_drop) * 1e9,
                  min_ps=float(width.min() * 1e12) if len(width) else float("nan"),
                  end_cycles=cycles, stopped=stopped,
                  max_ghz=max_window_ghz(measure.edges(t, w["v(clkout)"], h), t_drop),
                  full_before_ghz=freq_before(ef, t_change),
                  full_after_ghz=freq_between(ef, t_change + AFTER_SKIP, float(t[-1])),
                  vctrl_end=float(w["v(vctrl)"][-1]))


# ---- runs ------------------------------------------------------------------------------------

def run_deck(deck: Path, wd: Path, make, steps: list[float]) -> tuple[float, int]:
    """Runs the deck that make(ceiling) writes at the first ceiling, and at the next after
    "timestep too small"; returns its CPU seconds, stopped runs included, and its retries."""
    cpu, retries = 0.0, 0
    while True:
        deck.write_text(make(steps[retries]))
        try:
            _, c = spice.run_cpu(deck, wd, raw=True)
            return cpu + c, retries
        except spice.SpiceError as err:
            cpu += getattr(err, "cpu_s", 0.0)
            if "timestep too small" not in str(err).lower() or retries == len(steps) - 1:
                raise
            # The stopped run's log stays in its folder; its error text is not printed, since
            # the run is replaced by the next one.
            log = wd / f"{deck.stem}.log"
            (wd / f"{deck.stem}_stopped_{retries}.log").write_text(log.read_text())
            print(f"{wd.name}/{deck.stem} stopped at {steps[retries] * 1e12:.2f} ps; once more "
                  f"at {steps[retries + 1] * 1e12:.2f} ps", file=sys.stderr)
            retries += 1


def start_run(r, wd: Path, code: int, vctl: float) -> tuple[dict, dict, float, int]:
    """The operating point of pump and bias, then the start run: returns its final state, its
    last TAIL of the saved vectors, and its CPU seconds and retries."""
    vdd = r.vdd
    hdr, cells = spice.prepare(wd, r.corner)
    deck = wd / "op.sp"
    deck.write_text(op_deck(hdr, cells, vctl, vdd))
    log, cpu = spice.run_cpu(deck, wd)
    ics = [f"+ v({name.lower()})={val:.6g}" for name, val in spice.figures(log).items()
           if (name.lower().startswith(("xcp.", "xbias.")) or name.lower() in ("ibias", "vref"))
           and "#" not in name]
    if len(ics) < 3:
        raise RuntimeError(f"pump and bias operating point gave {len(ics)} node voltages")
    c, retries = run_deck(wd / "start.sp", wd,
                          lambda ms: start_deck(hdr, cells, code, vctl, vdd, ".ic\n" + "\n".join(ics), ms),
                          [MAXSTEP, *RETRY_MAXSTEPS])
    w = read_raw(wd / "start.raw")
    state = final_state(w, SOURCE_NODES)
    tail = {k: np.array(w[k]) for k in ["time"] + SAVE}
    del w
    (wd / "start.raw").unlink()
    return state, tail, cpu + c, retries


def load_caps(w: dict, vdd: float) -> dict[str, float]:
    """Capacitance of the slip detector and the tspc's cell on FULL and HALF: the charge that
    each net's rising edges put through its probe, a cycle of that net, over VDD. It is read
    over an even count of a run's whole HALF cycles, whole cycles of the tspc's cell."""
    t, h = w["time"], vdd / 2
    e = measure.edges(t, w["v(half)"], h)
    e = e[:1 + (len(e) - 1) // 2 * 2]
    if len(e) < 3:
        raise RuntimeError(f"{len(e)} rising crossings of HALF where the loads are read")
    t0, t1 = float(e[0]), float(e[-1])
    ef = measure.edges(t, w["v(full)"], h)
    cycles = {"full": int(np.sum((ef >= t0) & (ef < t1))), "half": len(e) - 1}
    loads = {k: measure.charge_drawn(t, w[f"i(vl{k})"], t0, t1) / n / vdd
             for k, n in cycles.items()}
    if min(loads.values()) <= 0:
        raise RuntimeError(f"loads of the slip detector and tspc cell not positive: {loads}")
    return loads


def drop_run(r, wd: Path, code: int, d: Drop, state: dict, tail: dict,
             fine_at_once: bool) -> tuple[dict, dict | None, float, int, bool]:
    """One drop's stretches in turn, each from the state that ends the last, the first with
    the slip detector and the tspc's cell as transistors and the later ones with the loads
    that it read; returns the saved vectors joined to the start run's tail, those loads (F,
    None for a single stretch), the CPU seconds and retries, and whether a coarse stretch
    stopped. With fine_at_once a coarse stretch runs at the fine ceiling at once."""
    hdr, cells = spice.prepare(wd, r.corner)
    joined = {k: [v] for k, v in tail.items()}
    cpu, retries = 0.0, 0
    loads = None
    coarse_stopped = False
    for j, (t0, t1, steps) in enumerate(d.stretches):
        last = j == len(d.stretches) - 1
        name = f"stretch_{j}"
        coarse = steps[0] == COARSE
        if coarse and fine_at_once:
            steps = steps[1:]
        c, n = run_deck(wd / f"{name}.sp", wd,
                        lambda ms: stretch_deck(hdr, cells, code, r.vdd, state, t0, t1, d.t_drop,
                                                d.t_change, ms, save_all=not last, loads=loads),
                        steps)
        coarse_stopped |= coarse and n > 0
        cpu += c
        retries += n
        w = read_raw(wd / f"{name}.raw")
        if not last:
            if loads is None:
                loads = load_caps(w, r.vdd)
            state = {k: v for k, v in final_state(w, SOURCE_NODES).items()
                     if k not in LOAD_NODES and not k.startswith(LOAD_CELLS)}
        joined["time"].append(t0 + np.array(w["time"][1:]))
        for k in SAVE:
            joined[k].append(np.array(w[k][1:]))
        del w
        (wd / f"{name}.raw").unlink()
    return {k: np.concatenate(v) for k, v in joined.items()}, loads, cpu, retries, coarse_stopped


def run(r, code: int, vctl: float, today: bool = False) -> int:
    """RSTB dropped while the core runs on FULL at the 6 GHz setting (band code, VCTRL), the
    logic's controls following at its lag: prints the figures (min_pulse_ps once for every
    drop) and returns the count of drops that left CLKOUT running or high."""
    base = r.work / ("reset_today" if today else "reset")
    state, tail, cpu_start, retries = start_run(r, base / "start", code, vctl)
    r.runs += 2 + retries
    e_full = measure.edges(tail["time"], tail["v(full)"], r.vdd / 2)
    e_half = measure.edges(tail["time"], tail["v(half)"], r.vdd / 2)
    drops, period = schedule(e_full, e_half, SETTLE, today)

    # the first drop alone, then the others side by side
    first = drop_run(r, base / drops[0].name, code, drops[0], state, tail, False)

    def one(d: Drop):
        return drop_run(r, base / d.name, code, d, state, tail, first[4])

    with ThreadPoolExecutor(spice.workers(2)) as ex:
        got = [first] + list(ex.map(one, drops[1:]))
    res = [judge(w, r.vdd, period) for w, _, _, _, _ in got]
    r.runs += sum(len(d.stretches) + n for d, (_, _, _, n, _) in zip(drops, got))
    retries += sum(n for _, _, _, n, _ in got)
    loads = [x for _, x, _, _, _ in got if x is not None]

    # each drop
    failures = 0
    for d, x in zip(drops, res):
        print(f"{d.name}_phase = {x.phase:.3f}")
        print(f"{d.name}_lag_ns = {x.lag_ns:.3f}")
        print(f"{d.name}_ps = {x.min_ps:.2f}")
        print(f"{d.name}_end_cycles = {x.end_cycles:.2f}")
        print(f"{d.name}_stopped = {int(x.stopped)}")
        print(f"{d.name}_max_ghz = {x.max_ghz:.4f}")
        print(f"{d.name}_full_before_ghz = {x.full_before_ghz:.4f}")
        print(f"{d.name}_full_after_ghz = {x.full_after_ghz:.4f}")
        failures += not x.stopped

    # every drop; a drop without a reading fails the bench rather than dropping out
    unread = [d.name for d, x in zip(drops, res) if np.isnan(x.min_ps) or np.isnan(x.max_ghz)]
    if unread:
        raise ValueError(f"no CLKOUT pulse or frequency read after {', '.join(unread)}")
    print(f"min_pulse_ps = {min(x.min_ps for x in res):.2f}")
    print(f"reset_max_ghz = {max(x.max_ghz for x in res):.4f}")
    print(f"reset_full_before_ghz = {np.mean([x.full_before_ghz for x in res]):.4f}")
    print(f"reset_full_after_ghz = {np.mean([x.full_after_ghz for x in res]):.4f}")
    print(f"reset_vctrl_end_v = {np.mean([x.vctrl_end for x in res]):.4f}")
    print(f"reset_drops = {len(drops)}")
    print(f"reset_stop_failures = {failures}")
    print(f"reset_retries = {retries}")
    if loads:
        print(f"reset_load_full_ff = {np.mean([x['full'] for x in loads]) * 1e15:.3f}")
        print(f"reset_load_half_ff = {np.mean([x['half'] for x in loads]) * 1e15:.3f}")
    print(f"reset_start_cpu_s = {cpu_start:.1f}")
    print(f"reset_named_cpu_s = {sum(c for _, _, c, _, _ in got[:DROPS]):.1f}")
    print(f"reset_seeded_cpu_s = {sum(c for _, _, c, _, _ in got[DROPS:]):.1f}")
    print(f"reset_sim_ns = {(SETTLE + sum(d.t_end - SETTLE for d in drops)) * 1e9:.1f}")
    return failures


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="mux reset: RSTB dropped while the core runs on FULL")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--today", action="store_true",
                    help="the controls change 0.2 ns after RSTB falls, as today's logic")
    args = ap.parse_args(argv)
    t_start = time.time()
    import vco_meas as vm
    r = vm.Runner("mux_reset_today" if args.today else "mux_reset", args.corner, spice.workers(2))
    code, vctl, f_osc, srch = mux.find_setting(r, vm, r.vdd, args.corner)
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctl:.4f}")
    print(f"osc_pair_ghz = {f_osc / 1e9:.5f}")
    print(f"search_cpu_s = {srch.cpu_s:.1f}")
    failures = run(r, code, vctl, args.today)
    print(f"spice_runs = {r.runs}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if failures:
        print(f"mux reset: {failures} drop(s) of RSTB left CLKOUT running or high", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as err:
        print(f"mux reset failed: {err}", file=sys.stderr)
        sys.exit(1)

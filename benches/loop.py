#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# loop.py  Whole transistor loop: acquisition, lock, power and step
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hurdle import measure, spice  # noqa: E402
from model import blocks, pll  # noqa: E402
from model.params import Params  # noqa: E402
from model.rawfile import final_state, read_raw, write_raw  # noqa: E402,F401

# ------------------------------------------------------------------------------------------
# Loop setting and run lengths
# ------------------------------------------------------------------------------------------
F_REF        = 250e6
M            = 12                   # tspc ratio: DIV = 4 (DIV2 high)
N            = 2 * M                # the ilfd divides by two
F_TARGET     = N * F_REF            # 6.0 GHz
DIV          = M - 8                # DIV2 DIV1 DIV0, binary
ICP_CODE     = 3                    # the plan's nominal pump current
BT           = [f"BT{i}" for i in range(15)]
STEP         = 50e-12               # REF's first edge after FB's
CYCLES       = 100                  # reference cycles after the step
LOCK_CYCLES  = 50                   # the lock rows read the last 50
OUT_SETTLE   = 2.0e-9               # the output run's multiplexer leaves reset and settles
OUT_CYCLES   = 2                    # reference cycles of the output run's power and duty
MUX_END      = 8.2e-9               # the multiplexer's load run: reset, then two REF cycles
MAXSTEP      = 1 / (50 * F_TARGET)  # trap, 50 steps a FULL cycle
START_WINDOW = 3 * M * 2 / F_TARGET # tspc from uic: FB counts M only after 3 M HALF cycles
PRE_END      = START_WINDOW + 1.25 / F_REF
PRE_KEEP     = 2.2 / F_REF          # the preparation run keeps its last two FB periods
REF_PULSE    = PRE_END - 1.6 / F_REF
SRC_EDGE     = 10e-12               # ideal source edges into the clock driver
FB_MARGIN    = 1.0e-9               # earliest FB edge of the loop run that takes the step
RELEASE      = 2.0e-9               # the pfd leaves reset this long before that edge
RUN_TIMEOUT  = 3 * 3600             # s, one ngspice run on a loaded machine
LOOP_LEVEL   = ROOT / "spice" / "hurdle_loop.spice"

# the step run's vectors for the figures; every other node is saved for the output run's start
STEP_SAVE    = ["v(ref)", "v(fb)", "v(slip)", "v(upmon)", "v(dnmon)", "v(xcore.vctrl)",
                "v(xcore.full)", "i(vdd)"]

# nodes held by the deck's sources, never given an initial condition
SOURCE_NODES = {"vdd", "vdrv", "refs", "rel", "rstb", "lo", "hi", "div0", "div1", "div2",
                "icp0", "icp1", "icp2"} | {b.lower() for b in BT}


def set_ratio(n: int) -> None:
    """The loop's divide ratio N = 2 M and every setting that follows from it. The bench's
    functions read these at call time, so that one run at another N needs no other change."""
    global M, N, F_TARGET, DIV, MAXSTEP, START_WINDOW, PRE_END, REF_PULSE
    if n % 2 or not 16 <= n <= 24:
        raise ValueError(f"N = {n}: an even ratio from 16 to 24")
    M = n // 2
    N = n
    F_TARGET = N * F_REF
    DIV = M - 8
    MAXSTEP = 1 / (50 * F_TARGET)
    START_WINDOW = 3 * M * 2 / F_TARGET
    PRE_END = START_WINDOW + 1.25 / F_REF
    REF_PULSE = PRE_END - 1.6 / F_REF


def cpu_children() -> float:
    """CPU seconds of the finished child processes (the ngspice runs)."""
    t = os.times()
    return t.children_user + t.children_system


def spice_time(x: float) -> str:
    return f"{x:.6e}"


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time average of v over [t0, t1], v linear between its samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))


# ------------------------------------------------------------------------------------------
# Start of the loop run
# ------------------------------------------------------------------------------------------
def plan_start(t_end: float, fb_last: float, f_pre: float, f_new: float,
               margin: float = FB_MARGIN) -> float:
    """Time after t_end of the divider's first FB edge at least `margin` on, when the run that
    ended at t_end saw its last FB edge at fb_last with FULL at f_pre, and the next run goes
    on at f_new: the rest of the count is N cycles less those already gone."""
    left = (N - (t_end - fb_last) * f_pre) / f_new
    while left < margin:
        left += N / f_new
    return left


def ic_lines(final: dict[str, float], vctrl: float) -> str:
    """Initial conditions of every node from the state that ended the preparation run, with
    VCTRL and C1 set to the loop's start."""
    out = []
    for name, v in sorted(final.items()):
        if name in ("xcore.vctrl", "xcore.xlpf.vc1"):
            v = vctrl
        out.append(f"+ v({name})={v:.9g}")
    return ".ic\n" + "\n".join(out)


def ic_all(final: dict[str, float]) -> str:
    """Initial conditions of every node from the state that ended the step run."""
    return ".ic\n" + "\n".join(f"+ v({name})={v:.9g}" for name, v in sorted(final.items()))


def save_lines(vectors: list[str]) -> str:
    """A .save card over continuation lines of ten vectors."""
    rows = [" ".join(vectors[k:k + 10]) for k in range(0, len(vectors), 10)]
    return ".save " + "\n+ ".join(rows)


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------
def bt_sources(code: int) -> str:
    return "\n".join(f"V{b} {b.lower()} 0 {{{'vdd' if k < code else '0'}}}"
                     for k, b in enumerate(BT))


def bt_nodes() -> str:
    return " ".join(b.lower() for b in BT)


def high_nodes(code: int) -> list[str]:
    """Nodes of the control sources that sit at VDD (band, DIV bits, ICP code)."""
    nodes = [b.lower() for k, b in enumerate(BT) if k < code]
    nodes += [f"div{k}" for k in range(3) if (DIV >> k) & 1]
    return nodes + [f"icp{k}" for k in range(3) if (ICP_CODE >> k) & 1]


def core_body(code: int, rel: str, ref: str, start: str, tran: str, rstb: str,
              mux: dict[str, float] | None = None) -> str:
    """The deck around the core: the whole hurdle_core into cload, or with `mux` (the
    multiplexer's input capacitances) hurdle_loop, the core without multiplexer and buffer."""
    div = {k: (DIV >> k) & 1 for k in range(3)}   # M = 8 + DIV
    icp = {k: (ICP_CODE >> k) & 1 for k in range(3)}
    if mux is None:
        core = (f"xcore vdd 0 ref {bt_nodes()} div0 div1 div2 icp0 icp1 icp2 rel lo lo lo hi lo lo "
                "rstb clkout fb upmon dnmon slip hurdle_core\nCload clkout 0 {cload*cscale}")
    else:
        core = ("* the multiplexer's input capacitances, measured at this corner\n"
                + "\n".join(f".param cmux_{k}={mux[k]:.5e}" for k in ("ref", "full", "half"))
                + f"\nxcore vdd 0 ref {bt_nodes()} div0 div1 div2 icp0 icp1 icp2 rel lo lo fb "
                "upmon dnmon slip hurdle_loop")
    return f"""
* supplies: the core's, and the bench's clock driver on its own
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}

* REF through the clock driver
Vrefs refs 0 {ref}
xdref vdrv 0 refs ref clkdrv

* pins: PFDRST = rel, PRESET low, FREEZE low, SELFULL high, CLRREF low
Vrel rel 0 {rel}
Vrstb rstb 0 {rstb}
{bt_sources(code)}
Vd0 div0 0 {{{'vdd' if div[0] else '0'}}}
Vd1 div1 0 {{{'vdd' if div[1] else '0'}}}
Vd2 div2 0 {{{'vdd' if div[2] else '0'}}}
Vi0 icp0 0 {{{'vdd' if icp[0] else '0'}}}
Vi1 icp1 0 {{{'vdd' if icp[1] else '0'}}}
Vi2 icp2 0 {{{'vdd' if icp[2] else '0'}}}
Vlo lo 0 0
Vhi hi 0 {{vdd}}
{core}

* start
{start}

{tran}
"""


class Bench:
    def __init__(self, work: Path, corner: str, behav: list[str]):
        self.work = work
        self.corner = corner
        self.behav = behav
        self.hdr, self.cells = spice.prepare(work, corner, behav)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.runs = 0
        self.sim_ns = 0.0
        self.seconds: dict[str, float] = {}
        self.cpu: dict[str, float] = {}

    def _deck(self, name: str, body: str, control: str) -> str:
        deck = self.work / f"{name}.sp"
        control = f".control\n{control}\n.endc\n" if control else ""
        deck.write_text(f"* loop bench: {name}\n.include {self.hdr}\n.include {self.cells}\n"
                        f".include {LOOP_LEVEL}\n{body}\n{control}.end\n")
        t0 = time.time()
        # a deck without a control section writes every node to its raw file as it runs
        log, self.cpu[name] = spice.run_cpu(deck, self.work, RUN_TIMEOUT, raw=not control)
        self.seconds[name] = time.time() - t0
        self.runs += 1
        print(f"cpu_s_{name} = {self.cpu[name]:.1f}")
        sys.stdout.flush()
        return log

    # --------------------------------------------------------------------------------------
    # Operating point of bias, idle pump and filter
    # --------------------------------------------------------------------------------------
    def analog_op(self, vctl: float) -> str:
        """Node voltages of bias, idle pump and filter at VCTRL in the core's hierarchy, as
        .ic lines (the whole deck's operating point, with its flip-flops and rings, does not
        converge)."""
        pins = " ".join("hi" if (ICP_CODE >> k) & 1 else "lo" for k in range(3))
        body = f"""
.subckt opcore VDD VSS VCTRL hi lo
* cp pins: UP low, UPB high, DN low, DNB high (the pfd in reset), FREEZE low, PRESET low
xcp VDD VSS lo hi lo hi lo lo {pins} IBIAS VREF VCTRL cp
xbias VDD VSS VDD IBIAS VREF bias
xlpf VCTRL VSS lpf
CW_IBIAS IBIAS VSS {{cw_block*wire*cscale}}
CW_VREF VREF VSS {{cw_block*wire*cscale}}
.ends opcore
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Vctl vctrl 0 {vctl:.6f}
xcore vdd 0 vctrl hi lo opcore
.op
"""
        log = self._deck("analog_op", body, "run\nprint all")
        ics = []
        for name, val in spice.figures(log).items():
            low = name.lower()
            if (low.startswith("xcore.xcp.") or low.startswith("xcore.xbias.")
                    or low in ("xcore.ibias", "xcore.vref")) and "#" not in low:
                ics.append(f"+ v({low})={val:.6g}")
        if len(ics) < 3:
            raise RuntimeError(f"analog operating point gave {len(ics)} node voltages")
        return ".ic\n" + "\n".join(ics)

    # --------------------------------------------------------------------------------------
    # The multiplexer's input load
    # --------------------------------------------------------------------------------------
    def mux_load(self) -> tuple[dict[str, float], dict[str, float]]:
        """Input capacitance of clkmux on REF, FULL and HALF: the multiplexer and buffer into
        cload, FULL selected, driven by ideal clocks at the loop's frequencies; the charge a
        rising edge draws from each source over the last REF cycle, over VDD. Its gates load
        no other way, so the step and preparation runs carry it as a capacitor on each input.
        Also returns the run's final node voltages of multiplexer and buffer, under their
        names in the core, the output run's start with FULL selected."""
        vdd = self.vdd
        # 25 ps edges, about REF's in the core; 12 ps edges, about FULL's, draw 3 to 7 % more
        # charge at tt (under 0.05 fF), beside the 2 fF wire load of each net
        edge = 25e-12
        def clock(f):
            return (f"PULSE(0 {vdd} 0.1n {edge:.3e} {edge:.3e} {spice_time(0.5 / f - edge)} "
                    f"{spice_time(1 / f)})")
        body = f"""
Vdd vdd 0 {{vdd}}
Vref ref 0 {clock(F_REF)}
Vfull full 0 {clock(F_TARGET)}
Vhalf half 0 {clock(F_TARGET / 2)}
Vlo lo 0 0
Vhi hi 0 {{vdd}}
Vrstb rstb 0 PWL(0 0 0.5n 0 0.52n {vdd})
* pins as in the core: SELFULL high, SELREF, SELHALF and CLRREF low
xmux vdd 0 ref full half lo hi lo lo rstb muxout clkmux
xbuf vdd 0 muxout clkout outbuf
CW_MUXOUT muxout 0 {{cw_block*wire*cscale}}
CW_CLKOUT clkout 0 {{cw_block*wire*cscale}}
Cload clkout 0 {{cload*cscale}}
* from 0 V, the supplies' nodes at their sources' values: the operating point of the
* multiplexer's flip-flops in reset does not converge at ff_cold
.ic v(vdd)={{vdd}} v(hi)={{vdd}}
.tran 1p {spice_time(MUX_END)} 0 {MAXSTEP:.4e} uic
"""
        self._deck("mux_load", body, "run\nwrite mux_load.raw")
        w = read_raw(self.work / "mux_load.raw")
        t, h = w["time"], vdd / 2
        # the second REF cycle, from the start of a rising edge of every clock
        t0 = 0.1e-9 + 1 / F_REF
        t1 = t0 + 1 / F_REF

        # FULL must reach CLKOUT: the multiplexer in the state of the core
        full = measure.edges(t, w["v(full)"], h)
        out = measure.edges(t, w["v(clkout)"], h)
        n_full = int(np.sum((full > t0) & (full <= t1)))
        n_out = int(np.sum((out > t0) & (out <= t1)))
        if n_full != N or n_out != N:
            raise RuntimeError(f"multiplexer load run: {n_full} FULL and {n_out} CLKOUT edges in a "
                               f"REF cycle, not {N}")
        cycles = {"ref": 1, "full": N, "half": N // 2}
        caps = {k: measure.charge_drawn(t, w[f"i(v{k})"], t0, t1) / cycles[k] / vdd
                for k in cycles}
        inputs = {"vdd", "ref", "full", "half", "lo", "hi", "rstb"}
        core = {"muxout": "xcore.muxout", "clkout": "clkout"}
        state = {}
        for name, v in final_state(w, inputs).items():
            if name.startswith(("xmux.", "xbuf.")):
                state["xcore." + name] = v
            elif name in core:
                state[core[name]] = v
            else:
                raise RuntimeError(f"multiplexer load run: node {name} has no place in the core")
        return caps, state

    # --------------------------------------------------------------------------------------
    # Preparation run: the core with the pfd in reset
    # --------------------------------------------------------------------------------------
    def prepare_run(self, code: int, vctl: float, mux: dict[str, float]) -> dict:
        """The core without multiplexer and buffer from uic with the pfd held in reset: VCTRL
        and C1 at vctl, bias and idle pump at their operating point, every other node at 0.
        One REF pulse times the clock driver. Returns its FULL frequency, last FB edge and
        final node voltages."""
        vdd = self.vdd
        highs = " ".join(f"v({n})={{vdd}}" for n in high_nodes(code))
        start = (f".ic v(xcore.vctrl)={vctl:.6f} v(xcore.xlpf.vc1)={vctl:.6f}\n"
                 "* the sources' nodes at their own values, so that a capacitor to VDD starts charged\n"
                 f".ic v(vdd)={{vdd}} v(vdrv)={{vdd}} v(hi)={{vdd}} v(rel)={{vdd}} {highs}\n"
                 + self.analog_op(vctl))
        ref = (f"PULSE(0 {vdd} {spice_time(REF_PULSE)} {SRC_EDGE:.3e} {SRC_EDGE:.3e} "
               f"{spice_time(0.5 / F_REF - SRC_EDGE)} {spice_time(10 / F_REF)})")
        tran = f".tran 1p {spice_time(PRE_END)} {spice_time(PRE_END - PRE_KEEP)} {MAXSTEP:.4e} uic"
        body = core_body(code, f"DC {vdd}", ref, start, tran, f"PWL(0 0 0.5n 0 0.52n {vdd})", mux)
        self._deck("prepare", body, "run\nwrite prepare.raw")
        self.sim_ns += PRE_END * 1e9
        w = read_raw(self.work / "prepare.raw")
        t, h = w["time"], vdd / 2

        fb = measure.edges(t, w["v(fb)"], h)
        full = measure.edges(t, w["v(xcore.full)"], h)
        if len(fb) < 2:
            raise RuntimeError(f"preparation run: {len(fb)} FB edges in its last {PRE_KEEP * 1e9:.1f} ns")
        count = np.sum((full > fb[-2]) & (full <= fb[-1]))
        if count != N:
            raise RuntimeError(f"preparation run: {count} FULL cycles between FB edges, not {N}")
        # over whole HALF cycles: with the divider's injection, FULL's cycles alternate in length
        f_pre = N / (fb[-1] - fb[-2])

        # VCTRL over the same cycles: the rings' start-up moves it off its initial value
        win = (t >= fb[-2]) & (t <= fb[-1])
        v_mean = float(np.trapezoid(w["v(xcore.vctrl)"][win], t[win]) / (t[win][-1] - t[win][0]))

        src = REF_PULSE + SRC_EDGE / 2
        ref_e = measure.edges(t, w["v(ref)"], h)
        ref_e = ref_e[ref_e > src]
        if len(ref_e) == 0:
            raise RuntimeError("preparation run: no REF edge from the clock driver")
        final = final_state(w, SOURCE_NODES)
        return {"vctrl": v_mean, "f": f_pre, "fb_last": float(fb[-1]), "t_end": float(t[-1]),
                "t_drv": float(ref_e[0] - src), "final": final}

    # --------------------------------------------------------------------------------------
    # Loop run: the step, and lock over the last 50 cycles
    # --------------------------------------------------------------------------------------
    def loop_run(self, code: int, vctl: float, pre: dict, kvco: float,
                 mux: dict[str, float]) -> dict:
        """The loop from the preparation run's state with VCTRL and C1 moved to vctl, the pfd
        released before the first FB edge after FB_MARGIN, REF's first edge STEP after it.
        Every node is saved, so that the output run starts from the state that ends it."""
        vdd = self.vdd
        f_new = pre["f"] + kvco * (vctl - pre["vctrl"])
        t_fb = plan_start(pre["t_end"], pre["fb_last"], pre["f"], f_new)
        t_ref = t_fb + STEP
        t_src = t_ref - pre["t_drv"] - SRC_EDGE / 2
        t_rel = max(0.2e-9, t_fb - RELEASE)
        t_end = t_ref + CYCLES / F_REF + 0.25e-9
        rel = f"PWL(0 {vdd} {spice_time(t_rel)} {vdd} {spice_time(t_rel + 20e-12)} 0)"
        ref = (f"PULSE(0 {vdd} {spice_time(t_src)} {SRC_EDGE:.3e} {SRC_EDGE:.3e} "
               f"{spice_time(0.5 / F_REF - SRC_EDGE)} {spice_time(1 / F_REF)})")
        start = ic_lines(pre["final"], vctl)
        nodes = [f"v({n})" for n in sorted(pre["final"])]
        save = save_lines(STEP_SAVE + [v for v in nodes if v not in STEP_SAVE])
        tran = f"{save}\n.tran 1p {spice_time(t_end)} 0 {MAXSTEP:.4e}"
        body = core_body(code, rel, ref, start, tran, f"DC {vdd}", mux)
        self._deck("loop", body, "")
        self.sim_ns += t_end * 1e9

        # the figures' vectors and the final state, then the raw file of every node deleted
        raw = self.work / "loop.raw"
        full = read_raw(raw)
        w = {k: np.array(full[k]) for k in ["time"] + STEP_SAVE}
        final = final_state(full, SOURCE_NODES)
        del full
        raw.unlink()
        return {"w": w, "t_fb": t_fb, "t_ref": t_ref, "t_rel": t_rel, "t_end": t_end,
                "f_new": f_new, "t_src": t_src, "final": final}

    # --------------------------------------------------------------------------------------
    # Output run: the whole deck from the loop run's end
    # --------------------------------------------------------------------------------------
    def output_run(self, code: int, run: dict, mux_state: dict[str, float]) -> dict:
        """The whole core with multiplexer, buffer and cload from the state that ended the
        loop run, REF going on at its phase. The multiplexer and buffer start from the end of
        their own load run, FULL selected, and settle to the core's clocks in OUT_SETTLE;
        power and duty come from the OUT_CYCLES reference cycles after it. Locked, the power
        repeats every REF cycle: one output run at tt read 3.3124 mW over 2 cycles and
        3.3127 mW over 6."""
        vdd = self.vdd
        # REF's source is high at the loop run's end: its next fall, then every cycle
        period = 1 / F_REF
        fall = run["t_src"] + 0.5 * period
        fall += np.ceil((run["t_end"] - fall) / period) * period
        t_fall = fall - run["t_end"]
        ref = (f"PULSE({vdd} 0 {spice_time(t_fall)} {SRC_EDGE:.3e} {SRC_EDGE:.3e} "
               f"{spice_time(0.5 / F_REF - SRC_EDGE)} {spice_time(period)})")
        first = t_fall + 0.5 * period
        first += np.ceil((OUT_SETTLE - first) / period) * period
        t_end = first + OUT_CYCLES * period + 0.25e-9
        save = ".save v(ref) v(fb) v(clkout) v(xcore.full) i(vdd)"
        tran = f"{save}\n.tran 1p {spice_time(t_end)} 0 {MAXSTEP:.4e}"
        body = core_body(code, "DC 0", ref, ic_all({**run["final"], **mux_state}), tran,
                         f"DC {vdd}")
        self._deck("output", body, "run\nwrite output.raw")
        self.sim_ns += t_end * 1e9
        w = read_raw(self.work / "output.raw")
        return {"w": w, "t_end": t_end}


# ------------------------------------------------------------------------------------------
# Model of the same corner
# ------------------------------------------------------------------------------------------
def block_model(work: Path, corner: str, tuned: tuple[int, dict]):
    """Loop model parameters from block runs of this corner, on the band's tuning runs."""
    return blocks.measure_blocks(corner, work / "blocks", scope="loop", m=M, icp_code=ICP_CODE,
                                 tuned=tuned)


def block_tuning(work: Path, corner: str) -> tuple[int, float, float, tuple[int, dict], blocks.Runner]:
    """Band code, VCTRL for N f_ref and Kvco from the model's oscillator runs, which the
    model's block runs then take over; the runs by band and point, and their runner."""
    r = blocks.Runner(corner, work / "tuning")
    code, runs = blocks.find_code(r, F_TARGET, 3)
    runs.update(blocks.tuning(r, [code], [], {c: o.f for (c, _), o in runs.items()}))
    vco_vctrl, vco_f = blocks.fill_table(r.vdd, runs)
    p = Params(corner=corner, vdd=r.vdd, vco_vctrl=vco_vctrl, vco_f=vco_f)
    v = p.vctrl_for(code, F_TARGET)
    return code, v, p.kvco(code, v), (code, runs), r


def model_errors(p, code: int, vctrl: float, ref: np.ndarray, fb_first: float,
                 t_end: float) -> tuple[np.ndarray, object]:
    r = pll.simulate(p, M, code, vctrl, vctrl, ref, fb_first, t_end, icp=ICP_CODE)
    return r.phase_errors(), r


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Whole transistor loop: acquisition, lock, power, step")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--n", type=int, default=24, help="divide ratio N = 2 M, even, 16 to 24")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--plot", default="", help="PNG of the lock transient")
    ap.add_argument("--replot", default="", help="work folder of an earlier run: plot it, run nothing")
    ap.add_argument("--prepare-only", action="store_true",
                    help="stop after the block runs and the preparation run (design runs)")
    args = ap.parse_args(argv)
    set_ratio(args.n)
    if args.replot:
        plot(Path(args.replot) / "step.npz", args.plot, args.corner)
        return 0
    work = (Path(args.work) if args.work else ROOT / "build" / "loop" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    t_start = time.time()

    c_start = cpu_children()

    # band code, VCTRL for N f_ref and Kvco from the band's own tuning run
    code, v_start, kvco, tuned, tuning_runs = block_tuning(work, args.corner)
    t_tuning = time.time() - t_start

    # the model's other block runs in a worker of their own when the cores allow a second
    # ngspice run, else after the loop: the model is wanted only for the comparison after
    # the loop run
    pool = ThreadPoolExecutor(1)
    beside = spice.workers(2) >= 2
    model_job = pool.submit(block_model, work, args.corner, tuned) if beside else None
    print(f"band_code = {code}")
    print(f"vctrl_start_v = {v_start:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"tuning_s = {t_tuning:.0f}")

    # the multiplexer's input load for the runs of the core without it
    b = Bench(work, args.corner, [])
    mux, mux_state = b.mux_load()
    for k in ("ref", "full", "half"):
        print(f"cmux_{k}_ff = {mux[k] * 1e15:.3f}")

    # preparation run from the tuned point, then VCTRL moved by the measured error
    pre = b.prepare_run(code, v_start, mux)
    vctl = pre["vctrl"] + (F_TARGET - pre["f"]) / kvco
    print(f"prepare_f_ghz = {pre['f'] / 1e9:.6f}")
    print(f"prepare_vctrl_v = {pre['vctrl']:.5f}")
    print(f"clock_driver_ps = {pre['t_drv'] * 1e12:.2f}")
    print(f"vctrl_v = {vctl:.5f}")
    print(f"prepare_s = {b.seconds['prepare'] + b.seconds['analog_op']:.0f}")
    print(f"prepare_cpu_s = {b.cpu['prepare'] + b.cpu['analog_op']:.0f}")
    print(f"prepare_sim_ns = {b.sim_ns:.1f}")
    sys.stdout.flush()
    if args.prepare_only:
        if beside:
            model_job.result()
        pool.shutdown()
        print(f"runtime_s = {time.time() - t_start:.0f}")
        return 0
    run = b.loop_run(code, vctl, pre, kvco, mux)
    w = run["w"]
    out = b.output_run(code, run, mux_state)

    # the model's block runs; when they fail, the loop's figures still print and the bench
    # fails at the end with their error
    model_failure = ""
    try:
        p, rep = model_job.result() if beside else block_model(work, args.corner, tuned)
        v_model = p.vctrl_for(code, F_TARGET)
        model_runs = rep.runs
        print(f"vctrl_model_v = {v_model:.5f}")
        print(f"model_reset_ps = {p.t_reset * 1e12:.2f}")
        for kind, (runs, cpu) in sorted({**tuning_runs.by_kind, **rep.by_kind}.items()):
            print(f"block_runs_{kind} = {runs}")
            print(f"block_cpu_s_{kind} = {cpu:.1f}")
    except (spice.SpiceError, RuntimeError, ValueError) as e:
        model_failure = str(e).splitlines()[0][:300]
        print(f"model block runs failed: {model_failure}", file=sys.stderr)
        p, model_runs = None, 0
    pool.shutdown()

    # edges
    t, h = w["time"], b.vdd / 2
    ref = measure.edges(t, w["v(ref)"], h)
    ref = ref[ref > run["t_ref"] - 0.5 / F_REF]
    fb = measure.edges(t, w["v(fb)"], h)
    full = measure.edges(t, w["v(xcore.full)"], h)
    if len(ref) < CYCLES + 1:
        raise RuntimeError(f"loop run: {len(ref)} REF edges, {CYCLES + 1} needed")
    ref = ref[:CYCLES + 1]
    err = measure.phase_errors(ref, fb)
    fb_first = float(fb[np.argmin(np.abs(fb - (ref[0] + err[0])))])
    before = full[(full > 0.3e-9) & (full < fb_first)]
    before = before[len(before) % 2 == 0:]
    if len(before) > 4:
        print(f"start_f_error_ppm = {(measure.frequency(before) / F_TARGET - 1) * 1e6:.0f}")
    print(f"step_ps = {-err[0] * 1e12:.2f}")

    # lock on the last 50 cycles
    lk = measure.lock(ref, fb, full, N, F_REF, n_cycles=LOCK_CYCLES)
    w0, w1 = lk.window
    print(f"locked = {int(lk.locked)}")
    if np.isfinite(lk.lock_time):
        print(f"lock_ns = {(lk.lock_time - ref[0]) * 1e9:.2f}")
    print(f"cycles_in_tol = {lk.cycles_in_tol}")
    print(f"fout_ghz = {lk.f_out / 1e9:.6f}")
    print(f"fout_error_ppm = {lk.f_error * 1e6:.1f}")
    print(f"phase_offset_ps = {lk.phase_offset * 1e12:.2f}")
    vctrl_locked = window_mean(t, w["v(xcore.vctrl)"], w0, w1)
    print(f"vctrl_locked_v = {vctrl_locked:.5f}")

    # slip and reset pulse on the same cycles, and the core's power without the output stage
    print(f"slip_toggles = {measure.toggles(t, w['v(slip)'], h, w0, w1)}")
    print(f"reset_ps = {measure.overlap(t, w['v(upmon)'], w['v(dnmon)'], h, w0, w1) * 1e12:.2f}")
    print(f"power_core_mw = {measure.mean_power(t, w['i(vdd)'], b.vdd, w0, w1) * 1e3:.3f}")

    # reference spur: FULL's phase modulation at f_ref over the same cycles. The multiplexer
    # and buffer pass FULL's phase to CLKOUT: the whole deck of commit c5daa6e run for 100
    # cycles at tt read -84.0 dBc at CLKOUT and -83.9 dBc at FULL over its last 50.
    print(f"spur_dbc = {measure.spur_dbc(full, F_REF, w0, w1):.1f}")

    # power and duty at CLKOUT: the output run's whole reference cycles
    wo = out["w"]
    to = wo["time"]
    ref_o = measure.edges(to, wo["v(ref)"], h)
    ref_o = ref_o[ref_o > OUT_SETTLE]
    if len(ref_o) < OUT_CYCLES + 1:
        raise RuntimeError(f"output run: {len(ref_o)} REF edges after its settling, {OUT_CYCLES + 1} needed")
    o0, o1 = float(ref_o[0]), float(ref_o[OUT_CYCLES])
    # CLKOUT must carry FULL: the same frequency over the window
    clkout = measure.edges(to, wo["v(clkout)"], h)
    full_o = measure.edges(to, wo["v(xcore.full)"], h)
    f_clkout = measure.frequency(clkout[(clkout >= o0) & (clkout <= o1)])
    f_full = measure.frequency(full_o[(full_o >= o0) & (full_o <= o1)])
    if abs(f_clkout / f_full - 1) > 1e-3:
        raise RuntimeError(f"output run: CLKOUT at {f_clkout / 1e9:.4f} GHz, FULL at {f_full / 1e9:.4f} GHz")
    err_o = measure.phase_errors(ref_o[:OUT_CYCLES + 1], measure.edges(to, wo["v(fb)"], h))
    print(f"output_phase_error_ps = {np.max(np.abs(err_o)) * 1e12:.2f}")
    print(f"output_fout_ghz = {f_clkout / 1e9:.6f}")
    print(f"power_mw = {measure.mean_power(to, wo['i(vdd)'], b.vdd, o0, o1) * 1e3:.3f}")
    print(f"duty_pct = {measure.duty(to, wo['v(clkout)'], h, o0, o1) * 100:.2f}")

    # model from the same state: FULL at N f_ref on its own tuning, C1 at VCTRL, pfd idle,
    # the same FB edge and REF edges; also from the transistors' VCTRL itself
    if p is not None:
        e_model, res = model_errors(p, code, v_model, ref, fb_first, ref[-1] + 0.25e-9)
        e_same, _ = model_errors(p, code, vctl, ref, fb_first, ref[-1] + 0.25e-9)
        step = abs(err[0])
        print(f"step_error_pct = {measure.step_error(err[:CYCLES], e_model[:CYCLES], step):.2f}")
        print(f"step_error_same_vctrl_pct = {measure.step_error(err[:CYCLES], e_same[:CYCLES], step):.2f}")
        # both locked VCTRLs over the lock rows' window, for N f_ref
        vctrl_model_locked = window_mean(res.t, res.vctrl, w0, w1)
        print(f"vctrl_model_locked_v = {vctrl_model_locked:.5f}")
        print(f"vctrl_gap_mv = {(vctrl_locked - vctrl_model_locked) * 1e3:.2f}")

    # cost
    loop_ns = run["t_end"] * 1e9
    print(f"spice_runs = {b.runs + tuning_runs.runs + model_runs}")
    print(f"loop_s = {b.seconds['loop']:.0f}")
    print(f"loop_sim_ns = {loop_ns:.1f}")
    print(f"loop_s_per_ns = {b.seconds['loop'] / loop_ns:.2f}")
    print(f"loop_cpu_s_per_ns = {b.cpu['loop'] / loop_ns:.2f}")
    print(f"spice_cpu_s_longest = {max(b.cpu.values()):.0f}")
    print(f"cpu_s = {cpu_children() - c_start:.0f}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if p is None:
        np.savez(work / "step.npz", t=t, vctrl=w["v(xcore.vctrl)"], ref=ref, err=err,
                 window=np.array(lk.window))
        raise RuntimeError(f"the model's block runs failed, so loop_step is not measured: {model_failure}")
    np.savez(work / "step.npz", t=t, vctrl=w["v(xcore.vctrl)"], ref=ref, err=err,
             model_t=res.t, model_vctrl=res.vctrl, e_model=e_model, window=np.array(lk.window))
    if args.plot:
        plot(work / "step.npz", args.plot, args.corner)
    return 0


# ------------------------------------------------------------------------------------------
# Lock plot
# ------------------------------------------------------------------------------------------
def plot(data, path, corner):
    """VCTRL and FB - REF of the transistor loop with the model's, from a run's step.npz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.load(data)
    t, vctrl, ref, err = d["t"], d["vctrl"], d["ref"], d["err"]
    has_model = "e_model" in d
    t0 = ref[0]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot((t - t0) * 1e9, vctrl, lw=0.8, label="transistors")
    if has_model:
        ax[0].plot((d["model_t"] - t0) * 1e9, d["model_vctrl"], lw=0.8, ls="--", label="model")
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].set_title(f"Hurdle loop at {corner}, N = {N}, {F_TARGET / 1e9:g} GHz, 50 ps start "
                    "(benches/loop.py)")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].plot((ref - t0) * 1e9, err * 1e12, ".", ms=3, label="transistors")
    if has_model:
        ax[1].plot((ref - t0) * 1e9, d["e_model"][:len(ref)] * 1e12, "-", lw=0.8, label="model")
    ax[1].axhspan(-20, 20, color="g", alpha=0.15, label="lock tolerance +-20 ps")
    ax[1].axvline((d["window"][0] - t0) * 1e9, color="k", lw=0.8, ls="--", label="lock window")
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].set_xlabel("time from REF's first edge (ns)")
    ax[1].legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Bench loop: the whole transistor loop at 6 GHz (N = 24), rows loop_lock and power.

Under signoff this is a command bench: it runs in $SIGNOFF_DIR and builds its decks from
$SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the leaf
cells), with the SPICE levels tspc and hurdle_core from spice/. Outside signoff it writes
the same header from signoff/hurdle.limits.toml (make lock).

1. Oscillator runs of its own (vco and ilfd with their wire loads, VCTRL from a source):
   the band code whose frequency at VREF is nearest 6 GHz, then the VCTRL that gives 6 GHz.
2. The operating point of bias, idle pump and filter at that VCTRL; then a short run of
   the whole deck with the pfd in reset (the pump idle), from VCTRL and C1 at the
   setting, the pump and bias at their operating point and every other node at 0: the time
   of a divided edge once start-up has passed.
3. The loop run: the same deck, the pfd released 2 ns before that edge, REF's
   first rising edge placed on it, for a fixed count of reference cycles.
Measured on the last 50 reference cycles: lock (the specification's definition), output
frequency, mean phase offset, supply power, duty cycle at CLKOUT on FULL, SLIP toggles.
Exits non-zero when a simulation fails or a figure cannot be measured.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hurdle import measure, spice  # noqa: E402

F_REF = 250e6
M = 12                     # tspc ratio: DIV = 4 (DIV2 high)
N = 2 * M                  # ilfd divides by two
F_TARGET = N * F_REF       # 6.0 GHz
ICP_CODE = 3               # the plan's nominal pump current
N_CODES = 16
BT = [f"BT{i}" for i in range(15)]
LOCK_CYCLES = 50           # the row: 50 consecutive reference cycles within 20 ps
SETTLE_CYCLES = 25         # reference cycles allowed for settling before the lock window
MAXSTEP = "3p"             # about 55 steps a 6 GHz cycle


def bt_sources(code: int) -> str:
    return "\n".join(f"V{b} {b.lower()} 0 {{{'vdd' if k < code else '0'}}}"
                     for k, b in enumerate(BT))


def bt_nodes() -> str:
    return " ".join(b.lower() for b in BT)


class Bench:
    def __init__(self, work: Path, corner: str, behav: list[str]):
        self.work = work
        self.corner = corner
        self.behav = behav
        self.hdr, self.cells = spice.prepare(work, corner, behav)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.runs = 0
        self.cpu_s = 0.0
        self.ic_lines = ""

    def _run(self, name: str, body: str, vectors: list[str]) -> dict[str, np.ndarray]:
        deck = self.work / f"{name}.sp"
        deck.write_text(
            f"* loop bench: {name}\n.include {self.hdr}\n.include {self.cells}\n"
            + body
            + "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
            + f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        t0 = time.time()
        spice.run(deck, self.work)
        self.cpu_s += time.time() - t0
        self.runs += 1
        return measure.read_wrdata(self.work / f"{name}.txt")

    # -- 1. oscillator runs ---------------------------------------------------------------
    def osc(self, code: int, vctl: float) -> float:
        """FULL's frequency (Hz) at a band code and VCTRL; checks HALF = FULL / 2."""
        body = f"""
.param vctl={vctl:.6f}
Vdd vdd 0 {{vdd}}
Vctl vctrl 0 {{vctl}}
{bt_sources(code)}
xvco vdd 0 vctrl {bt_nodes()} p0 p1 p2 full vco
xilfd vdd 0 vctrl {bt_nodes()} p0 p2 p1 half ilfd
xslip vdd 0 full half slip slipdet
Cp0 p0 0 {{cw_block*wire*cscale}}
Cp1 p1 0 {{cw_block*wire*cscale}}
Cp2 p2 0 {{cw_block*wire*cscale}}
Cfull full 0 {{cw_block*wire*cscale}}
Chalf half 0 {{cw_block*wire*cscale}}
.ic v(vdd)={{vdd}}
.tran 1p 8n 0 {MAXSTEP} uic
"""
        w = self._run(f"osc_c{code}_v{vctl:.4f}", body, ["v(full)", "v(half)"])
        t, half_v = w["time"], self.vdd / 2
        ef = measure.edges(t, w["v(full)"], half_v)
        eh = measure.edges(t, w["v(half)"], half_v)
        ef, eh = ef[ef > 3e-9], eh[eh > 3e-9]
        f = measure.frequency(ef)
        fh = measure.frequency(eh)
        if abs(fh / f - 0.5) > 2e-3:
            raise RuntimeError(f"code {code}, VCTRL {vctl:.3f}: HALF/FULL = {fh / f:.4f}, not 0.5")
        return f

    def find_band(self) -> tuple[int, float, float]:
        """Band code whose frequency at VREF is nearest 6 GHz, then VCTRL for 6 GHz."""
        vref = self.vdd / 2
        f = {}
        code = 5
        f[code] = self.osc(code, vref)
        while True:
            step = 1 if f[code] > F_TARGET else -1     # higher code: slower
            nxt = code + step
            if not 0 <= nxt < N_CODES:
                break
            if nxt not in f:
                f[nxt] = self.osc(nxt, vref)
            if (f[code] - F_TARGET) * (f[nxt] - F_TARGET) <= 0:
                break
            code = nxt
        best = min(f, key=lambda c: abs(math.log(f[c] / F_TARGET)))
        # VCTRL by secant steps from VREF and VREF + 0.1 VDD
        v0, v1 = vref, vref + 0.1 * self.vdd
        f0, f1 = f[best], self.osc(best, v1)
        for _ in range(4):
            v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
            v2 = min(max(v2, 0.05 * self.vdd), 0.95 * self.vdd)
            f2 = self.osc(best, v2)
            v0, f0, v1, f1 = v1, f1, v2, f2
            if abs(f2 / F_TARGET - 1) < 5e-4:
                break
        return best, v1, f1

    # -- 2 and 3. the whole deck -------------------------------------------------------------
    def core_body(self, code: int, vctl: float, t_rel: float | None, t_ref0: float | None,
                  tstop: float) -> str:
        vdd = self.vdd
        rel = (f"PWL(0 {vdd} {t_rel:.6e} {vdd} {t_rel + 20e-12:.6e} 0)"
               if t_rel is not None else f"DC {vdd}")
        ref = (f"PULSE(0 {vdd} {t_ref0 - 10e-12:.6e} 20p 20p 1.98n 4n)"
               if t_ref0 is not None else "DC 0")
        div = {0: 0, 1: 0, 2: 1}                      # DIV = 4: M = 12
        icp = {k: (ICP_CODE >> k) & 1 for k in range(3)}
        return f"""
Vdd vdd 0 {{vdd}}
Vref ref 0 {ref}
Vrel rel 0 {rel}
Vrstb rstb 0 PWL(0 0 0.5n 0 0.52n {{vdd}})
{bt_sources(code)}
Vd0 div0 0 {{{'vdd' if div[0] else '0'}}}
Vd1 div1 0 {{{'vdd' if div[1] else '0'}}}
Vd2 div2 0 {{{'vdd' if div[2] else '0'}}}
Vi0 icp0 0 {{{'vdd' if icp[0] else '0'}}}
Vi1 icp1 0 {{{'vdd' if icp[1] else '0'}}}
Vi2 icp2 0 {{{'vdd' if icp[2] else '0'}}}
Vlo lo 0 0
Vhi hi 0 {{vdd}}
* pins: PFDRST = rel, PRESET low, FREEZE low (the pfd's reset alone holds the pump idle,
* both currents in the dump node), SELFULL high, CLRREF low
xcore vdd 0 ref {bt_nodes()} div0 div1 div2 icp0 icp1 icp2 rel lo lo lo hi lo lo rstb clkout fb upmon dnmon slip hurdle_core
Cload clkout 0 {{cload*cscale}}
* start: VCTRL and C1 at the 6 GHz setting, the pump and bias at their own operating point
* (idle, at that VCTRL), every other node at 0
.ic v(xcore.vctrl)={vctl:.6f} v(xcore.xlpf.vc1)={vctl:.6f}
* the sources' nodes at their own starting values, so that a capacitor to VDD starts charged
.ic v(vdd)={{vdd}} v(hi)={{vdd}} v(rel)={{vdd}} {" ".join(f"v({n})={{vdd}}" for n in self.high_nodes(code))}
{self.ic_lines}
.tran 1p {tstop:.6e} 0 {MAXSTEP} uic
"""

    def analog_op(self, vctl: float) -> None:
        """Operating point of the bias, the idle pump and the filter at VCTRL, in the core's
        own hierarchy, for the .ic lines of the whole deck (the whole deck's operating
        point, with its flip-flops and rings, does not converge)."""
        icp = {k: (ICP_CODE >> k) & 1 for k in range(3)}
        pins = " ".join("hi" if icp[k] else "lo" for k in range(3))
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
        deck = self.work / "analog_op.sp"
        deck.write_text(f"* loop bench: analog operating point\n.include {self.hdr}\n"
                        f".include {self.cells}\n{body}\n.control\nrun\nprint all\n.endc\n.end\n")
        log = spice.run(deck, self.work)
        self.runs += 1
        ics = []
        for name, val in spice.figures(log).items():
            low = name.lower()
            if (low.startswith("xcore.xcp.") or low.startswith("xcore.xbias.")
                    or low in ("xcore.ibias", "xcore.vref")) and "#" not in low:
                ics.append(f"+ v({low})={val:.6g}")
        if len(ics) < 3:
            raise RuntimeError(f"analog operating point gave {len(ics)} node voltages")
        self.ic_lines = ".ic\n" + "\n".join(ics) if ics else ""

    @staticmethod
    def high_nodes(code: int) -> list[str]:
        """Nodes of the deck's control sources that sit at VDD (band, DIV = 4, ICP code)."""
        nodes = [b.lower() for k, b in enumerate(BT) if k < code] + ["div2"]
        return nodes + [f"icp{k}" for k in range(3) if (ICP_CODE >> k) & 1]

    def first_fb(self, code: int, vctl: float) -> float:
        body = self.core_body(code, vctl, None, None, 12e-9)
        w = self._run("prerun", body, ["v(fb)"])
        e = measure.edges(w["time"], w["v(fb)"], self.vdd / 2)
        e = e[e > 6e-9]
        if len(e) == 0:
            raise RuntimeError("no divided edge after 6 ns with the loop open")
        return float(e[0])

    def loop(self, code: int, vctl: float, t_fb: float):
        t_rel = t_fb - 2e-9
        tstop = t_fb + (SETTLE_CYCLES + LOCK_CYCLES + 0.5) / F_REF
        body = self.core_body(code, vctl, t_rel, t_fb, tstop)
        w = self._run("loop", body, ["v(ref)", "v(fb)", "v(clkout)", "v(slip)",
                                     "v(xcore.vctrl)", "v(xcore.full)", "i(vdd)"])
        return w, t_rel


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--behav", default="", help="blocks taken from behav/ (stand-in runs only)")
    ap.add_argument("--plot", default="", help="PNG of the lock transient")
    args = ap.parse_args(argv)
    behav = [b for b in args.behav.split(",") if b]
    if behav == ["all"]:
        behav = sorted(p.stem for p in (ROOT / "behav").glob("*.spice"))
    work = (Path(args.work) if args.work else ROOT / "build" / "loop" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    b = Bench(work, args.corner, behav)
    code, vctl, f_osc = b.find_band()
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctl:.4f}")
    print(f"osc_ghz = {f_osc / 1e9:.5f}")
    b.analog_op(vctl)
    t_fb = b.first_fb(code, vctl)
    w, t_rel = b.loop(code, vctl, t_fb)
    t, h = w["time"], b.vdd / 2
    ref = measure.edges(t, w["v(ref)"], h)
    fb = measure.edges(t, w["v(fb)"], h)
    full = measure.edges(t, w["v(xcore.full)"], h)
    lk = measure.lock(ref, fb, full, N, F_REF)
    w0, w1 = lk.window
    p = measure.mean_power(t, w["i(vdd)"], b.vdd, w0, w1)
    d = measure.duty(t, w["v(clkout)"], h, w0, w1)
    slips = measure.toggles(t, w["v(slip)"], h, w0, w1)
    print(f"locked = {int(lk.locked)}")
    print(f"lock_ns = {(lk.lock_time - t_rel) * 1e9:.2f}")
    print(f"cycles_in_tol = {lk.cycles_in_tol}")
    print(f"fout_ghz = {lk.f_out / 1e9:.5f}")
    print(f"fout_error_ppm = {lk.f_error * 1e6:.1f}")
    print(f"phase_offset_ps = {lk.phase_offset * 1e12:.2f}")
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"duty_pct = {d * 100:.2f}")
    print(f"slip_toggles = {slips}")
    print(f"spice_runs = {b.runs}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if args.plot:
        plot(w, ref, fb, t_rel, lk, args.plot, args.corner, b.behav)
    return 0


def plot(w, ref, fb, t_rel, lk, path, corner, behav):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    err = measure.phase_errors(ref, fb)
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot((t - t_rel) * 1e9, w["v(xcore.vctrl)"], lw=0.8)
    ax[0].set_ylabel("VCTRL (V)")
    what = "behavioural blocks" if behav else "transistor blocks"
    ax[0].set_title(f"Hurdle loop at {corner}, N = {N}, 6 GHz ({what}; make lock)")
    ax[1].plot((ref - t_rel) * 1e9, err * 1e12, ".", ms=3)
    ax[1].axhspan(-20, 20, color="g", alpha=0.15, label="lock tolerance +-20 ps")
    ax[1].axvline((lk.lock_time - t_rel) * 1e9, color="k", lw=0.8, ls="--", label="lock")
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].set_xlabel("time from release (ns)")
    ax[1].legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)

"""Shared part of the vco and ilfd unit benches (vco_tune, ilfd_free, ilfd_lock).

Writes small ngspice decks of the oscillator driving the divider as the core connects them
(P0 -> INJ0, P2 -> INJ1, P1 -> INJ2, both cells on one band code and VCTRL unless a bench
offsets the divider), runs each in its own folder through hurdle.spice, and measures the
waveforms with hurdle.measure. Under signoff the folders lie in $SIGNOFF_DIR and the decks
include $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside it, build/run/<bench>_<corner>/.

Loads, as the level above puts them: cw_block on P0, P1, P2; cw_block and 2 fF (a stand-in
for the gates of the mux and the slip detector, or of the tspc divider) on FULL and HALF.
Each cell has a supply source of its own, so that their powers are told apart.

Start: from the operating point (every ring at its balance point, the taps' slicers at
their trip point) with a 10 ps, 200 uA kick into P0; `uic` runs start every node at 0.
Steps: at most 1 ps (gear). With a 2 ps maximum step some runs of these cells stopped at
the final time point with "timestep too small" (tt, during design); a run that stops is
a failed run.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hurdle import measure, spice  # noqa: E402

BT = [f"BT{k}" for k in range(15)]
N_CODES = 16
MAXSTEP = "1p"


class BenchError(RuntimeError):
    pass


def bt_lines(code: int, prefix: str = "bt") -> str:
    """Thermometer band code: BT0..BT(code-1) high."""
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(15))


def bt_nodes(prefix: str = "bt") -> str:
    return " ".join(f"{prefix}{k}" for k in range(15))


class Runner:
    """One bench at one corner: a folder a run, at most `jobs` ngspice runs at a time."""

    def __init__(self, bench: str, corner: str, jobs: int | None = None):
        self.corner = corner
        base = os.environ.get("SIGNOFF_DIR")
        self.work = (Path(base) if base else ROOT / "build" / "run" / f"{bench}_{corner}").resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.jobs = jobs or spice.workers(2)
        self.runs = 0

    def run(self, name: str, body: str, vectors: list[str], tstop: float, uic: bool = False) -> dict:
        wd = self.work / name
        hdr, cells = spice.prepare(wd, self.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(
            f"* {name}\n.include {hdr}\n.include {cells}\n{body}\n"
            f".option method=gear\n.tran 1p {tstop:.6e} 0 {MAXSTEP}{' uic' if uic else ''}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        spice.run(deck, wd)
        self.runs += 1
        return measure.read_wrdata(wd / f"{name}.txt")

    def map(self, fn, items):
        with ThreadPoolExecutor(self.jobs) as ex:
            return list(ex.map(fn, items))


# ---- decks ----------------------------------------------------------------------------------

LOADS = """Cp0 p0 0 {cw_block*wire*cscale}
Cp1 p1 0 {cw_block*wire*cscale}
Cp2 p2 0 {cw_block*wire*cscale}
Cfull full 0 {cw_block*wire*cscale + 2f}
Chalf half 0 {cw_block*wire*cscale + 2f}
"""


def pair_body(code: int, vctl: float, code_i: int | None = None, vctl_i: float | None = None,
              kick: bool = True, inj: str = "p0 p2 p1") -> str:
    """vco driving ilfd, each on its own supply; the divider on its own code and VCTRL if
    given; inj: the vco nodes on INJ0, INJ1, INJ2 (the core's order unless given)."""
    code_i = code if code_i is None else code_i
    vctl_i = vctl if vctl_i is None else vctl_i
    return f"""Vddo vddo 0 {{vdd}}
Vddi vddi 0 {{vdd}}
Vctl vctrl 0 {vctl:.6f}
Vctli vctrli 0 {vctl_i:.6f}
{bt_lines(code, 'bt')}
{bt_lines(code_i, 'bi')}
xvco vddo 0 vctrl {bt_nodes('bt')} p0 p1 p2 full vco
xilfd vddi 0 vctrli {bt_nodes('bi')} {inj} half ilfd
{LOADS}{'Ikick 0 p0 PULSE(0 200u 5p 5p 5p 10p 1)' if kick else ''}
"""


def ilfd_free_body(code: int, vctl: float, vinj: str) -> str:
    """The divider alone, its injection gates held at vinj (an expression of vdd)."""
    return f"""Vddi vddi 0 {{vdd}}
Vctli vctrli 0 {vctl:.6f}
Vinj inj 0 {{{vinj}}}
{bt_lines(code, 'bi')}
xilfd vddi 0 vctrli {bt_nodes('bi')} inj inj inj half ilfd
Chalf half 0 {{cw_block*wire*cscale + 2f}}
Ikick 0 xilfd.n0 PULSE(0 200u 5p 5p 5p 10p 1)
"""


# ---- measurements ---------------------------------------------------------------------------

def last_cycles(e: np.ndarray, n: int, t_skip: float, what: str) -> np.ndarray:
    """The last n cycles (n + 1 rising edges) after t_skip; fails if there are fewer."""
    e = e[e > t_skip]
    if len(e) < n + 1:
        raise BenchError(f"{what}: {len(e)} rising edges after {t_skip * 1e9:.2f} ns, {n + 1} needed")
    return e[-(n + 1):]


def osc_figures(w: dict, vdd: float, n: int = 10, t_skip: float = 1.5e-9) -> dict:
    """FULL's frequency, duty and the two supplies' power over FULL's last n cycles;
    HALF's frequency over the same span."""
    t = w["time"]
    ef = last_cycles(measure.edges(t, w["v(full)"], vdd / 2), n, t_skip, "FULL")
    t0, t1 = ef[0], ef[-1]
    eh = measure.edges(t, w["v(half)"], vdd / 2)
    eh = eh[(eh >= t0) & (eh <= t1)]
    return dict(
        f=measure.frequency(ef),
        duty=measure.duty(t, w["v(full)"], vdd / 2, t0, t1),
        p_vco=measure.mean_power(t, w["i(vddo)"], vdd, t0, t1),
        p_ilfd=measure.mean_power(t, w["i(vddi)"], vdd, t0, t1),
        f_half=measure.frequency(eh),
    )


PAIR_VECTORS = ["v(full)", "v(half)", "i(vddo)", "i(vddi)"]


def divider_lock(t: np.ndarray, full: np.ndarray, half: np.ndarray, vdd: float,
                 n_out: int = 20, ratio_tol: float = 1e-3, drift_tol: float = 0.01) -> dict:
    """The specification's lock of the divider: over the last n_out output (HALF) cycles, the
    output period equal to twice the input's (within ratio_tol; count_ratio is the number of
    FULL cycles in those n_out HALF cycles over n_out) and the phase of HALF's rising
    edges against FULL's rising edges drifting less than drift_tol of an output cycle
    (largest minus smallest phase). Also the lock time: the first HALF edge from which every
    later edge's phase stays within drift_tol of the final mean phase."""
    ef = measure.edges(t, full, vdd / 2)
    eh = measure.edges(t, half, vdd / 2)
    if len(ef) < 3:
        raise BenchError(f"FULL has {len(ef)} rising edges")
    eh = eh[(eh > ef[0]) & (eh < ef[-1])]
    if len(eh) < n_out + 1:
        raise BenchError(f"HALF has {len(eh)} rising edges inside FULL's span, {n_out + 1} needed")
    k = np.searchsorted(ef, eh) - 1
    ph = (eh - ef[k]) / (ef[k + 1] - ef[k])            # in input cycles, 0..1
    ph = np.unwrap(ph * 2 * np.pi) / (2 * np.pi) / 2    # in output cycles, unwrapped
    win = slice(len(eh) - n_out - 1, len(eh))
    e_w = eh[win]
    f_w = ef[(ef >= e_w[0]) & (ef <= e_w[-1])]
    ratio = (e_w[-1] - e_w[0]) / n_out / ((f_w[-1] - f_w[0]) / (len(f_w) - 1))
    count = np.count_nonzero((ef >= e_w[0]) & (ef < e_w[-1])) / n_out
    drift = float(ph[win].max() - ph[win].min())
    final = float(np.mean(ph[win]))
    bad = np.nonzero(np.abs(ph - final) > drift_tol)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    locked = abs(ratio - 2) <= 2 * ratio_tol and drift < drift_tol
    return dict(locked=bool(locked), ratio=float(ratio), count_ratio=float(count), drift=drift,
                lock_time=float(eh[first]) if locked and first < len(eh) else float("nan"),
                lock_edges=int(first), window=(float(e_w[0]), float(e_w[-1])),
                f_full=float((len(f_w) - 1) / (f_w[-1] - f_w[0])))


def six_ghz_setting(f_of, vdd: float, codes: list[int], target: float = 6.0e9) -> tuple[int, float, float]:
    """Band code whose frequency at VREF is nearest the target (by ratio), then VCTRL for the
    target by secant steps from VREF; f_of(code, vctl) returns Hz."""
    vref = vdd / 2
    fr = dict(zip(codes, [f_of(c, vref) for c in codes]))
    code = min(fr, key=lambda c: abs(np.log(fr[c] / target)))
    if code == codes[0] and fr[code] < target or code == codes[-1] and fr[code] > target:
        raise BenchError(f"{target / 1e9:.2f} GHz is not bracketed by codes {codes} at VREF: {fr}")
    v0, f0 = vref, fr[code]
    v1 = vref + 0.05 * vdd * (1 if target > f0 else -1)
    f1 = f_of(code, v1)
    for _ in range(4):
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        v2 = float(min(max(v2, 0.2 * vdd), 0.8 * vdd))
        f2 = f_of(code, v2)
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f1 / target - 1) < 5e-4:
            break
    return code, v1, f1


def start(bench: str, doc: str, argv=None):
    """A unit bench's common start: --corner and --jobs, its Runner, and its start time."""
    import argparse
    import time
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=spice.workers(2))
    args = ap.parse_args(argv)
    return args, Runner(bench, args.corner, args.jobs), time.time()


def finish(r: Runner, t_start: float) -> int:
    """Prints a bench's run count and wall time (DR-10) and returns its exit code."""
    import time
    print(f"runs = {r.runs}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    return 0


def cli(main) -> None:
    """Runs a bench's main and exits non-zero when a simulation or a measurement fails."""
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, ValueError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# divider_mm.py  Divider window under threshold mismatch, 16 draws
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import numpy as np  # noqa: E402

import divider as dv  # noqa: E402
import divider_meas as dm  # noqa: E402
from hurdle import spice  # noqa: E402

# ---- settings -----------------------------------------------------------------------------

# draw name and its seed; every draw uses its own generator
SEEDS = {f"mm{k:02d}": 7100 + k for k in range(16)}
OFFSET = 0.05                      # input offset each side, share of f_vco
VCTRL = 0.5                        # of VDD: the control window's middle
CELL = "ilfd"                      # the cell whose devices get the offsets
GROUP = 4                          # band codes a run
MOST_JOBS = 2                      # ngspice runs at a time at most


class BenchError(RuntimeError):
    pass


# ---- mismatch -----------------------------------------------------------------------------

def subckt(cells: str, name: str) -> list[str]:
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in cells.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    out, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == name:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return out
    raise BenchError(f"no subcircuit {name} in the cells")


def device_sizes(lines: list[str]) -> list[tuple[str, int, int]]:
    """Name, fins and copies of each transistor (N device) of a subcircuit."""
    out = []
    for line in lines:
        if not line[:1].upper() == "N":
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
        mult = re.search(r"\bm\s*=\s*(\d+)", line, re.I)
        if not fins:
            raise BenchError(f"no nfin on device line: {line}")
        out.append((line.split()[0], int(fins.group(1)), int(mult.group(1)) if mult else 1))
    if not out:
        raise BenchError("no transistors in the subcircuit")
    return out


def draw(seed: int, sizes: list[tuple[str, int, int]], sigvt1: float) -> dict[str, float]:
    """Each device's threshold offset (V): normal, sigma sigvt1 / sqrt(nfin m)."""
    rng = np.random.default_rng(seed)
    z = rng.standard_normal(len(sizes))
    return {n: float(sigvt1 / np.sqrt(f * m) * x) for (n, f, m), x in zip(sizes, z)}


def mismatched(lines: list[str], new_name: str, offsets: dict[str, float]) -> str:
    """The subcircuit under a new name, each transistor with its DELVTRAND."""
    out = []
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt "):
            parts = line.split()
            parts[1] = new_name
            line = " ".join(parts)
        elif line[:1].upper() == "N":
            line = f"{line} delvtrand={offsets[line.split()[0]]:.6e}"
        out.append(line)
    return "\n".join(out) + "\n"


# ---- one-device check ---------------------------------------------------------------------

def delvtrand_check(b: dv.Bench) -> tuple[float, float]:
    """Drain current of one 1-fin nmos_rvt at VGS = VDS = VDD/2 with DELVTRAND = +25 mV and
    -25 mV over the same device without it: away from 1 when the instance parameter moves
    the device."""
    body = """Vg g 0 {vdd/2}
Vd0 d0 0 {vdd/2}
N0 d0 g 0 0 nmos_rvt l=20n nfin=1 m=1
Vdp dp 0 {vdd/2}
Np dp g 0 0 nmos_rvt l=20n nfin=1 m=1 delvtrand=0.025
Vdm dm 0 {vdd/2}
Nm dm g 0 0 nmos_rvt l=20n nfin=1 m=1 delvtrand=-0.025
"""
    wd = b.work / "delvtrand_check"
    hdr, cells = spice.prepare(wd, b.corner)
    deck = wd / "delvtrand_check.sp"
    deck.write_text(f"* delvtrand check\n.include {hdr}\n.include {cells}\n{body}"
                    ".control\nop\nlet idnom = -i(vd0)\nlet idplus = -i(vdp)\nlet idminus = -i(vdm)\n"
                    "print idnom idplus idminus\n.endc\n.end\n")
    fig = spice.figures(spice.run(deck, wd))
    if not {"idnom", "idplus", "idminus"} <= set(fig) or fig["idnom"] <= 0:
        raise BenchError("delvtrand check: no drain currents in the log")
    return fig["idplus"] / fig["idnom"], fig["idminus"] / fig["idnom"]


# ---- the bench ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="divider window under threshold mismatch")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("DIVIDER_MM_JOBS", "0")),
                    help=f"ngspice runs at a time (at most {MOST_JOBS}; default from the cores "
                         "present, or DIVIDER_MM_JOBS)")
    ap.add_argument("--draws", default="", help="draw names (default all)")
    args = ap.parse_args(argv)
    t_start = time.time()
    b = dv.Bench(args.corner, min(args.jobs or spice.workers(MOST_JOBS), MOST_JOBS))
    if not os.environ.get("SIGNOFF_DIR"):
        b.work = b.work.parent / f"divider_mm_{args.corner}"
        b.work.mkdir(parents=True, exist_ok=True)
    sigvt1 = float(os.environ.get("SIGNOFF_SIGVT1") or spice.corner(args.corner)["params"]["sigvt1"])
    names = args.draws.split(",") if args.draws else list(SEEDS)

    plus, minus = delvtrand_check(b)
    print(f"delvtrand_plus25mv_id_ratio = {plus:.4f}")
    print(f"delvtrand_minus25mv_id_ratio = {minus:.4f}")
    if abs(plus - 1) < 0.05 or abs(minus - 1) < 0.05 or (plus - 1) * (minus - 1) >= 0:
        raise BenchError(f"DELVTRAND of +-25 mV moved the drain current by {plus:.4f} and {minus:.4f}")

    # the ring without mismatch, once: every band at the control window's middle
    recs: dict = {}
    for r in b.map(lambda c: dv.record(b, c, (VCTRL,)), dv.CODES):
        recs.update(r)
    _, cells = spice.prepare(b.work / "cells", args.corner)
    lines = subckt(cells.read_text(), CELL)
    sizes = device_sizes(lines)
    print(f"devices_with_offsets = {len(sizes)}")
    print(f"sigvt1_mv = {sigvt1 * 1e3:g}")

    # every band at both sides, four neighbouring bands a run (each run's step ceiling is
    # set by its fastest input), up the codes, each side after the other
    groups = [dv.CODES[k:k + GROUP] for k in range(0, len(dv.CODES), GROUP)]
    jobs = []
    for name in names:
        offsets = draw(SEEDS[name], sizes, sigvt1)
        (b.work / f"{name}_delvtrand.txt").write_text("".join(f"{n} {v:.6e}\n" for n, v in offsets.items()))
        extra = mismatched(lines, f"{CELL}_{name}", offsets)
        for g in groups:
            conds = []
            for c in g:
                conds += [(c, VCTRL, s) for s in ((1, -1) if c % 2 == 0 else (-1, 1))]
            jobs.append((name, g[0], conds, extra))

    def one(job):
        name, c0, conds, extra = job
        return dv.chain_run(b, f"mm_{name}_c{c0:02d}", conds, recs, OFFSET, cell=f"{CELL}_{name}",
                            cells_extra=extra)

    results = b.map(one, jobs)
    out = {name: {} for name in names}
    for (name, *_), res in zip(jobs, results):
        out[name].update(res)
    worst = []
    for name in names:
        offsets = draw(SEEDS[name], sizes, sigvt1)
        res = out[name]
        locked = {k[:2] + (k[2] * 100,): r["locked"] for k, r in res.items()}
        pct = dm.window_pct(locked, [OFFSET * 100])
        worst.append(pct)
        print(f"seed_{name} = {SEEDS[name]}")
        print(f"delvtrand_max_mv_{name} = {max(abs(v) for v in offsets.values()) * 1e3:.2f}")
        print(f"locked_{name} = {sum(locked.values())}")
        print(f"drift_max_{name} = {max(r['drift'] for r in res.values()):.5f}")
        for k, r in sorted(res.items()):
            if not r["locked"]:
                print(f"unlocked_{name}_c{k[0]:02d}_{'p' if k[2] > 0 else 'm'} = {r['drift']:.5f}")
        print(f"window_pct = {pct:g}")
    print(f"window_pct_worst = {min(worst):g}")
    print(f"draws_failed = {sum(1 for x in worst if x < OFFSET * 100)}")

    # HALF's load capacitances at this corner
    if b.caps:
        print(f"c_half_loads_ff = {b.caps['core'] * 1e15:.4f}")
        print(f"c_half_slip_gates_ff = {b.caps['gates'] * 1e15:.4f}")

    cpu = b.cpu_s
    print(f"runs = {b.runs}")
    for kind, (n, c, ns) in sorted(b.kinds.items()):
        print(f"runs_{kind} = {n}")
        print(f"cpu_s_{kind} = {c:.0f}")
        print(f"sim_ns_{kind} = {ns:.1f}")
    for name in b.retries:
        print(f"note: {name} stopped with 'timestep too small' and ran again at a smaller step ceiling (half, then a quarter)")
    print(f"sim_ns = {b.sim_ns:.1f}")
    print(f"cpu_core_s = {cpu:.0f}")
    print(f"cpu_core_min = {cpu / 60:.1f}")
    print(f"workers = {b.jobs}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


def cli() -> None:
    try:
        sys.exit(main())
    except (BenchError, dv.BenchError, spice.SpiceError, ValueError, KeyError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli()

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# duty_mm.py  Duty-cycle sensor under threshold mismatch, 16 draws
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
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import divider_mm as mm  # noqa: E402
import duty  # noqa: E402
from hurdle import spice  # noqa: E402

# ---- settings -----------------------------------------------------------------------------

# draw name and its seed; every draw uses its own generator
SEEDS     = {f"dm{k:02d}": 7300 + k for k in range(16)}
DUTIES    = (45, 55)                # the band's edges, where a wrong reading moves the flag
CELL      = "duty"                  # the cell whose devices get the offsets
LIMIT     = 1.5                     # points: duty_reading's limit, which duty_mismatch keeps
MOST_JOBS = 8                       # ngspice runs at a time at most, one thread each

# the sensor's devices by part, for draws confined to one part (--part)
PARTS = {
    "input":      ("NenP", "NenN", "Ni1p", "Ni1n", "Ni2p", "Ni2n", "NtP", "NtN"),
    "divider":    ("NdP", "NdN"),
    "comparator": ("Nten", "Ntail", "NinX", "NinM", "NlnP", "NlnM", "NlpP", "NlpM",
                   "NrOP", "NrOM", "NrDP", "NrDM"),
    "chopper":    ("Nc1p", "Nc1n", "Nc2p", "Nc2n", "NgXn", "NgXp", "NgMn", "NgMp", "NsXn",
                   "NsXp", "NsMn", "NsMp", "NoPn", "NoPp", "NoMn", "NoMp", "NxPn", "NxPp",
                   "NxMn", "NxMp"),
    "latch":      ("Nq1p", "Nq2p", "Nq1n", "Nq2n", "Nr1p", "Nr2p", "Nr1n", "Nr2n", "Nf1p",
                   "Nf2p", "Nf1n", "Nf2n", "NoP", "NoN"),
}


# ---- the bench ----------------------------------------------------------------------------

def spread(errors: dict[str, dict[int, float]]) -> dict[int, tuple[float, float]]:
    """Mean and sample standard deviation of the signed error at each duty over the draws."""
    out = {}
    for d in DUTIES:
        x = np.array([e[d] for e in errors.values()])
        out[d] = (float(x.mean()), float(x.std(ddof=1)) if len(x) > 1 else 0.0)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="duty-cycle sensor under threshold mismatch")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--draws", default="", help="draw names (default all)")
    ap.add_argument("--part", default="", choices=("",) + tuple(PARTS),
                    help="keep each draw's offsets on this part's devices alone")
    ap.add_argument("--jobs", type=int, default=0,
                    help="ngspice runs at a time (default a quarter of the cores present)")
    args = ap.parse_args(argv)
    t_start = time.time()
    names = args.draws.split(",") if args.draws else list(SEEDS)
    sigvt1 = float(os.environ.get("SIGNOFF_SIGVT1") or spice.corner(args.corner)["params"]["sigvt1"])
    window = duty.logic_constants()["WINDOW"]
    jobs = min(args.jobs, MOST_JOBS) if args.jobs > 0 else spice.workers(MOST_JOBS)
    r = duty.Runs(args.corner, f"mm_{args.part}" if args.part else "mm")

    # the instance parameter moves a device
    plus, minus = mm.delvtrand_check(r)
    print(f"delvtrand_plus25mv_id_ratio = {plus:.4f}")
    print(f"delvtrand_minus25mv_id_ratio = {minus:.4f}")
    if abs(plus - 1) < 0.05 or abs(minus - 1) < 0.05 or (plus - 1) * (minus - 1) >= 0:
        raise duty.BenchError(f"DELVTRAND of +-25 mV moved the drain current by {plus:.4f} and {minus:.4f}")

    # the sensor's devices and their draws
    _, cells = spice.prepare(r.work / "cells", args.corner)
    lines = mm.subckt(cells.read_text(), CELL)
    sizes = mm.device_sizes(lines)
    print(f"devices_with_offsets = {len(sizes)}")
    print(f"sigvt1_mv = {sigvt1 * 1e3:g}")
    parted = sorted(d for ds in PARTS.values() for d in ds)
    if parted != sorted(n for n, _, _ in sizes):
        raise duty.BenchError("the parts do not name each of the sensor's devices once")
    if args.part:
        print(f"part = {args.part}")
    extras = {}
    for name in names:
        offsets = mm.draw(SEEDS[name], sizes, sigvt1)
        if args.part:
            offsets = {n: v if n in PARTS[args.part] else 0.0 for n, v in offsets.items()}
        (r.work / f"{name}_delvtrand.txt").write_text("".join(f"{n} {v:.6e}\n" for n, v in offsets.items()))
        extras[name] = mm.mismatched(lines, f"{CELL}_{name}", offsets)

    # the buffer's widening and the true duty cycles, without mismatch: the draws are the
    # sensor's alone, and its 2-fin input barely loads CLKOUT
    highs = source_highs(r, DUTIES)

    # every draw at both duty cycles
    with ThreadPoolExecutor(jobs) as ex:
        trues = {d: ex.submit(r.true_duty, f"true_{d}", highs[d]) for d in DUTIES}
        reads = {(n, d): ex.submit(r.reading, d, highs[d], window, f"{n}_", f"{CELL}_{n}", extras[n])
                 for n in names for d in DUTIES}
        true = {d: f.result() for d, f in trues.items()}
        got = {k: f.result() for k, f in reads.items()}

    print(f"window_cycles = {window}")
    errors = {n: {} for n in names}
    for d in DUTIES:
        print(f"true_pct_{d} = {100 * true[d]:.3f}")
    for n in names:
        print(f"seed_{n} = {SEEDS[n]}")
        for d in DUTIES:
            reading = 100 * got[(n, d)]["ones"] / window
            errors[n][d] = reading - 100 * true[d]
            print(f"reading_pct_{n}_{d} = {reading:.3f}")
        print(f"error_pct_{n} = {max(abs(e) for e in errors[n].values()):.3f}")
    for d, (mean, sd) in spread(errors).items():
        print(f"error_mean_pct_{d} = {mean:.3f}")
        print(f"error_sigma_pct_{d} = {sd:.3f}")
    worst = max(abs(e) for es in errors.values() for e in es.values())
    print(f"error_pct = {worst:.3f}")
    print(f"draws_failed = {sum(1 for es in errors.values() if max(map(abs, es.values())) > LIMIT)}")
    print_cost(r, jobs, t_start)
    return 0


def source_highs(r: duty.Runs, duties) -> dict[int, float]:
    """The ideal source's high time for each duty cycle at CLK, from this run's own measure
    of the buffer's widening of a 50 % pulse."""
    d50 = r.true_duty("buffer_shift", 0.5 * duty.T_CLK)
    shift = (d50 - 0.5) * duty.T_CLK
    print(f"buffer_shift_ps = {shift * 1e12:.3f}")
    return {d: duty.source_high(d, shift) for d in duties}


def print_cost(r: duty.Runs, jobs: int, t_start: float) -> None:
    """The runs' retries, count, CPU and wall time, as the sensor's benches outside CI end."""
    print(f"step_retries = {r.retries}")
    print(f"spice_runs = {r.runs}")
    print(f"cpu_s = {r.cpu_s:.0f}")
    print(f"workers = {jobs}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, duty.BenchError, mm.BenchError, RuntimeError, ValueError) as err:
        print(f"duty_mm bench failed: {err}", file=sys.stderr)
        sys.exit(1)

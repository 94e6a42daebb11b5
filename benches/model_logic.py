#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_logic.py  Model with logic: lock time and watchdog at one corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import random
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
from hurdle import spice  # noqa: E402

MULTS  = [8, 9, 10, 11, 12]
STATES = {1: "BYPASS", 2: "SEARCH", 3: "ACQUIRE", 4: "LOCKED"}

# losses before the first count and across one FB period (tests/logic/scenarios.py)
RESET_NS      = [8, 24]
SPREAD_STATES = [1, 2]
SPREAD        = 8

# losses after each band load of the search (0 to 4) and the entry to acquisition (5), every
# 5 ns from 0 to 60 ns after the change
CHANGES       = list(range(6))
CHANGE_NS     = list(range(0, 61, 5))

# seeded random losses from reset's release to 0.5 us after lock, spread over M and level
RANDOM_SEED   = 20270104
RANDOM_CASES  = 100
AFTER_LOCK_NS = 500

WORKERS_MOST  = 4
GROUPS_AFTER_LOCK = "lost lost_after_reset lost_after_override lost_spread lost_after_change " \
                    "lost_at_random lost_after_far_override lost_after_slowest_override"

# Run only when named (make override-entry): losses every 5 ns over the first 60 ns of the
# acquisition on the slowest override taken, outside CI's budget.
GROUPS_NAMED = "lost_after_override_entry"

# overrides: far codes at M = 12 right after reset, and the slowest taken (model_cases.py)
FAR_CODES     = [15, 12, 9]


# ------------------------------------------------------------------------------------------
# Workers: each its own run folder and build, every n-th case
# ------------------------------------------------------------------------------------------
def run_share(workdir: Path, env: dict[str, str],
              rtl: Path | None = None) -> tuple[dict[str, bool], list[dict]]:
    """Runs one worker's share of the cases; its outcomes and figures."""
    results = workdir / "figures.jsonl"
    results.unlink(missing_ok=True)
    env = dict(env, HURDLE_RESULTS=str(results))
    xml = logic.run_cases(workdir, "model_cases", env=env, rtl_dir=rtl)
    got = logic.outcomes(xml)
    figures = [json.loads(line) for line in results.read_text().splitlines()] \
        if results.exists() else []
    return got, figures


def run_all(workdir: Path, env: dict[str, str], jobs: int,
            rtl: Path | None = None) -> tuple[dict, list]:
    """The cases split over jobs workers; their outcomes and figures."""
    got, figures = {}, []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_share, workdir / f"worker{k}",
                            dict(env, HURDLE_SHARD=f"{k} {jobs}"), rtl) for k in range(jobs)]
        for run in runs:
            g, f = run.result()
            got.update(g)
            figures += f
    return got, figures


def random_losses(locks: dict[int, float], mults: list[int]) -> list[list]:
    """Seeded instants after reset's release, up to 0.5 us after each M's lock: index, M,
    stuck level and delay in ns."""
    rng = random.Random(RANDOM_SEED)
    cases = []
    for k in range(RANDOM_CASES):
        m = mults[k % len(mults)]
        stuck = (k // len(mults)) % 2
        span = locks[m] * 1e3 + AFTER_LOCK_NS
        cases.append([k, m, stuck, round(rng.uniform(0.0, span), 1)])
    return cases


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="closed loop of the logic and the loop model")
    ap.add_argument("--params", type=Path, required=True, help="Params JSON of the corner")
    ap.add_argument("--out", type=Path, default=None, help="run folder")
    ap.add_argument("--mult", type=int, action="append", help="M values (default 8..12)")
    ap.add_argument("--groups", default="", help="only these case groups (model_cases.py)")
    ap.add_argument("--rtl", type=Path, default=None, help="RTL folder (default rtl/)")
    ap.add_argument("--jobs", type=int, default=spice.workers(WORKERS_MOST),
                    help="worker processes (default: a quarter of the cores, at most 4)")
    args = ap.parse_args(argv)

    t0 = time.time()
    base = Path(os.environ["SIGNOFF_DIR"]) / "model_logic" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "run" / "model_logic"
    workdir = (args.out or base).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = args.params.resolve()
    if not params.is_file():
        print(f"model_logic: no parameter file {params}")
        return 1
    mults = args.mult or MULTS
    groups = set(args.groups.split()) if args.groups else None
    wanted = lambda g: g in groups if groups else g in GROUPS_AFTER_LOCK.split()  # noqa: E731

    env = {"HURDLE_PARAMS": str(params), "HURDLE_MULTS": " ".join(str(m) for m in mults)}
    try:
        # cold starts first: their lock times bound the random instants
        rtl = args.rtl.resolve() if args.rtl else None
        got, figures = run_all(workdir / "cold", dict(env, HURDLE_GROUPS="cold"), args.jobs, rtl)
        locks = {f["m"]: f["lock_us"] for f in figures if f["kind"] == "lock"}
        randoms = random_losses(locks, mults) if set(locks) == set(mults) else []
        later = [g for g in (GROUPS_AFTER_LOCK + " " + GROUPS_NAMED).split() if wanted(g)]
        if later:
            g2, f2 = run_all(workdir / "losses",
                             dict(env, HURDLE_GROUPS=" ".join(later),
                                  HURDLE_RANDOM=json.dumps(randoms)), args.jobs, rtl)
            got.update(g2)
            figures += f2
    except (Exception, SystemExit) as e:
        print(f"model_logic: could not run ({type(e).__name__}: {e})")
        return 1

    dogs = {(f["m"], f["state"], f["stuck"]): f["periods"]
            for f in figures if f["kind"] == "watchdog"}
    resets = {(f["m"], f["delay_ns"], f["stuck"]): f["periods"]
              for f in figures if f["kind"] == "watchdog_reset"}
    overrides = {(f["m"], f["at_load"], f["stuck"]): f["periods"]
                 for f in figures if f["kind"] == "watchdog_override"}
    spreads = {(f["m"], f["state"], f["eighth"], f["stuck"]): f["periods"]
               for f in figures if f["kind"] == "watchdog_spread"}
    changes = {(f["m"], f["change"], f["delay_ns"], f["stuck"]): f
               for f in figures if f["kind"] == "watchdog_change"}
    drawn = {f["index"]: f for f in figures if f["kind"] == "watchdog_random"}
    fars = {(f["m"], f["code"], f["stuck"]): f
            for f in figures if f["kind"] == "watchdog_far_override"}
    slowest = {(f["m"], f["locked"], f["stuck"]): f
               for f in figures if f["kind"] == "watchdog_slowest_override"}
    entries = {(f["m"], f["delay_ns"], f["stuck"]): f
               for f in figures if f["kind"] == "watchdog_override_entry"}

    # every case must finish with its figure
    missing = [m for m in mults if m not in locks]
    if wanted("lost"):
        missing += [k for k in ((m, s, v) for m in mults for s in STATES for v in (1, 0))
                    if k not in dogs]
    if wanted("lost_after_reset"):
        missing += [k for k in ((m, d, v) for m in mults for d in RESET_NS for v in (1, 0))
                    if k not in resets]
    if wanted("lost_after_override"):
        missing += [k for k in ((m, a, v) for m in mults for a in (0, 1) for v in (1, 0))
                    if k not in overrides]
    if wanted("lost_spread"):
        missing += [k for k in ((m, s, e, v) for m in mults for s in SPREAD_STATES
                                for e in range(SPREAD) for v in (1, 0)) if k not in spreads]
    if wanted("lost_after_change"):
        missing += [k for k in ((m, c, d, v) for m in mults for c in CHANGES
                                for d in CHANGE_NS for v in (1, 0)) if k not in changes]
    if wanted("lost_at_random"):
        missing += [("random", k) for k in range(RANDOM_CASES) if k not in drawn]
    if wanted("lost_after_far_override"):
        missing += [k for k in ((12, c, v) for c in FAR_CODES for v in (1, 0) if 12 in mults)
                    if k not in fars]
    if wanted("lost_after_slowest_override"):
        missing += [k for k in ((m, w, v) for m in (8, 12) if m in mults for w in (0, 1)
                                for v in (1, 0)) if k not in slowest]
    if wanted("lost_after_override_entry"):
        missing += [k for k in ((m, d, v) for m in (8, 12) if m in mults for d in CHANGE_NS
                                for v in (1, 0)) if k not in entries]
    failed = [name for name, ok in got.items() if not ok]

    for m in mults:
        if m in locks:
            print(f"lock_us_m = {m}")
            print(f"lock_us = {locks[m]:.4f}")
    for m in mults:
        for s in STATES:
            for v in (1, 0):
                if (m, s, v) in dogs:
                    print(f"watchdog_m = {m}")
                    print(f"watchdog_state = {s}")
                    print(f"watchdog_stuck_high = {v}")
                    print(f"watchdog_periods = {dogs[(m, s, v)]:.3f}")

    # before the first count: after reset's release and after an override
    for (m, d, v), periods in sorted(resets.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_after_reset_ns = {d}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {periods:.3f}")
    for (m, a, v), periods in sorted(overrides.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_after_override_load = {a}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {periods:.3f}")

    # across one FB period of BYPASS and of SEARCH
    for (m, s, e, v), periods in sorted(spreads.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_state = {s}")
        print(f"watchdog_eighth = {e}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {periods:.3f}")

    # after each band load of the search (0 to 4) and the entry to acquisition (5)
    for (m, c, d, v), f in sorted(changes.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_change = {c}")
        print(f"watchdog_change_code = {f['code']}")
        print(f"watchdog_change_ns = {d}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {f['periods']:.3f}")

    # seeded random instants
    if randoms and wanted("lost_at_random"):
        print(f"# random losses: seed {RANDOM_SEED}, {len(randoms)} instants from reset's "
              f"release to {AFTER_LOCK_NS} ns after lock")
        print(f"watchdog_random_seed = {RANDOM_SEED}")
    for k, f in sorted(drawn.items()):
        print(f"watchdog_m = {f['m']}")
        print(f"watchdog_random_ns = {f['delay_ns']:.1f}")
        print(f"watchdog_state = {f['state']}")
        print(f"watchdog_stuck_high = {f['stuck']}")
        print(f"watchdog_periods = {f['periods']:.3f}")

    # overrides: far codes right after reset (refused, or flagged), and the slowest taken
    for (m, c, v), f in sorted(fars.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_far_override_code = {c}")
        print(f"watchdog_stuck_high = {v}")
        if f["refused"]:
            print("watchdog_override_refused = 1")
        else:
            print(f"watchdog_periods = {f['periods']:.3f}")
    for (m, w, v), f in sorted(slowest.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_slowest_override_locked = {w}")
        print(f"watchdog_slowest_override_code = {f['code']}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {f['periods']:.3f}")
    for (m, d, v), f in sorted(entries.items()):
        print(f"watchdog_m = {m}")
        print(f"watchdog_slowest_override_code = {f['code']}")
        print(f"watchdog_override_entry_ns = {d}")
        print(f"watchdog_stuck_high = {v}")
        print(f"watchdog_periods = {f['periods']:.3f}")

    # the worst case, and where it came from
    every = [(p, f"N = {2 * m}, state {STATES[s]}, stuck {v}") for (m, s, v), p in dogs.items()]
    every += [(p, f"N = {2 * m}, {d} ns after reset, stuck {v}")
              for (m, d, v), p in resets.items()]
    every += [(p, f"N = {2 * m}, override {'band load' if a else 'BYPASS entry'}, stuck {v}")
              for (m, a, v), p in overrides.items()]
    every += [(p, f"N = {2 * m}, {STATES[s]} eighth {e}, stuck {v}")
              for (m, s, e, v), p in spreads.items()]
    every += [(f["periods"], f"N = {2 * m}, {d} ns after "
               f"{'the entry to acquisition' if c == 5 else f'search band load {c}'} "
               f"(code {f['code']}, M = {f['mult']}), stuck {v}")
              for (m, c, d, v), f in changes.items()]
    every += [(f["periods"], f"N = {2 * f['m']}, random {k} at {f['delay_ns']:.1f} ns "
               f"({STATES.get(f['state'], f['state'])}), stuck {f['stuck']}")
              for k, f in drawn.items()]
    every += [(f["periods"], f"N = {2 * m}, far override of band {c}, stuck {v}")
              for (m, c, v), f in fars.items() if not f["refused"]]
    every += [(f["periods"], f"N = {2 * m}, slowest override taken, band {f['code']} "
               f"{'once locked' if w else 'after reset'}, stuck {v}")
              for (m, w, v), f in slowest.items()]
    every += [(f["periods"], f"N = {2 * m}, {d} ns into the acquisition on the slowest "
               f"override taken, band {f['code']}, stuck {v}")
              for (m, d, v), f in entries.items()]
    if every:
        worst = max(every)
        over = sum(1 for p, _ in every if p > 4.0)
        print(f"# watchdog worst: {worst[0]:.3f} periods, {worst[1]}; {over} of {len(every)} "
              f"cases over 4")
        print(f"watchdog_worst_periods = {worst[0]:.3f}")
    print(f"model_logic_cases = {len(got)}")
    print(f"model_logic_workers = {args.jobs}")
    print(f"model_logic_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"model_logic_runtime_s = {time.time() - t0:.0f}")
    if missing or failed:
        print(f"model_logic: cases that did not finish: {failed or missing}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

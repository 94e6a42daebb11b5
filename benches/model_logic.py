#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_logic.py  Model with logic: lock time and watchdog at one corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

MULTS  = [8, 9, 10, 11, 12]
STATES = {1: "BYPASS", 2: "SEARCH", 3: "ACQUIRE", 4: "LOCKED"}

# losses before the first count and across one FB period (tests/logic/scenarios.py)
RESET_NS      = [8, 24]
SPREAD_STATES = [1, 2]
SPREAD        = 8


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="closed loop of the logic and the loop model")
    ap.add_argument("--params", type=Path, required=True, help="Params JSON of the corner")
    ap.add_argument("--out", type=Path, default=None, help="run folder")
    ap.add_argument("--mult", type=int, action="append", help="M values (default 8..12)")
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
    results = workdir / "figures.jsonl"
    results.unlink(missing_ok=True)

    env = {"HURDLE_PARAMS": str(params), "HURDLE_RESULTS": str(results),
           "HURDLE_MULTS": " ".join(str(m) for m in mults)}
    try:
        xml = logic.run_cases(workdir, "model_cases", env=env)
        got = logic.outcomes(xml)
    except (Exception, SystemExit) as e:
        print(f"model_logic: could not run ({type(e).__name__}: {e})")
        return 1

    figures = [json.loads(line) for line in results.read_text().splitlines()] \
        if results.exists() else []
    locks = {f["m"]: f["lock_us"] for f in figures if f["kind"] == "lock"}
    dogs = {(f["m"], f["state"], f["stuck"]): f["periods"]
            for f in figures if f["kind"] == "watchdog"}
    resets = {(f["m"], f["delay_ns"], f["stuck"]): f["periods"]
              for f in figures if f["kind"] == "watchdog_reset"}
    overrides = {(f["m"], f["at_load"], f["stuck"]): f["periods"]
                 for f in figures if f["kind"] == "watchdog_override"}
    spreads = {(f["m"], f["state"], f["eighth"], f["stuck"]): f["periods"]
               for f in figures if f["kind"] == "watchdog_spread"}

    # every case must finish with its figure
    missing = [m for m in mults if m not in locks]
    missing += [k for k in ((m, s, v) for m in mults for s in STATES for v in (1, 0))
                if k not in dogs]
    missing += [k for k in ((m, d, v) for m in mults for d in RESET_NS for v in (1, 0))
                if k not in resets]
    missing += [k for k in ((m, a, v) for m in mults for a in (0, 1) for v in (1, 0))
                if k not in overrides]
    missing += [k for k in ((m, s, e, v) for m in mults for s in SPREAD_STATES
                            for e in range(SPREAD) for v in (1, 0)) if k not in spreads]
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
    every = list(dogs.values()) + list(resets.values()) + list(overrides.values()) + \
        list(spreads.values())
    if every:
        print(f"watchdog_worst_periods = {max(every):.3f}")
    print(f"model_logic_runtime_s = {time.time() - t0:.0f}")
    if missing or failed:
        print(f"model_logic: cases that did not finish: {failed or missing}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# logic.py  Logic bench: the control logic's cocotb cases under Icarus
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import ast
import os
import resource
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rate_log.sv", "sync2.sv", "reset_sync.sv", "fb_count.sv", "band_search.sv",
       "lock_detect.sv", "duty_count.sv", "watchdog.sv", "pll_seq.sv", "regs.sv",
       "hurdle_ctrl.sv"]
TOP = "hurdle_ctrl"
SEED = 20261221


# ------------------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------------------
def declared_cases(module: Path) -> list[str]:
    """Names of the cocotb tests in a case module, in file order."""
    tree = ast.parse(module.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for dec in node.decorator_list:
                target = dec.func if isinstance(dec, ast.Call) else dec
                if ast.unparse(target) in ("cocotb.test", "test"):
                    names.append(node.name)
    return names


def run_cases(workdir: Path, module: str, env: dict[str, str] | None = None,
              testcase: list[str] | None = None, rtl_dir: Path | None = None) -> Path:
    """Builds the logic and runs a case module; returns the results file."""
    from cocotb_tools.runner import get_runner

    rtl_dir = rtl_dir or ROOT / "rtl"
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[rtl_dir / f for f in RTL], hdl_toplevel=TOP,
                 build_dir=workdir / "sim_build", timescale=("1ps", "1fs"), always=True,
                 log_file=workdir / "build.log")
    results = workdir / f"{module}.xml"
    if results.exists():
        results.unlink()
    # the runner hands this process's path to the simulator's Python: the project's root
    # and the cases first, and not benches/, whose scripts are no package of the cases
    keep = [p for p in sys.path
            if Path(p or ".").resolve() not in (ROOT / "benches", ROOT, ROOT / "tests" / "logic")]
    sys.path[:] = [str(ROOT / "tests" / "logic"), str(ROOT)] + keep
    extra = dict(env or {})
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                test_dir=workdir, results_xml=str(results), seed=SEED, extra_env=extra,
                testcase=testcase, log_file=workdir / f"{module}.log")
    return results


def outcomes(results: Path) -> dict[str, bool]:
    """Case name to passed, from the results file."""
    out = {}
    for case in ET.parse(results).getroot().iter("testcase"):
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        out[case.get("name")] = not bad
    return out


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=None, help="run folder")
    ap.add_argument("--case", action="append", help="run only these cases")
    ap.add_argument("--rtl", type=Path, default=None, help="RTL folder (default rtl/)")
    ap.add_argument("--fault-check", action="store_true",
                    help="exit 1 when a case misses: a planted fault's own test")
    args = ap.parse_args(argv)

    t0 = time.time()
    workdir = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic"))
    workdir = workdir.resolve()
    names = declared_cases(ROOT / "tests" / "logic" / "cases.py")
    if args.case:
        names = [n for n in names if n in args.case]
    if not names:
        print("logic bench: no case to run")
        return 1

    try:
        results = run_cases(workdir, "cases", testcase=names, rtl_dir=args.rtl)
        got = outcomes(results)
    except (Exception, SystemExit) as e:       # a bench that cannot run fails
        print(f"logic bench: could not run ({type(e).__name__}: {e})")
        return 1

    missing = [n for n in names if n not in got]
    failures = 0
    for n in names:
        ok = got.get(n, False)
        failures += not ok
        print(f"case {n}: {'pass' if ok else 'MISS'}")
    print(f"failures = {failures}")
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime:.0f}")
    print(f"runtime_s = {time.time() - t0:.0f}")
    if missing:
        print(f"logic bench: no result for {', '.join(missing)}")
        return 1
    if args.fault_check and failures:
        print(f"logic check failed: {failures} of {len(names)} cases missed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

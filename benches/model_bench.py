#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_bench.py  Model bench: block measurements, loop figures, model with logic
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hurdle import spice  # noqa: E402
from model import blocks, lti, pll  # noqa: E402
from model.params import N_ICP  # noqa: E402

M_RANGE      = range(8, 13)        # N = 16 .. 24
M_LOOP       = 12                  # the loop's setting: 6 GHz
ICP_CODE     = 3                   # the pump setting in use
SPO_CYCLES   = 400                 # reference cycles of the locked model run
LOGIC_SCRIPT = ROOT / "benches" / "model_logic.py"
LOGIC_FIGURES = ("lock_us", "watchdog_periods", "watchdog_worst_periods", "watchdog_random_seed",
                 "model_logic_cases", "model_logic_workers", "model_logic_cpu_s",
                 "model_logic_runtime_s")
JITTER_FILE  = ROOT / "model" / "jitter.py"
JITTER_CORNER = "ss_hot"


def say(name: str, value: float, fmt: str = ".4f") -> None:
    print(f"{name} = {value:{fmt}}")


def core_seconds() -> float:
    """CPU time of this process and of every run it has waited for, s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


# ------------------------------------------------------------------------------------------
# Static phase offset
# ------------------------------------------------------------------------------------------
def spo_split(p, rep) -> dict[str, float]:
    """Locked FB minus REF (s) by cause, at the loop's locked VCTRL: pump mismatch over the
    reset pulse, the reset's unequal ends, the pfd's unequal edge delays, the pump's
    switching charge, and their sum; the edge-by-edge model's own locked offset; and the
    balance point of the pfd and pump runs (zero charge, fitted over their lags)."""
    v = rep.spo_vctrl
    code, _ = p.locked_point(2 * M_LOOP)
    ref = np.arange(SPO_CYCLES) * p.t_ref + 10e-9
    r = pll.simulate(p, M_LOOP, code, v, v, ref, ref[0], ref[-1] + 1e-9)
    model = float(np.mean(r.phase_errors()[-50:]))

    # charge balance at the model's locked lag: FB's pulse rises last, or REF's
    up, dn = p.pump(v)
    end_up, end_dn = p.reset_ends(model)
    delay = p.t_pfd_up - p.t_pfd_dn
    if model >= delay:
        terms = {"pump": end_dn * (dn / up - 1), "charge": -p.q_switch / (p.cp_pulse_gain * up)}
    else:
        terms = {"pump": end_up * (1 - up / dn), "charge": -p.q_switch / (p.cp_pulse_gain * dn)}
    terms.update(reset=end_dn - end_up, delay=delay)
    terms["sum"] = sum(terms.values())
    terms["model"] = model

    lag, q = np.array(rep.pfd.lags), np.array(rep.pfd.charge)
    near = np.argsort(np.abs(lag))[:3]
    slope, icept = np.polyfit(lag[near], q[near], 1)
    terms["blocks"] = -icept / slope
    return terms


# ------------------------------------------------------------------------------------------
# Jitter and the model with logic
# ------------------------------------------------------------------------------------------
def jitter(p, corner: str, work: Path, jobs: int) -> None:
    if corner != JITTER_CORNER:
        print(f"# jitter: the row stands at {JITTER_CORNER} alone; not estimated at {corner}")
        return
    if not JITTER_FILE.exists():
        print("# jitter: model/jitter.py is not in the project yet; jitter_ps not estimated")
        return
    from model import jitter as jit
    hdr, cells = spice.prepare(work / "jitter", corner)
    res = jit.estimate(work / "jitter", hdr, cells, p, ms=tuple(M_RANGE), jobs=jobs)
    print(f"# jitter: {res['kind']}")
    for m, r in res["by_m"].items():
        say(f"jitter_ps", r["jitter_ps"], ".3f")
        for k, v in r["share_ps"].items():
            say(f"jitter_n{r['n']}_{k}_ps", v, ".3f")
    say("jitter_runs", res["runs"], "d")
    say("jitter_core_s", res["core_seconds"], ".0f")
    say("jitter_sim_ns", res["sim_ns"], ".1f")


def logic(params_json: Path) -> None:
    if not LOGIC_SCRIPT.exists():
        print("# model with logic: benches/model_logic.py is not in the project yet; "
              "lock_us and watchdog_periods not measured")
        return
    proc = subprocess.run([sys.executable, str(LOGIC_SCRIPT), "--params", str(params_json)],
                          cwd=ROOT, capture_output=True, text=True)
    for line in proc.stdout.splitlines():
        mt = re.match(rf"^\s*({'|'.join(LOGIC_FIGURES)})\s*=\s*([-+0-9.eE]+)\s*$", line)
        if mt:
            print(f"{mt.group(1)} = {mt.group(2)}")
        elif line.startswith(("# watchdog worst", "# random losses")):
            print(line)
    if proc.returncode != 0:
        sys.stderr.write(proc.stdout[-3000:] + proc.stderr[-3000:])
        raise RuntimeError(f"benches/model_logic.py exited {proc.returncode}")


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="model bench at one corner")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--jobs", type=int, default=spice.workers(3),
                    help="ngspice runs at a time in the jitter estimate, one N each "
                         "(default: a quarter of the cores, at most 3)")
    ap.add_argument("--params-out", default="", help="copy of the measured Params JSON")
    ap.add_argument("--blocks-only", action="store_true",
                    help="stop before the jitter estimate and the model with logic (design runs)")
    args = ap.parse_args(argv)
    t_start = time.time()
    work = (Path(args.work) if args.work else ROOT / "build" / "run" / f"model_{args.corner}").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # blocks
    p, rep = blocks.measure_blocks(args.corner, work / "blocks", "full", M_LOOP, ICP_CODE)
    core_blocks = core_seconds()
    params_json = work / f"params_{args.corner}.json"
    p.save(params_json)
    if args.params_out:
        p.save(args.params_out)
    print(f"# blocks at {args.corner}: codes across VCTRL {rep.codes_full}, the others at VREF")
    say("r1_kohm", p.r1 / 1e3)
    say("c1_pf", p.c1 * 1e12)
    say("c2_pf", p.c2 * 1e12)
    for c in range(len(p.vco_f)):
        say(f"f_vref_c{c:02d}_ghz", p.f_vco(c, p.vref) / 1e9)

    # loop at every N
    for m in M_RANGE:
        n = 2 * m
        code, v = p.locked_point(n)
        say(f"code_n{n}", code, "d")
        say(f"vctrl_n{n}_v", v)
        say(f"vctrl_n{n}_vdd", v / p.vdd)
        say(f"kvco_mhz_per_v_n{n}", lti.kvco(p, code, v) / 1e6, ".1f")
        say(f"kvco_frac_per_v_n{n}", lti.kvco(p, code, v) / (n * p.f_ref), ".4f")
        say(f"icp_ua_n{n}", p.icp(v) * 1e6, ".3f")
        say(f"icp_pulse_ua_n{n}", p.icp_pulse(v) * 1e6, ".3f")
        say(f"crossover_mhz_n{n}", lti.crossover(p, m) / 1e6, ".3f")
        say("bw_mhz", lti.bandwidth(p, m) / 1e6, ".3f")
        say("pm_deg", lti.phase_margin(p, m), ".2f")

    # pump
    for c in range(N_ICP):
        say(f"cp_mismatch_pct_code{c}", rep.mismatch_pct[c], ".3f")
        say(f"icp_vref_ua_code{c}", p.icp(p.vref, c) * 1e6, ".3f")
    for c in range(N_ICP):
        say("cp_mismatch_pct", rep.mismatch_pct[c], ".3f")

    # phase detector and dividers
    say("pfd_reset_ps", p.t_reset * 1e12, ".2f")
    say("pfd_reset_skew_ps", p.t_reset_skew * 1e12, ".2f")
    say("pfd_ref_to_up_ps", p.t_pfd_up * 1e12, ".2f")
    say("pfd_fb_to_dn_ps", p.t_pfd_dn * 1e12, ".2f")
    say("pump_switch_charge_fc", p.q_switch * 1e15, ".5f")
    say("pump_pulse_gain", p.cp_pulse_gain, ".4f")
    say("full_to_half_ps", rep.t_half * 1e12, ".2f")
    say("half_to_fb_ps", rep.t_tspc * 1e12, ".2f")
    say("div_delay_ps", p.t_div * 1e12, ".2f")

    # static phase offset at N = 24, and the pfd cycles of the blocks against the model
    for k, v in spo_split(p, rep).items():
        say(f"spo_{k}_ps", v * 1e12, ".3f")
    say("spo_vctrl_v", rep.spo_vctrl)
    for k, (lag, q) in enumerate(zip(rep.pfd.lags, rep.pfd.charge)):
        say(f"pfd_cycle{k}_lag_ps", lag * 1e12, ".3f")
        say(f"pfd_cycle{k}_up_end_ps", rep.pfd.ends[k][0] * 1e12, ".2f")
        say(f"pfd_cycle{k}_dn_end_ps", rep.pfd.ends[k][1] * 1e12, ".2f")
        say(f"pfd_cycle{k}_charge_fc", q * 1e15, ".5f")
        say(f"model_cycle{k}_charge_fc", pll.cycle_charge(p, lag, rep.spo_vctrl) * 1e15, ".5f")

    say("block_runs", rep.runs, "d")
    say("block_core_s", core_blocks, ".0f")
    say("block_run_wall_s", rep.cpu_s, ".0f")
    say("block_sim_ns", rep.sim_ns, ".1f")
    for kind, (runs, cpu) in sorted(rep.by_kind.items()):
        say(f"block_runs_{kind}", runs, "d")
        say(f"block_cpu_s_{kind}", cpu, ".1f")

    if args.blocks_only:
        print("# jitter and the model with logic: not run (--blocks-only)")
    else:
        jitter(p, args.corner, work, args.jobs)
        logic(params_json)
    say("core_s", core_seconds(), ".0f")
    say("bench_cpu_s", spice.process_cpu_s(), ".0f")
    say("runtime_s", time.time() - t_start, ".0f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, spice.SpiceError, RuntimeError, ValueError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# tspc_ends.py  The tspc by 8 and 12 at HALF's extremes
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "unit"))

import vco  # noqa: E402
from hurdle import spice  # noqa: E402

# ---- ends ---------------------------------------------------------------------------------

# The vco bench's ends: band 0 at 0.8 VDD for the fastest HALF, band 15 at 0.2 VDD for the
# slowest, each here from a run of that band and control voltage alone
ENDS = {"high": (0, vco.VCS[-1]), "low": (vco.N_CODES - 1, vco.VCS[0])}


def end_frequency(b: vco.Bench, end: str) -> float:
    """FULL at one end, from the operating point with the vco bench's kick, skipped cycles
    and count. The first run is sized from band 0's period and the band step; a run with too
    few cycles or steps a cycle goes once more, sized from its own count or twice as long."""
    code, v = ENDS[end]
    p08 = vco.BAND0_PERIOD[b.corner] * (1 + 0.1 * (b.wire - 1))
    period = p08 * vco.STEP_GUESS ** code * vco.LEVEL_RATIO[v] * 1.1
    fast = p08 * vco.STEP_FLOOR ** code / 1.1
    x = b.band(code, {v: period}, fast, vcs=(v,))
    if not x or x[v]["steps"] < vco.STEPS:
        period = 1.1 / x[v]["f"] if x else 2 * period
        x = b.band(code, {v: period}, period / 1.1, vcs=(v,))
        if not x:
            raise vco.BenchError(f"{b.corner}, band {code}: too few cycles in its second run")
    return x[v]["f"]


# ---- test ---------------------------------------------------------------------------------

def corner_ends(corner: str, ends: tuple) -> tuple[list[str], list[str]]:
    """Each end of one corner: FULL there, then the tspc by 8 and 12 at its HALF. Returns
    the printed lines and the parts that do not divide exactly."""
    b = vco.Bench(corner, (ROOT / "build" / "run" / "tspc_ends" / corner).resolve())
    b.work.mkdir(parents=True, exist_ok=True)
    lines, failed = [], []
    for end in ends:
        f_full = end_frequency(b, end)
        for x in b.tspc(end, vco.tspc_phases(f_full / 2)):
            tag = f"tspc_{corner}_{end}_m{x['m']}"
            lines += [f"{tag}_fin_ghz = {x['f'] / 1e9:.4f}", f"{tag}_min = {x['m_min']:.4f}",
                      f"{tag}_max = {x['m_max']:.4f}", f"{tag}_counts = {x['counts']}"]
            if not x["ok"]:
                failed.append(f"{corner} {end} M = {x['m']} ({x['m_min']:.4f} to "
                              f"{x['m_max']:.4f} over {x['counts']} intervals)")
    lines.append(f"{corner}_spice_runs = {b.runs}")
    return lines, failed


def main() -> int:
    # Every corner runs here in turn, so a corner's settings from the caller's environment
    # would set all of them: the decks take their corners from the locked limits file instead.
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        del os.environ[key]
    t_start = time.time()
    corners = list(vco.TSPC_ENDS)
    with ThreadPoolExecutor(spice.workers(len(corners))) as ex:
        done = list(ex.map(lambda c: corner_ends(c, vco.TSPC_ENDS[c]), corners))
    failed = []
    for lines, bad in done:
        print("\n".join(lines))
        failed += bad
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if failed:
        print("tspc ends failed: the tspc does not divide exactly at " + ", ".join(failed))
        return 1
    print("tspc ends: exact division by 8 and 12 at every corner's ends")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vco.BenchError, spice.SpiceError, ValueError) as e:
        print(f"tspc ends could not run: {e}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# pump_match.py  Pump's up and down currents at every corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hurdle import spice  # noqa: E402
from model import blocks  # noqa: E402
from model.params import N_ICP  # noqa: E402

ROW = "cp_match"


def limits() -> tuple[list[str], float]:
    """The corners and the row's limit, from the locked limits file."""
    data = tomllib.loads(spice.LIMITS.read_text())
    rows = [s for s in data["spec"] if s["name"] == ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{spice.LIMITS}: no row {ROW} with a max")
    return [c["name"] for c in data["corner"]], float(rows[0]["max"])


def corner_sweeps(corner: str, work: Path) -> dict[int, float]:
    """The model bench's pump runs at one corner: a DC sweep of VCTRL each way at every ICP
    code, with the bias as the core joins them; mismatch across the control window, %."""
    r = blocks.Runner(corner, work / corner)
    cp = blocks.pump(r, list(range(N_ICP)))
    return {c: blocks.mismatch_pct(r.vdd, *cp[c]) for c in range(N_ICP)}


def main() -> int:
    # Every corner runs here in turn, so a corner's settings from the caller's environment
    # would set all of them: the decks take their corners from the locked limits file instead.
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        del os.environ[key]
    t_start = time.time()
    corners, limit = limits()
    work = ROOT / "build" / "run" / "pump_match"
    with ThreadPoolExecutor(spice.workers(len(corners))) as ex:
        found = dict(zip(corners, ex.map(lambda c: corner_sweeps(c, work), corners)))

    # figures, then every code over the limit
    over = []
    for corner in corners:
        for code, pct in found[corner].items():
            print(f"cp_mismatch_pct_{corner}_code{code} = {pct:.3f}")
            if not pct <= limit:
                over.append(f"{corner} ICP code {code} at {pct:.2f} %")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    if over:
        print(f"pump match failed: mismatch over the {limit:g} % limit at " + ", ".join(over))
        return 1
    print(f"pump match: every corner and ICP code within {limit:g} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, spice.SpiceError, ValueError) as e:
        print(f"pump match could not run: {e}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# duty_wire.py  Duty-cycle sensor at doubled wire loads, net groups apart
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

import divider_mm as mm  # noqa: E402
import duty  # noqa: E402
import duty_mm as mm_duty  # noqa: E402
from hurdle import spice  # noqa: E402

# ---- settings -----------------------------------------------------------------------------

CELL      = "duty"
DUTIES    = (43, 47, 53, 57)        # both sides of 50 %, where the wire = 2 readings fell
MOST_JOBS = 8                       # ngspice runs at a time at most, one thread each

# the sensor's wire capacitors by the part of the circuit they load
GROUPS = {
    "input":      ("ENB", "C1", "C2", "B"),
    "integrator": ("X", "M", "F", "DT", "DB"),
    "comparator": ("TE", "T", "DP", "DM", "OP", "OM"),
    "chopper":    ("GP", "GM", "SP", "SM", "CHR", "CHB", "CHD"),
    "latch":      ("QI", "QB", "QS", "RS", "FS"),
}


# ---- decks --------------------------------------------------------------------------------

def at_wire_one(lines: list[str], nets: tuple[str, ...], new_name: str) -> tuple[str, int]:
    """The subcircuit under a new name with the wire capacitors of `nets` at wire = 1, and how
    many it moved."""
    out, moved = [], 0
    for line in lines:
        parts = line.split()
        if line.strip().lower().startswith(".subckt "):
            parts[1] = new_name
            line = " ".join(parts)
        elif parts and parts[0].upper().startswith("CW") and parts[1].upper() in nets:
            line = line.replace("*wire*", "*1*")
            moved += 1
        out.append(line)
    return "\n".join(out) + "\n", moved


def wire_two(work: Path, corner: str) -> None:
    """Points the bench's runs at a header with wire = 2 and the leaf netlists, as signoff's
    own files would under --at wire=2."""
    text = spice.header_text(corner)
    if ".param wire=1.0" not in text:
        raise duty.BenchError("the header holds no '.param wire=1.0' line to double")
    work.mkdir(parents=True, exist_ok=True)
    hdr = work / "header_wire2.spice"
    hdr.write_text(text.replace(".param wire=1.0", ".param wire=2"))
    leaves = work / "leaves.spice"
    leaves.write_text("\n".join(p.read_text() for p in sorted((ROOT / "build" / "netlist").glob("*.spice"))))
    os.environ["SIGNOFF_HEADER"] = str(hdr)
    os.environ["SIGNOFF_NETLIST"] = str(leaves)


# ---- the study ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="duty sensor at wire = 2, each net group at wire = 1 in turn")
    ap.add_argument("--corner", default="ss_hot")
    ap.add_argument("--jobs", type=int, default=0, help="ngspice runs at a time")
    args = ap.parse_args(argv)
    t_start = time.time()
    jobs = min(args.jobs, MOST_JOBS) if args.jobs > 0 else spice.workers(MOST_JOBS)
    r = duty.Runs(args.corner, "wire")
    wire_two(r.work, args.corner)
    window = duty.logic_constants()["WINDOW"]

    # one sensor a variant: every net at wire = 2, then each group at wire = 1
    _, cells = spice.prepare(r.work / "cells", args.corner)
    lines = mm.subckt(cells.read_text(), CELL)
    variants = {"none": ("", CELL)}
    for group, nets in GROUPS.items():
        text, moved = at_wire_one(lines, nets, f"{CELL}_{group}")
        if moved:
            variants[group] = (text, f"{CELL}_{group}")
        print(f"caps_moved_{group} = {moved}")

    # true duty at wire = 2 and the readings
    highs = mm_duty.source_highs(r, DUTIES)
    with ThreadPoolExecutor(jobs) as ex:
        trues = {d: ex.submit(r.true_duty, f"true_{d}", highs[d]) for d in DUTIES}
        reads = {(v, d): ex.submit(r.reading, d, highs[d], window, f"{v}_", name, extra)
                 for v, (extra, name) in variants.items() for d in DUTIES}
        true = {d: f.result() for d, f in trues.items()}
        got = {k: f.result() for k, f in reads.items()}

    for d in DUTIES:
        print(f"true_pct_{d} = {100 * true[d]:.3f}")
    for v in variants:
        errors = []
        for d in DUTIES:
            error = 100 * got[(v, d)]["ones"] / window - 100 * true[d]
            errors.append(error)
            print(f"error_pct_{v}_{d} = {error:.3f}")
        print(f"error_worst_pct_{v} = {max(map(abs, errors)):.3f}")
    mm_duty.print_cost(r, jobs, t_start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, duty.BenchError, RuntimeError, ValueError) as err:
        print(f"duty_wire bench failed: {err}", file=sys.stderr)
        sys.exit(1)

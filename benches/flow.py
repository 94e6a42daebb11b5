#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# flow.py  Flow bench: the control logic through the asap7 flow
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import collections
import json
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hurdle import spice  # noqa: E402

STAGE = Path("asap7") / "hurdle_ctrl" / "base"


class ReportError(Exception):
    """A report that is missing or that the bench can't read."""


# ------------------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------------------
SLACK_LINE = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")


def corner_sections(text: str) -> dict[str, str]:
    """Sections of 6_corners.rpt, by title."""
    sections: dict[str, list[str]] = {}
    title = None
    for line in text.splitlines():
        head = re.fullmatch(r"== (.+) ==", line.strip())
        if head:
            title = head.group(1)
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
    return {k: "\n".join(v) for k, v in sections.items()}


def worst_slack(section: str, what: str) -> float:
    """Least slack over the endpoint lines of one report_checks -format end section."""
    slacks = [float(m.group(1)) for m in map(SLACK_LINE.search, section.splitlines()) if m]
    if not slacks:
        raise ReportError(f"no endpoint slack in the {what} section")
    return min(slacks)


def corner_slacks(text: str) -> tuple[float, float]:
    """Worst setup slack at the slow corner and worst hold slack at the fast one (ps).

    A slack counts only while check_setup is clean: an unconstrained port or endpoint would
    be left out of it."""
    sections = corner_sections(text)
    for title in ("setup slow", "hold fast", "check_setup"):
        if title not in sections:
            raise ReportError(f"no '{title}' section")
    left_open = [line.strip() for line in sections["check_setup"].splitlines() if line.strip()]
    if left_open:
        raise ReportError("constraints left open: " + " ".join(left_open))
    return (worst_slack(sections["setup slow"], "setup slow"),
            worst_slack(sections["hold fast"], "hold fast"))


ELECTRICAL = {
    "slew": re.compile(r"^max slew violation count (\d+)\s*$", re.M),
    "fanout": re.compile(r"^max fanout violation count (\d+)\s*$", re.M),
    "capacitance": re.compile(r"^max cap violation count (\d+)\s*$", re.M),
}


def electrical_counts(text: str) -> dict[str, int]:
    """Slew, fanout and capacitance violations of the flow's final report (every corner)."""
    counts = {}
    for name, pattern in ELECTRICAL.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of the {name} violation count, not one")
        counts[name] = int(found[0])
    return counts


def route_violations(report: str, metrics: dict) -> int:
    """Detailed router violations: its final DRC report, checked against its own metric."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"no {key} in the route metrics")
    if int(metrics[key]) != count:
        raise ReportError(f"route DRC report lists {count} violations, its metric {metrics[key]}")
    return count


def rule_name(name: str, description: str) -> str:
    """A DRC rule's name from its category; the deck spells a few names twice or not at all."""
    text = (description or name).strip().strip("'").strip()
    rule = text.split(" : ")[0].strip() or "unnamed"
    half = len(rule) // 2
    if len(rule) % 2 == 0 and rule[:half] == rule[half:]:
        rule = rule[:half]
    return rule


def drc_items(text: str) -> collections.Counter:
    """KLayout DRC violations by rule and by the cell that holds them, from its database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"DRC report is not a report database ({e})") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError("DRC report has no categories or items")
    rules = {c.findtext("name"): rule_name(c.findtext("name") or "", c.findtext("description"))
             for c in categories.iter("category")}
    found = collections.Counter()
    for item in items:
        # an item names its category in quotes when the name holds dots or spaces
        category = item.findtext("category") or ""
        if len(category) >= 2 and category[0] == category[-1] == "'":
            category = category[1:-1]
        if category not in rules:
            raise ReportError(f"DRC item of an unlisted category {category}")
        cell = (item.findtext("cell") or "").split(":")[0]
        found[(rules[category], cell)] += 1
    return found


# ------------------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------------------
def read(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work: Path) -> tuple[dict[str, float], list[str], list[str]]:
    """Figures that could be read, notes on them, and the errors of the rest."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    out: dict[str, float] = {}
    notes: list[str] = []
    errors: list[str] = []

    try:
        setup, hold = corner_slacks(read(reports / "6_corners.rpt"))
        out["setup_slack_ps"] = setup
        out["hold_slack_ps"] = hold
    except ReportError as e:
        errors.append(f"slack: {e}")

    try:
        found = drc_items(read(reports / "6_drc.lyrdb"))
        out["drc_violations"] = sum(found.values())
        notes += [f"drc {rule} in {cell}: {n}" for (rule, cell), n in sorted(found.items())]
    except ReportError as e:
        errors.append(f"drc: {e}")

    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
        out["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"), metrics)
    except (ReportError, ValueError) as e:
        errors.append(f"route: {e}")

    try:
        counts = electrical_counts(read(reports / "6_finish.rpt"))
        out["electrical_violations"] = sum(counts.values())
        notes += [f"electrical {k}: {v}" for k, v in counts.items()]
    except ReportError as e:
        errors.append(f"electrical: {e}")

    return out, notes, errors


def run_flow(work: Path) -> int:
    """The flow from synthesis to DRC into work; its output goes to work/flow.log."""
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_WORK=str(work))

    # The flow holds as many of the sign-off's shared cores as flow/run.sh gives it threads.
    with spice.shared_cores(spice.workers(2)), open(work / "flow.log", "w") as log:
        proc = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    return proc.returncode


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The control logic through the asap7 flow")
    ap.add_argument("--work", type=Path, default=None,
                    help="flow folder (default $SIGNOFF_DIR, else build/flow)")
    ap.add_argument("--reuse", action="store_true",
                    help="read the finished run in the flow folder without running the flow "
                         "(development only; runtime_s is then this reading's time)")
    args = ap.parse_args(argv)

    t0 = time.time()
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = work.resolve()

    if not args.reuse:
        rc = run_flow(work)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {time.time() - t0:.0f} s wall, "
              f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, log {work / 'flow.log'}")
        if rc != 0:
            print(f"flow bench: the flow failed (exit {rc}), see {work / 'flow.log'}")
            print(f"runtime_s = {time.time() - t0:.0f}")
            return 1

    out, notes, errors = figures(work)
    for line in notes:
        print(line)
    for name in ("setup_slack_ps", "hold_slack_ps", "drc_violations", "route_violations",
                 "electrical_violations"):
        if name in out:
            value = out[name]
            print(f"{name} = {value:.2f}" if name.endswith("_ps") else f"{name} = {value:d}")
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime:.0f}")
    print(f"runtime_s = {time.time() - t0:.0f}")
    for e in errors:
        print(f"flow bench: {e}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

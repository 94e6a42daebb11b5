# ------------------------------------------------------------------------------------------
# spice.py  ngspice runner: corner headers, cells and logs
# ------------------------------------------------------------------------------------------
# A deck includes header.spice (models, temperature, corner parameters) and cells.spice (the
# leaf netlists and the SPICE levels above them). Under signoff these are $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; outside it they are written here from the locked limits file and
# build/netlist, so that a unit bench sees the same corner as signoff. A run fails on any
# ngspice error in its log, since ngspice can abort with exit code 0.
from __future__ import annotations

import argparse
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hurdle.limits.toml"
SPICE_LEVELS = ["spice/tspc.spice", "spice/hurdle_core.spice", "spice/clkdrv.spice"]

ERROR_PATTERNS = [
    r"^\s*error", r"error:", r"timestep too small", r"aborted", r"singular matrix",
    r"could not find", r"unknown (sub)?circuit", r"no such", r"simulation\(s\) aborted",
    r"fatal",
]


class SpiceError(RuntimeError):
    pass


def corner(name: str) -> dict:
    data = tomllib.loads(LIMITS.read_text())
    for c in data["corner"]:
        if c["name"] == name:
            return c
    raise SpiceError(f"no corner {name!r} in {LIMITS}")


def header_text(name: str) -> str:
    c = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def cells_text(behav: list[str] | None = None) -> str:
    """Leaf netlists from build/netlist, then the SPICE levels. A block named in `behav`
    takes its behavioural view from behav/ instead (for fast stand-in runs only)."""
    behav = behav or []
    parts = []
    for p in sorted((ROOT / "build" / "netlist").glob("*.spice")):
        if p.stem in behav:
            continue
        parts.append(p.read_text())
    for b in behav:
        parts.append((ROOT / "behav" / f"{b}.spice").read_text())
    for lvl in SPICE_LEVELS:
        parts.append((ROOT / lvl).read_text())
    return "\n".join(parts)


def prepare(workdir: Path, corner_name: str | None = None, behav: list[str] | None = None) -> tuple[Path, Path]:
    """Writes header.spice, cells.spice and .spiceinit in workdir; under signoff the
    header and cells are its own files."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    if os.environ.get("SIGNOFF_HEADER") and not behav:
        hdr = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        # signoff's cells, then the SPICE levels above them, in a file of the bench's own
        levels = "\n".join((ROOT / l).read_text() for l in SPICE_LEVELS)
        both = workdir / "cells_and_levels.spice"
        both.write_text(cells.read_text() + "\n" + levels)
        return hdr, both
    name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    hdr = workdir / "header.spice"
    hdr.write_text(header_text(name))
    cells = workdir / "cells.spice"
    cells.write_text(cells_text(behav))
    return hdr, cells


def check_log(log: str) -> None:
    for line in log.splitlines():
        low = line.lower()
        if "warning" in low:
            continue
        for pat in ERROR_PATTERNS:
            if re.search(pat, low):
                raise SpiceError(f"ngspice: {line.strip()}")


# ---- the sign-off's shared cores ---------------------------------------------------------------

# `make signoff` names an empty folder in HURDLE_CORES. Every ngspice run of every bench holds
# one of its core files (an exclusive flock) while it runs, so that signoff's bench runs and
# their own workers together never keep more runs going than the machine has cores: past
# that, each run's CPU grew by a quarter and more (Hurdle: simulation budget, section 2).
# Without the folder a run starts at once. The kernel drops a lock when its holder dies.
CORES_ENV  = "HURDLE_CORES"
CORES_POLL = 0.25          # seconds between tries while every core is held


@contextlib.contextmanager
def shared_cores(count: int = 1):
    """Holds `count` of the shared cores (at most all of them) for the block's length."""
    folder = os.environ.get(CORES_ENV)
    if not folder:
        yield
        return
    total = len(os.sched_getaffinity(0))
    files = [Path(folder) / f"core{k}" for k in range(total)]
    for f in files:
        f.touch(exist_ok=True)
    start = os.getpid() % total
    held: list = []
    try:
        while len(held) < min(count, total):
            for k in range(total):
                f = open(files[(start + k) % total], "a")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    f.close()
                    continue
                held.append(f)
                if len(held) == count:
                    break
            else:
                time.sleep(CORES_POLL)
        yield
    finally:
        for f in held:
            f.close()


def run(deck: Path, workdir: Path, timeout_s: float = 3600) -> str:
    """Runs one deck in workdir (where .spiceinit lies); returns the log, raises on error."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir), OMP_NUM_THREADS="1")
    with shared_cores():
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                           capture_output=True, text=True, timeout=timeout_s)
    log = p.stdout + p.stderr
    (workdir / (deck.stem + ".log")).write_text(log)
    if p.returncode != 0:
        raise SpiceError(f"ngspice exit {p.returncode} on {deck}: {log[-2000:]}")
    check_log(log)
    return log + f"\n* cpu_wall_s = {time.time() - t0:.1f}\n"


def figures(log: str) -> dict[str, float]:
    """`name = number` lines of a log (ngspice .meas and echo); a failed measure is absent."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="run a unit deck at one corner")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--behav", default="", help="comma-separated blocks to take from behav/")
    args = ap.parse_args(argv)
    deck = Path(args.deck).resolve()
    work = ROOT / "build" / "run" / f"{deck.stem}_{args.corner}"
    if work.exists():
        shutil.rmtree(work)
    prepare(work, args.corner, [b for b in args.behav.split(",") if b])
    shutil.copy(deck, work / deck.name)
    try:
        log = run(work / deck.name, work)
    except SpiceError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    for k, v in figures(log).items():
        print(f"{k} = {v:.6g}")
    return 0



# ---- corner crossings -----------------------------------------------------------------------

def header_at(name: str, changes: dict | None = None) -> str:
    """header_text of a corner with vdd, temp or corner parameters replaced, as signoff's
    `--at NAME=VALUE` replaces them; a name that the corner lacks is an error."""
    c = dict(corner(name))
    params = dict(c.get("params", {}))
    for k, v in (changes or {}).items():
        if k in ("vdd", "temp"):
            c[k] = v
        elif k in params:
            params[k] = v
        else:
            raise SpiceError(f"corner {name} has no parameter {k!r}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    label = " ".join(f"{k}={v}" for k, v in (changes or {}).items())
    lines = [f"* {name} {label}".rstrip(),
             f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


# ---- workers ----------------------------------------------------------------------------------

def workers(most: int) -> int:
    """ngspice runs at a time within one bench run: a quarter of the cores this process may
    use, at least one and at most `most`. signoff already keeps one bench run a core going, so
    a bench's own workers only fill the cores that the last long runs leave idle; the cores
    come from the affinity, which taskset narrows, never from os.cpu_count()."""
    return max(1, min(most, len(os.sched_getaffinity(0)) // 4))


def process_cpu_s() -> float:
    """CPU seconds (user and system) of this process and of every child it has waited for,
    their own children included: a bench's whole cost, ngspice runs and all."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


# ---- progress of a long run --------------------------------------------------------------------

PROGRESS_S = 60.0          # a line about once a minute
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text: str) -> float:
    """A SPICE number with an optional scale letter (1.7e-08, 17n)."""
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * UNITS.get(m.group(2)[:1].lower(), 1.0)


def tran_stop(deck: Path) -> float:
    """The stop time of a deck's .tran line, 0 if it has none."""
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".tran" and len(words) > 2:
            return number(words[2])
    return 0.0


def raw_time(path: Path) -> float | None:
    """The time of the last whole point that ngspice has written to a binary raw file as it
    runs, or None before the first."""
    try:
        with open(path, "rb") as f:
            head = f.read(1 << 20)
            start = head.find(b"Binary:\n")
            m = re.search(rb"No\. Variables:\s*(\d+)", head)
            if start < 0 or not m:
                return None
            start += len(b"Binary:\n")
            point = 8 * int(m.group(1))
            count = (path.stat().st_size - start) // point
            if count < 1:
                return None
            f.seek(start + (count - 1) * point)
            return float(np.frombuffer(f.read(8), dtype="<f8")[0])
    except OSError:
        return None


def report_progress(name: str, raw: Path, stop: float, t0: float, done: threading.Event) -> None:
    """Prints how far a run has come, read from its raw file, until `done` is set."""
    while not done.wait(PROGRESS_S):
        t = raw_time(raw)
        if t is None or t <= 0:
            continue
        gone = (time.time() - t0) / 60
        print(f"{name} run: {t * 1e9:.1f} of {stop * 1e9:.1f} ns simulated, "
              f"{gone:.1f} minutes gone, about {gone * (stop / t - 1):.0f} to go", flush=True)


# ---- run with its own CPU time ----------------------------------------------------------------

def run_cpu(deck: Path, workdir: Path, timeout_s: float = 3600,
            raw: bool = False) -> tuple[str, float]:
    """run, also returning the run's own CPU seconds (user and system, from wait4), which
    stay exact while other runs of the same bench go on beside it. With `raw`, ngspice writes
    every vector to DECK.raw as it computes it, for a deck without a control section, and a
    line of progress read from that file is printed about once a minute."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir), OMP_NUM_THREADS="1")
    path = workdir / (deck.stem + ".log")
    argv = ["ngspice", "-b"] + (["-r", deck.stem + ".raw"] if raw else []) + [deck.name]
    done = threading.Event()
    stop = tran_stop(deck) if raw else 0.0
    with shared_cores(), open(path, "w") as out:
        if raw and stop > 0:
            (workdir / (deck.stem + ".raw")).unlink(missing_ok=True)
            threading.Thread(target=report_progress, daemon=True,
                             args=(deck.stem, workdir / (deck.stem + ".raw"), stop, time.time(),
                                   done)).start()
        p = subprocess.Popen(argv, cwd=workdir, env=env, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, p.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
            done.set()
    code = os.waitstatus_to_exitcode(status)
    log = path.read_text()
    cpu = usage.ru_utime + usage.ru_stime
    try:
        if code != 0:
            raise SpiceError(f"ngspice exit {code} on {deck}: {log[-2000:]}")
        check_log(log)
    except SpiceError as e:
        e.cpu_s = cpu
        raise
    return log, cpu


if __name__ == "__main__":
    sys.exit(main())

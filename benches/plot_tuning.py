#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_tuning.py  Tuning-curve plot of every band code
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

N_CODES = 16
N_VCS   = 3


def read_csv(path: Path) -> tuple[dict, str]:
    """The vco bench's tuning.csv: frequency by (code, VCTRL / VDD), and its corner."""
    f, corner = {}, ""
    with open(path, newline="") as fh:
        for row in csv.DictReader(fh):
            f[(int(row["code"]), float(row["vctrl_vdd"]))] = float(row["f_full_ghz"])
            corner = row["corner"]
    return f, corner


def read_log(lines) -> dict:
    """f_cCC_vVV_ghz lines, as the vco bench and the unit bench vco_tune print them."""
    f = {}
    for line in lines:
        m = re.match(r"\s*f_c(\d+)_v(\d+)_ghz\s*=\s*([-+0-9.eE]+)", line)
        if m:
            f[(int(m.group(1)), int(m.group(2)) / 10)] = float(m.group(3))
    return f


def plot(f: dict, corner: str, source: str, out: str) -> None:
    codes = sorted({c for c, _ in f})
    if len(codes) != N_CODES or len(f) != N_CODES * N_VCS:
        raise SystemExit(f"expected {N_CODES} codes at {N_VCS} control voltages, read {len(f)} figures")
    fig, ax = plt.subplots(figsize=(6, 4.5))

    # one curve a band, labelled at its top end
    for c in codes:
        vs = sorted(v for cc, v in f if cc == c)
        ax.plot(vs, [f[(c, v)] for v in vs], "o-", ms=3, lw=1, color="C0" if c % 2 else "C1")
        ax.annotate(str(c), (vs[-1], f[(c, vs[-1])]), xytext=(4, -3), textcoords="offset points", fontsize=7)

    # output range and axes
    ax.axhspan(4.0, 6.0, color="g", alpha=0.1, label="4.0-6.0 GHz (the output range)")
    ax.set_xlabel("VCTRL / VDD")
    ax.set_ylabel("FULL (GHz)")
    ax.set_yscale("log")
    ticks = [t for t in (1.5, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12) if min(f.values()) / 1.1 <= t <= max(f.values()) * 1.1]
    ax.set_yticks(ticks, [f"{t:g}" for t in ticks])
    ax.minorticks_off()
    ax.set_xlim(0.15, 0.87)
    ax.set_title(f"Hurdle vco: band codes 0-15 at {corner} ({source}, plot_tuning.py)", fontsize=10)
    ax.legend(fontsize=8, loc="lower right")
    ax.text(0.83, max(f.values()) * 1.04, "code", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv) -> int:
    if len(argv) < 3:
        raise SystemExit("usage: plot_tuning.py TUNING_CSV|LOG|- PNG [CORNER]")
    src, out = argv[1], argv[2]
    if src.endswith(".csv"):
        f, corner = read_csv(Path(src))
        source = "vco bench"
    else:
        f = read_log(sys.stdin if src == "-" else open(src))
        corner = argv[3] if len(argv) > 3 else "tt"
        source = "log " + Path(src).name
    plot(f, corner, source, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

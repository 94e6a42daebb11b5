#!/usr/bin/env python3
"""Plots the oscillator's tuning curves from the figures that benches/unit/vco_tune.py
prints (f_cCC_vVV_ghz = ...), read from standard input or a log file.
Usage: python3 benches/unit/vco_tune.py --corner tt | tee LOG; python3 benches/plot_tuning.py LOG PNG
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv) -> int:
    src = open(argv[1]) if len(argv) > 1 and argv[1] != "-" else sys.stdin
    out = argv[2] if len(argv) > 2 else "docs/plots/tuning_tt.png"
    f = {}
    for line in src:
        m = re.match(r"\s*f_c(\d+)_v(\d+)_ghz\s*=\s*([-+0-9.eE]+)", line)
        if m:
            f[(int(m.group(1)), int(m.group(2)) / 10)] = float(m.group(3))
    codes = sorted({c for c, _ in f})
    if len(codes) != 16 or len(f) != 48:
        raise SystemExit(f"expected 16 codes at 3 control voltages, read {len(f)} figures")
    fig, ax = plt.subplots(figsize=(6, 4.5))
    for c in codes:
        vs = sorted(v for cc, v in f if cc == c)
        ax.plot(vs, [f[(c, v)] for v in vs], "o-", ms=3, lw=1, color="C0" if c % 2 else "C1")
        ax.annotate(str(c), (vs[-1], f[(c, vs[-1])]), xytext=(4, -3), textcoords="offset points", fontsize=7)
    ax.axhspan(4.0, 6.0, color="g", alpha=0.1, label="4.0-6.0 GHz (the output range)")
    ax.set_xlabel("VCTRL / VDD")
    ax.set_ylabel("FULL (GHz)")
    ax.set_yscale("log")
    ticks = [2, 3, 4, 5, 6, 7, 8, 9]
    ax.set_yticks(ticks, [str(t) for t in ticks])
    ax.minorticks_off()
    ax.set_xlim(0.15, 0.87)
    ax.set_title("Hurdle vco: band codes 0-15 at tt (vco_tune, make review)")
    ax.legend(fontsize=8, loc="lower right")
    ax.text(0.83, 8.9, "code", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# divider_plot.py  Divider locking-range plots from a divider bench log
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402


def figures(text: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEnaif]+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="divider locking-range plots from a bench log")
    ap.add_argument("log")
    ap.add_argument("png")
    ap.add_argument("--corner", default="")
    args = ap.parse_args(argv)
    f = figures(Path(args.log).read_text())

    # range against amplitude
    amps = sorted(int(m.group(1)) for k in f if (m := re.fullmatch(r"amp_width_a(\d{3})_ghz", k)))
    codes = sorted(int(m.group(1)) for k in f if (m := re.fullmatch(r"range_lo_c(\d{2})_ghz", k)))
    if not amps or not codes:
        print(f"{args.log}: no locking ranges in the log", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    a = [x / 100 for x in amps]
    ax[0].plot(a, [f[f"amp_hi_a{x:03d}_ghz"] for x in amps], "o-", label="upper edge")
    ax[0].plot(a, [f[f"amp_lo_a{x:03d}_ghz"] for x in amps], "s-", label="lower edge")
    ax[0].plot(a, [f[f"amp_width_a{x:03d}_ghz"] for x in amps], "^-", label="width")
    ax[0].set_xlabel("injection amplitude (share of the ring's own swing)")
    ax[0].set_ylabel("input frequency (GHz)")
    ax[0].set_title("locking range against amplitude, middle band")
    ax[0].grid(True, lw=0.3)
    ax[0].legend(fontsize=8)

    # range against band code
    ax[1].semilogy(codes, [f[f"range_hi_c{c:02d}_ghz"] for c in codes], "o-", label="upper edge")
    ax[1].semilogy(codes, [f[f"range_lo_c{c:02d}_ghz"] for c in codes], "s-", label="lower edge")
    ax[1].semilogy(codes, [f[f"f_vco_c{c:02d}_v05_ghz"] for c in codes], "k--", lw=0.8,
                   label="oscillator at 0.5 VDD")
    ax[1].yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax[1].yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    ax[1].set_xlabel("band code")
    ax[1].set_ylabel("input frequency (GHz)")
    ax[1].set_title("locking range against band code, 0.5 VDD")
    ax[1].grid(True, which="both", lw=0.3)
    ax[1].legend(fontsize=8)

    corner = f", {args.corner}" if args.corner else ""
    fig.suptitle(f"divider locking range{corner} (benches/divider_plot.py from a benches/divider.py log)",
                 fontsize=10)
    fig.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())

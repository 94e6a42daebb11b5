#!/usr/bin/env python3
"""DR-9 at one corner: SLIP steady while the divider divides by two, toggling while the
divider's input lies outside its window.

Two oscillator-divider pairs that share only the supply and VCTRL:
  pair a: vco and ilfd on the same band code (the one nearest 6 GHz at VREF): locked;
  pair b: the same vco, the ilfd four codes slower (1.087^4 = 1.40, its free-running
          frequency about 29 % under f_vco/2, far outside a +-10 % window): it slips.
Prints HALF/FULL of each pair and SLIP's toggles after start-up (5 to 25 ns).
Run: python3 benches/review_dr9.py [--corner tt] [--code 5]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hurdle import measure, spice  # noqa: E402

BT = 15


def pair(tag: str, code_vco: int, code_ilfd: int) -> str:
    bv = " ".join("hi" if k < code_vco else "lo" for k in range(BT))
    bi = " ".join("hi" if k < code_ilfd else "lo" for k in range(BT))
    loads = "\n".join(f"C{tag}{n} {n}{tag} 0 {{cw_block*wire*cscale}}"
                      for n in ("p0", "p1", "p2", "full", "half", "slip"))
    return (f"xvco{tag} vdd 0 vctrl {bv} p0{tag} p1{tag} p2{tag} full{tag} vco\n"
            f"xilfd{tag} vdd 0 vctrl {bi} p0{tag} p2{tag} p1{tag} half{tag} ilfd\n"
            f"xslip{tag} vdd 0 full{tag} half{tag} slip{tag} slipdet\n{loads}\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="DR-9: SLIP in lock and outside the window")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--code", type=int, default=5, help="band code of the 6 GHz setting")
    ap.add_argument("--vctrl", type=float, default=None, help="VCTRL (default VREF)")
    args = ap.parse_args(argv)
    work = ROOT / "build" / "run" / f"review_dr9_{args.corner}"
    hdr, cells = spice.prepare(work, args.corner)
    vdd = float(spice.corner(args.corner)["vdd"])
    vctl = args.vctrl if args.vctrl is not None else vdd / 2
    deck = work / "dr9.sp"
    deck.write_text(
        f"* DR-9: SLIP in lock and outside the window\n.include {hdr}\n.include {cells}\n"
        f"Vdd vdd 0 {{vdd}}\nVctl vctrl 0 {vctl}\nVhi hi 0 {{vdd}}\nVlo lo 0 0\n"
        + pair("a", args.code, args.code) + pair("b", args.code, args.code + 4)
        + ".tran 1p 25n 0 3p uic\n.control\nset wr_singlescale\nset wr_vecnames\n"
        "option numdgt=12\nrun\nwrdata dr9.txt v(fulla) v(halfa) v(slipa) v(fullb) v(halfb) v(slipb)\n"
        ".endc\n.end\n")
    spice.run(deck, work)
    w = measure.read_wrdata(work / "dr9.txt")
    t, h = w["time"], vdd / 2
    for tag in ("a", "b"):
        ef = measure.edges(t, w[f"v(full{tag})"], h)
        eh = measure.edges(t, w[f"v(half{tag})"], h)
        ef, eh = ef[ef > 5e-9], eh[eh > 5e-9]
        ratio = measure.frequency(eh) / measure.frequency(ef)
        name = "locked" if tag == "a" else "outside"
        print(f"half_over_full_{name} = {ratio:.5f}")
        print(f"slip_toggles_{name} = {measure.toggles(t, w[f'v(slip{tag})'], h, 5e-9, 25e-9)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as e:
        print(f"DR-9 run failed: {e}", file=sys.stderr)
        sys.exit(1)

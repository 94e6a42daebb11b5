#!/usr/bin/env python3
"""Unit bench ilfd_free: the divider's free-running frequency over f_vco / 2 (DR-1), one corner.

Hurdle: design review of the plan, DR-1. At band codes 0, 7 and 15 and VCTRL = 0.2, 0.5 and 0.8 VDD:
  - f_vco: FULL's frequency with the vco driving the ilfd as in the core (vco_meas loads);
  - f_free: HALF's frequency of the ilfd alone on the same code and VCTRL, its injection
    gates held at VDD (fully on, like the vco's always-on copies), 10 cycles after 1.5 ns.
Prints f_vco_cCC_vVV_ghz, f_free_cCC_vVV_ghz, ratio_cCC_vVV = f_free / (f_vco / 2), and
ratio_min, ratio_max, ratio_spread_pct = 100 (max / min - 1).

By design the ratio is not 1: a divider pull-down conducts only while its injection gate is
high, which slows the ring under injection, so the heads and tails are 1.156 x half of the
vco's and the free run with the gates held at VDD sits above f_vco / 2 (the ilfd schematic's
notes). What
DR-1 asks of the ratio is that it stays the same at every code and VCTRL: ratio_spread_pct.
Exits non-zero if a run fails or a figure cannot be measured.
"""
from __future__ import annotations

import vco_meas as vm

CODES = (0, 7, 15)
VCS = (0.2, 0.5, 0.8)


def main(argv=None) -> int:
    args, r, t_start = vm.start("ilfd_free", __doc__, argv)
    vdd = r.vdd
    n = 10

    def one(item):
        kind, code, frac = item
        f_guess = 0.6 * 7.7e9 / 1.087 ** code
        tag = f"c{code:02d}_v{frac:.4f}".replace(".", "p")
        if kind == "vco":
            tstop = 1.5e-9 + (n + 2.5) / f_guess
            w = r.run(f"vco_{tag}", vm.pair_body(code, frac * vdd), vm.PAIR_VECTORS, tstop)
            return vm.osc_figures(w, vdd, n)["f"]
        tstop = 1.5e-9 + (n + 2.5) / (0.5 * f_guess)
        w = r.run(f"free_{tag}", vm.ilfd_free_body(code, frac * vdd, "vdd"), ["v(half)"], tstop)
        e = vm.last_cycles(vm.measure.edges(w["time"], w["v(half)"], vdd / 2), n, 1.5e-9, "HALF")
        return vm.measure.frequency(e)

    items = [(k, c, v) for c in CODES for v in VCS for k in ("vco", "free")]
    res = dict(zip(items, r.map(one, items)))
    ratios = []
    for c in CODES:
        for v in VCS:
            fv, ff = res[("vco", c, v)], res[("free", c, v)]
            tag = f"c{c:02d}_v{round(v * 10):02d}"
            print(f"f_vco_{tag}_ghz = {fv / 1e9:.4f}")
            print(f"f_free_{tag}_ghz = {ff / 1e9:.4f}")
            q = ff / (fv / 2)
            ratios.append(q)
            print(f"ratio_{tag} = {q:.4f}")
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")
    print(f"ratio_spread_pct = {(max(ratios) / min(ratios) - 1) * 100:.2f}")
    return vm.finish(r, t_start)


if __name__ == "__main__":
    vm.cli(main)

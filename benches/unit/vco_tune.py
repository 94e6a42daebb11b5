#!/usr/bin/env python3
"""Unit bench vco_tune: the oscillator's tuning curves (Hurdle: design review of the
plan, DR-2), one corner (tt by default).

The vco drives the ilfd as in the core (both on the same band code and VCTRL, with the wire
loads of vco_meas). For every band code 0..15 at VCTRL = 0.2, 0.5 and 0.8 VDD: FULL's
frequency over 10 cycles after 1.5 ns, its duty cycle, and that HALF is FULL / 2. Prints

  f_cCC_vVV_ghz          each frequency (VV: VCTRL in tenths of VDD)
  step_cCC               f(c) / f(c+1) at 0.5 VDD, c = 0..14
  reach_cCC_pct          f(c, 0.8 VDD) / f(c, 0.2 VDD) - 1
  overlap_cCC_pct        bands c and c+1: shared span over the narrower band's span
  vco.overlap_pct        the least of them (row vco_overlap)
  vco.fmin_ghz           code 15 at 0.2 VDD (row vco_low)
  vco.fmax_ghz           code 0 at 0.8 VDD (row vco_high)
  kvco_cCC_per_v         (f(0.8) - f(0.2)) / (0.6 VDD) / f(0.5): mean fractional gain
  duty_min_pct, duty_max_pct, half_ratio_worst   over all 48 runs
  code_6g, vctrl_6g_vdd, f_6g_ghz, vco_power_6g_mw, ilfd_power_6g_mw, duty_6g_pct
                         the band nearest 6 GHz at VREF and the VCTRL (secant steps) giving
                         6.0 GHz, with the supply powers of each cell there.
Exits non-zero if a run fails or a figure cannot be measured.
"""
from __future__ import annotations

import vco_meas as vm

VCS = (0.2, 0.5, 0.8)


def main(argv=None) -> int:
    args, r, t_start = vm.start("vco_tune", __doc__, argv)
    vdd = r.vdd

    def osc(item):
        code, frac, n = item
        # 1.5 ns of start, then n cycles; the frequency guess is tt's with a 0.6 margin
        f_guess = 0.6 * 7.7e9 / 1.087 ** code
        tstop = 1.5e-9 + (n + 2.5) / f_guess
        name = f"c{code:02d}_v{frac:.4f}".replace(".", "p")
        w = r.run(name, vm.pair_body(code, frac * vdd), vm.PAIR_VECTORS, tstop)
        return vm.osc_figures(w, vdd, n)

    items = [(c, v, 10) for c in range(vm.N_CODES) for v in VCS]
    res = dict(zip([(c, v) for c, v, _ in items], r.map(osc, items)))

    f = {k: x["f"] for k, x in res.items()}
    for c in range(vm.N_CODES):
        for v in VCS:
            print(f"f_c{c:02d}_v{round(v * 10):02d}_ghz = {f[(c, v)] / 1e9:.4f}")
    overlaps = []
    for c in range(vm.N_CODES):
        lo, hi = f[(c, 0.2)], f[(c, 0.8)]
        print(f"reach_c{c:02d}_pct = {(hi / lo - 1) * 100:.2f}")
        print(f"kvco_c{c:02d}_per_v = {(hi - lo) / (0.6 * vdd) / f[(c, 0.5)]:.4f}")
        if c < vm.N_CODES - 1:
            print(f"step_c{c:02d} = {f[(c, 0.5)] / f[(c + 1, 0.5)]:.4f}")
            lo2, hi2 = f[(c + 1, 0.2)], f[(c + 1, 0.8)]
            shared = min(hi, hi2) - max(lo, lo2)
            ov = 100 * shared / min(hi - lo, hi2 - lo2)
            overlaps.append(ov)
            print(f"overlap_c{c:02d}_pct = {ov:.2f}")
    print(f"vco.overlap_pct = {min(overlaps):.2f}")
    print(f"vco.fmin_ghz = {f[(vm.N_CODES - 1, 0.2)] / 1e9:.4f}")
    print(f"vco.fmax_ghz = {f[(0, 0.8)] / 1e9:.4f}")
    duties = [x["duty"] * 100 for x in res.values()]
    print(f"duty_min_pct = {min(duties):.2f}")
    print(f"duty_max_pct = {max(duties):.2f}")
    ratios = [x["f_half"] / x["f"] for x in res.values()]
    worst = max(ratios, key=lambda q: abs(q - 0.5))
    print(f"half_ratio_worst = {worst:.5f}")
    if abs(worst - 0.5) > 1e-3:
        print(f"note: HALF is not FULL / 2 in some run (worst ratio {worst:.5f})")

    # the 6 GHz setting: the band nearest 6 GHz at VREF, then VCTRL by secant steps
    cache = {}

    def f_of(code, vctl):
        key = (code, round(vctl / vdd, 6))
        if key not in cache:
            if abs(vctl - 0.5 * vdd) < 1e-9 and (code, 0.5) in res:
                cache[key] = res[(code, 0.5)]
            else:
                cache[key] = osc((code, vctl / vdd, 10))
        return cache[key]["f"]

    code6, v6, f6 = vm.six_ghz_setting(f_of, vdd, list(range(vm.N_CODES)))
    x = cache[(code6, round(v6 / vdd, 6))]
    print(f"code_6g = {code6}")
    print(f"vctrl_6g_vdd = {v6 / vdd:.4f}")
    print(f"f_6g_ghz = {f6 / 1e9:.4f}")
    print(f"vco_power_6g_mw = {x['p_vco'] * 1e3:.4f}")
    print(f"ilfd_power_6g_mw = {x['p_ilfd'] * 1e3:.4f}")
    print(f"duty_6g_pct = {x['duty'] * 100:.2f}")
    return vm.finish(r, t_start)


if __name__ == "__main__":
    vm.cli(main)

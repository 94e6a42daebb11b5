#!/usr/bin/env python3
"""Unit bench ilfd_lock: the divider locked to the oscillator at the 6 GHz setting, one corner.

The vco drives the ilfd as in the core (P0 -> INJ0, P2 -> INJ1, P1 -> INJ2, vco_meas loads).
Locked (the specification's definition, divider_lock in vco_meas): over the last 20 HALF
cycles, HALF's period twice FULL's within 0.1 % and the phase of HALF's edges against
FULL's drifting less than 1 % of a HALF cycle.

1. The 6 GHz setting: the band nearest 6 GHz at VREF (codes 2-4 tried), VCTRL by secant.
2. Both cells at that setting from the operating point with a kick into P0: locked,
   full_cycles_per_half (FULL's cycles in the window's HALF cycles, over their count),
   half_over_full (HALF's frequency over FULL's), ilfd_power_mw, lock_time_ns (from the kick
   to the first HALF edge of the final phase within 1 % of a cycle).
3. The same from every node at 0 (`uic`, no kick): uic_locked, uic_first_full_ns,
   uic_lock_time_ns. And the phases in the other order (P0 -> INJ0, P1 -> INJ1, P2 -> INJ2),
   which should cancel: locked_other_order.
4. The divider's free run (injection gates at VDD) moved by about -10, -5, +5 and +10 % from
   its own at the setting: +-5 % by its own VCTRL, +-10 % by the next band code and its VCTRL
   (its VCTRL alone spans about -10 % to +10 %, the very ends of 0..VDD). For each:
   free_shift_XX_pct (the shift reached), locked_free_XX.
5. A scan of the window's edges: the divider at the setting, the vco on other codes and
   VCTRL: inj_offset_K_pct (FULL over the setting's FULL, - 1) and locked_inj_K.
Exits non-zero if a run fails or a figure cannot be measured.
"""
from __future__ import annotations

import vco_meas as vm


def main(argv=None) -> int:
    args, r, t_start = vm.start("ilfd_lock", __doc__, argv)
    vdd = r.vdd

    # 1. the 6 GHz setting
    def f_of(code, vctl):
        tstop = 1.5e-9 + 12.5 / (0.6 * 7.7e9 / 1.087 ** code)
        w = r.run(f"osc_c{code:02d}_v{vctl / vdd:.4f}".replace(".", "p"),
                  vm.pair_body(code, vctl), vm.PAIR_VECTORS, tstop)
        return vm.osc_figures(w, vdd, 10)["f"]

    codes = [2, 3, 4]
    fr = dict(zip(codes, r.map(lambda c: f_of(c, vdd / 2), codes)))
    code6, v6, f6 = vm.six_ghz_setting(lambda c, v: fr[c] if abs(v - vdd / 2) < 1e-12 else f_of(c, v),
                                       vdd, codes)
    print(f"code_6g = {code6}")
    print(f"vctrl_6g_vdd = {v6 / vdd:.4f}")
    print(f"f_6g_ghz = {f6 / 1e9:.4f}")

    def lock_run(name, code, vctl, code_i=None, vctl_i=None, uic=False, inj="p0 p2 p1"):
        # 3 ns of start, then 24 HALF cycles at the slower of the setting and a guess for the
        # vco's code (0.8 x the band step below the setting)
        f_in = min(f6, 0.8 * f6 * 1.087 ** (code6 - code))
        w = r.run(name, vm.pair_body(code, vctl, code_i, vctl_i, kick=not uic, inj=inj), vm.PAIR_VECTORS,
                  3e-9 + 24 / (f_in / 2), uic=uic)
        d = vm.divider_lock(w["time"], w["v(full)"], w["v(half)"], vdd)
        d["p_ilfd"] = vm.measure.mean_power(w["time"], w["i(vddi)"], vdd, *d["window"])
        d["first_full"] = float(vm.measure.edges(w["time"], w["v(full)"], vdd / 2)[0])
        return d

    # 2 and 3, and the other order of the phases (P0 -> INJ0, P1 -> INJ1, P2 -> INJ2)
    base, cold, other = r.map(lambda k: lock_run(k, code6, v6, uic=(k == "lock_uic"),
                                                 inj="p0 p1 p2" if k == "lock_other_order" else "p0 p2 p1"),
                              ["lock", "lock_uic", "lock_other_order"])
    print(f"locked = {int(base['locked'])}")
    print(f"full_cycles_per_half = {base['count_ratio']:.4f}")
    print(f"half_over_full = {1 / base['ratio']:.6f}")
    print(f"phase_drift_cycles = {base['drift']:.5f}")
    print(f"ilfd_power_mw = {base['p_ilfd'] * 1e3:.4f}")
    if base["locked"]:
        print(f"lock_time_ns = {base['lock_time'] * 1e9:.3f}")
    print(f"uic_locked = {int(cold['locked'])}")
    print(f"uic_first_full_ns = {cold['first_full'] * 1e9:.3f}")
    if cold["locked"]:
        print(f"uic_lock_time_ns = {cold['lock_time'] * 1e9:.3f}")

    print(f"locked_other_order = {int(other['locked'])}")
    print(f"other_order_full_cycles_per_half = {other['count_ratio']:.4f}")

    # 4. the divider's own free run moved by +-5 and +-10 %
    def free(code, vctl, tag="0"):
        tstop = 1.5e-9 + 12.5 / (0.5 * 0.6 * 7.7e9 / 1.087 ** code)
        w = r.run(f"free_{tag}_c{code:02d}_v{vctl / vdd:.4f}".replace(".", "p"),
                  vm.ilfd_free_body(code, vctl, "vdd"), ["v(half)"], tstop)
        e = vm.last_cycles(vm.measure.edges(w["time"], w["v(half)"], vdd / 2), 10, 1.5e-9, "HALF")
        return vm.measure.frequency(e)

    f0 = free(code6, v6)
    print(f"f_free_6g_ghz = {f0 / 1e9:.4f}")

    def solve(shift):
        """(code, VCTRL, reached shift) for the divider's free run at f0 (1 + shift)."""
        code = code6 if abs(shift) < 0.075 else code6 + (-1 if shift > 0 else 1)
        if not 0 <= code < vm.N_CODES:
            raise vm.BenchError(f"shift {shift:+.2f}: band code {code} does not exist")
        target = f0 * (1 + shift)
        tag = f"{shift:+.2f}".replace(".", "p")
        va, fa = v6, (f0 if code == code6 else free(code, v6, tag))
        vb = v6 + (0.1 if target > fa else -0.1) * vdd
        fb = free(code, vb, tag)
        for _ in range(4):
            vc = vb + (target - fb) * (vb - va) / (fb - fa)
            vc = float(min(max(vc, 0.0), vdd))
            fc = free(code, vc, tag)
            va, fa, vb, fb = vb, fb, vc, fc
            if abs(fb / target - 1) < 2e-3:
                break
        return code, vb, fb / f0 - 1

    shifts = [-0.10, -0.05, 0.05, 0.10]
    sol = r.map(solve, shifts)
    locks = r.map(lambda s: lock_run(f"lock_shift_{s[0]:+.2f}".replace(".", "p"), code6, v6, s[1][0], s[1][1]),
                  list(zip(shifts, sol)))
    for s, (ci, vi, reached), d in zip(shifts, sol, locks):
        tag = f"{'m' if s < 0 else 'p'}{round(abs(s) * 100):02d}"
        print(f"free_shift_{tag}_pct = {reached * 100:.2f}")
        print(f"free_shift_{tag}_code = {ci}")
        print(f"free_shift_{tag}_vctrl_vdd = {vi / vdd:.4f}")
        print(f"locked_free_{tag} = {int(d['locked'])}")

    # 5. the window's edges: the vco elsewhere, the divider at the setting
    scan = [(code6 - 2, 0.5), (code6 - 2, 0.65), (code6 - 2, 0.8), (code6 - 1, 0.8),
            (code6 + 3, v6 / vdd), (code6 + 6, v6 / vdd)]
    scan = [(c, v) for c, v in scan if 0 <= c < vm.N_CODES]
    res = r.map(lambda cv: lock_run(f"scan_c{cv[0]:02d}_v{cv[1]:.4f}".replace(".", "p"), cv[0], cv[1] * vdd,
                                    code6, v6), scan)
    for k, ((c, v), d) in enumerate(zip(scan, res)):
        print(f"inj_offset_{k}_pct = {(d['f_full'] / f6 - 1) * 100:.2f}")
        print(f"locked_inj_{k} = {int(d['locked'])}")
    return vm.finish(r, t_start)


if __name__ == "__main__":
    vm.cli(main)

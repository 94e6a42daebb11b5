# ------------------------------------------------------------------------------------------
# test_model.py  Known answers of the loop model
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import lti, pll
from model.params import Params


def flat_params(icp=50e-6, kvco_frac=0.4, f_ref=250e6, c2=0.5e-12, t_div=0.0) -> Params:
    """Nominal parameters with flat pump currents and an exponential tuning curve."""
    p = Params.nominal()
    p.f_ref = f_ref
    p.c2 = c2
    p.t_div = t_div
    p.cp_up = [icp] * len(p.cp_vctrl)
    p.cp_dn = [icp] * len(p.cp_vctrl)
    p.cp_up_codes = [list(p.cp_up) for _ in range(8)]
    p.cp_dn_codes = [list(p.cp_dn) for _ in range(8)]
    p.vco_f = [[6e9 * 1.089 ** (3 - c) * math.exp(kvco_frac * (v - p.vref)) for v in p.vco_vctrl]
               for c in range(16)]
    p.__dict__.pop("_tuning", None)
    return p


# ------------------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------------------
def test_second_order_loop():
    """C2 and the delays made negligible: L = wn^2 (1 + 2 zeta s / wn) / s^2."""
    p = flat_params(f_ref=1e15, c2=1e-20)
    m = 12
    code, vctrl = 3, p.vref
    icp, kv = p.icp(vctrl), p.kvco(code, vctrl)
    wn = math.sqrt(icp * kv / (2 * m * p.c1))
    zeta = p.r1 * p.c1 * wn / 2

    # crossover and margin
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    wc = wn * math.sqrt(x)
    assert lti.crossover(p, m, code, vctrl) == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    pm = math.degrees(math.atan(2 * zeta * wc / wn))
    assert lti.phase_margin(p, m, code, vctrl) == pytest.approx(pm, abs=1e-3)

    # -3 dB bandwidth of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    assert lti.bandwidth(p, m, code, vctrl) == pytest.approx(w3 / (2 * math.pi), rel=1e-6)


def test_pulse_gain_scales_the_crossover():
    """Above the zero L falls as 1 / f, so the crossover follows the pump's gain."""
    p = flat_params(c2=1e-20, f_ref=1e15)
    fc = lti.crossover(p, 12, 3, p.vref)
    p.cp_pulse_gain = 1.2
    assert lti.crossover(p, 12, 3, p.vref) == pytest.approx(1.2 * fc, rel=0.02)


def test_closed_loop_gain_is_n_at_low_frequency():
    p = Params.nominal()
    h = lti.closed_loop(p, 10, [1e3])
    assert abs(h[0]) == pytest.approx(20, rel=1e-3)
    assert abs(lti.vco_transfer(p, 10, [1e3])[0]) < 1e-3


def test_kvco_of_exponential_curve():
    p = flat_params(kvco_frac=0.4)
    v = 0.33
    assert lti.kvco(p, 5, v) == pytest.approx(0.4 * p.f_vco(5, v), rel=1e-3)


# ------------------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("preset", [False, True])
def test_filter_exact_against_integration(preset):
    p = Params.nominal()
    f = pll.Filter(p.r1, p.c1, p.c2, p.vref, p.r_preset)
    i, v2, v1, t = 40e-6, 0.30, 0.36, 3e-9
    g = f.g_preset if preset else 0.0

    def rhs(_, x):
        return [(i - (x[0] - x[1]) / p.r1 - g * (x[0] - p.vref)) / p.c2,
                (x[0] - x[1]) / (p.r1 * p.c1)]

    ref = solve_ivp(rhs, (0, t), [v2, v1], method="Radau", rtol=1e-11, atol=1e-13).y[:, -1]
    got = f.state(v2, v1, i, preset, t)
    assert got[0] == pytest.approx(ref[0], abs=1e-7)
    assert got[1] == pytest.approx(ref[1], abs=1e-7)


# ------------------------------------------------------------------------------------------
# Edge-by-edge loop
# ------------------------------------------------------------------------------------------
def locked_offset(p: Params, m: int = 12, cycles: int = 400) -> float:
    code, v = p.locked_point(2 * m)
    ref = np.arange(cycles) * p.t_ref + 10e-9
    r = pll.simulate(p, m, code, v, v, ref, ref[0], ref[-1] + 1e-9)
    return float(np.mean(r.phase_errors()[-20:]))


def test_static_phase_offset_of_known_mismatch():
    """Locked, the charges balance: Iup (dt + t_reset) + q = Idn t_reset with FB late by dt,
    plus the difference of the pfd's edge delays."""
    p = flat_params()
    p.cp_dn = [x * 1.1 for x in p.cp_dn]
    p.t_pfd_up, p.t_pfd_dn = 3e-12, 1e-12
    p.q_switch = 0.05e-15
    expect = p.t_reset * (1.1 - 1) + (p.t_pfd_up - p.t_pfd_dn) - p.q_switch / p.cp_up[0]
    assert locked_offset(p) == pytest.approx(expect, abs=0.01e-12)


def test_matched_loop_settles_to_zero_offset():
    p = flat_params()
    assert abs(locked_offset(p)) < 0.01e-12


def test_step_follows_first_edge_and_decays():
    p = flat_params()
    code, v = p.locked_point(24)
    ref = np.arange(150) * p.t_ref + 10e-9
    r = pll.simulate(p, 12, code, v, v, ref, ref[0] + 50e-12, ref[-1] + 1e-9)
    err = r.phase_errors()
    assert err[0] == pytest.approx(50e-12, abs=1e-16)
    assert abs(err[-1]) < 0.5e-12


def test_event_machine_fb_pulse_and_preset():
    p = flat_params()
    loop = pll.Loop(p, m=10, code=3, vctrl=0.2, vc1=0.5)
    loop.set(0.0, preset=1, freeze=1, pfdrst=1)
    out = loop.run_until(2e-6)
    assert loop.vctrl == pytest.approx(p.vref, abs=1e-6)
    assert loop.vc1 == pytest.approx(p.vref, abs=1e-6)

    # FB: every 20 FULL cycles, high for one HALF period
    f = p.f_vco(3, p.vref)
    rises = [t for t, n, lv in out if n == "fb" and lv == 1]
    falls = [t for t, n, lv in out if n == "fb" and lv == 0]
    assert np.diff(rises[-5:]) == pytest.approx([20 / f] * 4, rel=1e-9)
    last = rises[-1] if rises[-1] < falls[-1] else rises[-2]
    assert falls[-1] - last == pytest.approx(2 / f, rel=1e-9)
    assert not [o for o in out if o[1] in ("upmon", "dnmon", "slip")]
    following = min(x for x in (last + 20 / f, last + 20 / f + 2 / f) if x > 2e-6)
    assert loop.next_event_time() == pytest.approx(following, rel=1e-9)


def test_params_round_trip(tmp_path):
    p = Params.nominal("ss_hot")
    p.t_reset = 50e-12
    p.save(tmp_path / "p.json")
    q = Params.load(tmp_path / "p.json")
    assert q == p
    assert q.f_vco(4, 0.3) == p.f_vco(4, 0.3)


def test_cycle_charge_of_the_pulses():
    """FB late by 10 ps: UP on 10 ps + reset, DN for the reset; skew lengthens UP's pulse."""
    p = flat_params(icp=40e-6)
    p.t_reset, p.t_reset_skew, p.q_switch = 40e-12, 2e-12, 0.01e-15
    p.t_pfd_up = p.t_pfd_dn = 30e-12
    q = pll.cycle_charge(p, 10e-12, p.vref)
    assert q == pytest.approx(40e-6 * (10e-12 + 42e-12) - 40e-6 * 40e-12 + 0.01e-15, rel=1e-12)
    # FB early by 10 ps: DN on 10 ps longer
    q = pll.cycle_charge(p, -10e-12, p.vref)
    assert q == pytest.approx(40e-6 * 42e-12 - 40e-6 * 50e-12 + 0.01e-15, rel=1e-12)
    # pulses that deliver 5 % more than the static current
    p.cp_pulse_gain = 1.05
    q = pll.cycle_charge(p, -10e-12, p.vref)
    assert q == pytest.approx(1.05 * 40e-6 * (42e-12 - 50e-12) + 0.01e-15, rel=1e-12)


def test_reset_ends_follow_the_lag():
    """Reset ends tabled by lag: the pulses and the locked offset follow the table."""
    p = flat_params()
    p.t_pfd_up = p.t_pfd_dn = 0.0
    p.reset_lag = [-20e-12, 0.0, 20e-12]
    p.reset_up = [50e-12, 40e-12, 44e-12]
    p.reset_dn = [52e-12, 40e-12, 42e-12]
    # FB late by 10 ps: UP from 0 to 10 + 42, DN from 10 to 10 + 41
    q = pll.cycle_charge(p, 10e-12, p.vref)
    assert q == pytest.approx(50e-6 * (52e-12 - 41e-12), rel=1e-9)
    # locked with equal ends near zero lag: no offset
    assert abs(locked_offset(p)) < 0.01e-12

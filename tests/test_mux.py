# ------------------------------------------------------------------------------------------
# test_mux.py  Known answers for the mux bench's measurements
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mux  # noqa: E402

VDD = 0.7


def square(t, period, high, delay, edge=4e-12):
    """Clock with mid-rail crossings at delay + k period (rising) and high later (falling)."""
    x = (t - delay) % period
    up = np.clip(0.5 + x / edge, 0, 1)
    down = np.clip(0.5 - (x - high) / edge, 0, 1)
    up_next = np.clip(0.5 + (x - period) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(up, down), up_next)


T = np.linspace(0, 4e-9, 400001)        # 10 fs steps


# ---- pulses ----------------------------------------------------------------------------------

def test_pulses_of_a_clock():
    v = square(T, 200e-12, 80e-12, 50e-12)
    st, wi, hi = mux.pulses(T, v, VDD / 2, 0.0)
    assert st[0] == pytest.approx(50e-12, abs=1e-14)
    assert hi[0] and not hi[1]
    assert wi[0] == pytest.approx(80e-12, abs=1e-14)
    assert wi[1] == pytest.approx(120e-12, abs=1e-14)
    assert len(wi) == 2 * 20 - 1          # 20 rising and 20 falling crossings


def test_windows_find_a_short_pulse_and_the_new_input():
    # FULL-like 100 ps clock, a 30 ps runt at 1.0 ns, then a 300 ps clock from 1.2 ns
    a = square(T, 100e-12, 50e-12, 20e-12) * (T < 1.0e-9)
    runt = VDD * ((T > 1.05e-9) & (T < 1.08e-9))
    b = square(T, 300e-12, 150e-12, 1.2e-9) * (T > 1.19e-9)
    v = np.maximum(np.maximum(a, runt), b)
    st, wi, hi = mux.pulses(T, v, VDD / 2, 0.0)
    ev = [mux.Event(0.0, "switch", "half", "full"), mux.Event(0.99e-9, "switch", "full", "half")]
    ws = mux.windows(ev, 4e-9, st, wi, hi, {"full": 50e-12, "half": 150e-12, "ref": 2e-9})
    assert ws[0].reached and ws[1].reached
    assert ws[0].min_ps == pytest.approx(50.0, abs=0.1)
    assert ws[1].min_ps == pytest.approx(30.0, abs=0.1)
    assert np.mean(ws[1].duty) == pytest.approx(0.5, abs=1e-3)


def test_window_that_never_reaches_the_new_input():
    v = square(T, 100e-12, 50e-12, 20e-12)
    st, wi, hi = mux.pulses(T, v, VDD / 2, 0.0)
    ev = [mux.Event(1e-9, "switch", "full", "half")]
    ws = mux.windows(ev, 4e-9, st, wi, hi, {"full": 50e-12, "half": 150e-12, "ref": 2e-9})
    assert not ws[0].reached


def test_duty_of_an_unequal_clock():
    v = square(T, 200e-12, 90e-12, 10e-12)
    st, wi, hi = mux.pulses(T, v, VDD / 2, 0.0)
    ev = [mux.Event(0.0, "rstb_high", "", "half")]
    ws = mux.windows(ev, 4e-9, st, wi, hi, {"full": 50e-12, "half": 100e-12, "ref": 2e-9})
    assert np.mean(ws[0].duty) == pytest.approx(0.45, abs=1e-4)


def test_stop_ends_low_after_a_whole_pulse():
    # 200 ps clock whose last pulse ends at 1.1 ns; RSTB falls at 0.95 ns and rises at 2.0 ns
    v = square(T, 200e-12, 100e-12, 0.0) * (T < 1.15e-9)
    sp = mux.Stop(0.95e-9, 2.0e-9, "half", 200e-12, 0.75)
    cycles, stopped = mux.stop_of(T, v, VDD / 2, sp)
    assert stopped
    assert cycles == pytest.approx(0.75, abs=1e-3)


def test_stop_that_leaves_the_output_running_or_high_fails():
    sp = mux.Stop(0.95e-9, 2.0e-9, "half", 200e-12, 0.75)
    running = square(T, 200e-12, 100e-12, 0.0)
    assert not mux.stop_of(T, running, VDD / 2, sp)[1]
    high = np.maximum(running * (T < 1.15e-9), VDD * (T > 1.2e-9))
    assert not mux.stop_of(T, high, VDD / 2, sp)[1]
    # ends low, but only after STOP_WITHIN cycles
    late = running * (T < 0.95e-9 + (mux.STOP_WITHIN + 0.5) * 200e-12)
    cycles, stopped = mux.stop_of(T, late, VDD / 2, sp)
    assert not stopped and cycles > mux.STOP_WITHIN


def test_phase_in_a_cycle():
    e = np.array([0.0, 100e-12, 200e-12])
    assert mux.phase_in(e, 125e-12) == pytest.approx(0.25)
    assert np.isnan(mux.phase_in(e, 250e-12))


# ---- the replayed period ---------------------------------------------------------------------

def test_period_window_is_one_half_period_closed():
    full = square(T, 1 / 6e9, 0.48 / 6e9, 30e-12)
    half = square(T, 2 / 6e9, 1 / 6e9, 40e-12)
    w = mux.period_window(T, full, half, VDD, 1e-9)
    assert w["ph"] == pytest.approx(2 / 6e9, rel=1e-6)
    assert w["half"][0] == pytest.approx(VDD / 2, abs=0.01)
    assert w["full"][-1] == w["full"][0]
    # FULL's high share over the window: its duty
    assert np.mean(w["full"][:-1] > VDD / 2) == pytest.approx(0.48, abs=0.01)


# ---- the schedule ----------------------------------------------------------------------------

@pytest.mark.parametrize("f_full", [5.992e9, 5.979e9])      # 288 and 287 FULL periods in 48 ns
def test_schedule_covers_every_pair_at_four_phases(f_full):
    pf = 1 / f_full
    s = mux.schedule(pf, 10e-12)
    sw = [e for e in s.events if e.kind == "switch"]
    for pair in mux.PAIR_NAME:
        ts = np.array([e.t for e in sw if (e.old, e.new) == pair][:4])
        assert len(ts) == 4
        assert sorted(((ts - ts[0]) / pf) % 1) == pytest.approx([0, 0.25, 0.5, 0.75], abs=1e-6)
        assert sorted(((ts - ts[0]) / (2 * pf)) % 1) == pytest.approx([0, 0.125, 0.375, 0.75], abs=1e-6)


def test_selects_stay_one_hot():
    s = mux.schedule(1 / 6e9, 10e-12)
    sel = mux.selects(s)
    state = {"ref": 0, "full": 1, "half": 0}
    for t in sorted({t for ch in sel.values() for t, _ in ch}):
        for k in mux.INPUTS:
            for tc, v in sel[k]:
                if tc == t:
                    state[k] = v
        assert sum(state.values()) == 1


@pytest.mark.parametrize("f_full", [5.992e9, 5.979e9])
def test_stops_at_every_eighth_of_full_and_quarter_of_half(f_full):
    pf = 1 / f_full
    s = mux.schedule(pf, 10e-12, 40e-12)
    rise = {"full": 40e-12, "half": 10e-12}
    got = {"full": [], "half": []}
    for sp in s.stops:
        got[sp.input].append(((sp.t - rise[sp.input]) / sp.period) % 1)
        assert sp.t_back - sp.t == pytest.approx(mux.STOP_LOW * sp.period)
    assert sorted(got["half"]) == pytest.approx([0, 0.25, 0.5, 0.75], abs=1e-6)
    assert sorted(got["full"]) == pytest.approx([k / 8 for k in range(8)], abs=1e-6)
    # every drop is an rstb_low event; the select moves to FULL inside the last HALF stop
    assert sum(e.kind == "rstb_low" for e in s.events) == len(s.stops) == 12
    (t, old, new), = s.moves
    last_half = [sp for sp in s.stops if sp.input == "half"][-1]
    assert (old, new) == ("half", "full") and last_half.t < t < last_half.t_back


def test_select_changes_wait_for_ref_edges():
    s = mux.schedule(1 / 6e9, 10e-12)
    rise = np.array(sorted(s.ref_rise))
    for e in s.events:
        if e.kind == "switch" and "ref" in (e.old, e.new):
            lead = rise[rise > e.t][0] - e.t
            assert 0.3e-9 < lead < 1.4e-9


def test_fourier_series_gives_back_its_harmonics():
    ph = 1 / 3e9
    t = np.linspace(0, ph, 401)
    w = 2 * np.pi / ph
    v = 0.35 + 0.2 * np.cos(w * t) - 0.1 * np.sin(3 * w * t) + 0.05 * np.cos(2 * w * t + 0.3)
    mean, terms = mux.fourier(v)
    assert mean == pytest.approx(0.35, abs=1e-9)
    got = {k: (a, b) for k, a, b in terms}
    assert set(got) == {1, 2, 3}
    assert got[1] == pytest.approx((0.2, 0.0), abs=1e-9)
    assert got[2] == pytest.approx((0.05 * np.cos(0.3), -0.05 * np.sin(0.3)), abs=1e-9)
    assert got[3] == pytest.approx((0.0, -0.1), abs=1e-9)
    assert np.abs(mux.fourier_eval(mean, terms, t, ph) - v).max() < 1e-9


# ---- the 6 GHz setting -----------------------------------------------------------------------

def test_vctrl_for_solves_the_quadratic_inside_the_window():
    # f = 5 + 4 v - 2 v^2 (GHz): 6 GHz at v = 1 - sqrt(0.5)
    vs = [0.2, 0.35, 0.5]
    fs = [5 + 4 * v - 2 * v * v for v in vs]
    v, f = mux.vctrl_for(6.0, vs, fs, 0.14, 0.56)
    assert v == pytest.approx(1 - np.sqrt(0.5), abs=1e-9)
    assert f == pytest.approx(6.0, abs=1e-9)
    v, f = mux.vctrl_for(8.0, vs, fs, 0.14, 0.56)
    assert np.isnan(v) and np.isnan(f)


def test_round_spacings_leave_each_switch_its_cycles():
    s = mux.schedule(1 / 6e9, 10e-12)
    sw = [e for e in s.events if e.kind == "switch"]
    gaps = np.diff([e.t for e in sw[:7]]) * 1e9
    # FULL to HALF 2.2, to REF and back two REF periods less 0.4 or plus 0.7, HALF to FULL 1.8
    assert gaps == pytest.approx([2.2, 8.7, 7.3, 8.7, 8.3, 1.8 + 0.75 / 6], abs=0.01)
    assert s.tstop < 220e-9


def test_an_input_left_before_its_first_pulse_still_counts_as_reached():
    # FULL until 1.0 ns; REF selected at 0.5 ns shows its first pulse (2 ns) at 1.2 ns, after
    # the switch away at 1.1 ns; HALF (150 ps) follows from 3.4 ns
    a = square(T, 100e-12, 50e-12, 20e-12) * (T < 1.0e-9)
    ref = VDD * ((T > 1.2e-9) & (T < 3.2e-9))
    b = square(T, 300e-12, 150e-12, 3.4e-9) * (T > 3.39e-9)
    v = np.maximum(np.maximum(a, ref), b)
    st, wi, hi = mux.pulses(T, v, VDD / 2, 0.0)
    ev = [mux.Event(0.5e-9, "switch", "full", "ref"), mux.Event(1.1e-9, "switch", "ref", "half")]
    ws = mux.windows(ev, 4e-9, st, wi, hi, {"full": 50e-12, "half": 150e-12, "ref": 2e-9})
    assert ws[0].reached and ws[1].reached
    # the REF pulse belongs to the second window for the shortest pulse
    assert ws[1].min_ps == pytest.approx(150.0, abs=0.1)
    # a switch to REF that never shows it is still caught
    v2 = np.maximum(a, b)
    st, wi, hi = mux.pulses(T, v2, VDD / 2, 0.0)
    ws = mux.windows(ev, 4e-9, st, wi, hi, {"full": 50e-12, "half": 150e-12, "ref": 2e-9})
    assert not ws[0].reached and ws[1].reached

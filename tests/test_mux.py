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


# ---- stops on REF ----------------------------------------------------------------------------

REF_R0 = 0.1e-9 + mux.REF_EDGE / 2      # REF's first rising crossing in the REF run


def test_ref_schedule_stops_on_ref_at_named_and_drawn_phases():
    s = mux.ref_schedule()
    phases = mux.ref_phases()
    assert len(phases) == 4 + mux.REF_STOP_DRAWS and mux.REF_STOP_DRAWS >= 2
    assert phases[:4] == [0.0, 0.25, 0.5, 0.75]
    assert all(0 <= p < 1 for p in phases)
    assert len(s.stops) == 1 + len(phases)
    got = [((sp.t - REF_R0) / mux.PR) % 1 for sp in s.stops[1:]]
    assert got == pytest.approx(phases, abs=1e-6)
    for sp in s.stops:
        assert sp.input == "ref" and sp.period == mux.PR
        # low past the latest delayed clear (27 ns) with room, released a quarter cycle on
        assert sp.t_back - sp.t >= 40e-9
        assert (((sp.t_back - REF_R0) / mux.PR) % 1 - sp.phase) % 1 == pytest.approx(0.25, abs=1e-6)
    # each release leaves REF_RUN cycles before the next drop, and half a cycle at the end
    for a, b in zip(s.stops, s.stops[1:]):
        assert mux.REF_RUN * mux.PR - 1e-15 <= b.t - a.t_back < (mux.REF_RUN + 1) * mux.PR
    assert s.tstop == pytest.approx(s.stops[-1].t_back + (mux.REF_RUN + 0.5) * mux.PR)
    assert s.ref_rise[-1] > s.tstop - mux.PR


def test_ref_phases_come_from_the_seed():
    assert mux.ref_phases() == mux.ref_phases(mux.REF_STOP_SEED)
    assert mux.ref_phases(mux.REF_STOP_SEED + 1)[4:] != mux.ref_phases()[4:]


def test_ref_run_stays_on_ref_after_the_switch():
    s = mux.ref_schedule()
    sel = mux.selects(s)
    assert sel["full"] == [(mux.REF_SWITCH_AT, 0)]
    assert sel["ref"] == [(mux.REF_SWITCH_AT, 1)]
    assert sel["half"] == []
    assert not s.clrref and not s.moves
    kinds = [e.kind for e in s.events]
    assert kinds[:3] == ["rstb_high", "switch", "rstb_low"]
    assert kinds[3:] == ["rstb_high", "rstb_low"] * (len(s.stops) - 1) + ["rstb_high"]


def test_stop_in_the_switch_falls_before_refs_second_edge():
    s = mux.ref_schedule()
    rise = np.array(s.ref_rise) + mux.REF_EDGE / 2
    after = rise[rise > mux.REF_SWITCH_AT]
    # the switch 1.1 ns before a REF edge, the drop 0.5 ns before the next
    assert after[0] - mux.REF_SWITCH_AT == pytest.approx(1.1e-9, abs=0.02e-9)
    assert after[1] - s.stops[0].t == pytest.approx(0.5e-9, abs=0.02e-9)


def test_back_of_a_restart():
    # REF-like 4 ns clock at the output from 12 ns, released at 1 ns, next drop at 20 ns
    t = np.linspace(0, 30e-9, 300001)
    v = square(t, 4e-9, 2e-9, 12e-9) * (t > 11.9e-9)
    st, wi, hi = mux.pulses(t, v, VDD / 2, 0.0)
    back, cycles = mux.back_of(st, wi, hi, 1e-9, 20e-9, 2e-9)
    assert back and cycles == pytest.approx(11 / 4, abs=1e-3)
    # a runt before the first whole pulse
    runt = np.maximum(v, VDD * ((t > 10e-9) & (t < 10.05e-9)))
    st, wi, hi = mux.pulses(t, runt, VDD / 2, 0.0)
    assert not mux.back_of(st, wi, hi, 1e-9, 20e-9, 2e-9)[0]
    # one high pulse only before the next drop
    assert not mux.back_of(*mux.pulses(t, v, VDD / 2, 0.0), 1e-9, 13.9e-9, 2e-9)[0]
    # nothing at all
    back, cycles = mux.back_of(*mux.pulses(t, 0 * v, VDD / 2, 0.0), 1e-9, 20e-9, 2e-9)
    assert not back and np.isnan(cycles)


def ref_run_waves(s, cut=None, stuck_high=None, no_return=None, no_rise=False):
    """The REF run as the mux should answer it, on a 2 ps grid: REF's request (REF selected,
    RSTB high) sampled on REF's rising edges by two flip-flops, the enable passed at REF's
    falls (0.2 ns into REF low), CLKOUT = REF and the enable; FULL at the output from 0.5 ns to the switch. The
    delayed clear rises 20 ns after each drop. Faults: cut (a stop whose enable stays until
    50 ps into a REF pulse 3 cycles on), stuck_high (CLKOUT high from 30 ns into a stop),
    no_return (a stop after which the enable never rises), no_rise (REF's enable never rises
    in the stop in the switch)."""
    t = np.arange(0, s.tstop, 2e-12)
    ns = 1e-9
    rise = np.array(s.ref_rise) + mux.REF_EDGE / 2
    ref = square(t, mux.PR, mux.PR / 2, rise[0]) * (t > rise[0] - mux.PR / 4)

    def rstb_at(x):
        return not any(sp.t <= x < sp.t_back for sp in s.stops) and x >= 0.3 * ns

    en = np.zeros_like(t)
    q1 = q2 = 0
    blocked = set()
    if no_return is not None:
        blocked = {k for k, r in enumerate(rise) if r > s.stops[no_return].t}
    for k, r in enumerate(rise):
        req = int(rstb_at(r) and r > mux.REF_SWITCH_AT + 0.6 * ns and k not in blocked)
        q1, q2 = req, q1
        if no_rise and s.stops[0].t < r < s.stops[0].t_back:
            q2 = 0
        en[t >= r + mux.PR / 2 + 0.2 * ns] = q2
    if cut is not None:
        sp = s.stops[cut]
        r3 = rise[rise > sp.t][2]
        en[(t >= sp.t) & (t < r3 + 50e-12)] = 1
        en[(t >= r3 + 50e-12) & (t < sp.t_back)] = 0
    full = square(t, 1 / 6e9, 0.5 / 6e9, 0.0)
    on_full = (t > 0.5 * ns) & (t < mux.REF_SWITCH_AT + 0.4 * ns)
    clk = np.where(on_full, full, ref * en)
    if stuck_high is not None:
        sp = s.stops[stuck_high]
        clk[(t > sp.t + 30 * ns) & (t < sp.t_back)] = VDD
    rstb = VDD * np.array([rstb_at(x) for x in t])
    clrd = np.zeros_like(t)
    for sp in s.stops:
        clrd[(t > sp.t + 20 * ns) & (t < sp.t_back)] = VDD
    en_f = VDD * on_full
    return {"time": t, "v(clkout)": clk, "v(ref)": ref, "v(rstb)": rstb, "v(xm.en_r)": VDD * en,
            "v(xm.en_f)": en_f, "v(xm.clrd)": clrd}


def figures(out):
    return {a.strip(): float(b) for a, b in (line.split("=") for line in out.splitlines() if "=" in line)}


def test_judge_ref_passes_a_clean_run(capsys):
    s = mux.ref_schedule()
    res = mux.judge_ref(ref_run_waves(s), s, VDD, 13)
    got = figures(capsys.readouterr().out)
    assert res["failures"] == 0 and got["ref_stop_failures"] == 0
    assert got["min_pulse_ps"] == pytest.approx(2000, abs=1)
    assert got["ref_stops"] == 1 + 4 + mux.REF_STOP_DRAWS
    assert got["stop_13_ref_enables_moving"] == 1
    # the drop 4.6 ns after the switch; REF's enable up at the next fall, down one cycle on
    assert got["stop_13_ref_after_switch_ns"] == pytest.approx(4.6, abs=0.01)
    assert got["stop_13_ref_enable_rise_ns"] == pytest.approx(2.71, abs=0.01)
    assert got["stop_13_ref_enable_ns"] == pytest.approx(6.71, abs=0.01)
    assert got["stop_14_ref_phase"] == pytest.approx(0.0, abs=0.01)
    assert got["stop_15_ref_phase"] == pytest.approx(0.25, abs=0.01)
    for n in range(13, 13 + len(s.stops)):
        assert got[f"stop_{n}_ref_stopped"] == 1 and got[f"stop_{n}_ref_back"] == 1
        assert got[f"stop_{n}_ref_clear_ns"] == pytest.approx(20.0, abs=0.01)
        assert 2 <= got[f"stop_{n}_ref_back_cycles"] <= 3
        assert got[f"stop_{n}_ref_end_cycles"] <= 2.5
    assert got["ref_clear_margin_min_ns"] == pytest.approx(20 - got["ref_enable_max_ns"], abs=0.01)


def test_judge_ref_reads_a_pulse_cut_by_the_clear(capsys):
    s = mux.ref_schedule()
    mux.judge_ref(ref_run_waves(s, cut=2), s, VDD, 13)
    got = figures(capsys.readouterr().out)
    assert got["stop_15_ref_ps"] == pytest.approx(50.0, abs=1.5)
    assert got["min_pulse_ps"] == pytest.approx(50.0, abs=1.5)
    assert got["stop_14_ref_ps"] == pytest.approx(2000, abs=1)


@pytest.mark.parametrize("fault, stop", [("stuck_high", 3), ("no_return", 4)])
def test_judge_ref_fails_a_stop_left_high_or_not_restarted(capsys, fault, stop):
    s = mux.ref_schedule()
    res = mux.judge_ref(ref_run_waves(s, **{fault: stop}), s, VDD, 13)
    got = figures(capsys.readouterr().out)
    assert res["failures"] >= 1 and got["ref_stop_failures"] == res["failures"]
    key = "stopped" if fault == "stuck_high" else "back"
    assert got[f"stop_{13 + stop}_ref_{key}"] == 0


def test_judge_ref_fails_a_stop_in_the_switch_that_misses_the_enables(capsys):
    s = mux.ref_schedule()
    res = mux.judge_ref(ref_run_waves(s, no_rise=True), s, VDD, 13)
    got = figures(capsys.readouterr().out)
    assert got["stop_13_ref_enables_moving"] == 0 and res["failures"] >= 1

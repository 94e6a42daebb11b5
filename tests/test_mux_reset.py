# ------------------------------------------------------------------------------------------
# test_mux_reset.py  Known answers for the reset bench's measurements
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mux_reset as mr  # noqa: E402

VDD = 0.7
T = np.linspace(0, 4e-9, 400001)        # 10 fs steps


def clock_from(rises, high, t=T, edge=2e-12):
    """Clock with mid-rail rising crossings at rises and each high pulse `high` long."""
    v = np.zeros_like(t)
    for r, h in zip(rises, np.broadcast_to(high, len(rises))):
        up = np.clip(0.5 + (t - r) / edge, 0, 1)
        down = np.clip(0.5 - (t - r - h) / edge, 0, 1)
        v = np.maximum(v, np.minimum(up, down))
    return VDD * v


def step(t0, before, after, t=T, edge=2e-12):
    """A level from before to after, crossing mid-way at t0."""
    x = np.clip(0.5 + (t - t0) / edge, 0, 1)
    return VDD * (before + (after - before) * x)


# ---- pulses from the drop ---------------------------------------------------------------------

def test_pulse_in_progress_at_the_drop_counts():
    # 200 ps clock, 80 ps high, rising at 50 ps + 200 k; the drop at 1.0 ns lies in the low
    # pulse from 0.93 to 1.05 ns, which counts, and the pulses before it do not
    v = clock_from(50e-12 + 200e-12 * np.arange(20), 80e-12)
    width, high = mr.pulses_from(T, v, VDD / 2, 1.0e-9)
    assert width[0] == pytest.approx(120e-12, abs=1e-14)
    assert not high[0]
    assert high[1] and width[1] == pytest.approx(80e-12, abs=1e-14)
    assert len(width) == 30             # from the fall at 0.93 ns to the last at 3.93 ns


def test_a_runt_after_the_drop_is_the_shortest():
    rises = list(50e-12 + 200e-12 * np.arange(5)) + [1.1e-9]
    v = clock_from(rises, [80e-12] * 5 + [30e-12])
    width, _ = mr.pulses_from(T, v, VDD / 2, 0.95e-9)
    assert width.min() == pytest.approx(30e-12, abs=1e-14)


# ---- the stop -----------------------------------------------------------------------------------

def test_stop_ends_low_after_whole_pulses():
    # 170 ps cycles to 1.0 ns, RSTB at 0.6 ns, the last pulse falls at 0.74 ns
    v = clock_from(0.05e-9 + 170e-12 * np.arange(5), 85e-12)
    cycles, stopped = mr.stop_of(T, v, VDD / 2, 0.6e-9, 170e-12)
    assert stopped
    assert cycles == pytest.approx((0.05e-9 + 4 * 170e-12 + 85e-12 - 0.6e-9) / 170e-12, abs=1e-3)


def test_output_left_running_fails():
    v = clock_from(0.05e-9 + 170e-12 * np.arange(23), 85e-12)
    cycles, stopped = mr.stop_of(T, v, VDD / 2, 0.6e-9, 170e-12)
    assert not stopped
    assert cycles > mr.STOP_WITHIN


def test_output_left_high_fails():
    v = np.maximum(clock_from(0.05e-9 + 170e-12 * np.arange(4), 85e-12), step(0.8e-9, 0, 1))
    cycles, stopped = mr.stop_of(T, v, VDD / 2, 0.6e-9, 170e-12)
    assert not stopped


def test_a_pulse_long_after_the_stop_fails():
    # stopped within a cycle, then one pulse 2 ns later: the last crossing is the one that counts
    v = clock_from(list(0.05e-9 + 170e-12 * np.arange(4)) + [2.8e-9], 85e-12)
    cycles, stopped = mr.stop_of(T, v, VDD / 2, 0.6e-9, 170e-12)
    assert not stopped


# ---- frequencies --------------------------------------------------------------------------------

def test_highest_window_holds_the_fast_cycles():
    # 20 cycles at 6 GHz, then 3 at 8 GHz, then nothing; the drop just before the fast ones
    slow = np.arange(21) / 6e9
    fast = slow[-1] + np.arange(1, 4) / 8e9
    rises = np.concatenate([slow, fast])
    got = mr.max_window_ghz(rises, slow[-2])
    assert got == pytest.approx(10 / (7 / 6 + 3 / 8), rel=1e-9)


def test_windows_before_the_drop_do_not_count():
    # fast cycles long before the drop, steady 6 GHz around it
    rises = np.concatenate([np.arange(11) / 8e9, 11 / 8e9 + np.arange(1, 40) / 6e9])
    assert mr.max_window_ghz(rises, rises[-5]) == pytest.approx(6.0, rel=1e-9)
    assert np.isnan(mr.max_window_ghz(rises[:8], 0.0))


def test_frequencies_before_and_after():
    # cycles alternating 166 and 168 ps, then 125 ps from 3 ns
    p = np.tile([166e-12, 168e-12], 10)
    before = np.concatenate([[0.0], np.cumsum(p)])
    after = before[-1] + 1e-9 + 125e-12 * np.arange(12)
    rises = np.concatenate([before, after])
    assert mr.freq_before(rises, before[-1] + 1e-13) == pytest.approx(1 / 167e-12 / 1e9, rel=1e-9)
    assert mr.freq_between(rises, after[0] - 1e-13, after[-1] + 1e-13) == pytest.approx(8.0, rel=1e-9)
    with pytest.raises(ValueError):
        mr.freq_before(rises, before[5])


# ---- schedule ------------------------------------------------------------------------------------

def alternating(t_end, n=30, a=166e-12, b=168e-12):
    """Rising crossings whose cycles alternate a, b, ending at t_end."""
    p = np.tile([a, b], n // 2)
    return t_end - np.concatenate([[0.0], np.cumsum(p[::-1])])[::-1]


def test_next_rise_carries_each_parity():
    e = alternating(4.4e-9)
    t0, t1, ph = mr.next_rise(e, 4.45e-9)
    assert t0 == pytest.approx(4.4e-9 + 166e-12, abs=1e-16)
    assert t1 - t0 == pytest.approx(168e-12, abs=1e-16)
    assert ph == pytest.approx(334e-12, abs=1e-16)


def test_named_cycle_starts_while_half_is_low():
    # HALF rises 100 ps before each long (168 ps) cycle: the long cycle starts at 0.30 of
    # HALF's period and the short one at 0.80, which is named; HALF 167 ps later names the long
    e = alternating(4.4e-9)
    e_half = e[-2::-2][::-1] - 100e-12
    t0, t1, ph = mr.named_cycle(e, e_half, 4.45e-9)
    assert ((t0 - e_half[-1]) / ph) % 1 == pytest.approx(268 / 334, abs=1e-9)
    assert t1 - t0 == pytest.approx(166e-12, abs=1e-16)
    t0, t1, ph = mr.named_cycle(e, e_half + 167e-12, 4.45e-9)
    assert ((t0 - e_half[-1] - 167e-12) / ph) % 1 == pytest.approx(267 / 334, abs=1e-9)
    assert t1 - t0 == pytest.approx(168e-12, abs=1e-16)


def test_named_drops_span_one_cycle_with_the_mended_lag():
    e = alternating(4.4e-9)
    drops, period = mr.schedule(e, e[::2] - 100e-12, 4.5e-9, today=False)
    assert period == pytest.approx(167e-12, abs=1e-16)
    assert len(drops) == mr.DROPS + mr.RANDOM
    named = np.array([d.t_drop for d in drops[:mr.DROPS]])
    assert np.allclose(np.diff(named), (drops[1].t_drop - drops[0].t_drop))
    assert named[-1] - named[0] == pytest.approx(7 / 8 * 168e-12, abs=1e-16)
    assert named[0] > 4.5e-9 + mr.LEAD
    assert all(d.lag == mr.LAG_MENDED for d in drops[:mr.DROPS])
    for d in drops[mr.DROPS:]:
        assert mr.LAG_SPREAD[0] <= d.lag <= mr.LAG_SPREAD[1]
        assert named[-1] < d.t_drop
    for d in drops:
        assert d.t_end == pytest.approx(d.t_change + mr.ON_BAND0)
        (a0, a1, fa), (b0, b1, fb), (c0, c1, fc) = d.stretches
        assert a0 == 4.5e-9 and a1 == b0 and b1 == c0 and c1 == d.t_end
        assert fa[0] == fc[0] == mr.MAXSTEP and fb[0] == mr.COARSE
        assert a1 >= d.t_drop + mr.STOP_READ * period
        assert c0 <= d.t_change - mr.BEFORE + mr.EDGE


def test_seeded_drops_repeat():
    e = alternating(4.4e-9)
    one, _ = mr.schedule(e, e[::2], 4.5e-9, today=False)
    two, _ = mr.schedule(e, e[::2], 4.5e-9, today=False)
    assert [(d.t_drop, d.lag) for d in one] == [(d.t_drop, d.lag) for d in two]


def test_todays_drops_run_at_the_fine_ceiling_throughout():
    e = alternating(4.4e-9)
    drops, _ = mr.schedule(e, e[::2], 4.5e-9, today=True)
    for d in drops:
        assert d.lag == mr.LAG_TODAY
        assert len(d.stretches) == 1 and d.stretches[0][2][0] == mr.MAXSTEP


def test_stretch_ends_leave_refs_edges():
    # REF's edges start at 0.1 ns + k 2 ns
    assert mr.off_ref_edges(6.11e-9) == pytest.approx(6.1e-9 + mr.EDGE + 1e-12)
    assert mr.off_ref_edges(6.2e-9) == 6.2e-9


# ---- loads ---------------------------------------------------------------------------------------

def test_loads_read_over_whole_cycles_of_the_tspc_cell():
    # FULL at 6 GHz into 0.5 fF, HALF at 3 GHz into 2 fF on odd cycles and 3 fF on even ones;
    # the probes' branch currents are negative while they charge the loads. Of 3.5 HALF
    # cycles, two are read.
    t = np.linspace(0, 1.2e-9, 120001)
    full = clock_from(20e-12 + np.arange(8) / 6e9, 1 / 12e9, t)
    rises = 40e-12 + np.arange(4) / 3e9
    half = clock_from(rises, 1 / 6e9, t)
    c_half = np.where(np.floor((t - 30e-12) * 3e9) % 2 == 0, 3e-15, 2e-15)
    w = {"time": t, "v(full)": full, "v(half)": half,
         "i(vlfull)": -0.5e-15 * np.gradient(full, t), "i(vlhalf)": -c_half * np.gradient(half, t)}
    loads = mr.load_caps(w, VDD)
    assert loads["full"] == pytest.approx(0.5e-15, rel=1e-3)
    assert loads["half"] == pytest.approx(2.5e-15, rel=1e-3)
    with pytest.raises(RuntimeError):
        mr.load_caps({k: v[t < 0.6e-9] for k, v in w.items()}, VDD)


def test_loads_as_transistors_or_capacitors():
    live = mr.core_body(3, VDD, None, "0", "0")
    assert "xslip vdd 0 lfull lhalf slip slipdet" in live and "Clfull" not in live
    swapped = mr.core_body(3, VDD, None, "0", "0", {"full": 0.5e-15, "half": 2e-15})
    assert "xslip" not in swapped and "xdiv" not in swapped and "Cwfb" not in swapped
    assert "Clfull full 0 5.000000e-16" in swapped and "Clhalf half 0 2.000000e-15" in swapped


# ---- sources -------------------------------------------------------------------------------------

def test_ref_goes_on_from_its_level():
    # at 4.5 ns REF is high (it rose at 4.1 ns) and falls at 6.1 ns
    assert mr.ref_source(VDD, 4.5e-9).startswith("pulse(0.7 0 1.600000e-09")
    assert mr.ref_source(VDD, 0.0).startswith("pulse(0 0.7 1.000000e-10")
    with pytest.raises(ValueError):
        mr.ref_source(VDD, 4.11e-9)


def test_control_edges_in_a_runs_own_time():
    assert mr.level_step(0.7, 0.0, None) == "0.7"
    assert mr.level_step(0.7, 0.0, -1e-9) == "0"
    assert mr.level_step(0.7, 0.0, 1e-9).startswith("pwl(0 0.7 1.000000e-09 0.7")
    with pytest.raises(ValueError):
        mr.level_step(0.7, 0.0, -mr.EDGE / 2)


# ---- one drop -------------------------------------------------------------------------------------

def test_judge_reads_a_drop():
    # FULL at 6 GHz, at 7.8 GHz from 2.3 ns; RSTB falls at 2.02 ns, PRESET rises at 2.22 ns;
    # CLKOUT copies FULL through two more rising edges after the drop
    slow = 0.05e-9 + np.arange(14) / 6e9
    fast = 2.3e-9 + np.arange(13) / 7.8e9
    full = clock_from(np.concatenate([slow, fast]), np.concatenate([np.full(len(slow), 1 / 12e9),
                                                                    np.full(len(fast), 1 / 15.6e9)]))
    k = np.searchsorted(slow, 2.02e-9) - 1
    clkout = clock_from(slow[:k + 3], 1 / 12e9)
    w = {"time": T, "v(full)": full, "v(clkout)": clkout, "v(rstb)": step(2.02e-9, 1, 0),
         "v(preset)": step(2.22e-9, 0, 1), "v(vctrl)": np.full_like(T, 0.35)}
    x = mr.judge(w, VDD, 1 / 6e9)
    assert x.phase == pytest.approx((2.02e-9 - slow[k]) * 6e9, abs=1e-4)
    assert x.lag_ns == pytest.approx(0.2, abs=1e-4)
    assert x.stopped
    assert x.end_cycles == pytest.approx((slow[k + 2] + 1 / 12e9 - 2.02e-9) * 6e9, abs=1e-3)
    assert x.min_ps == pytest.approx(1e12 / 12e9, abs=0.05)
    assert x.max_ghz == pytest.approx(6.0, rel=1e-4)
    assert x.full_before_ghz == pytest.approx(6.0, rel=1e-4)
    assert x.full_after_ghz == pytest.approx(7.8, rel=1e-4)
    assert x.vctrl_end == 0.35

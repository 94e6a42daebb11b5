# ------------------------------------------------------------------------------------------
# test_vco.py  Known answers for the vco bench's measurements
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benchfile import load


vco = load("vco")
plot_tuning = load("plot_tuning")


# ---- window frequency ---------------------------------------------------------------------

def test_window_frequency_of_alternating_periods():
    # periods alternate 117 and 118 ps, as FULL's do with the divider on it: 8 cycles hold 4 pairs
    p = np.tile([117e-12, 118e-12], 20)
    e = np.concatenate([[0.0], np.cumsum(p)]) + 0.3e-9
    f, settle, (t0, t1) = vco.window_frequency(e, 6, 8)
    assert f == pytest.approx(2 / 235e-12, rel=1e-12)
    assert settle == pytest.approx(0.0, abs=1e-12)
    assert t0 == pytest.approx(e[6])
    assert t1 == pytest.approx(e[14])


def test_window_frequency_shows_a_drifting_ring():
    # each period 0.1 % longer than the one before: the first half runs faster
    p = 100e-12 * 1.001 ** np.arange(30)
    e = np.concatenate([[0.0], np.cumsum(p)])
    f, settle, _ = vco.window_frequency(e, 0, 8)
    f1 = 4 / p[:4].sum()
    f2 = 4 / p[4:8].sum()
    assert settle == pytest.approx(f1 / f2 - 1, rel=1e-9)
    assert settle == pytest.approx(1.001 ** 4 - 1, rel=1e-3)
    assert f == pytest.approx(8 / p[:8].sum())


def test_window_frequency_needs_the_edges():
    e = np.arange(10) * 100e-12
    with pytest.raises(vco.BenchError):
        vco.window_frequency(e, 6, 8)
    with pytest.raises(ValueError):
        vco.window_frequency(np.arange(40) * 1e-10, 6, 7)


# ---- spans, steps and overlaps ----------------------------------------------------------

def test_band_spans_known_overlap():
    # band 0: 6-8 GHz; band 1: 5-7 GHz (shared 6-7: 50 % of 2 GHz); band 2: 4.5-5.2 (0.2 of 0.7)
    f = {(0, 0.2): 6.0, (0, 0.5): 7.0, (0, 0.8): 8.0,
         (1, 0.2): 5.0, (1, 0.5): 6.0, (1, 0.8): 7.0,
         (2, 0.2): 4.5, (2, 0.5): 4.8, (2, 0.8): 5.2}
    s = vco.band_spans(f, 0.2, 0.8)
    assert s["span"][0] == pytest.approx(8 / 6 - 1)
    assert s["step"][0] == pytest.approx(7 / 6)
    assert s["step"][1] == pytest.approx(6 / 4.8)
    assert s["overlap"][0] == pytest.approx(0.5)
    assert s["overlap"][1] == pytest.approx(0.2 / 0.7)
    assert set(s["overlap"]) == {0, 1}


def test_band_spans_gap_is_negative():
    f = {(0, 0.2): 6.0, (0, 0.5): 6.5, (0, 0.8): 7.0,
         (1, 0.2): 4.0, (1, 0.5): 4.5, (1, 0.8): 5.0}
    s = vco.band_spans(f, 0.2, 0.8)
    assert s["overlap"][0] == pytest.approx(-1.0)


# ---- exact division -----------------------------------------------------------------------

def test_divides_exactly():
    f_in = 5e9
    e = 0.1e-9 + np.arange(10) * 12 / f_in
    ok, lo, hi, n = vco.divides(e, f_in, 12, t_skip=0.0)
    assert ok and n == 9
    assert lo == pytest.approx(12) and hi == pytest.approx(12)


def test_divides_catches_one_miscount():
    f_in = 5e9
    gaps = [12] * 6 + [11] + [12] * 3
    e = 0.1e-9 + np.concatenate([[0], np.cumsum(gaps)]) / f_in
    ok, lo, hi, _ = vco.divides(e, f_in, 12, t_skip=0.0)
    assert not ok
    assert lo == pytest.approx(11)


def test_divides_skips_the_start_and_needs_counts():
    f_in = 1e9
    gaps = [5, 7, 8, 8, 8]                 # the start miscounts, then three intervals of 8
    e = np.concatenate([[0], np.cumsum(gaps)]) / f_in
    ok, _, _, n = vco.divides(e, f_in, 8, t_skip=11.5e-9, counts=3)
    assert ok and n == 3
    ok, _, _, _ = vco.divides(e, f_in, 8, t_skip=11.5e-9, counts=4)
    assert not ok
    ok, _, _, n = vco.divides(np.array([1e-9]), f_in, 8, t_skip=0.0)
    assert not ok and n == 0


# ---- plot input ---------------------------------------------------------------------------

def test_plot_reads_csv_and_log(tmp_path):
    p = tmp_path / "tuning.csv"
    p.write_text("corner,code,vctrl_vdd,f_full_ghz,f_half_ghz,duty_pct\n"
                 "ss_hot,3,0.5,5.25000,2.62500,50.000\nss_hot,0,0.8,7.00000,3.50000,49.900\n")
    f, corner = plot_tuning.read_csv(p)
    assert corner == "ss_hot"
    assert f == {(3, 0.5): 5.25, (0, 0.8): 7.0}
    g = plot_tuning.read_log(["f_c03_v05_ghz = 5.2500\n", "span_c03_pct = 17\n", "f_c00_v08_ghz = 7\n"])
    assert g == {(3, 0.5): 5.25, (0, 0.8): 7.0}


# ---- one run a band -----------------------------------------------------------------------

def test_level_plan_holds_each_levels_cycles():
    p = {0.2: 140e-12, 0.5: 128e-12, 0.8: 118e-12}
    plan = vco.level_plan(p, skip_first=4, skip_step=2, meas=4, margin=1.0)
    assert [v for v, _, _ in plan] == [0.2, 0.5, 0.8]
    # the kick's cycle, four skipped, four measured and the edge closing them
    assert plan[0][1] == 0.0
    assert plan[0][2] == pytest.approx(10 * 140e-12)
    assert plan[1][1] == pytest.approx(plan[0][2])
    assert plan[1][2] - plan[1][1] == pytest.approx(vco.STEP_RAMP + 7 * 128e-12)
    assert plan[2][2] - plan[2][1] == pytest.approx(vco.STEP_RAMP + 7 * 118e-12)


def test_level_windows_split_the_edges_at_the_steps():
    plan = [(0.2, 0.0, 1e-9), (0.5, 1e-9, 2e-9), (0.8, 2e-9, 3e-9)]
    e = np.array([0.1, 0.9, 0.99, 1.01, 1.05, 1.5, 1.99, 2.5, 2.9, 3.1]) * 1e-9
    w = vco.level_windows(e, plan)
    assert list(w[0] * 1e9) == pytest.approx([0.1, 0.9, 0.99])
    # an edge inside the step's ramp belongs to no level
    assert list(w[1] * 1e9) == pytest.approx([1.05, 1.5, 1.99])
    assert list(w[2] * 1e9) == pytest.approx([2.5, 2.9])


# ---- the tspc's parts ---------------------------------------------------------------------

def test_tspc_phases_of_one_end():
    ph = vco.tspc_phases(1e9, counts=3, start=2)
    assert [(p["m"], p["f"]) for p in ph] == [(8, 1e9), (12, 1e9)]
    # from 0 V: the start window, one interval's wait for an edge, then the counts
    assert ph[0]["guard"] == 16 and ph[0]["cycles"] == 16 + 8 + 24 + 1
    # M changed: an edge just before the guard puts the first judged edge 12 cycles later
    assert ph[1]["guard"] == 8.5 and ph[1]["cycles"] == 8 + 12 + 36 + 1
    ph = vco.tspc_phases(4e9, counts=2, start=2)
    assert ph[0]["cycles"] == 16 + 8 + 16 + 1 and ph[1]["cycles"] == 8 + 12 + 24 + 1


def test_tspc_phase_judges_the_new_m_only():
    # M = 12 until an edge at 100 cycles, the change at 103, one more interval of 12 (the old
    # one running, then one more), then 8s: the part judges from 103 + 12.5 cycles
    f_in = 1e9
    e = np.concatenate([np.arange(4, 101, 12), [112, 124, 132, 140, 148]]) / f_in
    ok, lo, hi, n = vco.divides(e, f_in, 8, 103e-9 + 12.5e-9, counts=3)
    assert ok and n == 3 and lo == pytest.approx(8)
    ok, lo, _, _ = vco.divides(e, f_in, 8, 103e-9 + 8.5e-9, counts=3)
    assert not ok and lo == pytest.approx(8)

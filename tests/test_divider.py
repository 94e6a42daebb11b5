# ------------------------------------------------------------------------------------------
# test_divider.py  Known answers for the divider bench's measurements
# ------------------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_meas as dm  # noqa: E402

F0 = 4.0e9


def half_edges(drive, count, phase=0.1, out_pm=None):
    """HALF rising edges that divide the drive by two at a fixed phase: the k-th edge where
    half the input's phase equals k + phase. With out_pm = (ratio), the edges carry that
    share of the drive's modulation (solved by fixed-point steps)."""
    k = np.arange(count)
    t = drive.t_on + 2 * (k + phase) / drive.f0
    for _ in range(50):
        if out_pm is None:
            th = drive.theta(t) / 2
        else:
            pm = out_pm * drive.pm_rad / (2 * math.pi) * np.sin(2 * math.pi * drive.fm * (t - drive.t_on))
            th = drive.theta_nominal(t) / 2 + pm
        f = drive.frequency(t) / 2
        t = t - (th - (k + phase)) / f
    return t


# ---- ring waveform ------------------------------------------------------------------------

def test_fold_recovers_one_cycle_and_frequency():
    f = 5e9
    t = np.linspace(0, 3e-9, 300001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * f * t)
    rising = np.arange(1, 14) / f                  # sine's upward crossings of its mean
    freq, tpl = dm.fold(t, {"v": v}, rising, 48)
    assert freq == pytest.approx(f, rel=1e-9)
    grid = np.arange(48) / 48
    assert np.max(np.abs(tpl["v"] - (0.35 + 0.3 * np.sin(2 * np.pi * grid)))) < 1e-4


def test_scaled_keeps_the_mean():
    v = np.array([0.0, 0.7, 0.7, 0.0])
    s = dm.scaled(v, 0.4)
    assert np.mean(s) == pytest.approx(0.35)
    assert s.max() - s.min() == pytest.approx(0.28)


# ---- drive phase --------------------------------------------------------------------------

def test_drive_phase_hold_ramp_and_modulation():
    d = dm.Drive(F0, 1e-9)
    assert d.theta(1e-9 + 10 / F0) == pytest.approx(10)
    r = dm.Drive(F0, 1e-9, 2e-9, 1e18)
    tau = 1e-9
    assert r.theta(2e-9 + tau) == pytest.approx(F0 * 2e-9 + 0.5 * 1e18 * tau ** 2)
    assert r.frequency(2e-9 + tau) == pytest.approx(F0 + 1e9)
    p = dm.Drive(F0, 0.0, pm_rad=0.2, fm=1e6)
    assert p.theta(0.25e-6) == pytest.approx(F0 * 0.25e-6 + 0.2 / (2 * math.pi))
    assert p.theta_nominal(0.25e-6) == pytest.approx(F0 * 0.25e-6)


def test_bsource_plays_the_template_after_t_on():
    d = dm.Drive(F0, 1e-9, 2e-9, 1e18, 0.2, 1e6)
    line = dm.bsource("x", "nx", np.linspace(0, 0.7, 8), d, 0.7, 0.25)
    assert line.startswith("Bx nx 0 V = time < 1.000000000e-09 ? 0.700000 : pwl(")
    # eight template points and the first again at phase 1, after the phase argument
    assert line.count(",") == 1 + 2 * 9 - 1
    assert line.endswith(", 1, 0.000000)\n")
    assert "floor(" in line and "sin(" in line and "+0.250000)" in line


def test_sweep_through_knots_holds_moves_and_holds():
    # 4 GHz for 1 ns, up to 4.4 GHz over 0.5 ns, held
    s = dm.Sweep.through(1e-9, [(1e-9, F0), (2e-9, F0), (2.5e-9, 1.1 * F0), (3e-9, 1.1 * F0)])
    assert s.frequency([1.5e-9, 2.25e-9, 5e-9]) == pytest.approx([F0, 1.05 * F0, 1.1 * F0])
    # cycles: 4 in the hold, 2.1 in the move, 4.4 a ns after it
    assert s.theta(3.5e-9) == pytest.approx(4 + 2.1 + 4.4)
    assert s.theta(0.5e-9) == pytest.approx(-2)


def test_sweep_equals_the_ramped_drive():
    d = dm.Drive(F0, 1e-9, 2e-9, 1e18, 0.2, 1e6)
    s = dm.Sweep(F0, 1e-9, [(2e-9, 1e18)], 0.2, 1e6)
    t = np.linspace(0, 6e-9, 13)
    assert s.theta(t) == pytest.approx(d.theta(t), abs=1e-9)
    assert s.frequency(t) == pytest.approx(d.frequency(t))
    assert s.theta_nominal(t) == pytest.approx(d.theta_nominal(t), abs=1e-9)


def test_phase_source_is_the_sweep_in_time():
    s = dm.Sweep.through(1e-9, [(1e-9, F0), (2e-9, F0), (2.5e-9, 1.1 * F0)])
    line = dm.phase_source("ph", "ph", s, 1e-11)
    expr = line.split(" V = ", 1)[1].replace("\n+ ", "")
    # the expression read as Python: a ? b : c becomes (b if a else c)
    py = re.sub(r"\(\(time\+1\.000000e-11\)>([0-9.e+-]+) \? (.*?) : 0\)", r"((\2) if (time+1e-11)>\1 else 0)", expr)
    for t in (0.5e-9, 1.5e-9, 2.2e-9, 4e-9):
        assert eval(py, {"time": t}) == pytest.approx(float(s.theta(t + 1e-11)), abs=1e-9)


def test_bsource_mix_blends_with_weights_and_wraps():
    tpl = [np.linspace(0, 0.7, 8), np.linspace(0.7, 0, 8)]
    w = [[(0.0, 1.0), (1e-9, 0.0)], [(0.0, 0.0), (1e-9, 1.0)]]
    text = dm.bsource_mix("x", "nx", tpl, w, "ph", 2e-10, 0.7)
    assert text.startswith("Bx nx 0 V = time < 2.000000000e-10 ? 0.700000 : (pwl(time, ")
    assert all(len(x) <= 203 for x in text.splitlines())
    joined = text.replace("\n+ ", " ")
    assert joined.count("pwl((v(ph)-floor(v(ph)))") == 2
    # one template alone carries no weight
    one = dm.bsource_mix("x", "nx", tpl[:1], [], "ph", 2e-10, 0.7).replace("\n+ ", " ")
    assert "pwl(time" not in one and one.rstrip().endswith(", 1, 0.000000))")


# ---- lock ---------------------------------------------------------------------------------

def test_lock_at_half_rate():
    d = dm.Drive(F0, 1e-9)
    r = dm.lock(half_edges(d, 40), d, 0.0)
    assert r["locked"]
    assert r["ratio"] == pytest.approx(2.0, abs=1e-9)
    assert r["drift"] < 1e-9
    assert r["phase"] == pytest.approx(0.1, abs=1e-9)


def test_free_running_output_is_not_locked():
    # output 1 % fast: its phase walks 0.01 of a cycle a cycle, 0.2 over 20 cycles
    d = dm.Drive(F0, 1e-9)
    e = d.t_on + np.arange(40) / (1.01 * F0 / 2)
    r = dm.lock(e, d, 0.0)
    assert not r["locked"]
    assert r["drift"] == pytest.approx(0.2, rel=0.02)
    assert r["ratio"] == pytest.approx(2 / 1.01, rel=1e-6)


def test_lock_needs_enough_edges():
    d = dm.Drive(F0, 1e-9)
    with pytest.raises(ValueError):
        dm.lock(half_edges(d, 15), d, 0.0)


def test_lock_between_judges_the_window_before_t1():
    # locked at phase 0.1 until 15 ns, then 1 % fast: the window before 15 ns is locked
    d = dm.Drive(F0, 1e-9)
    e = half_edges(d, 60)
    late = e[e > 15e-9]
    e = np.concatenate([e[e <= 15e-9], late[0] + (late - late[0]) / 1.01])
    r = dm.lock_between(e, d, 5e-9, 15e-9, 10, drift_tol=0.005)
    assert r["locked"] and r["drift"] < 1e-9
    assert r["t_first"] == pytest.approx(e[e <= 15e-9][-11])
    r2 = dm.lock_between(e, d, 15e-9, 30e-9, 10, drift_tol=0.005)
    assert not r2["locked"] and r2["drift"] == pytest.approx(0.1, rel=0.05)
    with pytest.raises(ValueError):
        dm.lock_between(e, d, 14e-9, 15e-9, 10)


def test_lock_loss_on_a_ramp():
    # locked while the input rises to +20 %, then the output runs on at its last frequency
    rate = 0.01 * F0 * F0                          # 1 % of f0 an input cycle
    d = dm.Drive(F0, 0.0, 4e-9, rate)
    e = half_edges(d, 400)
    t_edge = 4e-9 + 0.2 * F0 / rate
    keep = e[e <= t_edge]
    f_last = 1.2 * F0 / 2
    e = np.concatenate([keep, keep[-1] + np.arange(1, 60) / f_last * 1.0])
    # the output now holds its frequency while the input keeps rising 2 % of f0 an output
    # cycle: its phase step grows by about 0.02 / 1.2 a cycle and passes 0.05 on the third
    # cycle, so this slowest kind of loss reads about 3 x 2 % late
    r = dm.lock_loss(e, d, 4e-9)
    assert r["held"] and r["lost"]
    assert r["offset"] == pytest.approx(0.2 + 3 * 0.02, abs=0.015)


def test_lock_loss_not_found_while_locked():
    d = dm.Drive(F0, 0.0, 4e-9, 0.01 * F0 * F0)
    r = dm.lock_loss(half_edges(d, 100), d, 4e-9)
    assert r["held"] and not r["lost"]


# ---- phase transfer -----------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.5, 0.3])
def test_pm_ratio_recovers_the_share(ratio):
    d = dm.Drive(2e9, 0.0, pm_rad=0.2, fm=20e6)
    e = half_edges(d, 120, out_pm=ratio)
    r = dm.pm_ratio(e, d, 0.0, 1 / 20e6)
    assert r["ratio"] == pytest.approx(ratio, rel=1e-3)
    assert abs(r["lag_deg"]) < 0.5


# ---- rows ---------------------------------------------------------------------------------

def test_window_pct_worse_side():
    locked = {(0, 0.5, 5.0): True, (0, 0.5, -5.0): True, (0, 0.5, 7.5): True, (0, 0.5, -7.5): False,
              (1, 0.5, 5.0): True, (1, 0.5, -5.0): True, (1, 0.5, 7.5): True, (1, 0.5, -7.5): True}
    assert dm.window_pct(locked, [5, 7.5]) == 5
    locked[(1, 0.5, 5.0)] = False
    assert dm.window_pct(locked, [5, 7.5]) == 0
    with pytest.raises(ValueError):
        dm.window_pct(locked, [5, 10])


def test_drops_and_width_ratio():
    assert dm.rise_drops([1, 2, 2, 3, 2.5]) == 2
    assert dm.fall_drops([5, 4, 4.5, 3]) == 1
    assert dm.width_ratio([0.9, 1.8], [1.1, 2.4]) == pytest.approx((0.6 / 2.1) / (0.2 / 1.0))


# ---- decks --------------------------------------------------------------------------------

def test_deck_keeps_only_the_written_vectors(tmp_path, monkeypatch):
    import divider as dv

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def fake_run(deck, wd, timeout_s=3600):
        decks.append(deck.read_text())
        (wd / f"{deck.stem}.txt").write_text(" time v(half) v(slip)\n 0 0 0\n 1e-9 0.7 0\n")
        return 1.0

    monkeypatch.setattr(dv, "run_timed", fake_run)
    b = dv.Bench("tt", 1)
    w = b.run("win_test", "Rload half 0 1k\n", ["v(half)", "v(slip)"], 1e-9, 1e-12)
    control = decks[0].split(".control\n")[1]
    assert "save v(half) v(slip)\nrun\n" in control
    assert "wrdata win_test.txt v(half) v(slip)" in control
    assert list(w) == ["time", "v(half)", "v(slip)"]
    assert b.runs == 1 and b.cpu_s == 1.0

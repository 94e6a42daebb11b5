# ------------------------------------------------------------------------------------------
# test_crossings.py  Known answers of the crossings' headers, division and judging
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings as cx  # noqa: E402
from hurdle import spice  # noqa: E402


def lines(text):
    return set(text.splitlines())


# ---- headers ------------------------------------------------------------------------------

def test_header_at_without_changes_is_the_corners():
    assert spice.header_at("ss_hot") == spice.header_text("ss_hot")


def test_each_crossing_has_the_stated_conditions():
    want = {
        "ss_cold":    ("SS", -40, 0.665, 1.15, 1.1),
        "ff_hot":     ("FF", 125, 0.665, 0.85, 0.9),
        "ss_fast_rc": ("SS", 125, 0.665, 0.85, 0.9),
        "ff_slow_rc": ("FF", -40, 0.735, 1.15, 1.1),
    }
    assert set(cx.CROSSINGS) == set(want)
    for name, (proc, temp, vdd, rs, cs) in want.items():
        base, changes = cx.CROSSINGS[name]
        h = lines(spice.header_at(base, changes))
        assert any(line.endswith(f"7nm_{proc}.pm") for line in h), name
        assert f".temp {temp}" in h, name
        assert f".param vdd={vdd}" in h, name
        assert f".param rscale={rs}" in h, name
        assert f".param cscale={cs}" in h, name
        assert ".param wire=1.0" in h, name


def test_header_at_refuses_an_unknown_parameter():
    with pytest.raises(spice.SpiceError):
        spice.header_at("tt", {"nokit": 1})


# ---- division -----------------------------------------------------------------------------

def test_fb_divides_exactly():
    f = 3e9
    edges = [0.1e-9 + k * 8 / f for k in range(8)]
    d = cx.fb_divides(edges, f, 8, 0.0)
    assert d["divides"] == 1
    assert d["counts"] == 7
    assert d["m_min"] == pytest.approx(8) and d["m_max"] == pytest.approx(8)


def test_fb_one_interval_off_is_not_division():
    f = 3e9
    edges = [0.1e-9 + k * 12 / f for k in range(6)]
    edges[4] += 1 / f                       # one interval of 13 and one of 11
    d = cx.fb_divides(edges, f, 12, 0.0)
    assert d["divides"] == 0
    assert d["m_min"] == pytest.approx(11) and d["m_max"] == pytest.approx(13)


def test_fb_too_few_edges_after_the_start():
    f = 3e9
    edges = [0.1e-9 + k * 8 / f for k in range(8)]
    d = cx.fb_divides(edges, f, 8, edges[5])   # two edges left: one interval
    assert d["divides"] == 0 and d["counts"] == 1


# ---- shortened decks ---------------------------------------------------------------------

def test_shortened_decks_change_what_they_name():
    text = (cx.UNIT / "clkmux_switch.sp").read_text()
    short = cx.shortened("clkmux_switch.sp", text)
    assert ".param tstop={1*rp+46.2n}" in short and "while i < 12" in short
    assert "while i < 24" not in short
    slip = cx.shortened("slipdet_lock.sp", (cx.UNIT / "slipdet_lock.sp").read_text())
    assert "foreach k 0 2 4 6 8 10 12 14\n" in slip and "foreach fg 4 6\n" in slip
    steady = cx.shortened("clkmux_steady.sp", (cx.UNIT / "clkmux_steady.sp").read_text())
    assert steady.endswith("wrdata clkout.txt v(clkout)\n.endc\n.end\n")
    pfd = cx.shortened("pfd_pulses.sp", (cx.UNIT / "pfd_pulses.sp").read_text())
    assert pfd.count("{cw_local*wire*cscale}") == 4
    bias = (cx.UNIT / "bias_start.sp").read_text()
    assert cx.shortened("bias_start.sp", bias) == bias


def test_shortened_refuses_a_deck_that_changed():
    with pytest.raises(cx.CannotRun):
        cx.shortened("clkmux_switch.sp", "* nothing of the deck\n")


# ---- judging ------------------------------------------------------------------------------

def good_results():
    pfd = {"updn_ps_0": 0.5, "reset_pulse_ps": 40, "rst_up_max_mv": 0.1, "rst_dn_max_mv": 0.1,
           "release_up_max_mv": 0.1, "release_dn_max_mv": 0.1, "release_updn_ps": 501}
    for d in (2, 5, 10, 50, 500):
        pfd[f"updn_ps_{d}"] = 0.5 + d
    for d in (10, 50, 500):
        pfd[f"updn_ps_m{d}"] = 0.5 - d
    res = {
        "pfd": pfd,
        "cp": {"mismatch_pct_max": 1, "mismatch_pct_max_codes_0_7": 2, "iup_ua_0p5": 40.0,
               "freeze_up_na": 1, "freeze_dn_na": -1, "preset_ohm": 100},
        "bias": {"start_ns": 20, "restart_ns": 20, "vref_err_mv": 1, "ibias_ua": 10,
                 "vctrl_preset_ns": 60, "vc1_preset_ns": 450},
        "vco": {"fmin_ghz": 2, "fmax_ghz": 8, "overlap_pct": 40, "duty_min_pct": 50,
                "duty_max_pct": 51, "half_ratio_worst": 0.5002},
        "slipdet": {"slip_toggles_locked_max": 0, "slip_locked_excursion_mv_max": 1},
        "clkmux": {"min_pulse_ps": 80, "switch_failures": 0},
        "outbuf": {"duty_full_pct": 51, "duty_half_pct": 50.5, "duty_ref_pct": 50,
                   "clkout_duty_full_pct": 51, "clkout_duty_half_pct": 50.5, "clkout_duty_ref_pct": 50,
                   "period_full_ps": 166.67, "period_half_ps": 333.33, "period_ref_ps": 4000,
                   "q2_low_phase_min_v": 0.66},
    }
    for t in ("high", "low"):
        for m in (8, 12):
            res[f"tspc_{t}_m{m}"] = {"divides": 1, "f_in": 3e9, "source": "own run"}
    # free runs 1.15 to 1.17 times f_vco / 2: a spread of 1.74 %
    for (code, frac), q in zip(cx.FREE_SET, (1.15, 1.16, 1.17, 1.15, 1.16)):
        res[f"free_{code}_{frac}"] = (4e9, q * 2e9)
    return res


REF = {"iup_ua_0p5": 45.65}


def crossing(name="ss_cold"):
    base, changes = cx.CROSSINGS[name]
    return cx.Crossing(name, base, changes, Path("."), vdd=changes.get("vdd", spice.corner(base)["vdd"]))


def test_judge_passes_a_good_crossing():
    # Icp R1: 40 uA x rscale 1.15 = 46 against tt's 45.65, within x/÷1.15
    checks = cx.judge(crossing(), good_results(), {}, REF)
    assert checks and all(c.ok and c.ran for c in checks)
    assert {c.block for c in checks} == set(cx.BLOCKS)
    spread = [c for c in checks if c.figure == "ratio_spread_pct"][0]
    assert spread.value == pytest.approx((1.17 / 1.15 - 1) * 100)


@pytest.mark.parametrize("block,figure,value,missed", [
    ("clkmux", "min_pulse_ps", 74.9, "min_pulse_ps"),
    ("vco", "fmax_ghz", 5.99, "fmax_ghz"),
    ("slipdet", "slip_toggles_locked_max", 1, "slip_toggles_locked_max"),
    ("outbuf", "clkout_duty_full_pct", 55.2, "clkout_duty_full_pct"),
    ("cp", "mismatch_pct_max", 10.5, "mismatch_pct_max"),
    ("pfd", "updn_ps_10", 0.5 + 13.5, "updn_ps_10 - updn_ps_0"),
    ("cp", "iup_ua_0p5", 34.0, "iup_ua_0p5 x rscale / tt"),   # 39.1 / 45.65 = 0.857 < 1/1.15
    ("bias", "vc1_preset_ns", 650, "vc1_preset_ns"),
])
def test_judge_finds_each_miss(block, figure, value, missed):
    res = good_results()
    res[block][figure] = value
    bad = [c.figure for c in cx.judge(crossing(), res, {}, REF) if not c.ok]
    assert bad == [missed]


def test_judge_tspc_and_spread_misses():
    res = good_results()
    res["cp"]["iup_ua_0p5"] = 53.7          # x rscale 0.85 = 45.6, tt's
    res["tspc_low_m12"]["divides"] = 0
    res["free_15_0.8"] = (4e9, 1.20 * 2e9)  # 1.20 / 1.15: 4.3 %
    bad = [c.figure for c in cx.judge(crossing("ff_hot"), res, {}, REF) if not c.ok]
    assert bad == ["ratio_spread_pct", "tspc_low_m12_divides"]


def test_a_failed_bench_is_a_check_that_did_not_run():
    res = good_results()
    del res["pfd"]
    del res["bias"]["start_ns"]
    checks = cx.judge(crossing(), res, {"pfd": "ngspice exit 1"}, REF)
    cannot = [(c.block, c.rule) for c in checks if not c.ran]
    assert [b for b, _ in cannot] == ["pfd", "bias"]
    assert "ngspice exit 1" in cannot[0][1] and "start_ns" in cannot[1][1]
    assert all(not c.ok for c in checks if not c.ran)
    # the filter's figure of the same deck is still judged
    assert [c.ok for c in checks if c.block == "lpf"] == [True]


def test_window_probes_judged_by_offset_and_lock():
    res = good_results()
    res["window_0_1"] = {"locked": 1, "offset_pct": 8.1}
    res["window_0_-1"] = {"locked": 1, "offset_pct": -4.2}      # short of the window: not shown
    res["window_7_1"] = {"locked": 0, "offset_pct": 8.3}
    res["window_7_-1"] = {"locked": 1, "offset_pct": -8.0}
    bad = [c.figure for c in cx.judge(crossing(), res, {}, REF, window=True) if not c.ok]
    assert bad == ["window_0_-1_locked", "window_7_1_locked"]


def test_tspc_end_that_the_vco_bench_left_short_is_judged_on_the_own_run():
    res = good_results()
    res["tspc_low_m12_vco"] = {"divides": 0, "m_min": 12.0, "m_max": 12.0, "counts": 1,
                               "f_in": 0.7273e9, "source": "vco bench"}
    res["tspc_low_m12"] = {"divides": 1, "f_in": 0.7273e9, "source": "own run"}
    checks = [c for c in cx.judge(crossing(), res, {}, REF) if c.figure.startswith("tspc_low_m12")]
    assert [(c.figure, c.value, c.ok) for c in checks] == [("tspc_low_m12_vco_counts", 1, True),
                                                         ("tspc_low_m12_divides", 1, True)]
